# The outputs the mismatch study reads, with copies of half units of W 3 um
primitive = "signal_mirror"

[array]
columns = 4
rows = 8
source = "vss"
gate = "gate"

[array.unit]
kind = "nmos"
w = 3.0
l = 5.6
fingers = 1

[[array.outputs]]
name = "iin"
units = 2
diode = true

[[array.outputs]]
name = "cp1"
units = 2

[[array.outputs]]
name = "cp15"
units = 2
