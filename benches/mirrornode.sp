Mirror ratio error, each output held at 0.4 V and at 0.6 V, the range of the comparator node
.param unit_n=16u unit_p=1u

Vdd vdd 0 {vdd}

* BOTH MIRRORS AT EACH NODE VOLTAGE
Vnode4 node4 0 0.4
Vnode6 node6 0 0.6
Iin_n4 vdd in_n4 {4*unit_n}
Xn4 in_n4 out_n41 out_n42 out_n43 0 0 mirror_nmos
Vn41 node4 out_n41 0
Vn42 node4 out_n42 0
Vn43 node4 out_n43 0
Iin_n6 vdd in_n6 {4*unit_n}
Xn6 in_n6 out_n61 out_n62 out_n63 0 0 mirror_nmos
Vn61 node6 out_n61 0
Vn62 node6 out_n62 0
Vn63 node6 out_n63 0
Iin_p4 in_p4 0 {4*unit_p}
Xp4 in_p4 out_p41 out_p42 out_p43 vdd vdd mirror_pmos
Vp41 out_p41 node4 0
Vp42 out_p42 node4 0
Vp43 out_p43 node4 0
Iin_p6 in_p6 0 {4*unit_p}
Xp6 in_p6 out_p61 out_p62 out_p63 vdd vdd mirror_pmos
Vp61 out_p61 node6 0
Vp62 out_p62 node6 0
Vp63 out_p63 node6 0

.control
set num_threads=1
op
* The diodes hold 4 units each; an output of k units should carry k/4 of the input.
let unit_n = @iin_n4[dc]/4
let unit_p = @iin_p4[dc]/4
let e41 = (i(Vn41)/(2*unit_n) - 1)*100
let e42 = (i(Vn42)/(4*unit_n) - 1)*100
let e43 = (i(Vn43)/(8*unit_n) - 1)*100
let e44 = (i(Vp41)/(4*unit_p) - 1)*100
let e45 = (i(Vp42)/(8*unit_p) - 1)*100
let e46 = (i(Vp43)/(15*unit_p) - 1)*100
let e61 = (i(Vn61)/(2*unit_n) - 1)*100
let e62 = (i(Vn62)/(4*unit_n) - 1)*100
let e63 = (i(Vn63)/(8*unit_n) - 1)*100
let e64 = (i(Vp61)/(4*unit_p) - 1)*100
let e65 = (i(Vp62)/(8*unit_p) - 1)*100
let e66 = (i(Vp63)/(15*unit_p) - 1)*100
echo ratio_error_04_pct = $&e41
echo ratio_error_04_pct = $&e42
echo ratio_error_04_pct = $&e43
echo ratio_error_04_pct = $&e44
echo ratio_error_04_pct = $&e45
echo ratio_error_04_pct = $&e46
echo ratio_error_06_pct = $&e61
echo ratio_error_06_pct = $&e62
echo ratio_error_06_pct = $&e63
echo ratio_error_06_pct = $&e64
echo ratio_error_06_pct = $&e65
echo ratio_error_06_pct = $&e66
.endc
.end
