.subckt unit_pmos d g s b
* Shorted end dummies left out
Xunit d g s b sg13_lv_pmos w=2u l=4u ng=2 m=1
.ends
