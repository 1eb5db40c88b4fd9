.subckt bank n1 n2 n3 en_latch t1 t2 t3 vdd vss
XC1 n1 en_latch t1 vdd vss currentcomp
* the second comparator's input and en_latch change places
XC2 en_latch n2 t2 vdd vss currentcomp
XC3 n3 en_latch t3 vdd vss currentcomp
.ends
