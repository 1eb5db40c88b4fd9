Design review
=============

The plan of the flash front end had two reviews before any block of it was built, a third of its release 2 changes and a fourth of its release 3 changes. This note keeps our table of their findings and names the test or run that covers each one.

Today the primitives exist: the unit transistors unit_nmos (W 5 um, L 5.6 um) and unit_pmos (W 2 um, L 4 um), the mirrors, a differential pair and the placement of the reference array, refarray15. Of release 2 the current comparator and its bank, cmpbank15, the cascoded reference, reference15, and the signal mirror, sigmirror15, are built, with the cmpdelay, cmpbank, reflevels, refnodes and sigcopy benches. The mirrors bench and the mismatch budget study are in place. The input stage, the logic and the other benches of the front end are still to be built, and the benches named for them below are planned.

First review
------------

Three reviewers worked concrete cases at the corners, one from ordinary operation, one from limits and mode changes and one from the budgets. We changed the plan for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A passive signal diode is too slow on small currents. At ss_hot a step from 15.5 to 0.5 LSB takes 26 ns to settle to 0.25 LSB with 50 fF on the node, and leaving I_OUT = 0 for level 1 takes about 50 ns. A smaller diode breaks the mismatch budget instead.
     - critical
     - The signal mirror is active. The input unit is the size of a copy, and an amplifier that holds its drain at V_X drives the shared gate line.
     - sigcopy on the extracted sigmirror15 in signoff run signoff/cells.toml. From 15.5 to 0.5 LSB copy 15 settles to 0.25 LSB of its operating point in 39.0 ns to 202.7 ns over the corners, 202.7 ns at ss_hot against the passive diode's 26 ns with 50 fF that the finding gave. The active mirror does not settle faster, and our row of 7 ns stays open (doc/sigmirror.md, Steps). The conversion bench is not built yet.
   * - R2
     - The buffer in front of the copy gates has no input range at ss_cold. The gate line spans 0.30 V to 0.69 V, which neither an NMOS nor a PMOS input pair can follow, and the class-AB buffer of Figure 3.14 needs 1.07 V between its gates.
     - critical
     - The amplifier's inputs sit at the fixed V_X, so no input has to follow the gate line.
     - sigcopy on the extracted sigmirror15 reads copy 15 at 0.5, 1 and 16 LSB and every copy at 16 LSB, with the amplifier's inputs at iin and vx. The largest error is 0.033 LSB, at ff_cold (doc/sigmirror.md). The bench steps the input rather than sweeping it.
   * - R3
     - CI cannot end within 60 minutes on 2 cores. The time table was in 8-core minutes, and flash4 alone needed about 330 CPU minutes for its DC sweeps and ramp on the extracted top.
     - critical
     - The thresholds and mirrors benches run on sigmirror15 and refarray15, the ramp runs on flash4_analog with a short form, and the table is kept in 2-core minutes and replaced by measured times.
     - CI time measured at each landing. The primitives configuration takes about 2.5 minutes on 8 cores, and the cells and flash4 configurations have nothing built yet.
   * - R4
     - The mismatch budget left out the diode, the buffer offset and factuo, and its target of 0.47 LSB reads above 0.5 LSB for about 30 % of 40-sample seed sets.
     - major
     - Every term is budgeted at -40 C with gm/Id = 7.6 /V against a design target of 3 sigma <= 0.42 LSB. The amplifier offset enters only through the input unit's output conductance.
     - mirror_spread on the mirrors bench in signoff run signoff/flash4.toml reads -0.397 LSB at its worse end at -40 C and is met. The combined 3 sigma is 0.384 LSB. The budget study (study/mismatch.py, doc/mismatch.md) takes every term from the Monte Carlo runs, the diode and the kit's width, length and current factor terms included, and its root-sum-square of 0.425 LSB agrees with a Pelgrom estimate of 0.426 LSB at gm/Id = 7.55 /V. The amplifier offset's share shows only in the copy's 3 sigma, which matches the estimate for the two units alone within 2 %.
   * - R5
     - At pol = 1 the input stage folds below I_MIN, so an input of zero gives code 3 or 4. A rising ramp from zero fills codes 1 to 3 twice and fails DNL and INL on a correct build.
     - major
     - Below I_MIN the stage steers I_MIN into a dump diode at both polarities, so I_OUT = max(0, abs(iin) - I_MIN). Both ramps start at iin = 0.
     - Ramp bench from iin = 0 at both polarities, settling bench from idle. Not built yet.
   * - R6
     - The buffer cannot slew the gate line within its share of the conversion time, because 0.35 V on the line's 3.5 pF at 150 uA takes 8.2 ns.
     - major
     - The amplifier is sized for the 3.7 pF line with about 300 uA of slewing current and about 180 uA quiescent, and the supply table was redone.
     - The supply part holds, since sigcopy reads 97 uA at ff_cold for the whole cell against the 180 uA that our row signal_supply allows. The slewing part does not. The tail current is 25 uA to 63 uA over the corners, and a hand estimate of C x dV / I for the 4.0 pF line agrees with the extracted run within 26 % on falling steps (doc/sigmirror.md, Slewing). The conversion row is not built yet.
   * - R7
     - The supply table counted the level currents twice and left out the first inverter of each comparator, which stays near its trip point after deciding.
     - major
     - Each branch counts max(copy, level), and the inverter current is set by sizing and measured at ff_cold.
     - Supply row at every corner. Not built yet.
   * - R8
     - After a full-scale overload comparator 15 recovers on 0.5 uA. At ss_cold its node needs 13.6 ns to reach the trip point with 50 fF, and the comparator sees at most 0.25 LSB while the front end settles.
     - major
     - The comparator's slot is budgeted at 0.25 LSB of overdrive after an overload, with the array node capacitance.
     - cmpdelay delay_overload_ns, printed by the comparator_recovery row on the extracted currentcomp with 30 fF on its node. The row is missed at every corner, 28.66 ns at ss_hot against 6 ns, and stands on signoff/pending. At ss_cold the node reaches the trip point 15.3 ns after the release in the +15 to -0.25 uA case, against the reviewer's 13.6 ns with 50 fF, because the reset lets the node run to 0.87 V while the latch holds (doc/comparator.md, Overload recovery).
   * - R9
     - On an even grid no output with an odd unit count can have its centroid on the centre, so level 1 misses the gradient bar by a factor of 27.
     - major
     - Odd by odd grid, level 1 on the centre site, zero-sum triples for the other odd levels.
     - Gradient check on refarray15 and on the array units of reference15 (``make gradient``): every output reads 0.00000 % along x, y and the diagonal, on the 13 by 13 grid that the pedestal of release 3 needs. The fault units_in_sequence makes it fail.

