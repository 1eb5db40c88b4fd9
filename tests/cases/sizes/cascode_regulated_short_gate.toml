primitive = "regulated_cascode"
ratios = [1, 1]
rail_width = 1.0

[mirror]
kind = "nmos"
w = 1.0
l = 0.13
fingers = 1

[cascode]
kind = "nmos"
w = 3.0
l = 0.13
fingers = 3

[amplifier]
kind = "nmos"
w = 0.5
l = 0.13
fingers = 2

[load]
kind = "pmos"
w = 0.5
l = 0.13
fingers = 1
