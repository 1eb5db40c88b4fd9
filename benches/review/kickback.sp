Reference gate line kickback, input step from idle to 14.3 LSB
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 vnode=0.6 vstep=0.5
.temp 27

Vdd vdd 0 {vdd}
Iref line 0 4u
Xdiode line line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4

* LEVELS
X1 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
X2 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2
X3 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=3
X4 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4
X5 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=5
X6 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=6
X7 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=7
X8 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=8
X9 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=9
X10 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=10
X11 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=11
X12 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=12
X13 fall line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=13
X14 level14 line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=14
X15 held line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=15
Ximin held line vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4

* COMPARATOR NODES
Vfall fall 0 pwl(0 {vnode} 20n {vnode} 20.1n {vnode-vstep})
V14 level14 0 pwl(0 {vnode} 20n {vnode} 20.1n {vnode-vstep})
Vheld held 0 {vnode}

.control
set num_threads=1
* The run ends past ten time constants, so its last point is level 14's DC value.
tran 0.1n 3000n 0 2n
let last = length(time) - 1
let line_idle = v(line)[0]
let i14_idle = i(v14)[0]
let i14_dc = i(v14)[last]
* Skip the fall itself, where the drain current only charges the node capacitance.
let after = time gt 20.5n
let dip_mv = (line_idle - vecmin(v(line) + 10*(time lt 20n)))*1e3
let i14_idle_ua = i14_idle*1e6
let i14_dc_ua = i14_dc*1e6
let err14_lsb = (vecmax(i(v14)*after) - i14_dc)*1e6
let err14_pct = err14_lsb*1e-6/i14_dc*100
let recover_ns = (vecmax(time*after*(i(v14) - i14_dc gt 0.1u)) - 20.1n)*1e9
let above_input_ns = (vecmax(time*after*(i(v14) gt 14.3u)) - 20.1n)*1e9
let tau_ns = (vecmax(time*(line_idle - v(line) gt 0.3679e-3*dip_mv)) - 20.1n)*1e9
print dip_mv i14_idle_ua i14_dc_ua err14_lsb err14_pct recover_ns above_input_ns tau_ns
.endc
.end
