primitive = "unit_mos"

[mos]
kind = "pmos"
w = 1e30
l = 4.0
fingers = 1
