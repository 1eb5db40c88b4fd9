# Current comparator

`currentcomp` is the low-input-impedance current comparator of the thesis, section 3.1.1, with the latch of its Figure 3.7. The input node iin carries the difference of a signal copy and a reference level. We add a reset of the input while the latch holds, which closes the dead zone of the followers.

- Complementary source followers MF1 (nmos, drain at vdd) and MF2 (pmos, drain at vss) take the input current to the rails. Their gates are driven by the first inverter MA1 and MA2, whose input is iin. Near balance both followers are off and the node integrates the difference current.
- A second inverter MB1 and MB2 of the same length and p/n ratio as the first reads the first inverter's output amp. In a schematic run of the two inverters alone, each with input and output joined, their trip points lay within 5 mV of each other at every corner.
- A buffer MC1 and MC2 drives sense. While en_latch is low, the transmission gate MT1 and MT2 passes sense to hold, and an inverting Schmitt trigger (MS1 to MS6) and an output inverter (MQ1, MQ2) drive out.
- While en_latch is high, MT opens and MH1 and MH2 close the loop from out back to hold, so the latch holds the last decision. In the same phase the transmission gate MG1 and MG2 joins iin to amp, which pulls the input back to the first inverter's trip point.
- out is high while current is drawn out of iin and low while current flows in.

| port | direction | use |
|---|---|---|
| iin | inout | input node, low impedance |
| en_latch | input | high holds the latch and resets the input, low tracks |
| out | output | decision, a flip-flop input |
| vdd | supply | 1.2 V |
| vss | supply | ground and substrate |

## Sizes

All devices are sg13_lv_nmos or sg13_lv_pmos. The schematic is schematic/currentcomp.spice, written apart from the layout.

| part | devices | nmos W / L (um) | pmos W / L (um) |
|---|---|---|---|
| followers | MF1, MF2 | 2.86 / 0.13, 2 fingers | 1.6 / 0.13, 2 fingers |
| first inverter | MA1, MA2 | 0.25 / 0.95 | 0.305 / 0.95 |
| reset gate | MG1, MG2 | 0.15 / 0.865 | 0.6 / 0.865 |
| second inverter | MB1, MB2 | 0.15 / 0.95 | 0.19 / 0.95 |
| buffer | MC1, MC2 | 0.54 / 0.13 | 1.08 / 0.13 |
| latch switches | MT1, MH1, MT2, MH2 | 0.15 / 0.13 | 0.3 / 0.13 |
| Schmitt trigger | MS1 to MS6 | 0.3 / 0.13 | 0.6 / 0.13 |
| en_b inverter and output | ME1, ME2, MQ1, MQ2 | 0.3 / 0.13 | 0.6 / 0.13 |

The first and second inverters are long so that their crowbar current at balance stays within the supply row. Their widths are near the kit's narrowest finger, so length is the only way to lower that current.

## Layout

The cell is one typed description in src/comparator.rs, laid out by the library's composite helpers (doc/library.md, Composite cells). Each nmos part sits in the lower row under the pmos part that shares its role. The pmos row is flipped so that both rows face the Metal3 tracks between them. The ptap and ntap rings of the rows carry vss and vdd. vdd, vss and en_latch cross the cell from edge to edge on Metal3, so that cmpbank15 joins its comparators with one line each. iin and amp lie on either side of the vss track, which keeps the amplifier's swing off the input.

The cell measures 298 um2. `cmpbank15` places fifteen of them side by side, 4,564 um2, with ports n1..n15, en_latch, t1..t15, vdd and vss. Its schematic, schematic/cmpbank15.spice, calls currentcomp by position.

## Closing the dead zone

The followers leave a dead zone of Vtn + |Vtp|, nearly the whole 1.08 V supply at ss_cold. We tried three ways out in schematic runs of earlier candidates, whose decks we did not keep.

- Resistive feedback around the first inverter, after Ravezzi, Stoppa and Dalla Betta. A long nmos from iin to amp with its gate at vdd gave a transresistance from 80 kohm at ff_cold to 450 kohm at ss_cold. Its static offset was +36 nA at tt, -35 nA at ss_cold and +103 nA at ff_cold, and 40 Monte Carlo samples gave a sigma of 63 nA at tt and 123 nA at ff_cold. An offset of that size moves every threshold by up to 0.1 LSB, and the feedback drew about 13 uA at ff_cold. We dropped it.
- Plain followers without any closing. These are free of offset, since the node integrates to the current balance. The best candidate decided at 0.5 LSB in about 10 ns at ss_cold with estimated wiring, at 11 uA, and needed more than 20 ns after an overload.
- A reset of the input to the trip point while the latch holds. We chose this. The input starts each decision at the first inverter's trip point, and between resets the node integrates as with plain followers, so the threshold is still the current balance.

