Reference level 15 against its node voltage, held and stepped

* iref sinks 8 uA, so one unit, the LSB, carries 1 uA, and level 15 carries 17 uA with the pedestal.
* Each output feeds a node source, and a fall source in series lets nodes 1 to 14 drop by 0.5 V.
Vdd vdd 0 {vdd}
Iref iref 0 8u
Xref iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin iped vdd 0 reference15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
Vfall1 lvl1 node1 pwl(0 0 20n 0 20.1n -0.5)
Vfall2 lvl2 node2 pwl(0 0 20n 0 20.1n -0.5)
Vfall3 lvl3 node3 pwl(0 0 20n 0 20.1n -0.5)
Vfall4 lvl4 node4 pwl(0 0 20n 0 20.1n -0.5)
Vfall5 lvl5 node5 pwl(0 0 20n 0 20.1n -0.5)
Vfall6 lvl6 node6 pwl(0 0 20n 0 20.1n -0.5)
Vfall7 lvl7 node7 pwl(0 0 20n 0 20.1n -0.5)
Vfall8 lvl8 node8 pwl(0 0 20n 0 20.1n -0.5)
Vfall9 lvl9 node9 pwl(0 0 20n 0 20.1n -0.5)
Vfall10 lvl10 node10 pwl(0 0 20n 0 20.1n -0.5)
Vfall11 lvl11 node11 pwl(0 0 20n 0 20.1n -0.5)
Vfall12 lvl12 node12 pwl(0 0 20n 0 20.1n -0.5)
Vfall13 lvl13 node13 pwl(0 0 20n 0 20.1n -0.5)
Vfall14 lvl14 node14 pwl(0 0 20n 0 20.1n -0.5)
Vnode1 node1 0 0.5
Vnode2 node2 0 0.5
Vnode3 node3 0 0.5
Vnode4 node4 0 0.5
Vnode5 node5 0 0.5
Vnode6 node6 0 0.5
Vnode7 node7 0 0.5
Vnode8 node8 0 0.5
Vnode9 node9 0 0.5
Vnode10 node10 0 0.5
Vnode11 node11 0 0.5
Vnode12 node12 0 0.5
Vnode13 node13 0 0.5
Vnode14 node14 0 0.5
Vnode15 lvl15 0 0.5
Vnode_min imin 0 0.5
Vnode_pedestal iped 0 0.5

.control
set num_threads=1

* TRIP POINT
op
let trip_v = v(trip)
echo trip_v = $&trip_v
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vnode$k dc = $&trip_v
end
alter vnode_min dc = $&trip_v
alter vnode_pedestal dc = $&trip_v
op
let level15 = i(vnode15)
set level15 = $&level15

* COMPLIANCE
* Level 15 against its value at the trip point, its node from 0.42 V to 0.6 V in 10 mV steps.
dc vnode15 0.42 0.6 0.01
let compliance_lsb = vecmax(abs(i(vnode15) - $level15))*1e6
echo compliance_lsb = $&compliance_lsb

* KICK
* Nodes 1 to 14 start at 0.6 V and fall to 0.1 V at 20 ns. Level 15, I_MIN and the pedestal stay
* at the trip point.
* Its DC value is the first point of the run, and the error counts from 9 ns after the fall.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vnode$k dc = 0.6
end
* Gear integration, since the trapezoidal rule rings in the current of an ideal source that
* drives the extracted RC net.
option method=gear
* Steps of at most 20 ps, since the current into level 15 just after the fall is fast on the
* extracted RC net and longer steps integrate it short.
tran 20p 60n 0 20p
let before = i(vnode15)[0]
let after = time ge 29.1n
let kick_lsb = vecmax(abs(i(vnode15) - before)*after)*1e6
echo kick_lsb = $&kick_lsb
* The fall comes with a release of the latch, and the next hold starts 15 ns later. The node
* integrates the difference current in between, so the signed mean of the error counts there.
* meas avg read a stand-in's pulse 3 % high where meas integ read it exactly, so the mean comes
* from the charge.
meas tran level15_charge integ i(vnode15) from=20n to=35n
let kick_window_lsb = (level15_charge/15n - before)*1e6
echo kick_window_lsb = $&kick_window_lsb
* signoff names the extracted nets after the schematic, so the cascode gate line is vcas
meas tran line_start find v(xref.vcas) at=19n
meas tran line_low min v(xref.vcas) from=20.2n to=60n
let line_dip_mv = (line_start - line_low)*1e3
echo line_dip_mv = $&line_dip_mv
.endc
.end
