Signal copies at the comparator's trip point, their response to steps of the input and the amplifier's supply

* iin takes the input current from vdd, and one LSB is 1 uA.
* The input steps every 200 ns from 20 ns, from 0.5 to 15.5 uA, back to 0.5 uA, up again and down to 1.5 uA.
* The cell takes vdd through Vsupply, so that its current leaves out the input source and the trip replica.
Vdd vdd 0 {vdd}
Vsupply vdd vdd_cell 0
Iin vdd iin dc 0.5u pwl(0 0.5u 20n 0.5u 20.1n 15.5u 220n 15.5u 220.1n 0.5u
+ 420n 0.5u 420.1n 15.5u 620n 15.5u 620.1n 1.5u)
Xdut iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx 0 vdd_cell sigmirror15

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

* DC COPIES
* Every node moves to the trip point before the copies are read.
op
let trip_v = v(trip)
echo trip_v = $&trip_v
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vcopy$k dc = $&trip_v
end
* At half an LSB the input clamp's leakage shows.
alter iin dc = 0.5u
op
let err_half_lsb = (-i(vcopy15) - 0.5u)*1e6
let supply_half = i(vsupply)*1e6
set supply_half = $&supply_half
echo err_half_lsb = $&err_half_lsb
alter iin dc = 1u
op
let err1_lsb = (-i(vcopy15) - 1u)*1e6
echo err1_lsb = $&err1_lsb
alter iin dc = 16u
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = (-i(vcopy$k) - 16u)*1e6
  echo copy_error_lsb = $&error
end
let err16_lsb = (-i(vcopy15) - 16u)*1e6
echo err16_lsb = $&err16_lsb

* SUPPLY
let supply_full = i(vsupply)*1e6
compose supply values $supply_half supply_full
let supply_ua = vecmax(supply)
echo supply_ua = $&supply_ua

* STEPS
* Gear integration, since the trapezoidal rule rings in the current of an ideal source that
* drives the extracted RC net.
alter iin dc = 0.5u
option method=gear
tran 0.2n 820n 0 0.5n
let copy = -i(vcopy15)

* Each step settles to the copy's value at the end of its window, and its settling ends at the
* last crossing of the band of 0.25 uA about that value. A copy that never leaves the band keeps
* the step's own time.
* first rise
meas tran start_rise1 find copy at=20n
meas tran final_rise1 find copy at=220n
meas tran peak_rise1 max copy from=20n to=220n
let band_rise1 = abs(copy - final_rise1)
let settled_rise1 = 20n
meas tran settled_rise1 when band_rise1=0.25u cross=last from=20n to=220n

* fall to half an LSB
meas tran start_fall1 find copy at=220n
meas tran final_fall1 find copy at=420n
meas tran peak_fall1 min copy from=220n to=420n
let band_fall1 = abs(copy - final_fall1)
let settled_fall1 = 220n
meas tran settled_fall1 when band_fall1=0.25u cross=last from=220n to=420n

* second rise
meas tran start_rise2 find copy at=420n
meas tran final_rise2 find copy at=620n
meas tran peak_rise2 max copy from=420n to=620n
let band_rise2 = abs(copy - final_rise2)
let settled_rise2 = 420n
meas tran settled_rise2 when band_rise2=0.25u cross=last from=420n to=620n

* fall to 1.5 LSB
meas tran start_fall2 find copy at=620n
meas tran final_fall2 find copy at=820n
meas tran peak_fall2 min copy from=620n to=820n
let band_fall2 = abs(copy - final_fall2)
let settled_fall2 = 620n
meas tran settled_fall2 when band_fall2=0.25u cross=last from=620n to=820n

let settle_rise1 = settled_rise1 - 20n
let settle_fall1 = settled_fall1 - 220n
let settle_rise2 = settled_rise2 - 420n
let settle_fall2 = settled_fall2 - 620n
let step_rise1 = final_rise1 - start_rise1
let step_fall1 = start_fall1 - final_fall1
let step_rise2 = final_rise2 - start_rise2
let step_fall2 = start_fall2 - final_fall2

* A copy that leaves its band in the last 50 ns of a window has no settled value, so that step
* prints nothing. A copy that moves less than its band has taken no step, so it prints no overshoot.

* RISING STEPS, THE WORSE OF BOTH
if settle_rise1 <= 150n & settle_rise2 <= 150n
  if step_rise1 > 0.25u & step_rise2 > 0.25u
    compose rise_over values ((peak_rise1 - final_rise1)/step_rise1) ((peak_rise2 - final_rise2)/step_rise2)
    let overshoot_pct = vecmax(rise_over)*100
    echo overshoot_pct = $&overshoot_pct
  end
  compose rise_settle values settle_rise1 settle_rise2
  let settle_ns = vecmax(rise_settle)*1e9
  echo settle_ns = $&settle_ns
end

* FALL TO HALF AN LSB
if settle_fall1 <= 150n
  if step_fall1 > 0.25u
    let overshoot_pct = (final_fall1 - peak_fall1)/step_fall1*100
    echo overshoot_pct = $&overshoot_pct
  end
  let settle_ns = settle_fall1*1e9
  echo settle_ns = $&settle_ns
end

* FALL TO 1.5 LSB
if settle_fall2 <= 150n
  if step_fall2 > 0.25u
    let overshoot_pct = (final_fall2 - peak_fall2)/step_fall2*100
    echo overshoot_pct = $&overshoot_pct
  end
  let settle_ns = settle_fall2*1e9
  echo settle_ns = $&settle_ns
end
.endc
.end
