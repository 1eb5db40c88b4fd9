primitive = "signal_mirror"
amplifier_ports = ["vx"]

[array]
columns = 4
rows = 8
dummy_ring = 1
rail_width = 0.8
source = "vss"
bulk = "vss"
gate = "gate"

[array.unit]
kind = "nmos"
w = 2.6
l = 6.5
fingers = 1

[[array.outputs]]
name = "iin"
units = 2
diode = true

[[array.outputs]]
name = "cp1"
units = 2

[[array.outputs]]
name = "cp2"
units = 2

[[array.outputs]]
name = "cp3"
units = 2

[[array.outputs]]
name = "cp4"
units = 2

[[array.outputs]]
name = "cp5"
units = 2

[[array.outputs]]
name = "cp6"
units = 2

[[array.outputs]]
name = "cp7"
units = 2

[[array.outputs]]
name = "cp8"
units = 2

[[array.outputs]]
name = "cp9"
units = 2

[[array.outputs]]
name = "cp10"
units = 2

[[array.outputs]]
name = "cp11"
units = 2

[[array.outputs]]
name = "cp12"
units = 2

[[array.outputs]]
name = "cp13"
units = 2

[[array.outputs]]
name = "cp14"
units = 2

[[array.outputs]]
name = "cp15"
units = 2

[[slots]]
lower = { name = "MBR", kind = "nmos", w = 0.15, l = 3.0, drain = "bias_r", gate = "vdd", source = "vss" }
upper = { name = "MS2", kind = "pmos", w = 0.15, l = 10.0, drain = "start", gate = "vss", source = "vdd" }
block = 1

[[slots]]
lower = { name = "MLR", kind = "nmos", w = 15.0, l = 0.5, fingers = 4, drain = "lower_gate", gate = "lower_gate", source = "vx" }
block = 1

[[slots]]
lower = { name = "MS1", kind = "nmos", w = 0.15, l = 1.0, drain = "bias_p", gate = "start", source = "vss" }
upper = { name = "MLI", kind = "pmos", w = 0.15, l = 10.0, drain = "lower_gate", gate = "bias_p", source = "vdd" }
block = 2

[[slots]]
lower = { name = "MR_N", kind = "nmos", w = 0.5, l = 0.95, drain = "vx", gate = "vx", source = "vss" }
upper = { name = "MR_P", kind = "pmos", w = 0.61, l = 0.95, drain = "vx", gate = "vx", source = "vdd" }
block = 2

[[slots]]
lower = { name = "MS3", kind = "nmos", w = 0.1, l = 0.5, drain = "start", gate = "bias_n", source = "vss" }
upper = { name = "MCR", kind = "pmos", w = 15.0, l = 0.5, fingers = 4, drain = "upper_gate", gate = "upper_gate", source = "vx" }
block = 3

[[slots]]
lower = { name = "MB1", kind = "nmos", w = 1.0, l = 2.0, drain = "bias_n", gate = "bias_n", source = "vss" }
upper = { name = "MB4", kind = "pmos", w = 2.0, l = 2.0, drain = "bias_n", gate = "bias_p", source = "vdd" }
block = 3

[[slots]]
lower = { name = "MB2", kind = "nmos", w = 4.0, l = 2.0, drain = "bias_p", gate = "bias_n", source = "bias_r" }
upper = { name = "MB3", kind = "pmos", w = 2.0, l = 2.0, drain = "bias_p", gate = "bias_p", source = "vdd" }
block = 3

[[slots]]
lower = { name = "MCI", kind = "nmos", w = 0.15, l = 10.0, drain = "upper_gate", gate = "bias_n", source = "vss" }
block = 4

[[slots]]
lower = { name = "MLC", kind = "nmos", w = 0.15, l = 0.5, drain = "vdd", gate = "lower_gate", source = "iin" }
block = 4

[[slots]]
lower = { name = "MT0", kind = "nmos", w = 1.5, l = 2.0, drain = "term", gate = "bias_n", source = "vss" }
block = 5

[[slots]]
lower = { name = "MTS", kind = "nmos", w = 5.2, l = 6.5, fingers = 2, drain = "term", gate = "gate", source = "vss" }
upper = { name = "MCU", kind = "pmos", w = 0.5, l = 0.5, drain = "vss", gate = "upper_gate", source = "iin" }
block = 5

[[slots]]
lower = { name = "M2", kind = "nmos", w = 10.0, l = 0.75, fingers = 4, drain = "gate", gate = "vx", source = "tail" }
upper = { name = "MB", kind = "pmos", w = 4.0, l = 1.0, fingers = 2, drain = "gate", gate = "mirror", source = "vdd" }
block = 6

[[slots]]
lower = { name = "M1", kind = "nmos", w = 10.0, l = 0.75, fingers = 4, drain = "mirror", gate = "iin", source = "tail" }
upper = { name = "MA", kind = "pmos", w = 4.0, l = 1.0, fingers = 2, drain = "mirror", gate = "mirror", source = "vdd" }
block = 6

[[slots]]
lower = { name = "MT", kind = "nmos", w = 25.0, l = 2.0, fingers = 4, drain = "tail", gate = "bias_n", source = "vss" }
upper = { name = "MTD", kind = "pmos", w = 2.0, l = 0.5, drain = "term", gate = "term", source = "vdd" }
block = 6

[[capacitors]]
name = "CT"
w = 35.0
l = 35.0
plus = "iin"
minus = "term"
