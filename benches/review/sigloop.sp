Loop gain of the signal mirror with its gate line cut at the amplifier's output
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include sigloop_cell.spice

Vdd vdd 0 {vdd}
Iin vdd iin 2.5u

* TRIP POINT
Xtrip_n trip trip 0 0 sg13_lv_nmos w=0.25u l=0.95u ng=1 m=1
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.305u l=0.95u ng=1 m=1
Ecopy node 0 trip 0 1
Xmirror iin node node node node node node node node node node node node node node node vx 0 vdd gate_amp gate sigloop

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for the AC run. The
* amplifier then drives the gates of 17 units, the line's 16 and the copy that feeds its input
* termination, and the line itself is driven through the large capacitor.
Lbreak gate_amp gate 1e6
Cinject gate inject 1
Vinject inject 0 dc 0 ac 1
Vload load 0 0.45
Xload load gate_amp 0 0 sg13_lv_nmos w=5.2u l=6.5u ng=2 m=17

.control
set num_threads=1
* The input carries I_OUT and the pedestal of 2 uA from reference15's iped.
foreach signal 0.5u 2u 8u 16u
  let current = $signal + 2u
  alter iin dc = $&current
  ac dec 20 1e4 1e10
  let gain = mag(-v(gate_amp)/v(gate))
  let phase = 180 + 180/pi*cph(-v(gate_amp)/v(gate))
  meas ac crossover_hz when gain=1 fall=1
  meas ac margin_deg find phase when gain=1 fall=1
  echo signal = $signal iin = $&current crossover_hz = $&crossover_hz margin_deg = $&margin_deg
end
.endc
.end
