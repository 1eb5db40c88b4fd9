.subckt bank n1 n2 n3 en_latch t1 t2 t3 vdd vss
XC1 n1 en_latch t1 vdd vss currentcomp
XC2 n2 en_latch t2 vdd vss currentcomp
XC3 n3 en_latch t3 vdd vss currentcomp
.ends
