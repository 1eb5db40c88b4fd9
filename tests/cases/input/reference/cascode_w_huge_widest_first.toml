primitive = "cascoded_reference"
bias = "bias"
finger_width = 8.0

[array]
columns = 13
rows = 13
dummy_ring = 1
rail_width = 0.8
source = "vdd"
bulk = "vdd"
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
name = "source2"
units = 4

[[array.outputs]]
name = "source3"
units = 5

[[array.outputs]]
name = "source4"
units = 6

[[array.outputs]]
name = "source5"
units = 7

[[array.outputs]]
name = "source6"
units = 8

[[array.outputs]]
name = "source7"
units = 9

[[array.outputs]]
name = "source8"
units = 10

[[array.outputs]]
name = "source9"
units = 11

[[array.outputs]]
name = "source10"
units = 12

[[array.outputs]]
name = "source11"
units = 13

[[array.outputs]]
name = "source12"
units = 14

[[array.outputs]]
name = "source13"
units = 15

[[array.outputs]]
name = "source14"
units = 16

[[array.outputs]]
name = "source15"
units = 17

[[array.outputs]]
name = "source_min"
units = 4

[[array.outputs]]
name = "source_ped"
units = 2

[[array.outputs]]
name = "bias"
units = 2

[[outputs]]
source = "source_ref"
drain = "iref"

[[outputs]]
source = "source1"
drain = "lvl1"

[[outputs]]
source = "source2"
drain = "lvl2"

[[outputs]]
source = "source3"
drain = "lvl3"

[[outputs]]
source = "source4"
drain = "lvl4"

[[outputs]]
source = "source5"
drain = "lvl5"

[[outputs]]
source = "source6"
drain = "lvl6"

[[outputs]]
source = "source7"
drain = "lvl7"

[[outputs]]
source = "source8"
drain = "lvl8"

[[outputs]]
source = "source9"
drain = "lvl9"

[[outputs]]
source = "source10"
drain = "lvl10"

[[outputs]]
source = "source11"
drain = "lvl11"

[[outputs]]
source = "source12"
drain = "lvl12"

[[outputs]]
source = "source13"
drain = "lvl13"

[[outputs]]
source = "source15"
drain = "lvl15"

[[outputs]]
source = "source14"
drain = "lvl14"

[[outputs]]
source = "source_min"
drain = "imin"

[[outputs]]
source = "source_ped"
drain = "iped"

[cascode]
kind = "pmos"
w = 1000000.0
l = 1.0

[bias_diode]
kind = "pmos"
w = 0.5
l = 2.0

[bias_mirror]
kind = "nmos"
w = 1.0
l = 2.0

[capacitor]
kind = "pmos"
w = 60.0
l = 8.5
fingers = 6
