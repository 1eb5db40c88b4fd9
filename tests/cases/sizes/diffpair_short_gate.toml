primitive = "diff_pair"
units = 2
rail_width = 1.0

[unit]
kind = "nmos"
w = 1.0
l = 0.13
fingers = 1
