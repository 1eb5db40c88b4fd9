# Cascoded reference

`reference15` is the reference of the front end. A centroid array of PMOS units mirrors iref = 8 uA into the fifteen levels, I_MIN and the pedestal I_P, and every output leaves the array through a PMOS cascode. The cascodes keep the unit drains still when the comparator nodes swing, so a falling node no longer kicks the reference gate line (review case S1). Their own gate line is held by a wide-swing bias and a MOS capacitor (review case T1).

- The array is the one of refarray15, 164 units of unit_pmos (W 2 um, L 4 um, 2 fingers) on 13 by 13 sites, with two more units in spare sites for the bias. The diode takes 8 units, level k takes k + 2 units, I_MIN 4 and I_P 2. Every output, the bias pair included, has its centroid on the centre site.
- The pedestal I_P of two units rides on the signal and on every level, so that the signal mirror's input unit never runs below 2.5 uA. The output iped carries it to the signal mirror's input node, and level k carries k + 2 uA to its comparator. It adds 32 uA to the supply at every input, 2 uA in each of the 15 comparator branches and the 2 uA of iped through the signal mirror's input unit, where the plan gives about 30 uA.
- Each output has a cascode of 2 um of width for every unit, L 1 um, in fingers of at most 8 um, so level 15 has 34 um for its 17 uA. The diode branch has its cascode too, and the gate line iref is taken from the top of that cascode, so all units see about the same drain voltage.
- The two bias units feed an NMOS diode MN1, whose copy MN2 pulls the same 2 uA out of a weak PMOS diode MB from vdd. The cascode gate line sits one MB gate-source voltage below vdd, and the unit drains stand about 0.2 V to 0.3 V below vdd at every corner.
- A PMOS capacitor MCAP, W 60 um and L 8.5 um in six fingers, holds the cascode gate line to vdd. It gives 6.0 pF at ss_cold. The cascodes of levels 1 to 14 grew from 210 um to 266 um with the pedestal and couple that much more charge into the line when their nodes fall. On the schematic at ss_cold the kick of refnodes rose by 35 % with the 40 um capacitor of release 2, and 60 um brings it back to 2.5 % above release 2.

| port | layer | use |
|---|---|---|
| iref | Metal3 | input of 8 uA drawn out, and the gate line of the array |
| lvl1 .. lvl15 | Metal3 | level k, k + 2 uA into its comparator node |
| imin | Metal3 | I_MIN, 4 uA |
| iped | Metal3 | the pedestal I_P, 2 uA into the signal mirror's input node |
| vdd | Metal1 ring and Metal3 | supply, sources and NWell |
| vss | Metal1 ring and Metal3 | ground of the bias mirror |

The issue that asked for this cell lists no ground port. The bias current has to return to ground somewhere, and no PMOS-only bias can put the cascode gate line below the gate line of the array, where it must sit, from the ports iref, the levels and vdd alone. We therefore added vss, which carries the 2 uA of MN1 and MN2 and nothing else. The supply table of the plan budgets 4 uA for this branch, the 2 uA of the bias units and the 2 uA that MB draws.

## Sizes

All devices are sg13_lv_pmos or sg13_lv_nmos. The schematic is schematic/reference15.spice, written from this table apart from the layout.

| part | devices | kind | W / L (um) | fingers | multiplier |
|---|---|---|---|---|---|
| array unit, diode | MUREF | pmos | 2 / 4 | 2 | 8 |
| array unit, level k | MU1 .. MU15 | pmos | 2 / 4 | 2 | k + 2 |
| array unit, I_MIN | MUMIN | pmos | 2 / 4 | 2 | 4 |
| array unit, pedestal | MUPED | pmos | 2 / 4 | 2 | 2 |
| array unit, bias | MUBIAS | pmos | 2 / 4 | 2 | 2 |
| cascode, diode | MCREF | pmos | 16 / 1 | 2 | 1 |
| cascode, level k | MC1 .. MC15 | pmos | 2k + 4 / 1 | the fewest of at most 8 um | 1 |
| cascode, I_MIN | MCMIN | pmos | 8 / 1 | 1 | 1 |
| cascode, pedestal | MCPED | pmos | 4 / 1 | 1 | 1 |
| bias mirror | MN1, MN2 | nmos | 1 / 2 | 1 | 1 |
| bias diode | MB | pmos | 0.5 / 2 | 1 | 1 |
| gate line capacitor | MCAP | pmos | 60 / 8.5 | 6 | 1 |

