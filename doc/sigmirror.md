# Signal mirror

`sigmirror15` copies its input current into the fifteen comparator branches. An input unit and fifteen copies share one gate line. An amplifier holds the input unit's drain at V_X, the trip point of the comparator's first inverter, and drives the gate line, so every copy works at the drain voltage its comparator holds it at.

- iin takes the signal I_OUT and the pedestal I_P of two reference units, 2 uA, which reference15's output iped feeds into the node. The input unit and every copy carry I_OUT + I_P, 2.5 uA to 18 uA as I_OUT runs from 0.5 to 16 LSB, and the comparison at level 15 is at 17 uA.
- The array has 32 half units of the NMOS signal unit (W 2.6 um, L 6.5 um, one finger each) on a 4 by 8 grid with a ring of dummies. The input unit iin and each copy take two half units, placed point-symmetrically about the centre. `make gradient` reads 0.00000 % on every copy.
- A copy is 33.8 um2 of gate, about 1.2 times the 28 um2 of release 2, since the comparison at 17 uA raises the copy's mismatch. We spent the area on length rather than width. A wider unit at the same length moves towards weak inversion, where gm/Id rises, and barely helps. A longer unit lowers gm/Id and matches better per area. The table gives copy 15's error at 17 uA from a Monte Carlo run of the schematic with an idealised loop, at tt and -40 C, with each half unit an instance of its own as in the extraction. Every size took the same seeds from 1, and the decks were scratch runs that are not committed.

| half unit W / L (um) | area of a copy (um2) | samples | copy at 17 uA, 3 sigma (LSB) |
|---|---|---|---|
| 2.5 / 5.6, release 2 | 28 | 200 | 0.412 |
| 3.0 / 5.6 | 33.6 | 200 | 0.406 |
| 2.8 / 6.0 | 33.6 | 200 | 0.384 |
| 2.5 / 6.7 | 33.5 | 175 | 0.353 |
| 2.6 / 6.5, this release | 33.8 | 200 | 0.359 |
| 2.8 / 6.7 | 37.5 | 200 | 0.348 |
| 2.2 / 7.6 | 33.4 | 200 | 0.318 |

- With the reference's level 15 the copy of this release gives 0.397 LSB at three sigma, root-sum-square, against the plan's 0.42 LSB. W 2.8 um and L 6.7 um gains 0.011 LSB for 1.34 times release 2's area, which we did not spend.
- We did not take W 2.2 um and L 7.6 um, which matches best, for want of headroom. At ss_hot and 18 uA its gate line rises to 0.75 V and its copies leave saturation at V_X of 0.435 V. A copy then moves by 10.4 nA per mV of drain voltage, and the amplifier's offset moved every copy by 0.127 LSB in a schematic run.
- The unit of this release needs more gate voltage than release 2's. At ss_hot the gate line's top, at 18 uA, rises from 0.63 V to 0.66 V, and its swing over the steps from 2.5 to 17.5 uA is 0.323 V. The copy's gm/Id at 18 uA falls from 4.2 to 3.9 /V. The copy stays in saturation at V_X there, 17 mV above V_DSAT, and moves by 4.8 nA per mV of drain voltage, where release 2's moves by 4.0.
- The replica is the comparator's first inverter (W 0.25 um and 0.305 um, L 0.95 um) at twice its width, input joined to output. Its output is vx.
- The amplifier is an NMOS pair M1 and M2 (W 10 um, L 0.75 um) with a PMOS mirror load MP1 and MP2 (W 4 um, L 1 um), M1 on iin and M2 on vx. Its output is the gate line. Its tail MT (W 25 um, L 2 um) mirrors a beta multiplier whose resistor is an NMOS in triode, so the tail current moves by 2.5 times over the corners where a tail biased from vx would move by four.
- The input termination keeps the loop stable (next section). A PMOS diode MTD at the node term is fed by MTS, one copy's worth of I_OUT + I_P from the gate line, and by a floor current from MT0. A MIM capacitor CT of 1.84 pF, 35 um square, joins term to iin.
- Two clamps bound iin on large steps. MCU, a PMOS from iin to vss, is one thirtieth as wide as its replica, and MLC, an NMOS from vdd to iin, one hundredth. Each replica carries 13 nA to 128 nA over the corners from vx, which sets its clamp's threshold. In the extracted runs of release 2 MCU held iin below 0.83 V to 1.05 V on the rise from 0.5 to 15.5 LSB, and MLC held it above 0.21 V to 0.39 V on the fall to 0.5 LSB.

