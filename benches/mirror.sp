Mirror ratio error, each output held at its diode's voltage
.param unit_n=16u unit_p=1u

Vdd vdd 0 {vdd}

* NMOS MIRROR, SIGNAL COPY UNITS
Iin_n vdd in_n {4*unit_n}
Xn in_n out_n1 out_n2 out_n3 0 0 mirror_nmos
En1 hold_n1 0 in_n 0 1
Vn1 hold_n1 out_n1 0
En2 hold_n2 0 in_n 0 1
Vn2 hold_n2 out_n2 0
En3 hold_n3 0 in_n 0 1
Vn3 hold_n3 out_n3 0

* PMOS MIRROR, REFERENCE UNITS
Iin_p in_p 0 {4*unit_p}
Xp in_p out_p1 out_p2 out_p3 vdd vdd mirror_pmos
Ep1 hold_p1 0 in_p 0 1
Vp1 out_p1 hold_p1 0
Ep2 hold_p2 0 in_p 0 1
Vp2 out_p2 hold_p2 0
Ep3 hold_p3 0 in_p 0 1
Vp3 out_p3 hold_p3 0

.control
set num_threads=1
op
* The diodes hold 4 units each; an output of k units should carry k/4 of the input.
let unit_n = @iin_n[dc]/4
let unit_p = @iin_p[dc]/4
let n1 = (i(Vn1)/(2*unit_n) - 1)*100
let n2 = (i(Vn2)/(4*unit_n) - 1)*100
let n3 = (i(Vn3)/(8*unit_n) - 1)*100
let p1 = (i(Vp1)/(4*unit_p) - 1)*100
let p2 = (i(Vp2)/(8*unit_p) - 1)*100
let p3 = (i(Vp3)/(15*unit_p) - 1)*100
echo ratio_error_pct = $&n1
echo ratio_error_pct = $&n2
echo ratio_error_pct = $&n3
echo ratio_error_pct = $&p1
echo ratio_error_pct = $&p2
echo ratio_error_pct = $&p3
.endc
.end
