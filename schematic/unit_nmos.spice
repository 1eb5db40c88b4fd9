.subckt unit_nmos d g s b
* Shorted end dummies left out
Xunit d g s b sg13_lv_nmos w=5u l=5.6u ng=2 m=1
.ends
