.subckt sigmirror15 iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx vss vdd
* ARRAY
* Each output is two half units of the 28 um2 signal unit; spare sites and the dummy ring are shorted to vss and left out
XMiin iin gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp1 cp1 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp2 cp2 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp3 cp3 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp4 cp4 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp5 cp5 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp6 cp6 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp7 cp7 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp8 cp8 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp9 cp9 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp10 cp10 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp11 cp11 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp12 cp12 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp13 cp13 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp14 cp14 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
XMcp15 cp15 gate vss vss sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
* REPLICA
* The comparator's first inverter at twice its width, input joined to output, sets vx at the trip point
XMR_N vx vx vss vss sg13_lv_nmos w=0.5u l=0.95u ng=1 m=1
XMR_P vx vx vdd vdd sg13_lv_pmos w=0.61u l=0.95u ng=1 m=1
* BIAS
* A beta multiplier whose resistor is an nmos in triode, with a start-up leg
XMB1 bias_n bias_n vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB2 bias_p bias_n bias_r vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMBR bias_r vdd vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
XMB3 bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMB4 bias_n bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMS1 bias_p start vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMS2 start vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS3 start bias_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
* AMPLIFIER
XM1 mirror iin tail vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM2 gate vx tail vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMA mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMB gate mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMT tail bias_n vss vss sg13_lv_nmos w=25u l=2u ng=4 m=1
* INPUT TERMINATION
* A pmos diode fed by a copy of the signal takes iin through the capacitor
XMTD term term vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMTS term gate vss vss sg13_lv_nmos w=5u l=5.6u ng=2 m=1
XMT0 term bias_n vss vss sg13_lv_nmos w=1.5u l=2u ng=1 m=1
XCT iin term cap_cmim w=25.8u l=25.8u m=1
* CLAMPS
* Each clamp is one hundredth or one thirtieth of its replica, which carries the bias from vx
XMCR upper_gate upper_gate vx vdd sg13_lv_pmos w=15u l=0.5u ng=4 m=1
XMCI upper_gate bias_n vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMCU vss upper_gate iin vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMLR lower_gate lower_gate vx vss sg13_lv_nmos w=15u l=0.5u ng=4 m=1
XMLI lower_gate bias_p vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMLC vdd lower_gate iin vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
