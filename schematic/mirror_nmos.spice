.subckt mirror_nmos in out1 out2 out3 s b
* DIODE
Xin in in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
* OUTPUTS
* One unit is m=1, so each output's m is its ratio to the 4-unit diode
Xout1 out1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2
Xout2 out2 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=4
Xout3 out3 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=8
.ends
