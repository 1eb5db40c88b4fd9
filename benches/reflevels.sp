Reference levels at the comparator's trip point

* iref sinks 8 uA, so one unit, the LSB, carries 1 uA. Level k carries k units and the pedestal
* of two more, which iped carries alone.
Vdd vdd 0 {vdd}
Iref iref 0 8u
Xref iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin iped vdd 0 reference15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
* Each node follows the trip point, so that one operating point gives every level.
Enode1 hold1 0 trip 0 1
Vnode1 lvl1 hold1 0
Enode2 hold2 0 trip 0 1
Vnode2 lvl2 hold2 0
Enode3 hold3 0 trip 0 1
Vnode3 lvl3 hold3 0
Enode4 hold4 0 trip 0 1
Vnode4 lvl4 hold4 0
Enode5 hold5 0 trip 0 1
Vnode5 lvl5 hold5 0
Enode6 hold6 0 trip 0 1
Vnode6 lvl6 hold6 0
Enode7 hold7 0 trip 0 1
Vnode7 lvl7 hold7 0
Enode8 hold8 0 trip 0 1
Vnode8 lvl8 hold8 0
Enode9 hold9 0 trip 0 1
Vnode9 lvl9 hold9 0
Enode10 hold10 0 trip 0 1
Vnode10 lvl10 hold10 0
Enode11 hold11 0 trip 0 1
Vnode11 lvl11 hold11 0
Enode12 hold12 0 trip 0 1
Vnode12 lvl12 hold12 0
Enode13 hold13 0 trip 0 1
Vnode13 lvl13 hold13 0
Enode14 hold14 0 trip 0 1
Vnode14 lvl14 hold14 0
Enode15 hold15 0 trip 0 1
Vnode15 lvl15 hold15 0
Enode_min hold_min 0 trip 0 1
Vnode_min imin hold_min 0
Enode_pedestal hold_pedestal 0 trip 0 1
Vnode_pedestal iped hold_pedestal 0

* The operating point goes straight to gmin stepping. ngspice's plain Newton steps fail on
* these cells first, and skipping them saves about 2 s in each of the Monte Carlo runs.
.option noopiter

.control
set num_threads=1
op
let trip_v = v(trip)
echo trip_v = $&trip_v
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = (i(vnode$k) - ($k + 2)*1u)*1e6
  echo error_lsb = $&error
end
let err1_lsb = (i(vnode1) - 3u)*1e6
let err15_lsb = (i(vnode15) - 17u)*1e6
let imin_lsb = (i(vnode_min) - 4u)*1e6
let pedestal_lsb = (i(vnode_pedestal) - 2u)*1e6
echo err1_lsb = $&err1_lsb
echo err15_lsb = $&err15_lsb
echo imin_lsb = $&imin_lsb
echo pedestal_lsb = $&pedestal_lsb
.endc
.end