| port | layer | use |
|---|---|---|
| iin | Metal3 | input, I_OUT + I_P flows in |
| cp1 .. cp15 | Metal3 | copy k, I_OUT + I_P flows in at the comparator node |
| vx | Metal3 | the replica's trip point |
| vss | Metal1 ring and Metal3 | ground, sources of the array and the NMOS parts |
| vdd | Metal1 ring and Metal3 | supply |

## Sizes

The schematic is schematic/sigmirror15.spice, written from this table apart from the layout. The array units and the input unit are sg13_lv_nmos half units, each two of one finger.

| part | devices | kind | W / L (um) | fingers |
|---|---|---|---|---|
| input unit | MUIN | nmos | 2.6 / 6.5, two in parallel | 1 |
| copy k | MU1 .. MU15 | nmos | 2.6 / 6.5, two in parallel | 1 |
| replica | MRN, MRP | nmos, pmos | 0.5 / 0.95, 0.61 / 0.95 | 1 |
| amplifier pair | M1, M2 | nmos | 10 / 0.75 | 4 |
| amplifier load | MP1 (diode on M1), MP2 | pmos | 4 / 1 | 2 |
| amplifier tail | MT | nmos | 25 / 2 | 4 |
| beta multiplier mirror | MBN1 (diode), MBN2 | nmos | 1 / 2, 4 / 2 | 1 |
| beta multiplier resistor | MBR, gate at vdd | nmos | 0.15 / 3 | 1 |
| beta multiplier load | MBP1 (diode), MBP2 | pmos | 2 / 2 | 1 |
| start-up | MSU1 from the pmos line to vss, MSU2 pull-up, MSU3 shut-off | nmos, pmos, nmos | 0.15 / 1, 0.15 / 10, 1 / 0.5 | 1 |
| termination diode | MTD | pmos | 2 / 0.5 | 1 |
| termination feed | MTS on the gate line, MT0 on the bias | nmos | 5.2 / 6.5, 1.5 / 2 | 2, 1 |
| termination capacitor | CT, cap_cmim | | 35 / 35 | |
| upper clamp and its replica | MCU, MCR | pmos | 0.5 / 0.5, 15 / 0.5 | 1, 4 |
| upper replica bias | MCI | nmos | 0.15 / 10 | 1 |
| lower clamp and its replica | MLC, MLR | nmos | 0.15 / 0.5, 15 / 0.5 | 1, 4 |
| lower replica bias | MLI | pmos | 0.15 / 10 | 1 |

No size of the cell is rounded in the layout. The pair takes four fingers because in two the amplifier's block leaves no room for a Metal2 column at every pin.

## The loop

The input node iin has no conductance of its own. Its capacitance integrates the difference between I_OUT + I_P and the input unit's current, and the gate line integrates the amplifier's output current. Two integrators in one loop ring, and in throwaway schematic runs the pair without a termination rang at every corner. A resistor from iin to vx would damp the loop but carry the amplifier's offset divided by its value into the copies, about 0.1 LSB for 2 mV over 20 kohm. A resistor in series with a capacitor carries no DC current, but the capacitor then stores the charge of each step and returns it over a long tail.

The termination is a resistor in series with CT whose value falls as I_OUT rises. MTD's resistance is the inverse of its gm, and MTS feeds it one copy's worth of I_OUT + I_P. The crossover sits near gm_amp x gm_copy / (gm_MTD x C_line), and since gm_copy and gm_MTD both follow the current, it stays between 7 MHz and 28 MHz for I_OUT from 0.5 LSB to 16 LSB at every corner, where a fixed resistor would let it move with the unit's gm. CT blocks DC, so the amplifier alone sets the input unit's drain at V_X plus its offset, and the offset reaches the copies only through the unit's output conductance.