Second review
-------------

A second reviewer read only the plan and reported six cases, S1 to S6, none of them simulated. We simulated S1 at schematic level and checked the counting argument of S6 with a short script. S2 to S5 we judged from the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 34 22

   * - id
     - case
     - outcome
     - rule for the part's description
     - covered by
   * - S1
     - When nodes 1 to 14 fall on an input step, their gate-drain overlap pulls the reference gate line down, and only the 4-unit diode restores it. Every level reads high for hundreds of nanoseconds.
     - met on reference15; the conversion step is not built yet
     - The reference keeps level 15 within 0.1 LSB of its DC value from 9 ns (the mirror's share) after a 0.5 V, 100 ps fall of nodes 1 to 14, at every corner. The conversion bench adds a step from 0 to 14.5 LSB at each polarity.
     - The kick case of refnodes on the extracted reference15, held by the row reference_kick. In signoff run signoff/cells.toml with the pedestal level 15 reads at most 0.080 LSB off from 9 ns, at ss_cold, where the uncascoded array of the schematic study below lifted level 14 by 0.87 LSB. The 0 to 14.5 LSB conversion step is not built yet.
   * - S2
     - The planned overload case steps from -14.5 uA to +0.25 uA only. Coming from idle, node 15 sits about 0.2 V above the trip point at ss_cold and returns on 0.25 uA, which takes far longer than the 6 ns slot.
     - confirmed, still open (and listed)
     - cmpdelay runs the overload case both ways, -14.5 uA to +0.25 uA and +15 uA to -0.25 uA, with the array node capacitance, and prints the worse as delay_overload_ns. The conversion bench adds a step from 0 to 15.5 LSB at each polarity.
     - cmpdelay runs both directions. In signoff run signoff/cells.toml at ss_cold the -14.5 to +0.25 uA case takes 27.32 ns. The +15 to -0.25 uA case reaches its first right decision after 26.57 ns, but with the input held at -0.25 uA the decision turns wrong again in the following conversion, so that case is not recovered within the bench's 40 ns window. Neither direction meets the slot. The conversion step from 0 to 15.5 LSB is not built yet.
   * - S3
     - On a falling step the input unit's drain collapses below V_X, and a small new current recharges it slowly, so the copies read zero meanwhile. A step that ends at code 0 cannot see this.
     - confirmed, met in sigcopy; conversion step not built yet
     - sigmirror15 keeps its input drain near V_X on a falling step, by a clamp or by design. The conversion bench adds a step from 15.5 to 1.5 LSB at each polarity that must end at code 1, and the sigcopy step response includes it.
     - sigcopy on the extracted sigmirror15. A clamp from vdd holds iin above 0.21 V to 0.39 V over the corners on the fall from 15.5 to 0.5 LSB, and copy 15 ends within 0.25 LSB of its operating point at 1.5 LSB after 45.7 ns to 188.7 ns, the slowest at ss_hot, with at most 6.9 % undershoot (doc/sigmirror.md, Steps). The conversion step is not built yet.
   * - S4
     - No row holds the absolute transitions. INL to IEEE 1241 removes offset and gain, so an input stage that subtracts 4.8 uA instead of 4 uA passes every row.
     - not built yet
     - The histogram takes inl_lsb at each polarity against the specified transitions I_MIN + k x 1 uA, with no offset or gain correction, and prints the worse polarity.
     - Ramp bench and the histogram check, with a test whose I_MIN of 4.8 uA must fail. Not built yet.
   * - S5
     - The thresholds bench drives sigmirror15 directly, so neither the input stage's mismatch nor the polarity reaches any Monte Carlo row, although the no_missing_codes_mc row speaks of both polarities.
     - not built yet
     - The thresholds bench includes inputstage and sweeps the input magnitude from 0 to 20 uA at each polarity. A code is missing when either polarity lacks it.
     - thresholds bench. Not built yet.
   * - S6
     - At 6 conversions per code one count is 0.167 LSB, so a code of true width 1.6 LSB can report a DNL of exactly +0.5 and pass.
     - not built yet
     - The histogram adds one count (1/N LSB at N conversions per code) to the magnitude of dnl_lsb and inl_lsb before printing.
     - Histogram check with a test of a 1.6 LSB code at 6 per code that must fail at every ramp phase. Not built yet. The arithmetic below ran as a throwaway script.

For S2 we chose the conversion step 0 to 15.5 LSB over the reviewer's 15.25 LSB, and for S1 the step 0 to 14.5 LSB over 14.3 LSB. Like the other conversion steps, these lie half an LSB past a threshold. The mirror then leaves the 0.25 LSB that the comparator's slot assumes, and cmpdelay covers the 0.25 LSB case itself. S2 to S5 keep the reviewer's failing cases, since we found nothing in the plan that contradicts them. S5 costs at least 120 more thresholds runs in CI, one per sample and corner for the second polarity.

Reference gate line kickback (S1)
---------------------------------

This study ran before the reference had cascodes. The kick case of refnodes on the extracted reference15 replaces it for the reference as built (doc/reference.md). We keep the study for the uncascoded array and for the arithmetic of the fixes it weighed.

The deck benches/review/kickback.sp models the reference gate line at schematic level with the kit's models. A diode of 4 PMOS units (W 2 um, L 4 um) fed by 4 uA drives 124 more units, grouped by level with m multipliers, and the 4 units of I_MIN. Every drain starts at 0.6 V. At 20 ns the drains of levels 1 to 14 fall by 0.5 V in 100 ps, while level 15 and I_MIN stay at 0.6 V. Level 14's DC value is its current at the end of the 3 us run, with its drain at 0.1 V. Times count from the end of the fall, at a resolution of 2 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - reviewer's estimate
   * - gate line dip
     - 5.9 mV
     - 6.0 mV
     - 3.8 mV
   * - largest error of level 14 against its DC value
     - +0.74 LSB (5.2 %)
     - +0.87 LSB (6.1 %)
     - +0.5 LSB (3.8 %)
   * - level 14 back within 0.1 LSB of its DC value
     - 468 ns
     - 440 ns
     - 
   * - level 14 above the 14.3 uA input
     - 368 ns
     - 316 ns
     - several conversions
   * - gate line time constant
     - 234 ns
     - 204 ns
     - 205 ns
   * - diode gm
     - 34.7 uS
     - 39.9 uS
     - 40 uS
   * - gate capacitance per unit
     - 63.3 fF
     - 63.1 fF
     - 64 fF
   * - gate-drain overlap per unit
     - 0.96 fF
     - 0.97 fF
     - 0.6 fF
   * - level 14, drain at 0.6 V and at 0.1 V
     - 14.01 uA, 14.15 uA
     - 13.94 uA, 14.12 uA
     - 

The rows for gm, capacitance and overlap come from the operating point of the same circuit before the step, read with ngspice's show command. The deck does not print them. The 128 gates load the line with 8.1 pF, close to the reviewer's 8.2 pF. The overlap is about 1.6 times the reviewer's figure, so the dip and the level error are larger than estimated. The line recovers with the time constant the reviewer gave.

Channel-length modulation adds a static error on top. Level 14 carries 0.13 LSB (tt) to 0.18 LSB (ss_cold) more with its drain at 0.1 V than at 0.6 V, which takes about half of the 0.3 LSB margin at 14.3 LSB. Level 14 therefore stays above the input for 16 to 18 conversions at 50 MHz.

A decoupling capacitor alone cannot meet the rule. Level 15 moves by about 0.9 LSB at ss_cold (6.1 % of 15 uA), so the line would need about nine times its capacitance, and the recovery would stretch to about 2 us. A buffer that restores the line within 9 ns needs about 2 mS on 8.1 pF, that is 100 uA or more of bias against the 176 uA left in the supply budget. A cascode on each level keeps the mirror drains still, so the coupling does not reach the gate line, and it removes the static error too. We have not simulated any of these fixes.

The deck is set to tt. We ran it from a folder that holds a copy of the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2``, and ran the ss corner by editing three lines on the fly.

.. code-block:: sh

   ngspice -b kickback.sp
   sed -e 's/mos_tt/mos_ss/; s/vdd=1.2 /vdd=1.08 /; s/^.temp 27/.temp -40/' kickback.sp | ngspice -b /dev/stdin

Counting uncertainty of the ramp histogram (S6)
-----------------------------------------------

We modelled the 14 inner codes over 14 LSB with one code widened and the other 13 sharing the rest equally. The ideal ramp was sampled at N conversions per LSB, its phase swept over 6000 points of one step, and each code's DNL taken as its hits over the mean of the inner codes, less one.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - conversions per code
     - true width
     - hits
     - reported DNL, share of phases
   * - 6
     - 1.6 LSB
     - 9 or 10
     - +0.500 in 40 %, +0.667 in 60 %
   * - 4
     - 1.7 LSB
     - 6 or 7
     - +0.500 in 20 %, +0.750 in 80 %

The lowest report is +0.5 LSB in both cases, which passes a limit of 0.5 LSB, so the reviewer's case holds. When the other codes keep 1 LSB instead, the span is not a whole number of steps and the same widened code reports as low as +0.45 LSB. With one count added, the printed figure for the widened code never fell below its true DNL in either model. The price is that a correct build must keep its true DNL under about 0.33 LSB to pass at every phase at 6 conversions per code.

Review of the release 2 changes
-------------------------------

A third reviewer read the release 2 changes of the plan and worked T1 to T4, several with short schematic runs. C1 and C2 came from our own check of release 1. The table gives each in our words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - case
     - outcome
     - rule
     - covered by
   * - T1
     - Cascodes on the levels whose gate line hangs on a bias diode alone still pass the kick of nodes 1 to 14 on to level 15, which reads 0.34 LSB high 9 ns after the fall at ss_cold.
     - met on reference15; the conversion step is not built yet
     - About 4 pF of MOS capacitance from the cascode gate line to vdd and a bias branch of 2 uA or more. kick_lsb runs with the real bias branch and a row of our own holds it within 0.1 LSB.
     - refnodes kick_lsb at every corner, 0.059 to 0.080 LSB with the pedestal and a 6.0 pF capacitor. Release 2 read 0.054 to 0.073 LSB with 4.0 pF and 0.18 to 0.23 LSB with the capacitor deleted from the extracted netlist (doc/reference.md, Kick of falling nodes). The conversion step from 0 to 14.25 LSB is not built yet.
   * - T2
     - Bisecting the conversion delay on the whole top costs about 212 transients and takes CI past 60 minutes on 2 cores.
     - not built yet
     - One transient a step on flash4_analog, reading when t1 to t15 settle, and the latch, flip-flop and decoder delay measured once on flash4.
     - CI time at each landing. The comparator's latch delay is inside cmpdelay's figures.
   * - T3
     - With the kit's width and length terms at -40 C the mismatch budget reaches 3 sigma = 0.44 LSB, above the 0.42 LSB target.
     - met by the mirrors bench, the root-sum-square 2 % over the target
     - A reference diode of 8 units at iref = 8 uA, which gives 3 sigma = 0.418 LSB.
     - refarray15 and reference15 carry the 8-unit diode, and level 15 reads 0.148 LSB at 3 sigma at -40 C. The budget study's root-sum-square is 0.425 LSB at -40 C, 2 % over the 0.418 LSB target, and the mirrors bench reads 0.384 LSB for both spreads in one sample. A 40-sample estimate of this budget lies between 0.345 LSB and 0.503 LSB nine times in ten, so the reviewer's case of a reading past 0.5 LSB on a correct build remains possible but rare (doc/mismatch.md).
   * - T4
     - An amplifier strong enough to hold the signal mirror's input drain on a fall from 15.5 to 1.5 LSB would need about 2 mA of pull-down.
     - met in sigcopy; conversion step not built yet
     - A clamp at the input drain, with its leakage at ss_hot and its capacitance in the loop checked.
     - sigmirror15 has a clamp on each side of iin. Our row signal_clamp_leak holds the copy error at 0.5 LSB within 0.02 LSB, and it reads 0.0075 LSB at ss_hot and 0.017 LSB at ff_cold. The clamps are two small devices on iin. The extracted input node holds 88 fF in all, 41 fF of it to the gate line from the array's wiring (doc/sigmirror.md, Layout). The conversion step is not built yet.
   * - C1
     - An NMOS mirror output held 0.2 V away from its diode carries 2.7 to 3.9 % off its ratio at ss_cold and ff_cold, which a bench that holds every output at the diode's voltage cannot see.
     - rule in place for the built parts
     - The copies and the input unit sit together near the comparator's trip point, taken from a replica of its first inverter. The reference levels are cascoded.
     - The mirrornode and cascode benches read outputs at 0.4 V and 0.6 V (doc/mirror.md). cmpdelay prints the trip point at each corner, 0.435 V to 0.515 V (doc/comparator.md). reflevels holds every level at the trip point (doc/reference.md), and sigcopy every copy, with the input drain held at the trip point of the mirror's own replica. The copies then read within 0.033 LSB of the input at 16 LSB at every corner (doc/sigmirror.md).
   * - C2
     - LVS that compares a layout with SPICE written from the same device records cannot find a wrong size in a description.
     - closed
     - Each catalogue cell has a schematic written directly in SPICE under schematic/, held to the layout by LVS and to the generated netlist by a test.
     - signoff lvs on every cell of primitives.toml and cells.toml, the faults ratio_changed and comparator_swap, and tests/python/test_schematics.py.

Review of the release 3 changes
-------------------------------

Release 2 left both analog blocks outside their shares of the conversion time, so the plan's speed budget, the signal mirror's drive, the comparator's hold and the structure of CI changed. A fourth reviewer worked U1 to U6 by hand from the requirements and the plan. C3 to C5 came from a second simulation of the release 2 figures on the extracted cells. Where a fix is not built yet, the last column names the part on signoff/pending that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The signal mirror's input drain has no conductance but its termination, which follows I_OUT. At 0.5 LSB at ss_hot the drain pole sits near 36 MHz with 50 fF, so one closed-loop mode decays no faster than about 9 ns whatever the drive, and a loop set to 70 MHz at 16 LSB keeps about 39 degrees at 0.5 LSB.
     - major
     - A pedestal of two reference units in the signal and in every level keeps the input unit at 2.5 uA or more inside the range, which puts the drain pole near 180 MHz. It costs 32 units, about 3,300 um2, 30 uA and about 0.04 LSB of mismatch at 3 sigma, which the copies may buy back with area.
     - Built in release 3. Level k of reference15 takes k + 2 units, its output iped feeds the signal mirror's input, and the benches carry the pedestal. sigcopy steps between 0.5 and 1.5 LSB, where the slow mode shows, and mirror_spread holds the mismatch (doc/sigmirror.md, Steps, and doc/mismatch.md).
   * - U2
     - The amplifier's offset sets the input drain against the copies' drains. At about 2.5e-3 LSB a mV at full scale, 20 mV gives 0.05 LSB and takes 3 sigma to 0.44 LSB.
     - minor
     - The amplifier's offset is held to 5 mV sigma and 10 mV systematic at -40 C, and the sigcopy Monte Carlo includes it.
     - The kit's mismatch acts on the present amplifier in every sigcopy sample, so its offset is inside signal_16_mc today. The row that holds the offset itself comes with the class-AB drive (part:cell:signal_drive).
   * - U3
     - The mirror's 0.25 LSB and the comparator's 0.25 LSB use the whole margin of a step that ends 0.25 LSB from a transition, and the reference kick has no share. From 0 to 14.25 LSB comparator 14 is left with -0.07 to -0.1 LSB and decides one period late.
     - critical
     - Every conversion case has an error budget at the decision. For 0 to 14.25 LSB it is 0.1 LSB for the mirror, 0.05 LSB for the kick and 0.1 LSB for the comparator. The kick is read over the comparator's integration window.
     - Not built yet (part:bench:conversion_budget). refnodes reads the kick from 9 ns after the fall, 0.059 to 0.080 LSB, and kick_window_lsb its mean over the integration window from the release to the next hold, 0.038 to 0.068 LSB. That is within the 0.07 LSB share and above the 0.05 LSB share at tt, ss_cold and ff_cold (doc/reference.md, Kick of falling nodes).
   * - U4
     - The 9 ns share covers the input stage and the signal mirror together, but the mirror's own target was 9 ns too. At 70 MHz with 60 degrees a 15 LSB step needs up to 11.3 ns to reach 0.25 LSB before the input stage is counted.
     - critical
     - The share is split into 2 ns for the input stage and 7 ns for the mirror. The mirror then needs about 1 mA of peak drive and a crossover near 115 MHz with 60 degrees at ss_hot, about 2.7 mS on the gate line, which fits the 180 uA row only with the pedestal.
     - Our row signal_settle now holds copy 15 to the mirror's 7 ns on every sigcopy step. It reads 202.67 ns at ss_hot, on the fall from 15.5 to 0.5 LSB, and stands on signoff/pending until the drive is built (part:cell:signal_drive). The input stage's 2 ns is part:cell:input_stage.
   * - U5
     - CI on 2 cores comes to 82 minutes or more once the top checks every block again. The time goes to Magic's resistance extraction (22 minutes for reference15) and to Monte Carlo samples that rerun transients.
     - critical
     - Each layout is checked and extracted once. Resistance is extracted only where a one-off run shows that it moves a figure by more than a tenth of its margin. Monte Carlo runs DC only.
     - CI on a clean clone on two cores, measured at each landing (README, Time on two cores). Magic's resistance extraction of reference15 took 24 minutes because of the 7,277 tap contacts on vdd. Since the array's taps are contacted at every tenth place, the extraction check of all four blocks takes 87 s (doc/reference.md, Extraction). A test in tests/python/test_benches.py holds every deck that a sampled row reruns to one DC analysis. sigmirror15 is extracted without resistance, as a one-off run decided (doc/sigmirror.md, Extraction). cells.toml and flash4.toml stay apart for now. Run side by side on the same machine, one configuration of both took 25.9 minutes against 21.5 minutes for the two, since reference15 keeps its resistance and the mirrors bench would then rerun the larger netlist in all 124 of its runs.
   * - U6
     - INL has no budget. The short ramp's one count (1/6 LSB) and the comparator's lag on a slow ramp (0.16 to 0.21 LSB at an ss corner) take 0.33 to 0.38 LSB of the 0.5 LSB row before any analog error.
     - major
     - An INL budget per corner with these terms, the smallest overdrive that decides before clk_ff measured in cmpdelay and held by a row of ours, and the input stage's gain and offset budgeted.
     - Not built yet (part:bench:inl_budget, part:bench:ramp_histogram, part:cell:input_stage).
   * - C3
     - The four release 2 block schematics equal the generated netlists after sorting, with the generator's finger rounding, so LVS compared the generator with itself for currentcomp, cmpbank15, reference15 and sigmirror15.
     - major
     - Schematics are written from the design notes with the design's values, and a test shows that none is a reordering of the generated netlist.
     - Not built yet. The second repair of release 3 rewrites the four schematics.
   * - C4
     - sigcopy centred its settling band on the copy's value at the end of a 200 ns window, which at ss_hot has not settled. The fall from 15.5 to 0.5 LSB left the band for the last time at 210 ns against the DC value, where the bench printed 75 ns.
     - major
     - settle_ns is the last exit from 0.25 LSB around the operating point at the final current, and a step still outside that band when its window ends fails the bench.
     - The steps deck of sigcopy and its tests in tests/python/test_benches.py (a tail just past the band at the window's end fails, the last exit after a glitch, a missing or garbled waveform). At ss_hot the fall to 0.5 LSB reads 202.67 ns, and a second simulation with the fall held for 2 us gives 202.78 ns (doc/sigmirror.md, Steps).
   * - C5
     - A copy cannot go below zero, so the falls to 0.5 and 1.5 LSB cap overshoot at 3.3 % and 10.7 %, and the binding row signal_overshoot checked only the rises.
     - major
     - A fall from 15.5 to 8.5 LSB, and overshoot taken past the final value in the direction of each step.
     - The steps deck of sigcopy and its tests (each step's direction, both senses of excursion). At ss_hot the fall to 8.5 LSB overshoots by 10.33 %, and the row's worst case is now the 1-LSB fall near full scale, 12.29 %, against 15 %.
