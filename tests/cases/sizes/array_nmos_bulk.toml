primitive = "centroid_array"
columns = 3
rows = 3
rail_width = 1.0
source = "vss"
bulk = "vss"
[unit]
kind = "nmos"
w = 2.0
l = 1.0
fingers = 2
[[outputs]]
name = "iref"
units = 2
diode = true
[[outputs]]
name = "o1"
units = 2