| corner | I_OUT 0.5 LSB | 2 LSB | 8 LSB | 16 LSB |
|---|---|---|---|---|
| tt | 13.8 MHz, 63 deg | 14.9 MHz, 63 deg | 16.3 MHz, 63 deg | 16.9 MHz, 62 deg |
| ss_hot | 7.6 MHz, 67 deg | 7.9 MHz, 66 deg | 8.3 MHz, 63 deg | 7.2 MHz, 53 deg |
| ss_cold | 14.2 MHz, 63 deg | 15.5 MHz, 64 deg | 17.3 MHz, 64 deg | 18.0 MHz, 62 deg |
| ff_cold | 21.2 MHz, 59 deg | 23.4 MHz, 59 deg | 26.7 MHz, 61 deg | 28.0 MHz, 61 deg |

The table gives the crossover and phase margin from benches/review/sigloop.sp, an AC run of the schematic with the pedestal and the gate line cut at the amplifier's output. The input carries I_OUT + 2 uA, and the amplifier drives the gates of 17 copies of the unit pair, the line's 16 and MTS. The deck includes a copy of the schematic whose amplifier output is a port of its own, made with the commands below. It runs on the schematic because the extracted cell has no place to cut the line, and it leaves out the wiring, whose effect the step responses show.

```sh
sed -e 's/^\.subckt sigmirror15 \(.*\)$/.subckt sigloop \1 gate_amp vgate/' \
    -e 's/^XM2 vgate /XM2 gate_amp /' -e 's/^XMP2 vgate /XMP2 gate_amp /' \
    ../../schematic/sigmirror15.spice > sigloop_cell.spice
ngspice -b sigloop.sp
```

The deck is set to tt. We ran the other corners by changing its model sections, supply and temperature on the fly, as for the kickback deck in doc/design_review.rst.

The margin is lowest at ss_hot and 16 LSB, 53 degrees, where release 2 had 54 degrees without the pedestal.

### Amplifier and termination with the pedestal

Release 2's amplifier and termination no longer hold the rows with the pedestal. At ff_cold and I_OUT 0.5 LSB the pair leaves iin 21 mV below V_X, since M2's drain sits on the gate line at 0.31 V, just above its V_DSAT, while M1's sits on the mirror node at 0.71 V. The copies, at V_X, then carry 0.0208 LSB more than the input unit, past signal_clamp_leak. The extracted release 2 units with the pedestal gave 0.0223 LSB there and 16.56 % of overshoot at ss_hot.

- Longer loads raise the mirror's V_SG, bring the mirror node down towards the gate line and cut the error at 0.5 LSB. At ss_hot and 16 LSB the gate line stands at 0.66 V, so MP2 nears triode and iin rises above V_X, which moves the copies at 16 LSB the other way.
- A longer pair cuts both errors. It also adds gate capacitance at iin and costs phase margin.
- A larger CT moves the termination's zero down, which adds phase margin and takes the overshoot down. A weaker feed, MTS of half a copy's worth, did the same but slowed the fall to 0.5 LSB at ss_hot, so MTS stays one copy's worth.

The table gives the schematic runs with the pedestal and this release's units over the four corners, each figure at its worst corner. The DC figures come from benches/sigcopy.sp, the overshoot and settling from benches/sigsteps.sp read by benches/sigcopy.py, and the margin from benches/review/sigloop.sp. We aimed at 0.06 LSB for the copies, 0.015 LSB at 0.5 LSB and 11 % of overshoot, which leaves room for what extraction added in release 2.

