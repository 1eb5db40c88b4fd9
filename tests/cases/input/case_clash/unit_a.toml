primitive = "unit_mos"

[mos]
kind = "pmos"
w = 2.0
l = 4.0
fingers = 2
