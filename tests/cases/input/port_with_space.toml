primitive = "centroid_array"
columns = 3
rows = 3
rail_width = 1.0

[unit]
kind = "pmos"
w = 2.0
l = 4.0
fingers = 2

[[outputs]]
name = "iref"
units = 2
diode = true

[[outputs]]
name = "a b;*"
units = 2