| amplifier and termination | every copy at 16 LSB (LSB) | copy 15 at 0.5 LSB (LSB) | overshoot | least margin | fall to 0.5 LSB at ss_hot |
|---|---|---|---|---|---|
| as in release 2 | -0.0356 | 0.0208 | 18.8 % | 44.5 deg | 218 ns |
| CT 34 um | -0.0356 | 0.0208 | 7.7 % | 55.7 deg | 87 ns |
| loads L 1 um, CT 34 um | -0.0603 | 0.0150 | 8.5 % | 54.3 deg | 139 ns |
| pair L 1 um, loads L 1 um, CT 36 um | -0.0467 | 0.0124 | 10.4 % | 52.5 deg | 196 ns |
| pair L 1.5 um, loads W 8 um L 1 um in four fingers, CT 40 um, MTS half | +0.0230 | 0.0156 | 5.8 % | 57.7 deg | 290 ns |
| pair L 0.75 um, loads L 1 um, CT 35 um, this release | -0.0509 | 0.0133 | 10.0 % | 53.1 deg | 195 ns |

The design takes the smallest change that meets every aim. With loads alone the two DC figures sit on their aims, and lengthening or shortening the loads trades one against the other. A pair of L 0.75 um brings both within, and CT 35 um is the smallest that keeps the overshoot under 11 % with that pair. The supply stays at most 99.7 uA.

## Results

From `signoff run signoff/cells.toml` on the extracted sigmirror15 without wire resistance (parasitics = "c", see Extraction), run in the working tree at commit 59c17bb. The DC deck of sigcopy, benches/sigcopy.sp, holds every copy output at the comparator's trip point, taken from a replica of its first inverter through a follower on each node, and sweeps I_OUT from 0.5 to 16 LSB with the 2 uA pedestal on top. It prints the error of copy 15 at I_OUT of 0.5, 1, 15 and 16 LSB and of every copy at 16 LSB, each against I_OUT + I_P. Without wire resistance every copy reads the same at 16 LSB.

| corner | trip point (V) | copy 15 at 0.5 LSB | copy 15 at 1 LSB | copy 15 at 15 LSB | every copy at 16 LSB |
|---|---|---|---|---|---|
| tt | 0.478 | +0.0047 | +0.0048 | -0.0066 | -0.0079 |
| ss_hot | 0.435 | +0.0038 | +0.0035 | -0.0405 | -0.0510 |
| ss_cold | 0.464 | +0.0029 | +0.0029 | -0.0082 | -0.0094 |
| ff_cold | 0.515 | +0.0133 | +0.0138 | +0.0140 | +0.0135 |
| limit | | within 0.02 | | | within 0.1 |

Errors are in LSB.

signal_copies and signal_clamp_leak are rows of our own, and both hold. The clamps' leakage shows as the copy error at 0.5 LSB, where it is largest against the signal. At ss_hot the copy error there is 0.0038 LSB, 3.8 nA, which bounds the clamps' leakage. The largest error at 0.5 LSB is at ff_cold, 0.0133 LSB, where the pair leaves iin below V_X and the copies carry a little more than the input unit. The largest at 16 LSB is at ss_hot, -0.0510 LSB, where iin sits above V_X and the units, 17 mV above V_DSAT, move by 4.8 nA a mV.

## Monte Carlo

signoff runs 40 samples of the kit's mismatch at tt, at -40 C, 27 C and 125 C. The figures are three sigma about the mean, beside the thesis's Table 3.2 (effect of process variation on I_SIG), which gives 70 C and 175 C where we run 125 C. Our copies at 1 and 16 LSB carry 3 uA and 18 uA with the pedestal, where the thesis's carry 1 uA and 16 uA. The copy at 15 LSB is the one that comparator 15 weighs against level 15.

| temperature | copy at 1 LSB, 3 sigma (LSB) | thesis | copy at 16 LSB, 3 sigma (LSB) | thesis | copy at 15 LSB, 3 sigma (LSB) |
|---|---|---|---|---|---|
| -40 C | 0.118 | 0.056 | 0.341 | 0.347 | 0.330 |
| 27 C | 0.095 | 0.044 | 0.280 | 0.314 | 0.271 |
| 125 C | 0.072 | 0.040 at 70 C | 0.227 | 0.299 at 70 C | 0.218 |

