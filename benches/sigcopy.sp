Signal copies at the comparator's trip point and the amplifier's supply

* iin takes the input current from vdd, I_OUT and the pedestal of 2 uA, and one LSB is 1 uA.
* The cell takes vdd through Vsupply, so that its current leaves out the input source and the trip replica.
Vdd vdd 0 {vdd}
Vsupply vdd vdd_cell 0
Iin vdd iin dc 2.5u
Xdut iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx 0 vdd_cell sigmirror15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
* Each node follows the trip point. The copies sink their current, so it flows out of each node
* source and reads negative.
Enode1 hold1 0 trip 0 1
Vcopy1 cp1 hold1 0
Enode2 hold2 0 trip 0 1
Vcopy2 cp2 hold2 0
Enode3 hold3 0 trip 0 1
Vcopy3 cp3 hold3 0
Enode4 hold4 0 trip 0 1
Vcopy4 cp4 hold4 0
Enode5 hold5 0 trip 0 1
Vcopy5 cp5 hold5 0
Enode6 hold6 0 trip 0 1
Vcopy6 cp6 hold6 0
Enode7 hold7 0 trip 0 1
Vcopy7 cp7 hold7 0
Enode8 hold8 0 trip 0 1
Vcopy8 cp8 hold8 0
Enode9 hold9 0 trip 0 1
Vcopy9 cp9 hold9 0
Enode10 hold10 0 trip 0 1
Vcopy10 cp10 hold10 0
Enode11 hold11 0 trip 0 1
Vcopy11 cp11 hold11 0
Enode12 hold12 0 trip 0 1
Vcopy12 cp12 hold12 0
Enode13 hold13 0 trip 0 1
Vcopy13 cp13 hold13 0
Enode14 hold14 0 trip 0 1
Vcopy14 cp14 hold14 0
Enode15 hold15 0 trip 0 1
Vcopy15 cp15 hold15 0

.control
set num_threads=1

* DC COPIES
* Each copy carries I_OUT and the pedestal, and the comparator weighs it against the level that
* carries the same pedestal. Points 0, 1, 29 and 31 of the sweep are I_OUT of 0.5, 1, 15 and 16 uA.
* At half an LSB the input clamp's leakage shows.
dc iin 2.5u 18u 0.5u
let trip_v = v(trip)[0]
echo trip_v = $&trip_v
let err_half_lsb = (-i(vcopy15)[0] - 2.5u)*1e6
echo err_half_lsb = $&err_half_lsb
let err1_lsb = (-i(vcopy15)[1] - 3u)*1e6
echo err1_lsb = $&err1_lsb
let err15_lsb = (-i(vcopy15)[29] - 17u)*1e6
echo err15_lsb = $&err15_lsb
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = (-i(vcopy$k)[31] - 18u)*1e6
  echo copy_error_lsb = $&error
end
let err16_lsb = (-i(vcopy15)[31] - 18u)*1e6
echo err16_lsb = $&err16_lsb

* SUPPLY
let supply_half = i(vsupply)[0]*1e6
let supply_full = i(vsupply)[31]*1e6
compose supply values supply_half supply_full
let supply_ua = vecmax(supply)
echo supply_ua = $&supply_ua
.endc
.end
