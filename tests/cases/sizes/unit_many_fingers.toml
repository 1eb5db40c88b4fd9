primitive = "unit_mos"
dummies = 2

[mos]
kind = "pmos"
w = 8.0
l = 0.5
fingers = 16