A single long nmos reset switch (W 0.15 um, L 0.865 um) met the bench at tt but not at ss_cold after extraction. With 0.5 uA drawn out of iin during the hold, it dropped 0.27 V, so amp started each decision 0.27 V away from the trip point. The extracted half-LSB delay was 11.10 ns at ss_cold in a scratch run of signoff sim on that candidate. A transmission gate conducts at every corner, and the charge that its two halves release at turn-off largely cancels on iin. With it, with the followers narrowed to the sizes above and with the latch widened, the same case decides in 9.43 ns.

## Node capacitance

The bench puts 30 fF on iin. We sized the comparator against a level cascode assumed W 4 um and L 0.5 um, whose drain gave 2.4 fF, so that 24 fF stood for the lines between the blocks. With the pedestal of release 3 the widest cascode, on level 15, is W 34 um and L 1 um in five fingers, and a signal copy is two half units of W 2.6 um and L 6.5 um, each with a drain of its own. The deck benches/review/cmpnode.sp measures the devices on the node at ss_cold with the node at 0.46 V. The copy's drains give 5.2 fF and the cascode 20.7 fF, where release 2's copy and cascode of W 30 um gave 3.7 fF and 17.5 fF. With the 3.2 fF of extracted wiring on lvl15 inside release 2's reference15 that is 29.1 fF of the 30 fF, which leaves almost nothing for the line between the blocks. The comparator's own input wiring, 8.4 fF, is in its extracted netlist on top. The comparator that holds its node through an overload (part:cell:comparator_hold) is to be sized against the extracted blocks rather than the 30 fF.

## Results

From `signoff run signoff/cells.toml` on the extracted comparator, one run a corner, from .ci/run on a clean clone at commit 903cffa. The bench cmpdelay releases the latch every 20 ns after 5 ns of hold, as the converter does, and steps the input through zero at a release. Each delay runs from the step to the last crossing of half vdd on out within the case's window, the worse of both signs.

