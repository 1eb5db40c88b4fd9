primitive = "mirror"
ratios = [4000000000, 4000000000]
rail_width = 1.0

[unit]
kind = "nmos"
w = 2.0
l = 1.0
fingers = 2
