primitive = "unit_mos"

[mos]
kind = "nmos"
w = 1.0
l = 0.1
fingers = 1
