.subckt mirror_nmos in out1 out2 out3 s b
XMin in in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
XMout1 out1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
XMout2 out2 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
XMout3 out3 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=8
.ends
