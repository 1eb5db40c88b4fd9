Steps of the signal copies about the comparator's trip point

* iin takes the input current from vdd through Vsense, I_OUT and the pedestal of 2 uA, and one LSB
* is 1 uA. I_OUT steps every 400 ns from 20 ns, through 0.5, 15.5, 14.5, 15.5, 1.5, 0.5, 1.5, 15.5,
* 0.5, 15.5 and 8.5 uA, which gives the full steps both ways, the falls to 1.5 and 8.5 uA and steps
* of one LSB near either end.
Vdd vdd 0 {vdd}
Iin vdd iin_source dc 2.5u pwl(0 2.5u 20n 2.5u 20.1n 17.5u 420n 17.5u
+ 420.1n 16.5u 820n 16.5u 820.1n 17.5u 1220n 17.5u
+ 1220.1n 3.5u 1620n 3.5u 1620.1n 2.5u 2020n 2.5u
+ 2020.1n 3.5u 2420n 3.5u 2420.1n 17.5u 2820n 17.5u
+ 2820.1n 2.5u 3220n 2.5u 3220.1n 17.5u 3620n 17.5u
+ 3620.1n 10.5u)
Vsense iin_source iin 0
Xdut iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx 0 vdd sigmirror15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
* The copies sink their current, so it flows out of each node source and reads negative.
Vcopy1 cp1 0 0.5
Vcopy2 cp2 0 0.5
Vcopy3 cp3 0 0.5
Vcopy4 cp4 0 0.5
Vcopy5 cp5 0 0.5
Vcopy6 cp6 0 0.5
Vcopy7 cp7 0 0.5
Vcopy8 cp8 0 0.5
Vcopy9 cp9 0 0.5
Vcopy10 cp10 0 0.5
Vcopy11 cp11 0 0.5
Vcopy12 cp12 0 0.5
Vcopy13 cp13 0 0.5
Vcopy14 cp14 0 0.5
Vcopy15 cp15 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIP POINT
op
let trip_v = v(trip)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vcopy$k dc = $&trip_v
end

* OPERATING POINTS
* Every level of the steps lies on this sweep, I_OUT from 0.5 to 15.5 uA with the pedestal, which
* gives the value each step settles to.
dc iin 2.5u 17.5u 0.5u
let input = i(vsense)
let copy = -i(vcopy15)
wrdata sigsteps_dc.txt input copy

* STEPS
* Gear integration, since the trapezoidal rule rings in the current of an ideal source that
* drives the extracted RC net.
option method=gear
tran 0.2n 4020n 0 0.5n
let input = i(vsense)
let copy = -i(vcopy15)
wrdata sigsteps_tran.txt input copy
.endc
.end
