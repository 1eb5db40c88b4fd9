.subckt currentcomp iin en_latch out vdd vss
* FOLLOWERS
XMF1 vdd amp iin vss sg13_lv_nmos w=2.86u l=0.13u ng=2 m=1
XMF2 vss amp iin vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1

* FIRST INVERTER
XMA1 amp iin vss vss sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
XMA2 amp iin vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* RESET GATE
* Joins iin to amp while en_latch is high, which pulls the input back to the trip point
XMG1 amp en_latch iin vss sg13_lv_nmos w=0.15u l=0.865u ng=1 m=1
XMG2 amp en_b iin vdd sg13_lv_pmos w=0.6u l=0.865u ng=1 m=1

* SECOND INVERTER
XMB1 inverted amp vss vss sg13_lv_nmos w=0.15u l=0.95u ng=1 m=1
XMB2 inverted amp vdd vdd sg13_lv_pmos w=0.19u l=0.95u ng=1 m=1

* BUFFER
XMC1 sense inverted vss vss sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XMC2 sense inverted vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1

* EN_B INVERTER
XME1 en_b en_latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XME2 en_b en_latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* LATCH SWITCHES
* MT passes sense to hold while tracking, MH closes the loop from out while holding
XMT1 sense en_b hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMT2 hold en_latch sense vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMH1 out en_latch hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMH2 out en_b hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* SCHMITT TRIGGER
* Inverting, with feedback devices MS5 and MS6 from its output to the middle of each stack
XMS1 foot hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS2 trigger hold foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS5 foot trigger vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS3 head hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMS4 trigger hold head vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMS6 head trigger vss vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* OUTPUT INVERTER
XMQ1 out trigger vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ2 out trigger vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
