primitive = "unit_mos"

[mos]
kind = "nmos"
w = 1.0
l = 1.0
fingers = 1
