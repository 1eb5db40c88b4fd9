primitive = "unit_mos"

[mos]
kind = "nmos"
w = 5.0
l = 5.6
fingers = 2
