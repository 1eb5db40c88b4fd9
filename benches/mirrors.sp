Signal copy 15 against reference level 15 in one sample, both at the comparator's trip point

* iref sinks 8 uA, so a reference unit and the LSB carry 1 uA. iin takes I_OUT of 15 uA from vdd
* and the reference's pedestal through Vped, so copy 15 and level 15 both carry the pedestal.
Vdd vdd 0 {vdd}
Iref iref 0 8u
Xref iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin iped vdd 0 reference15
Iin vdd iin 15u
Vped iped iin 0
Xmirror iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx 0 vdd sigmirror15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
* Every output goes to a node source that follows the trip point, so that one operating point
* gives both currents. Level 15 flows into its node and copy 15 out of its own.
Elevel1 level_hold1 0 trip 0 1
Vlevel1 lvl1 level_hold1 0
Elevel2 level_hold2 0 trip 0 1
Vlevel2 lvl2 level_hold2 0
Elevel3 level_hold3 0 trip 0 1
Vlevel3 lvl3 level_hold3 0
Elevel4 level_hold4 0 trip 0 1
Vlevel4 lvl4 level_hold4 0
Elevel5 level_hold5 0 trip 0 1
Vlevel5 lvl5 level_hold5 0
Elevel6 level_hold6 0 trip 0 1
Vlevel6 lvl6 level_hold6 0
Elevel7 level_hold7 0 trip 0 1
Vlevel7 lvl7 level_hold7 0
Elevel8 level_hold8 0 trip 0 1
Vlevel8 lvl8 level_hold8 0
Elevel9 level_hold9 0 trip 0 1
Vlevel9 lvl9 level_hold9 0
Elevel10 level_hold10 0 trip 0 1
Vlevel10 lvl10 level_hold10 0
Elevel11 level_hold11 0 trip 0 1
Vlevel11 lvl11 level_hold11 0
Elevel12 level_hold12 0 trip 0 1
Vlevel12 lvl12 level_hold12 0
Elevel13 level_hold13 0 trip 0 1
Vlevel13 lvl13 level_hold13 0
Elevel14 level_hold14 0 trip 0 1
Vlevel14 lvl14 level_hold14 0
Elevel15 level_hold15 0 trip 0 1
Vlevel15 lvl15 level_hold15 0
Elevel_min level_hold_min 0 trip 0 1
Vlevel_min imin level_hold_min 0
Ecopy1 copy_hold1 0 trip 0 1
Vcopy1 cp1 copy_hold1 0
Ecopy2 copy_hold2 0 trip 0 1
Vcopy2 cp2 copy_hold2 0
Ecopy3 copy_hold3 0 trip 0 1
Vcopy3 cp3 copy_hold3 0
Ecopy4 copy_hold4 0 trip 0 1
Vcopy4 cp4 copy_hold4 0
Ecopy5 copy_hold5 0 trip 0 1
Vcopy5 cp5 copy_hold5 0
Ecopy6 copy_hold6 0 trip 0 1
Vcopy6 cp6 copy_hold6 0
Ecopy7 copy_hold7 0 trip 0 1
Vcopy7 cp7 copy_hold7 0
Ecopy8 copy_hold8 0 trip 0 1
Vcopy8 cp8 copy_hold8 0
Ecopy9 copy_hold9 0 trip 0 1
Vcopy9 cp9 copy_hold9 0
Ecopy10 copy_hold10 0 trip 0 1
Vcopy10 cp10 copy_hold10 0
Ecopy11 copy_hold11 0 trip 0 1
Vcopy11 cp11 copy_hold11 0
Ecopy12 copy_hold12 0 trip 0 1
Vcopy12 cp12 copy_hold12 0
Ecopy13 copy_hold13 0 trip 0 1
Vcopy13 cp13 copy_hold13 0
Ecopy14 copy_hold14 0 trip 0 1
Vcopy14 cp14 copy_hold14 0
Ecopy15 copy_hold15 0 trip 0 1
Vcopy15 cp15 copy_hold15 0

* The operating point goes straight to gmin stepping. ngspice's plain Newton steps fail on
* these cells first, and skipping them saves about 0.5 s in each of the Monte Carlo runs.
.option noopiter

.control
set num_threads=1
op
let trip_v = v(trip)
echo trip_v = $&trip_v
* The copy's own error counts against what its input carries, and the combined error is the
* threshold's at level 15, copy against level.
let copy15_lsb = (-i(vcopy15) - 15u - i(vped))*1e6
let level15_lsb = (i(vlevel15) - 17u)*1e6
let pedestal_lsb = (i(vped) - 2u)*1e6
let combined_lsb = (-i(vcopy15) - i(vlevel15))*1e6
echo copy15_lsb = $&copy15_lsb
echo level15_lsb = $&level15_lsb
echo pedestal_lsb = $&pedestal_lsb
echo combined_lsb = $&combined_lsb
.endc
.end