signoff reports the mean plus three sigma. signal_16_mc, a stretch row that takes the thesis's 0.347 LSB at -40 C, is met at every temperature, 0.345 LSB at -40 C, where release 2 missed it with 0.404 LSB. signal_1_mc, at 0.056 LSB, is missed at every temperature, 0.122 LSB at -40 C. The pedestal puts 3 uA through the copy at 1 LSB, and a copy's error grows with its current, so this row cannot be met with the pedestal at any sensible copy size. The copy at 15 LSB reads 0.330 LSB at -40 C against the 0.359 LSB of the schematic study, inside the scatter of 40 samples, and doc/mismatch.md sets it beside the reference.

## Steps

The steps run once a corner in a deck of their own, benches/sigsteps.sp, since signoff reruns the DC deck in every Monte Carlo sample. The deck first sweeps I_OUT from 0.5 to 15.5 uA in steps of 0.5 uA, with the pedestal on top, which gives copy 15's operating point at every level it steps to. It then steps I_OUT every 400 ns through 0.5, 15.5, 14.5, 15.5, 1.5, 0.5, 1.5, 15.5, 0.5, 15.5 and 8.5 LSB, with 0.1 ns edges and the pedestal on every level. benches/sigcopy.py reads both waveforms and measures each step, and its report names the steps by I_OUT.

- settle_ns is the time of the copy's last exit from the band of 0.25 LSB around its operating point at the final current.
- overshoot_pct is the copy's largest excursion past that operating point in the direction of the step, in percent of the step between the two operating points. A fall to mid-range can show it, where a fall to 0.5 LSB cannot go below zero.
- A step still outside its band when its window ends fails the bench, and so does a missing or garbled waveform.

From the same signoff run as Results. Each entry is the settling time in ns and the overshoot in percent.

