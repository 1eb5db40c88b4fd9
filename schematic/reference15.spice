.subckt reference15 iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin iped vdd vss
* ARRAY UNITS
* The layout's dummy ring and spare sites are shorted to vdd and left out
XMUREF a_ref iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
XMU1 a1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=3
XMU2 a2 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
XMU3 a3 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=5
XMU4 a4 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=6
XMU5 a5 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=7
XMU6 a6 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
XMU7 a7 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=9
XMU8 a8 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=10
XMU9 a9 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=11
XMU10 a10 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=12
XMU11 a11 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=13
XMU12 a12 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=14
XMU13 a13 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=15
XMU14 a14 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=16
XMU15 a15 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=17
XMUMIN a_min iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
XMUPED a_ped iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=2
XMUBIAS nbias iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=2

* CASCODES
* The diode's cascode closes the loop, so the gate line iref is its drain
XMCREF iref vcas a_ref vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XMC1 lvl1 vcas a1 vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMC2 lvl2 vcas a2 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMC3 lvl3 vcas a3 vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XMC4 lvl4 vcas a4 vdd sg13_lv_pmos w=12u l=1u ng=2 m=1
XMC5 lvl5 vcas a5 vdd sg13_lv_pmos w=14u l=1u ng=2 m=1
XMC6 lvl6 vcas a6 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XMC7 lvl7 vcas a7 vdd sg13_lv_pmos w=18u l=1u ng=3 m=1
XMC8 lvl8 vcas a8 vdd sg13_lv_pmos w=20u l=1u ng=3 m=1
XMC9 lvl9 vcas a9 vdd sg13_lv_pmos w=22u l=1u ng=3 m=1
XMC10 lvl10 vcas a10 vdd sg13_lv_pmos w=24u l=1u ng=3 m=1
XMC11 lvl11 vcas a11 vdd sg13_lv_pmos w=26u l=1u ng=4 m=1
XMC12 lvl12 vcas a12 vdd sg13_lv_pmos w=28u l=1u ng=4 m=1
XMC13 lvl13 vcas a13 vdd sg13_lv_pmos w=30u l=1u ng=4 m=1
XMC14 lvl14 vcas a14 vdd sg13_lv_pmos w=32u l=1u ng=4 m=1
XMC15 lvl15 vcas a15 vdd sg13_lv_pmos w=34u l=1u ng=5 m=1
XMCMIN imin vcas a_min vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMCPED iped vcas a_ped vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* CASCODE BIAS
XMN1 nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMN2 vcas nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB vcas vcas vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* GATE LINE CAPACITOR
XMCAP vdd vcas vdd vdd sg13_lv_pmos w=60u l=8.5u ng=6 m=1
.ends
