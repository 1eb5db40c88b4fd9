primitive = "wide_swing_cascode"
ratios = [1, 2]
bias_units = 1
rail_width = 1.0

[mirror]
kind = "nmos"
w = 1.0
l = 0.13
fingers = 1

[cascode]
kind = "nmos"
w = 2.0
l = 0.13
fingers = 1