| corner | half LSB (ns) | 10 uA (ns) | 1 uA (ns) | 0.1 uA (ns) | 0.01 uA | overload (ns) | supply (uA) | trip point (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.56 | 5.48 | 6.41 | 9.39 | not decided | 24.55 | 3.52 | 0.478 |
| ss_hot | 9.20 | 8.10 | 9.41 | 22.41 | not decided | 28.66 | 2.03 | 0.435 |
| ss_cold | 9.44 | 7.34 | 9.67 | 14.22 | not decided | 27.32, and not recovered from +15 uA within 40 ns | 1.50 | 0.464 |
| ff_cold | 5.24 | 3.55 | 4.47 | 10.69 | not decided | 23.35 | 7.19 | 0.515 |
| limit | 10 | 1.047 | 2.298 | 5.99 | 15.847 ns | 6 | 6 | |

comparator_decides holds at every corner with 0.56 ns to spare at ss_cold. The supply row of our own and every stretch row are missed, and each stands on signoff/pending with its best figure.

The trip point comes from an operating point of the comparator under test, whose sources' DC values hold it in reset with nothing on its input, and the transient starts from the waveforms' values at zero. Until release 3 a second comparator held in reset gave it, which doubled the transistors of every time step. The transient's step is now at most 50 ps, where it was 20 ps. At ss_cold the two changes together moved the half-LSB delay from 9.4347 ns to 9.4415 ns and no delay by more than 0.01 ns, moved the supply from 1.505 uA to 1.500 uA and the trip point not at all, and cut the run from 245 s to 75 s on one core. The table above is from the bench as it is now.

### Against the thesis

The thesis's Table 3.1 gives the stretch bounds, 1.047 ns at 10 uA down to 15.847 ns at 10 nA, for a comparator that is never reset and never released from a latch. Ours is slower at large overdrive because each decision starts after a release, and the second inverter must first slew away from the last decision on less than 1 uA at the slow corners. 10 uA therefore decides hardly faster than 1 uA. At 10 nA the node moves about 3 mV in the 15 ns between resets, which is under the resolution of the reset, so such a current is never decided. The converter's smallest overdrive at a threshold is 0.5 LSB, where the binding row holds.

### Overload recovery

| corner | -14.5 to +0.25 uA (ns) | +15 to -0.25 uA (ns) |
|---|---|---|
| tt | 21.35 | 24.55 |
| ss_hot | 28.66 | 26.57 |
| ss_cold | 27.32 | 26.57 to the first right decision only, not recovered within 40 ns |
| ff_cold | 11.76 | 23.35 |

A full-scale current overwhelms the reset while the latch holds. With 15 uA flowing in, the first inverter cannot sink it through the reset gate, and at ss_cold iin sits at 0.87 V when the latch releases. With 14.5 uA drawn out it falls below ground. After the release the follower on the far side drains the node back towards the trip point, and then amp must slew from a rail to the second inverter's threshold on the small difference current. In the +15 to -0.25 uA case at ss_cold the node reaches the trip point 15.3 ns after the release, and out follows 11.3 ns later. That is the first right decision only. With the input held at -0.25 uA the next hold does not reset the node, and the decision turns wrong again in the following conversion. So this case is not recovered within the bench's 40 ns window, and cmpdelay, which changes the input to +1 uA 40 ns after the step, reads only the first right decision.

### Hand calculation of the overload recovery

We compare the first phase of the +15 to -0.25 uA case at ss_cold with C x dV / I. In the run's waveform the node is at 0.553 V 5 ns after the release and crosses the trip point, 0.464 V, 10.25 ns later.

- With C = 30 fF of the bench and 8.4 fF of extracted wiring, 0.25 uA alone would take 38.4 fF x 0.089 V / 0.25 uA = 13.6 ns.
- The pmos follower still conducts while the node is above the trip point. A DC run of MF2 alone at ss_cold, its bulk at vdd and its gate at amp's 0.01 V, gives 0.23 uA at 0.553 V, 25 nA at 0.51 V and 3.6 nA at 0.464 V. Integrating C dV / (0.25 uA + I_follower) over the same swing gives 11.7 ns.

The simulation is 12 % faster than the second figure, although that figure leaves out the device capacitance on the node. We have not traced the difference. It is well inside a factor of 2, and the sense of the swing agrees.

## Supply

The supply row holds each comparator at 6 uA, its share of the supply table. We measure vdd's current at ff_cold over two whole periods in each decided state at 1 LSB, less the 1 uA that the input draws from vdd when current is drawn out. The figure is 7.19 uA with current flowing in and 7.03 uA with current drawn out. Most of it is the first inverter's crowbar current near balance, about 4 to 5 uA, and in the hold phase the second inverter adds about 3.4 uA while the reset holds amp at the trip point.

We tried four cuts on the extracted netlist of an earlier candidate, with followers of 4.09 um and 2.29 um, each with the device sizes scaled in place and a short bench of the half-LSB cases and of 1 uA each way. None kept the binding row.

| change | ff_cold supply change | ss_cold half-LSB delay |
|---|---|---|
| first inverter L x 1.37 | -13 % | 11.3 ns |
| first inverter W x 0.8 | -8 % | 11.0 ns |
| second inverter L x 2 | -6 % | 11.3 ns |
| nmos footer on the second inverter, off in hold | -24 % with current in, +34 % with current drawn out | 9.7 ns, and 23.9 ns at ff_cold after a glitch |

On the extracted netlist of the final sizes we then drew 60 random sets of six factors (seed 1), scaling the widths of both halves of the first and second inverters by 0.8 to 1.6 and 1 to 3 and their lengths by 1 to 1.6 and 0.8 to 1.8, with the same short bench. No set reached 6 uA. The lowest supply was 6.06 uA with a half-LSB delay of 12.1 ns, and the lowest supply with a delay under 10 ns was 6.78 uA at 9.87 ns. The script was a throwaway and is not in the repository.

About 2 uA of the 7.19 uA is switching. Every hold pulls amp back to the trip point, and the second inverter and the buffer toggle and return, while en_b drives the gates of the reset and latch switches. With en_latch held low the same state draws 3.85 uA, and held high 8.51 uA.

## Open

- comparator_supply, 7.19 uA against 6, stands on signoff/pending with its reason. Every stretch row is missed too. signoff prints those as notes and refuses a pending row under which nothing fails, so their best figures stand in the tables above.
- The overload recovery is set by the collapse of the input during the hold. A clamp that keeps the follower's gate drive while the reset is on would shorten it, and we have not tried one.
- The 30 fF on iin is an allowance until sigmirror15 is extracted. With reference15 as built it leaves about 6 fF for the lines between the blocks.
