.subckt diffpair_nmos da db ga gb s b
* Two units a side, common source
Xa da ga s b sg13_lv_nmos w=4u l=1u ng=2 m=2
Xb db gb s b sg13_lv_nmos w=4u l=1u ng=2 m=2
.ends
