.subckt cmpbank15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 en_latch t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
* COMPARATORS
* currentcomp takes iin en_latch out vdd vss, by position
XCMP1 n1 en_latch t1 vdd vss currentcomp
XCMP2 n2 en_latch t2 vdd vss currentcomp
XCMP3 n3 en_latch t3 vdd vss currentcomp
XCMP4 n4 en_latch t4 vdd vss currentcomp
XCMP5 n5 en_latch t5 vdd vss currentcomp
XCMP6 n6 en_latch t6 vdd vss currentcomp
XCMP7 n7 en_latch t7 vdd vss currentcomp
XCMP8 n8 en_latch t8 vdd vss currentcomp
XCMP9 n9 en_latch t9 vdd vss currentcomp
XCMP10 n10 en_latch t10 vdd vss currentcomp
XCMP11 n11 en_latch t11 vdd vss currentcomp
XCMP12 n12 en_latch t12 vdd vss currentcomp
XCMP13 n13 en_latch t13 vdd vss currentcomp
XCMP14 n14 en_latch t14 vdd vss currentcomp
XCMP15 n15 en_latch t15 vdd vss currentcomp
.ends
