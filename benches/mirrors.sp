Signal copy 15 against reference level 15 in one sample, both at the comparator's trip point

* iref sinks 8 uA, so a reference unit and the LSB carry 1 uA, and iin takes 15 uA from vdd.
Vdd vdd 0 {vdd}
Iref iref 0 8u
Xref iref lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 lvl13 lvl14 lvl15 imin vdd 0 reference15
Iin vdd iin 15u
Xmirror iin cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 vx 0 vdd sigmirror15

* TRIP POINT
* A replica of the comparator's first inverter with its input and output joined.
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1

* NODES
* Every output goes to a node source, which moves to the trip point before anything is read.
* Level 15 flows into its node and copy 15 out of its own.
Vlevel1 lvl1 0 0.5
Vlevel2 lvl2 0 0.5
Vlevel3 lvl3 0 0.5
Vlevel4 lvl4 0 0.5
Vlevel5 lvl5 0 0.5
Vlevel6 lvl6 0 0.5
Vlevel7 lvl7 0 0.5
Vlevel8 lvl8 0 0.5
Vlevel9 lvl9 0 0.5
Vlevel10 lvl10 0 0.5
Vlevel11 lvl11 0 0.5
Vlevel12 lvl12 0 0.5
Vlevel13 lvl13 0 0.5
Vlevel14 lvl14 0 0.5
Vlevel15 lvl15 0 0.5
Vlevel_min imin 0 0.5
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
op
let trip_v = v(trip)
echo trip_v = $&trip_v
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vlevel$k dc = $&trip_v
  alter vcopy$k dc = $&trip_v
end
alter vlevel_min dc = $&trip_v
op
let copy15_lsb = (-i(vcopy15) - 15u)*1e6
let level15_lsb = (i(vlevel15) - 15u)*1e6
let combined_lsb = copy15_lsb - level15_lsb
echo copy15_lsb = $&copy15_lsb
echo level15_lsb = $&level15_lsb
echo combined_lsb = $&combined_lsb
.endc
.end