| step (LSB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.5 to 15.5 | 109.4 / 0.00 | 115.1 / 1.12 | 109.8 / 0.00 | 86.7 / 0.00 |
| 15.5 to 14.5 | 22.2 / 0.00 | 39.2 / 12.58 | 21.3 / 0.00 | 14.3 / 0.00 |
| 14.5 to 15.5 | 21.9 / 0.00 | 38.6 / 12.24 | 20.9 / 0.00 | 14.0 / 0.00 |
| 15.5 to 1.5 | 73.0 / -0.01 | 209.1 / 5.30 | 54.1 / 0.22 | 91.3 / 0.00 |
| 1.5 to 0.5 | 33.4 / -0.07 | 58.3 / -0.40 | 32.9 / -0.06 | 20.5 / -0.01 |
| 0.5 to 1.5 | 29.6 / -0.05 | 56.4 / -0.28 | 29.3 / -0.04 | 18.2 / 0.00 |
| 1.5 to 15.5 | 102.5 / 0.00 | 97.5 / 1.62 | 103.2 / 0.00 | 82.2 / 0.00 |
| 15.5 to 0.5 | 85.5 / -0.02 | 224.0 / 4.73 | 56.8 / 0.50 | 99.2 / 0.00 |
| 0.5 to 15.5 | 109.3 / 0.00 | 116.1 / 1.11 | 109.8 / 0.00 | 86.7 / 0.00 |
| 15.5 to 8.5 | 47.9 / 0.00 | 145.9 / 7.75 | 44.8 / 0.00 | 53.8 / 0.00 |
| limit | at most 7 ns, at most 15 % | | | |

signal_overshoot, the binding row of 15 %, holds at every corner. Its worst case is the 1-LSB fall near full scale at ss_hot, 12.58 %, where release 2 read 12.29 % without the pedestal. signal_settle, our row of 7 ns, is missed by a wide margin, 224.0 ns on the fall to 0.5 LSB at ss_hot, where release 2 read 202.7 ns, and the reasons are below.

The 1-LSB steps near 15 LSB show the loop's small-signal response. A loop of second order with the 53 degrees of phase margin that the AC run gives at ss_hot and 16 LSB has a damping factor of about 0.53, by the rule of a hundredth of the margin in degrees, and overshoots by exp(-0.53 pi / sqrt(1 - 0.53^2)), about 14 %. The bench reads 12.58 % and 12.24 % for the two steps there.

The pedestal lifts the steps near 0.5 LSB. At ss_hot the step from 1.5 to 0.5 LSB and back settles in 58.3 ns and 56.4 ns on the larger line of this release, where release 2 needed 52.8 ns and 78.0 ns. The slow tails after the full-scale falls remain, since the retuned pair and CT of this release hold the DC rows at the cost of settling (The loop, Amplifier and termination with the pedestal).

The bench of release 2 centred its band on the copy's value at the end of a 200 ns window, which at ss_hot had not settled, and printed 75.6 ns for the fall to 0.5 LSB (review C4). Against the operating point the same fall took 202.67 ns. A second simulation, written apart from the bench, held each fall for 2 us after a rise from 0.5 LSB, took the operating points by separate op runs and read the last exit with ngspice's meas. At ss_hot on release 2's cell it gave 202.78 ns for the fall to 0.5 LSB and 188.98 ns for the fall to 1.5 LSB, where the bench gave 202.67 ns and 188.72 ns. That deck ran once by hand and is not committed.

## Extraction

The cell is extracted without wire resistance (parasitics = "c"). We ran sigcopy once at every corner on signoff's extraction of this release's layout with and without resistance, by hand with the environment that signoff gives the command, at commit f6a9467. No figure moved by more than a tenth of its margin, and the overshoot came within 1 % of that tenth. The table gives each figure at the corner where it is closest to its row.

| figure | corner | without resistance | with resistance | a tenth of the margin | row |
|---|---|---|---|---|---|
| overshoot_pct | ss_hot | 12.578 % | 12.819 % | 0.242 % | at most 15 % |
| err_half_lsb | ff_cold | 0.01327 LSB | 0.01303 LSB | 0.00067 LSB | within 0.02 LSB |
| copy_error_lsb | ss_hot | -0.0510 LSB | -0.0542 LSB, the worst copy | 0.0049 LSB | within 0.1 LSB |
| supply_ua | ff_cold | 99.7 uA | 98.4 uA | 8.0 uA | at most 180 uA |
| settle_ns | ss_hot | 224.0 ns | 227.4 ns | | at most 7 ns, missed |

With resistance the copies at 16 LSB spread by up to 0.0043 LSB from one another, from their source rails. Without it every copy reads the same. The Monte Carlo rows read the same DC figures, so the same holds for them. Release 2's cell gave 12.29 % and 12.42 % of overshoot in the same comparison. The class-AB drive of release 3 has a gate line of higher bandwidth, where the line's resistance may matter, and its run repeats this comparison.

## Slewing

On a falling step the pair steers the whole tail current out of the gate line. The gate line of this release holds 17 copies of 33.8 um2, the input unit's, the 15 copies' and MTS's, 575 um2 at about 8 fF/um2 and about 0.2 pF of wiring, 4.8 pF by hand. An AC run of signoff's extraction with iin and every copy held at 0.47 V and the line at 0.5 V gives 4.52 pF at ss_hot, 4.57 pF at ss_cold, 4.74 pF at tt and 4.97 pF at ff_cold, against the plan's 4.5 pF. That deck is a scratch run and is not committed. The table below is release 2's, whose hand calculation took the line as 17 units of 28 um2 at 8 fF/um2 and the 195 fF of its extracted wiring, 4.0 pF, and the tail current from an operating point of the schematic. The steepest slope of the line in the extracted run is within 26 % of the estimate, below it at three corners, because the pair is not steered fully while iin stays within the clamps.

| corner | tail current (uA) | line swing (V) | hand slope (mV/ns) | steepest fall (mV/ns) | hand slewing time (ns) |
|---|---|---|---|---|---|
| tt | 42.7 | 0.224 to 0.526 | 10.7 | 8.6 | 28 |
| ss_hot | 24.9 | 0.190 to 0.599 | 6.2 | 6.5 | 66 |
| ss_cold | 30.7 | 0.303 to 0.549 | 7.7 | 6.3 | 32 |
| ff_cold | 63.0 | 0.232 to 0.469 | 15.7 | 11.6 | 15 |

The hand slope is I / C, and the hand slewing time C x dV / I over the line's whole swing. We read the slopes from the sigcopy decks of the run above, edited by hand to write the gate line out, and the tail currents from the same decks run on the schematic with a zero-volt source in series with MT. Neither edit is committed.

On a rising step iin climbs to the upper clamp, the tail node follows M1's source up, and MT leaves the triode region it sits in at rest. Its current then roughly doubles, and the line rises at about twice the rate of the hand figure.

## Why settling takes tens of ns

- Without a DC path into iin, the charge that the input unit lacks while the line slews must later be returned by an overshoot of equal charge. Only the clamps take that charge to a rail, and a clamp that leaks less than 20 nA at ss_hot must stay off until iin has moved by 0.2 V to 0.35 V, since its current grows by e only every 48 mV there.
- After a fall to 0.5 LSB, iin sits below V_X by that margin, and the input unit must be nearly off while I_OUT + I_P recharges the node. At 2.5 uA the node and CT take tens of ns, where release 2 recharged them with 0.5 uA.
- Without the pedestal the input unit's gm fell ten times from 16 LSB to 0.5 LSB. With it the unit runs from 2.5 uA to 18 uA, and at -40 C its gm falls about three times. A loop fast enough at the low end still needs an amplifier whose drive does not follow the tail current, which the class-AB drive is to give.

We recorded three attempts at schematic level before this design, all throwaway runs that are not committed. A plain pair driving the line with a series resistor and capacitor from iin to ground rang with 40 % to 240 % overshoot. Adding class-A current paths from a capacitor at iin to the line gave phase margins below 10 degrees at 16 LSB. Class-AB boosters on the present loop raised the rising overshoot to between 10 % and 100 % without shortening the settling. The best settling we saw that also held the overshoot, with ideal bias currents that no corner keeps, was 39 ns. The row stays open on signoff/pending with its figure.

## Supply

| corner | supply (uA) |
|---|---|
| tt | 71.8 |
| ss_hot | 49.4 |
| ss_cold | 56.5 |
| ff_cold | 99.7 |
| limit | at most 180 |

The figure is the cell's own vdd current, the larger of its values at 0.5 and 16 LSB. It holds the amplifier, the bias, the replica, the clamps and the copy that feeds the termination, which carries up to 18 uA at full scale with the pedestal. The figures come from the signoff run of Results. The pedestal's own 2 uA through the input unit comes from reference15's iped and counts in the reference (doc/reference.md). The row signal_supply holds it to the 180 uA that the supply table gives the amplifier.

## Layout

`SignalMirror` in src/signal_mirror.rs builds the array with `CentroidArray`, whose gate line is a port of its own and whose first output, the input unit, keeps its drain line apart from it. The amplifier's slots form six composite blocks stacked beside the array, and nets shared between blocks join on Metal4 columns. CT is the kit's cmim, drawn by `Mim` in src/mim.rs, over the array's right part, with Metal4 legs down to the tracks of iin and term.

The cell measures 70.9 um by 71.685 um, 5,082 um2, by the GDS boundary of the build at commit 9dee314, which signoff gives as 5,082.5 um2. Release 2 measured 59.98 um by 70.685 um, 4,240 um2. The larger copies, pair and CT add 842 um2, where the plan expected about 800 um2 for the copies. The array measures 45.23 um by 71.685 um. CT stands over its right part, and its bottom plate reaches 3.9 um past the array's edge, 2.7 um over the amplifier's blocks. The plan allowed about 3,000 um2 for the mirror.

The input unit's drain line runs beside the gate line for the array's height, and the extraction of release 2 gave 41 fF between iin and the gate line. That capacitance works against the loop, since it couples the line into the node that the loop senses. Moving the input unit off the first place of the array would lower it and is left for the next layout change.
