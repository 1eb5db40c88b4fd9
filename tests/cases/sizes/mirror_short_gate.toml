primitive = "mirror"
ratios = [2, 1, 3]
rail_width = 1.0

[unit]
kind = "pmos"
w = 1.5
l = 0.245
fingers = 3
