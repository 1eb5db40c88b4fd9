.subckt cmpbank15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 en_latch t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
XC1 n1 en_latch t1 vdd vss currentcomp
XC2 n2 en_latch t2 vdd vss currentcomp
XC3 n3 en_latch t3 vdd vss currentcomp
XC4 n4 en_latch t4 vdd vss currentcomp
XC5 n5 en_latch t5 vdd vss currentcomp
XC6 n6 en_latch t6 vdd vss currentcomp
XC7 n7 en_latch t7 vdd vss currentcomp
XC8 n8 en_latch t8 vdd vss currentcomp
XC9 n9 en_latch t9 vdd vss currentcomp
XC10 n10 en_latch t10 vdd vss currentcomp
XC11 n11 en_latch t11 vdd vss currentcomp
XC12 n12 en_latch t12 vdd vss currentcomp
XC13 n13 en_latch t13 vdd vss currentcomp
XC14 n14 en_latch t14 vdd vss currentcomp
XC15 n15 en_latch t15 vdd vss currentcomp
.ends
