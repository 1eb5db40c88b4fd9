primitive = "centroid_array"
columns = 5
rows = 3
rail_width = 1.0

[unit]
kind = "pmos"
w = 0.5
l = 0.13
fingers = 1

[[outputs]]
name = "iref"
units = 2
diode = true

[[outputs]]
name = "o1"
units = 1

[[outputs]]
name = "o2"
units = 3