The layout splits each cascode into equal fingers on the kit's 5 nm grid, which rounds two of them up. Level 8 is drawn as three fingers of 6.67 um, 20.01 um where the table gives 20 um (+0.05 %), and level 9 as three fingers of 7.335 um, 22.005 um where it gives 22 um (+0.023 %). LVS compares widths within 1 %, and so does the test that holds the generated netlist to the schematic, which lists these two as the only rounded devices of the cell.

## Layout

`CascodedReference` in src/reference.rs builds the array with `CentroidArray`, whose gate line is then a port of its own, and the cascode block with the composite helpers of the library (doc/library.md, Composite cells). The block stands above the array. The cascodes and MB and MCAP form its PMOS row in an ntap ring, and MN1 and MN2 its NMOS row in a ptap ring. Every array line climbs on Metal4 from its top to the Metal3 track of its net in the block, and those tracks cross the whole block, so each meets its line wherever the line stands. The block is wider than the array, so every track reaches over its line.

## Results

From `signoff run signoff/cells.toml` on the extracted reference15 with wire resistance (parasitics = "rc"), run in the working tree at commit fb81429. The bench reflevels draws 8 uA out of iref and holds every output at the comparator's trip point, taken from a replica of its first inverter with input and output joined, through a follower on each node, so that one operating point gives every level. It prints the error of level k against (k + 2) x 1 uA, of I_MIN against 4 uA and of iped against 2 uA. signoff reruns it in every Monte Carlo sample, so the compliance sweep and the kick run once a corner in the bench refnodes. The deck goes straight to ngspice's gmin stepping for its operating point, which halves a run on the extraction with resistance.

