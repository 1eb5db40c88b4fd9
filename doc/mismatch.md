# Mismatch budget

A comparator of the front end compares copy k of the signal with reference level k, so the threshold moves by the copy's error minus the level's. The two come from separate arrays, the NMOS signal mirror sigmirror15 and the PMOS reference reference15, and the thesis adds their spreads as a root-sum-square because they are independent (its section 3.1.2, Equation 3.27). It reaches 0.442 LSB at 3 sigma at -40 C (Equation 3.28). The specification's binding row mirror_spread allows 0.5 LSB at -40 C over 40 samples. The plan aims at 0.42 LSB, 0.5 LSB over 1.18, the upper 90 % bound of a 40-sample sigma.

Release 3 adds a pedestal I_P of two reference units, 2 uA, to the signal and to every level. reference15's output iped feeds I_P into the signal mirror's input beside I_OUT, so every copy carries I_OUT + I_P, and level k takes k + 2 units. Comparator 15 thus compares copy 15 at I_OUT = 15 LSB plus the pedestal, 17 uA, with level 15 of 17 units.

We take every term from signoff's Monte Carlo runs and set it beside the thesis and beside a Pelgrom estimate from the kit's mismatch model, and we test the independence with the mirrors bench, which reads both cells in one sample.

## Sources

