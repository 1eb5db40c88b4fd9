primitive = "unit_mos"

[mos]
kind = "nmos"
w = 2.0
l = 1.0
fingers = 1000000
