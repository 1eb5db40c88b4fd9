primitive = "unit_mos"

[mos]
kind = "pmos"
w = 2.0025
l = 4.0
fingers = 1
