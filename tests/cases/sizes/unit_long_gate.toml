primitive = "unit_mos"

[mos]
kind = "nmos"
w = 0.5
l = 20.0
fingers = 1
