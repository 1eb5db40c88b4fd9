primitive = "cascoded_reference"
bias = "bias"
finger_width = 8.0
outputs = [
    { source = "source_ref", drain = "iref" },
    { source = "source1", drain = "lvl1" },
    { source = "source2", drain = "lvl2" },
    { source = "source3", drain = "lvl3" },
    { source = "source4", drain = "lvl4" },
    { source = "source5", drain = "lvl5" },
    { source = "source6", drain = "lvl6" },
    { source = "source7", drain = "lvl7" },
    { source = "source8", drain = "lvl8" },
    { source = "source9", drain = "lvl9" },
    { source = "source10", drain = "lvl10" },
    { source = "source11", drain = "lvl11" },
    { source = "source12", drain = "lvl12" },
    { source = "source13", drain = "lvl13" },
    { source = "source14", drain = "lvl14" },
    { source = "source15", drain = "lvl15" },
    { source = "source_min", drain = "imin" },
]

[array]
columns = 11
rows = 13
dummy_ring = 1
rail_width = 0.8
source = "vdd"
bulk = "vdd"
gate = "iref"
outputs = [
    { name = "source_ref", units = 8, diode = true },
    { name = "source1", units = 1 },
    { name = "source2", units = 2 },
    { name = "source3", units = 3 },
    { name = "source4", units = 4 },
    { name = "source5", units = 5 },
    { name = "source6", units = 6 },
    { name = "source7", units = 7 },
    { name = "source8", units = 8 },
    { name = "source9", units = 9 },
    { name = "source10", units = 10 },
    { name = "source11", units = 11 },
    { name = "source12", units = 12 },
    { name = "source13", units = 13 },
    { name = "source14", units = 14 },
    { name = "source15", units = 15 },
    { name = "source_min", units = 4 },
    { name = "bias", units = 2 },
]

[array.unit]
kind = "pmos"
w = 2.0
l = 4.0
fingers = 2

[cascode]
kind = "pmos"
w = 2.0
l = 0.125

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
w = 40.0
l = 8.5
fingers = 4

