primitive = "unit_mos"

[mos]
kind = "nmos"
w = 0.1
l = 1.0
fingers = 1
