.subckt sigmirror15 iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx vss vdd
* INPUT UNIT AND COPIES
* Each is two half units in parallel. The layout's dummy ring and spare sites are shorted to vss and left out.
XMUIN iin vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU1 cp1 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU2 cp2 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU3 cp3 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU4 cp4 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU5 cp5 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU6 cp6 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU7 cp7 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU8 cp8 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU9 cp9 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU10 cp10 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU11 cp11 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU12 cp12 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU13 cp13 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU14 cp14 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
XMU15 cp15 vgate vss vss sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2

* REPLICA
* The comparator's first inverter at twice its width with input and output joined
XMRN vx vx vss vss sg13_lv_nmos w=0.5u l=0.95u ng=1 m=1
XMRP vx vx vdd vdd sg13_lv_pmos w=0.61u l=0.95u ng=1 m=1

* AMPLIFIER
XM1 load iin tail vss sg13_lv_nmos w=10u l=0.75u ng=4 m=1
XM2 vgate vx tail vss sg13_lv_nmos w=10u l=0.75u ng=4 m=1
XMP1 load load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XMP2 vgate load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XMT tail nbias vss vss sg13_lv_nmos w=25u l=2u ng=4 m=1

* BETA MULTIPLIER
* MBR is the resistor, an nmos held in triode by its gate at vdd
XMBN1 nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMBN2 pbias nbias degenerate vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMBR degenerate vdd vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
XMBP1 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMBP2 nbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* START-UP
* MSU2 pulls startup high until the bias runs and MSU3 pulls it down
XMSU1 pbias startup vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMSU2 startup vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMSU3 startup nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* INPUT TERMINATION
XMTD term term vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMTS term vgate vss vss sg13_lv_nmos w=5.2u l=6.5u ng=2 m=1
XMT0 term nbias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 m=1
XCT iin term cap_cmim w=35u l=35u m=1

* UPPER CLAMP
XMCR clamp_p clamp_p vx vdd sg13_lv_pmos w=15u l=0.5u ng=4 m=1
XMCI clamp_p nbias vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMCU vss clamp_p iin vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1

* LOWER CLAMP
XMLR clamp_n clamp_n vx vss sg13_lv_nmos w=15u l=0.5u ng=4 m=1
XMLI clamp_n pbias vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMLC vdd clamp_n iin vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
