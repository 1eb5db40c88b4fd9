primitive = "unit_mos"

[mos]
kind = "nmos"
w = 100000.0
l = 1.0
fingers = 1000
