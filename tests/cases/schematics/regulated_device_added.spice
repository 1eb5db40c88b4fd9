.subckt regulated in out vbp vdd s b
XMin x0 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
XMCin in g0 x0 b sg13_lv_nmos w=20u l=1u ng=2 m=2
XMAin g0 x0 s b sg13_lv_nmos w=2u l=1u ng=2 m=1
XMout x1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
XMCout out g1 x1 b sg13_lv_nmos w=20u l=1u ng=2 m=4
XMAout g1 x1 s b sg13_lv_nmos w=2u l=1u ng=2 m=1
XMPbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
XMPin g0 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
XMPout g1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
XMPspare g1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
.ends
