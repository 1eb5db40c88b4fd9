Comparator delay against overdrive, with the latch released at each input step as in the converter

* en_latch holds the latch for 5 ns of each 20 ns period and releases it at every multiple of 20 ns.
* Each case sets its first current 40 ns before a release, and steps through zero at that release.
* The smallest currents get longer windows, since the node integrates them.
* The node carries 30 fF, a signal copy and a level cascode with their lines; out a flip-flop input.
Vdd vdd 0 {vdd}
Ven en_latch 0 dc {vdd} pulse(0 {vdd} 15n 100p 100p 4.9n 20n)
Iin 0 iin dc 0 pwl(0 -0.5u 40n -0.5u 40.1n 0.5u
+ 120n 0.5u 120.1n -0.5u 160n -0.5u 160.1n -10u 200n -10u 200.1n 10u
+ 280n 10u 280.1n -10u 320n -10u 320.1n -1u 360n -1u 360.1n 1u
+ 440n 1u 440.1n -1u 480n -1u 480.1n -0.1u 520n -0.1u 520.1n 0.1u
+ 640n 0.1u 640.1n -0.1u 720n -0.1u 720.1n -14.5u 760n -14.5u 760.1n 0.25u
+ 800n 0.25u 800.1n 15u 840n 15u 840.1n -0.25u 880n -0.25u 880.1n 1u
+ 940n 1u 940.1n -1u 1000n -1u 1000.1n -0.01u 1040n -0.01u 1040.1n 0.01u
+ 1240n 0.01u 1240.1n -0.01u)
Cnode iin 0 30f
Cout out 0 5f
Xdut iin en_latch out vdd 0 currentcomp

.control
set num_threads=1

* TRIP POINT
* The operating point takes the sources' DC values, which hold the comparator in reset with
* nothing on its input, so that the reset gate joins the first inverter's input and output. The
* transient starts from the waveforms' values at zero.
op
let trip_v = v(iin)
echo trip_v = $&trip_v

* A step of at most 50 ps keeps each delay within 0.01 ns of a run at 20 ps steps.
tran 20p 1440n 0 50p
let half = v(vdd)[0]/2

* DELAYS
* out falls when current flows into iin and rises when it is drawn out. Each delay ends at the
* last crossing in its window, so that a glitch at a release cannot pass for a decision. A case
* that does not decide within its window keeps the time -1 and prints no delay.
let t_half_up = -1
let t_half_down = -1
let t_10u_up = -1
let t_10u_down = -1
let t_1u_up = -1
let t_1u_down = -1
let t_100n_up = -1
let t_100n_down = -1
let t_overload_up = -1
let t_overload_down = -1
let t_10n_up = -1
let t_10n_down = -1
meas tran t_half_up when v(out)=$&half fall=last from=40n to=80n
meas tran t_half_down when v(out)=$&half rise=last from=120n to=160n
meas tran t_10u_up when v(out)=$&half fall=last from=200n to=240n
meas tran t_10u_down when v(out)=$&half rise=last from=280n to=320n
meas tran t_1u_up when v(out)=$&half fall=last from=360n to=400n
meas tran t_1u_down when v(out)=$&half rise=last from=440n to=480n
meas tran t_100n_up when v(out)=$&half fall=last from=520n to=600n
meas tran t_100n_down when v(out)=$&half rise=last from=640n to=720n
meas tran t_overload_up when v(out)=$&half fall=last from=760n to=800n
meas tran t_overload_down when v(out)=$&half rise=last from=840n to=880n
meas tran t_10n_up when v(out)=$&half fall=last from=1040n to=1240n
meas tran t_10n_down when v(out)=$&half rise=last from=1240n to=1440n

* WORSE OF BOTH SIGNS
compose half_ns values (t_half_up-40n) (t_half_down-120n)
compose u10_ns values (t_10u_up-200n) (t_10u_down-280n)
compose u1_ns values (t_1u_up-360n) (t_1u_down-440n)
compose n100_ns values (t_100n_up-520n) (t_100n_down-640n)
compose overload_ns values (t_overload_up-760n) (t_overload_down-840n)
compose n10_ns values (t_10n_up-1040n) (t_10n_down-1240n)
if t_half_up > 0 & t_half_down > 0
  let delay_half_ns = vecmax(half_ns)*1e9
  echo delay_half_ns = $&delay_half_ns
end
if t_10u_up > 0 & t_10u_down > 0
  let delay_10u_ns = vecmax(u10_ns)*1e9
  echo delay_10u_ns = $&delay_10u_ns
end
if t_1u_up > 0 & t_1u_down > 0
  let delay_1u_ns = vecmax(u1_ns)*1e9
  echo delay_1u_ns = $&delay_1u_ns
end
if t_100n_up > 0 & t_100n_down > 0
  let delay_100n_ns = vecmax(n100_ns)*1e9
  echo delay_100n_ns = $&delay_100n_ns
end
if t_overload_up > 0 & t_overload_down > 0
  let delay_overload_ns = vecmax(overload_ns)*1e9
  echo delay_overload_ns = $&delay_overload_ns
end
if t_10n_up > 0 & t_10n_down > 0
  let delay_10n_ns = vecmax(n10_ns)*1e9
  echo delay_10n_ns = $&delay_10n_ns
end

* SUPPLY
* two whole periods in each decided state at 1 LSB; the 1 uA drawn out of iin comes from vdd
meas tran idd_in avg i(Vdd) from=900n to=940n
meas tran idd_out avg i(Vdd) from=960n to=1000n
let supply_in = -idd_in*1e6
let supply_out = (-idd_out - 1u)*1e6
compose supply values supply_in supply_out
let supply_ua = vecmax(supply)
echo supply_ua = $&supply_ua
.endc
.end