| corner | trip point (V) | level 1 (LSB) | level 15 (LSB) | worst level (LSB) | I_MIN (LSB) | I_P (LSB) | compliance (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.478 | +0.0003 | -0.0017 | -0.0022, level 14 | +0.0000 | +0.0006 | 0.0023 |
| ss_hot | 0.435 | +0.0011 | -0.0020 | -0.0027, level 14 | +0.0011 | +0.0011 | 0.0080 |
| ss_cold | 0.464 | +0.0003 | -0.0036 | -0.0040, level 14 | -0.0002 | +0.0006 | 0.0049 |
| ff_cold | 0.515 | +0.0008 | +0.0003 | +0.0018, level 7 | +0.0006 | +0.0010 | 0.0014 |
| limit | | | | within 0.25 | | | 0.01 |

reference_levels holds at every corner with about sixty times margin. The compliance is a row of our own, reference_compliance. It is level 15's largest distance from its value at the trip point while its node sweeps from 0.42 V to 0.6 V in 10 mV steps. The worst is 0.0080 LSB at ss_hot, where release 2 read 0.0068 LSB with level 15 at 15 uA.

## Monte Carlo

signoff runs 40 samples of the kit's mismatch at tt, at -40 C, 27 C and 125 C. The figures are three sigma about the mean, beside the thesis's Table 3.3 (effect of process variation on I_REF), which gives 70 C and 175 C where we run 125 C. Level 1 carries 3 units and level 15 carries 17. The comparator at level k weighs the level against a copy that carries the pedestal, so its threshold moves by the level less I_P, which the last column gives for level 15.

| temperature | level 1, 3 sigma (LSB) | thesis | level 15, 3 sigma (LSB) | thesis | I_P, 3 sigma (LSB) | level 15 less I_P, 3 sigma (LSB) |
|---|---|---|---|---|---|---|
| -40 C | 0.051 | 0.037 | 0.192 | 0.272 | 0.043 | 0.182 |
| 27 C | 0.046 | 0.029 | 0.170 | 0.217 | 0.037 | 0.161 |
| 125 C | 0.039 | 0.026 at 70 C | 0.146 | 0.194 at 70 C | 0.032 | 0.138 |

reference_15_mc, a stretch row, is met at every temperature. reference_1_mc, a stretch row that takes the thesis's 0.037 LSB at -40 C, was met in release 2 with 0.024 LSB and is now missed at every temperature. signoff reads the mean plus three sigma, 0.054 LSB at -40 C. The pedestal is the cause. Level 1 now takes 3 units where the thesis's level 1 takes one, and its spread grows with the root of its units. With the diode of 8 units level 1 scatters by one unit times the root of 3 + 9/8, and even an unbounded diode leaves the root of 3, 0.044 LSB at three sigma. Meeting 0.037 LSB would take units of about twice the gate area over the whole array of 166 units, so the row stays missed with this design and the figure above.

A hand estimate agrees. The kit's PMOS gives sigma(Vt) of about 2.2 mV um over the square root of the unit's 8 um2, 0.78 mV, and at gm/Id of 10 /V, the figure our gradient check takes for this array, a unit's current then scatters by 0.78 %. The study of doc/mismatch.md adds the current factor and the width and length terms and reads 0.849 %. Level k of n = k + 2 units against the diode of 8 scatters by one unit times the root of n + n^2 / 8. That is 0.0172 LSB for level 1 and 0.0619 LSB for level 15, one sigma, against 0.0171 LSB and 0.0641 LSB from the samples at -40 C.

## Kick of falling nodes

The kick case of refnodes starts nodes 1 to 14 at 0.6 V and drops them to 0.1 V in 100 ps at 20 ns, while level 15, I_MIN and I_P stay at the trip point. kick_lsb is level 15's largest distance from its value before the fall, from 9 ns after the fall to 60 ns. A row of our own, reference_kick, holds it within 0.1 LSB. kick_window_lsb is the signed mean of the same error over the comparator's integration window. The conversion starts at a release of the latch, and the next hold follows 15 ns later (doc/comparator.md), so the window runs from the fall to 15 ns after it. The node integrates the difference current, so this mean is what moves a decision. The error budget at the decision gives the kick 0.07 LSB on the steps that end half an LSB from a transition and 0.05 LSB on the step to 14.25 LSB. The line dip is the cascode gate line's largest fall below its value before the fall, read from 20.2 ns.

The table is from `signoff run signoff/cells.toml` in the working tree at commit c0b590b, with the deck's steps of at most 20 ps. The current into level 15 in the first nanosecond after the fall is fast on the extraction with wire resistance, and longer steps integrate it short. Halving the step to 10 ps moved kick_window_lsb at ss_cold by 0.5 %.

| corner | kick_lsb (LSB) | kick_window_lsb (LSB) | line dip (mV) |
|---|---|---|---|
| tt | 0.059 | 0.052 | 12.7 |
| ss_hot | 0.069 | 0.038 | 13.5 |
| ss_cold | 0.080 | 0.068 | 13.1 |
| ff_cold | 0.060 | 0.057 | 12.5 |
| limit | at most 0.1 | | |

kick_window_lsb is within the kick's 0.07 LSB share at every corner and above its 0.05 LSB share of the step to 14.25 LSB at tt, ss_cold and ff_cold. No row holds it yet, since the budget at the decision is not built (part:bench:conversion_budget).

Release 2 read 0.073 LSB at ss_cold with MCAP of 40 um. The cascodes of levels 1 to 14 grew from 210 um to 266 um with the pedestal, and level 15 carries 17 uA, so with that capacitor the schematic's kick rose by 35 %. MCAP of 60 um brought the schematic back to 2.5 % above release 2, and the extracted cell reads 10 % above it. Without MCAP release 2's extracted cell read 0.234 LSB at ss_cold.

The bench integrates with Gear's method. On an earlier layout of the block, with the trapezoidal rule, the current of the ideal source on level 15, which drives the extracted RC net, rang by 1.45 LSB after the fall while no node voltage moved, and Gear's method gave 0.074 LSB on the same netlist.

### Hand calculation of the line dip

At ss_cold a 2 um cascode of L 1 um couples 1.01 fF from drain to gate in saturation, from an AC run of one device in the kit's models. Levels 1 to 14 hold 266 um of cascode, so their fall of 0.5 V pushes 134 fF x 0.5 V onto the line. We take the 11.1 fF of wiring between their nodes and the line from release 2's extraction, 73 fC in all. The line holds MCAP, 6.02 pF at ss_cold, about 0.2 pF of wiring, 0.16 pF of cascode gate-drain overlap, and the cascodes' gate-source capacitance, 2.55 pF for 328 um, which the sources partly follow. The charge over 6.38 pF without the gate-source part gives 11.4 mV, and over 8.93 pF with all of it 8.1 mV. The bench's 13.1 mV at ss_cold lies above that range, because the line is still settling at 20.2 ns. During the 100 ps fall about 0.7 mA flows onto the line, and its wire resistance holds the cascode gates away from MCAP. A one-off run of the same deck at ss_cold with steps of 10 ps, writing the line's waveform, shows the gate of level 13's cascode, the point the bench reads, 42 mV down at the end of the fall and MCAP's gate 24 mV down. Both settle at 8.3 mV within 0.5 ns. That settled dip lies inside the range, near the end that counts all of the gate-source capacitance.

## Extraction

The cell keeps its wire resistance (parasitics = "rc"). We ran reflevels and refnodes once at every corner on signoff's extraction of release 2's layout with and without it, and the pedestal has not changed the decision. Resistance moves the kick and the compliance by more than a tenth of their margins, and the levels by much less.

| figure | corner | without resistance | with resistance | row |
|---|---|---|---|---|
| kick_lsb | ss_cold | 0.0685 LSB | 0.0735 LSB | at most 0.1 LSB |
| compliance_lsb | ss_hot | 0.00634 LSB | 0.00680 LSB | at most 0.01 LSB |
| level 15 | ss_cold | -0.0005 LSB | -0.0026 LSB | within 0.25 LSB |

Magic's resistance extraction of the cell took 24 minutes when every tap under the array's source rails was contacted at the minimum pitch. Almost all of that time went to one net, vdd. Those taps put 7,277 contacts on vdd, each a tile of its own, and Magic's extresist merges the resistors of a node pair by pair, starting over after each merge. The other 37 nets together took 0.6 s, the plates of MCAP and the Metal3 and Metal4 lines among them. We measured it by timing signoff's own Magic script on variants of the flattened layout, each with one structure changed.

| variant of the layout | tap contacts on vdd | extresist |
|---|---|---|
| as built in release 2 | 7,277 | 1,428 s |
| vdd left out of the extraction | | 0.6 s |
| Via1 of the source rails cut to 2 a rail | 7,277 | 331 s |
| every second tap contact kept | 3,639 | 33 s |
| every tenth tap contact kept | 728 | 3.1 s |

A tap carries only the well's leakage, so each array row's tap now takes a contact at every tenth place of the minimum pitch (doc/library.md, Rows of units). The guard rings and the source contacts keep theirs. signoff's extraction check of cells.toml, reference15 with resistance and the other three blocks without, then took 87 s in CI on two cores beside DRC and LVS, and the figures above come from it. refarray15 and the array of sigmirror15 changed with it. Their LEF did not.

## Area

reference15 measures 152.79 um by 180.61 um, 27,595 um2, in the build at commit fb81429. The array alone is 133.58 um by 151.43 um, 20,228 um2, and the cascode block above it 152.79 um by 27.94 um.

| part | release 2 (um2) | with the pedestal (um2) | plan for the pedestal (um2) |
|---|---|---|---|
| array | 15,658 | 20,228 | |
| whole cell | 20,022 | 27,595 | |
| growth of the cell | | 7,573 | about 3,300 |

The array grew by 4,570 um2 for its 32 more units, since the 13 by 13 grid adds two columns and every row's channel one more track. The cascode block grew from 122.46 um to 152.79 um in width with the wider cascodes and MCAP, and it is now 19.21 um wider than the array, which leaves a strip of about 2,900 um2 beside the array empty. MCAP alone takes 510 um2 of gate and about 54 um of the row, and the block's channel holds a track for each of its 40 nets. The front end's area row needs this to shrink, for instance with the capacitor beside the array in that strip, where its NWell could share the array's ring.
