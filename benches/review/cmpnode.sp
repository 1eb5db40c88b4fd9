Capacitance of one comparator node from a signal copy and a level cascode
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08 vnode=0.46
.temp -40

Vdd vdd 0 {vdd}

* SIGNAL COPY
* A signal copy of two half units at the node, its gate near the mid-scale bias
Vcopy copy 0 dc {vnode} ac 1
Xcopy copy copy_gate 0 0 sg13_lv_nmos w=2.6u l=6.5u ng=1 m=2
Vcopy_gate copy_gate 0 0.55

* LEVEL CASCODE
* The cascode of level 15 in reference15, the widest
Vcascode cascode 0 dc {vnode} ac 1
Xcascode cascode cascode_gate cascode_source vdd sg13_lv_pmos w=34u l=1u ng=5 m=1
Vcascode_gate cascode_gate 0 0.3
Vcascode_source cascode_source 0 0.86

.control
set num_threads=1
op
let copy_ua = -i(Vcopy)*1e6
let cascode_ua = i(Vcascode)*1e6
print copy_ua cascode_ua
ac lin 1 1meg 1meg
let copy_ff = -imag(i(Vcopy))/(2*pi*1e6)*1e15
let cascode_ff = -imag(i(Vcascode))/(2*pi*1e6)*1e15
print copy_ff cascode_ff
.endc
.end
