primitive = "unit_mos"
dummies = 1
[mos]
kind = "nmos"
w = 1.0
l = 0.355
fingers = 2
