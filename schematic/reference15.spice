.subckt reference15 iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin vdd vss
* ARRAY
* Shorted dummies and spare sites left out
XMsource_ref source_ref iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
XMsource1 source1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
XMsource2 source2 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=2
XMsource3 source3 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=3
XMsource4 source4 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
XMsource5 source5 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=5
XMsource6 source6 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=6
XMsource7 source7 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=7
XMsource8 source8 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=8
XMsource9 source9 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=9
XMsource10 source10 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=10
XMsource11 source11 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=11
XMsource12 source12 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=12
XMsource13 source13 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=13
XMsource14 source14 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=14
XMsource15 source15 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=15
XMsource_min source_min iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=4
XMbias bias iref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=2
* CASCODES
* 2 um of width for each uA, in fingers of at most 8 um; the diode's cascode drain is the gate line
XMC0 iref cascode_gate source_ref vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XMC1 lvl1 cascode_gate source1 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XMC2 lvl2 cascode_gate source2 vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMC3 lvl3 cascode_gate source3 vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMC4 lvl4 cascode_gate source4 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMC5 lvl5 cascode_gate source5 vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XMC6 lvl6 cascode_gate source6 vdd sg13_lv_pmos w=12u l=1u ng=2 m=1
XMC7 lvl7 cascode_gate source7 vdd sg13_lv_pmos w=14u l=1u ng=2 m=1
XMC8 lvl8 cascode_gate source8 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XMC9 lvl9 cascode_gate source9 vdd sg13_lv_pmos w=18u l=1u ng=3 m=1
XMC10 lvl10 cascode_gate source10 vdd sg13_lv_pmos w=20.01u l=1u ng=3 m=1
XMC11 lvl11 cascode_gate source11 vdd sg13_lv_pmos w=22.005u l=1u ng=3 m=1
XMC12 lvl12 cascode_gate source12 vdd sg13_lv_pmos w=24u l=1u ng=3 m=1
XMC13 lvl13 cascode_gate source13 vdd sg13_lv_pmos w=26u l=1u ng=4 m=1
XMC14 lvl14 cascode_gate source14 vdd sg13_lv_pmos w=28u l=1u ng=4 m=1
XMC15 lvl15 cascode_gate source15 vdd sg13_lv_pmos w=30u l=1u ng=4 m=1
XMC16 imin cascode_gate source_min vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
* CASCODE BIAS
* Two array units feed an nmos mirror, whose copy pulls the same current out of a weak pmos diode
XMN1 bias bias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMN2 cascode_gate bias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB cascode_gate cascode_gate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* GATE LINE CAPACITOR
XMCAP vdd cascode_gate vdd vdd sg13_lv_pmos w=40u l=8.5u ng=4 m=1
.ends
