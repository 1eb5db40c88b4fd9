primitive = "diff_pair"
units = 1
rail_width = 1.0

[unit]
kind = "pmos"
w = 1.5
l = 0.29
fingers = 3
