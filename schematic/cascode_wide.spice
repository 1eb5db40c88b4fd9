.subckt cascode_wide in out1 vbias s b
* MIRROR
Xmirror_in mirror_drain_in in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
Xmirror_out1 mirror_drain_out1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
* CASCODES
* The input's cascode drain is the mirror gate
Xcascode_in in vbias mirror_drain_in b sg13_lv_nmos w=20u l=1u ng=2 m=2
Xcascode_out1 out1 vbias mirror_drain_out1 b sg13_lv_nmos w=20u l=1u ng=2 m=2
* BIAS DIODE
Xbias vbias vbias s b sg13_lv_nmos w=5u l=5.6u ng=2 m=1
.ends
