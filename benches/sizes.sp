Edge-size units against the kit's device of their description, fully on, drain at half the supply

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* NMOS UNITS, GATE AT VDD, SOURCE AND BULK AT 0
Vmin_n mid d_min_n 0
Xmin_n d_min_n vdd 0 0 unit_minimum_nmos
Vmin_n_ref mid d_min_n_ref 0
Xmin_n_ref d_min_n_ref vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

Vodd mid d_odd 0
Xodd d_odd vdd 0 0 unit_odd_length
Vodd_ref mid d_odd_ref 0
Xodd_ref d_odd_ref vdd 0 0 sg13_lv_nmos w=1u l=0.355u ng=2

Vshort mid d_short 0
Xshort d_short vdd 0 0 unit_short_gate
Vshort_ref mid d_short_ref 0
Xshort_ref d_short_ref vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

Vlong mid d_long 0
Xlong d_long vdd 0 0 unit_long_gate
Vlong_ref mid d_long_ref 0
Xlong_ref d_long_ref vdd 0 0 sg13_lv_nmos w=0.5u l=20u ng=1

* PMOS UNITS, GATE AT 0, SOURCE AND BULK AT VDD
Vmin_p d_min_p mid 0
Xmin_p d_min_p 0 vdd vdd unit_minimum_pmos
Vmin_p_ref d_min_p_ref mid 0
Xmin_p_ref d_min_p_ref 0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

Vmany d_many mid 0
Xmany d_many 0 vdd vdd unit_many_fingers
Vmany_ref d_many_ref mid 0
Xmany_ref d_many_ref 0 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=16

.control
set num_threads=1
op
let min_n = (i(Vmin_n)/i(Vmin_n_ref) - 1)*100
let odd = (i(Vodd)/i(Vodd_ref) - 1)*100
let short = (i(Vshort)/i(Vshort_ref) - 1)*100
let long = (i(Vlong)/i(Vlong_ref) - 1)*100
let min_p = (i(Vmin_p)/i(Vmin_p_ref) - 1)*100
let many = (i(Vmany)/i(Vmany_ref) - 1)*100
echo current_error_pct = $&min_n
echo current_error_pct = $&odd
echo current_error_pct = $&short
echo current_error_pct = $&long
echo current_error_pct = $&min_p
echo current_error_pct = $&many
.endc
.end
