.subckt refarray15 iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin iped vdd
* DIODE
Xiref iref iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
* LEVELS
* Level k is k + 2 units against the 8-unit diode
Xlvl1 lvl1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=3
Xlvl2 lvl2 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
Xlvl3 lvl3 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=5
Xlvl4 lvl4 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=6
Xlvl5 lvl5 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=7
Xlvl6 lvl6 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
Xlvl7 lvl7 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=9
Xlvl8 lvl8 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=10
Xlvl9 lvl9 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=11
Xlvl10 lvl10 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=12
Xlvl11 lvl11 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=13
Xlvl12 lvl12 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=14
Xlvl13 lvl13 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=15
Xlvl14 lvl14 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=16
Xlvl15 lvl15 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=17
* MINIMUM CURRENT
Ximin imin iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
* PEDESTAL
Xiped iped iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=2
* Spare sites and the dummy ring are shorted to vdd and left out
.ends
