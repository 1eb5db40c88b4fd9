.subckt currentcomp iin en_latch out vdd vss
* FOLLOWERS
XMF1 iin amp vdd vss sg13_lv_nmos w=2.86u l=0.13u ng=2 m=1
XMF2 iin amp vss vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
* AMPLIFIER
XMA1 amp iin vss vss sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
XMA2 amp iin vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1
* RESET
* While the latch holds, a long transmission gate pulls iin back towards the trip point
XMG1 iin en_latch amp vss sg13_lv_nmos w=0.15u l=0.865u ng=1 m=1
XMG2 iin en_b amp vdd sg13_lv_pmos w=0.6u l=0.865u ng=1 m=1
* SECOND STAGE
XMB1 second amp vss vss sg13_lv_nmos w=0.15u l=0.95u ng=1 m=1
XMB2 second amp vdd vdd sg13_lv_pmos w=0.19u l=0.95u ng=1 m=1
* BUFFER
XMC1 sense second vss vss sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XMC2 sense second vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
* LATCH SWITCHES
XME1 en_b en_latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XME2 en_b en_latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMT1 hold en_b sense vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMT2 sense en_latch hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMH1 hold en_latch out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMH2 hold en_b out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* SCHMITT TRIGGER
XMS1 lower hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS2 decide hold lower vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS5 vdd decide lower vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS3 upper hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMS4 decide hold upper vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMS6 vss decide upper vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* OUTPUT
XMQ1 out decide vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ2 out decide vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
