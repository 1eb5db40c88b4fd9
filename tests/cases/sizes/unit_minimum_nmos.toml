primitive = "unit_mos"

[mos]
kind = "nmos"
w = 0.15
l = 0.13
fingers = 1
