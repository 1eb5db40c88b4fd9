.SUBCKT regulated in out vbp vdd s b
* LOADS
Xload_bias vbp vbp vdd vdd sg13_lv_pmos w=2.0u l=4000n ng=2 m=1
Xload_out gate_out vbp vdd vdd sg13_lv_pmos
+ w=2e-6 l=4u ng=2 m=1
Xload_in gate_in vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1

* NMOS
Xamplifier_out gate_out drain_out s b sg13_lv_nmos w=2u l=1u ng=2 m=1
Xcascode_out out gate_out drain_out b sg13_lv_nmos w=20u l=1u ng=2 m=4
Xmirror_out drain_out in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
Xmirror_in drain_in in s b SG13_LV_NMOS W=5u L=5.6u NG=2 M=2
Xcascode_in in gate_in drain_in b sg13_lv_nmos w=0.02m l=1u ng=2 m=2
Xamplifier_in gate_in drain_in s b sg13_lv_nmos w=2u l=1u ng=2 m=1
.ends regulated
