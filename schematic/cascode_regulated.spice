.subckt cascode_regulated in out1 vbp vdd s b
* MIRROR
Xmirror_in mirror_drain_in in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
Xmirror_out1 mirror_drain_out1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
* CASCODES
* The input's cascode drain is the mirror gate
Xcascode_in in cascode_gate_in mirror_drain_in b sg13_lv_nmos w=20u l=1u ng=2 m=2
Xcascode_out1 out1 cascode_gate_out1 mirror_drain_out1 b sg13_lv_nmos w=20u l=1u ng=2 m=2
* AMPLIFIERS
Xamplifier_in cascode_gate_in mirror_drain_in s b sg13_lv_nmos w=2u l=1u ng=2 m=1
Xamplifier_out1 cascode_gate_out1 mirror_drain_out1 s b sg13_lv_nmos w=2u l=1u ng=2 m=1
* LOADS
Xload_in cascode_gate_in vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
Xload_out1 cascode_gate_out1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
* LOAD BIAS DIODE
Xload_bias vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
.ends