- `signoff run signoff/cells.toml` runs sigcopy and reflevels on the extracted cells, 40 samples at tt at each of -40 C, 27 C and 125 C. In a sample each runs its DC deck alone. sigmirror15 is extracted without wire resistance since release 3 (doc/sigmirror.md, Extraction), and with it no figure below moved by more than 0.001 LSB.
- sigcopy feeds the mirror I_OUT + 2 uA and reads each copy against that current. It gives copy 15 at I_OUT = 1 LSB (3 uA) as err1_lsb, at 15 LSB (17 uA) as err15_lsb and at 16 LSB (18 uA) as err16_lsb.
- reflevels gives level 1 against 3 uA as err1_lsb, level 15 against 17 uA as err15_lsb and iped against 2 uA as pedestal_lsb.
- `signoff run signoff/flash4.toml` runs benches/mirrors.sp, 40 samples at tt and at -40 C. It holds sigmirror15 with 15 uA in and reference15 with 8 uA out, with iped joined to the mirror's input, and every output at the comparator's trip point. It prints copy15_lsb (copy 15 minus 15 uA and the measured pedestal, the mirror's own error), level15_lsb (level 15 minus 17 uA), pedestal_lsb (iped minus 2 uA) and combined_lsb (copy 15 minus level 15). The same bench runs 40 samples at ss_cold and ff_cold for the stretch row mirror_spread_corners. The mirrors bench reads DC currents only, so flash4.toml extracts the cells without wire resistance. It reads both currents at one operating point, with a follower on each node, and at tt that moved combined_lsb by less than 0.000001 LSB against the two operating points it took until release 3.
- `study/mismatch.py build/signoff` reads the run folders of both, forms the terms below and prints them as tables. It reads the copy's and the reference unit's sizes and the unit counts of the diode, the levels and the pedestal from cells/sigmirror15.toml and cells/reference15.toml (`--cells` names another folder), so the estimate follows the design. It runs its two DC sweeps in ngspice directly, as the bench tests do, rather than through spicelib.
- `make test` runs the study after the sign-off. The study fails when a sample is missing, a log is cut short, a line does not parse, a figure is not finite or lies past the full scale of 16 LSB, a figure reads the same in every sample, or a mirrors sample's combined_lsb is more than 0.0001 LSB from copy15_lsb + pedestal_lsb - level15_lsb. It also fails when a cell's TOML file is missing or does not parse, lacks the unit, a size or an output it reads, or gives a level other than k + the pedestal's units. A whole log ends with ngspice's note "Simulation executed from .control section", or for sigcopy with the line that sigcopy.py prints after the DC deck of a sample. The tables here are its output from the runs named above, cut to the columns we discuss.

## Terms and the root-sum-square

The threshold of comparator 15 moves by copy 15's error against the current it is fed, plus the pedestal's error, which the mirror copies with I_OUT, minus level 15's error. We form two terms from it.

| term | figure | current |
|---|---|---|
| copy at 15 LSB + pedestal | sigcopy err15_lsb | 17 uA |
| level 15 - pedestal | reflevels err15_lsb - pedestal_lsb of the same sample | 17 units less 2 |

- The reference term is taken per sample, because level 15 and the pedestal share the error of the diode that mirrors both. The study prints the pedestal's own spread beside it.
- The root-sum-square at level 15 is 3 x sqrt(sigma(copy at 15 LSB + pedestal)^2 + sigma(level 15 - pedestal)^2). Beside it stands the thesis's Equation 3.27 on the thesis's own sigmas, the copy at 16 uA and level 15 at 15 uA with no pedestal.
- The thesis's terms stay beside its Tables 3.2 and 3.3 at our currents. The copy at 1 LSB carries 3 uA and at 16 LSB 18 uA. Level 1 takes 3 units and level 15 17.
- The study picks the worst temperature of each term, names the larger of the two terms at the worst temperature of the root-sum-square, and prints the root-sum-square at -40 C against the 0.42 LSB target beside its verdict.

## Terms by temperature

From `signoff run signoff/cells.toml` and `signoff run signoff/flash4.toml` in the working tree at commit 59c17bb, and `study/mismatch.py build/signoff` on their runs. Three sigma in LSB, about the mean, with the thesis's Tables 3.2 and 3.3 beside. The thesis gives 70 C and 175 C where we run 125 C, so its 70 C stands beside our 125 C. Our copies at 1 and 16 LSB carry 3 uA and 18 uA, and our levels 1 and 15 take 3 and 17 units, where the thesis's carry 1 and 16 uA and take 1 and 15 units.

| temperature | copy at 1 LSB | thesis | copy at 16 LSB | thesis | level 1 | thesis | level 15 | thesis |
|---|---|---|---|---|---|---|---|---|
| -40 C | 0.118 | 0.056 | 0.341 | 0.347 | 0.051 | 0.037 | 0.192 | 0.272 |
| 27 C | 0.095 | 0.044 | 0.280 | 0.314 | 0.045 | 0.029 | 0.170 | 0.217 |
| 125 C | 0.072 | 0.040 at 70 C | 0.227 | 0.299 at 70 C | 0.039 | 0.026 at 70 C | 0.146 | 0.194 at 70 C |

| temperature | copy at 15 LSB + pedestal | pedestal | level 15 - pedestal | root-sum-square at level 15 | thesis, Equation 3.27 on its own sigmas |
|---|---|---|---|---|---|
| -40 C | 0.330 | 0.043 | 0.182 | 0.377 | 0.442 |
| 27 C | 0.271 | 0.037 | 0.160 | 0.315 | 0.382 |
| 125 C | 0.218 | 0.032 | 0.138 | 0.258 | 0.358 at 70 C |

- -40 C is the worst temperature for every term, as in the thesis. The threshold's share grows as the overdrive shrinks in the cold.
- The root-sum-square at level 15 is 0.377 LSB at -40 C, within the plan's 0.42 LSB. Release 2 read 0.425 LSB without the pedestal on copies of 28 um2. The copies of 33.8 um2 and the longer unit buy back the cost of the pedestal and 0.05 LSB more.
- At -40 C the copy at 15 LSB + pedestal carries 77 % of the variance.
- The terms at 1 LSB and level 1 lie above the thesis's, because with the pedestal they carry three units where the thesis's carry one. The stretch rows that take them, signal_1_mc and reference_1_mc, are missed (doc/sigmirror.md and doc/reference.md, Monte Carlo).

## Pelgrom estimate

The kit's mos_tt_mismatch section draws for each instance a threshold shift of delvto_mm over the root of its gate area, a current factor of factuo_mm over the same root, and width and length errors of fixed sigma.

| device | threshold (mV um) | current factor (% um) | width (nm) | length (nm) |
|---|---|---|---|---|
| sg13_lv_nmos | 3.9 | 0.50 | 4 | 2 |
| sg13_lv_pmos | 2.2 | 0.33 | 4 | 2 |

gm/Id comes from DC sweeps of the kit's typical devices in ngspice at -40 C, the copy at 3 uA, 17 uA and 18 uA and the reference unit at 1 uA, each of the size that the cells' TOML files give. For the copy of two half units of W 2.6 um and L 6.5 um it is 14.56 /V at 3 uA, 7.00 /V at 17 uA and 6.81 /V at 18 uA, and 10.17 /V for the reference unit at 1 uA.

- A copy against the input scatters by sqrt(2) times one device, times its current in uA, I_OUT + 2.
- A level of n units less the pedestal of p units, both mirrored from the diode of D units, scatters by one unit times sqrt(n + p + (n - p)^2 / D). The diode's error moves both, so only their difference of n - p units takes it.
- A level alone scatters by one unit times sqrt(n + n^2 / D), and the pedestal alone the same with p.
- D = 8, level 1 takes n = 3, level 15 n = 17 and the pedestal p = 2. Level 15 less the pedestal is thus sqrt(47.125) units, against sqrt(53.125) for level 15 alone.

| term | one device (%) | 3 sigma, Pelgrom (LSB) | 3 sigma, Monte Carlo (LSB) |
|---|---|---|---|
| copy at 1 LSB | 0.987 | 0.126 | 0.118 |
| copy at 15 LSB + pedestal | 0.490 | 0.353 | 0.330 |
| copy at 16 LSB | 0.478 | 0.365 | 0.341 |
| level 1 | 0.849 | 0.052 | 0.051 |
| level 15 | 0.849 | 0.186 | 0.192 |
| pedestal | 0.849 | 0.040 | 0.043 |
| level 15 - pedestal | 0.849 | 0.175 | 0.182 |
| root-sum-square at level 15 | | 0.394 | 0.377 |

The estimate agrees with the samples within the scatter of 40 samples, which is 0.81 to 1.18 of the true sigma nine times in ten. The copy reads 7 % below the estimate and the reference 4 % above it. The schematic study that chose the copy's size (doc/sigmirror.md) gave 0.359 LSB for the copy at 17 uA over 200 samples, between the estimate and this run.

## Independence

The study correlates copy15_lsb with level15_lsb - pedestal_lsb over the mirrors samples and sets combined_lsb's 3 sigma beside the root-sum-square of the cells runs, with the interval a 40-sample sigma takes nine times in ten.

| figure at -40 C | value |
|---|---|
| combined_lsb, mean (LSB) | -0.018 |
| combined_lsb, 3 sigma (LSB) | 0.429 |
| combined_lsb, mean minus and plus 3 sigma (LSB) | -0.447 to 0.411 |
| root-sum-square of the cells runs, 3 sigma (LSB) | 0.377 |
| ratio of the two | 1.14 |
| pedestal_lsb in the mirrors samples, 3 sigma (LSB) | 0.043 |
| root-sum-square of the mirrors samples' own terms, 3 sigma (LSB) | 0.414 |
| correlation of copy15_lsb and level15_lsb - pedestal_lsb in the mirrors samples | -0.095 |
| 90 % interval of a 40-sample 3 sigma about the root-sum-square (LSB) | 0.306 to 0.445 |

- The copy and the reference side are barely correlated, and the combined spread lies inside the interval that the root-sum-square predicts for 40 samples. The assumption of independence holds.
- The mirrors bench draws its own samples of both cells, so its terms differ from the cells runs' by the scatter of 40 samples. Its own root-sum-square, 0.414 LSB, lies 3.5 % below its combined 3 sigma, as a correlation of -0.095 predicts.
- A 40-sample sigma lies within 0.81 to 1.18 of the true sigma nine times in ten (chi-square with 39 degrees of freedom). The same budget can therefore read anywhere from about 0.31 LSB to 0.45 LSB from one seed set to the next.

mirror_spread reads -0.447 LSB at its worse end and is met. mirror_spread_corners, the same row at ss_cold and ff_cold, reads -0.446 LSB and is met too. The root-sum-square of 0.377 LSB is within the plan's 0.42 LSB. The combined 3 sigma of this seed set, 0.429 LSB, is 2 % past it and within the row.
