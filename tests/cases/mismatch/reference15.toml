# The outputs the mismatch study reads, with the pedestal of two units
primitive = "cascoded_reference"

[array]
columns = 13
rows = 13
source = "vdd"
gate = "iref"

[array.unit]
kind = "pmos"
w = 2.0
l = 4.0
fingers = 2

[[array.outputs]]
name = "source_ref"
units = 8
diode = true

[[array.outputs]]
name = "source1"
units = 3

[[array.outputs]]
name = "source15"
units = 17

[[array.outputs]]
name = "source_ped"
units = 2

[[outputs]]
source = "source_ref"
drain = "iref"

[[outputs]]
source = "source1"
drain = "lvl1"

[[outputs]]
source = "source15"
drain = "lvl15"

[[outputs]]
source = "source_ped"
drain = "iped"
