.subckt pair a g b
XM1 a g b b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b g a a sg13_lv_pmos w=2u l=0.26u ng=2 m=1
.ends
