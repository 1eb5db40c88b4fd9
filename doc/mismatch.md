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

Three sigma in LSB, about the mean, with the thesis's Tables 3.2 and 3.3 beside. The thesis gives 70 C and 175 C where we run 125 C, so its 70 C stands beside our 125 C.

| temperature | copy at 1 LSB | thesis | copy at 16 LSB | thesis | level 1 | thesis | level 15 | thesis |
|---|---|---|---|---|---|---|---|---|
| -40 C | 0.070 | 0.056 | 0.399 | 0.347 | 0.024 | 0.037 | 0.148 | 0.272 |
| 27 C | 0.057 | 0.044 | 0.327 | 0.314 | 0.022 | 0.029 | 0.132 | 0.217 |
| 125 C | 0.043 | 0.040 at 70 C | 0.255 | 0.299 at 70 C | 0.019 | 0.026 at 70 C | 0.116 | 0.194 at 70 C |

| temperature | root-sum-square at level 15, 3 sigma (LSB) | thesis, Equation 3.27 on its own sigmas |
|---|---|---|
| -40 C | 0.425 | 0.442 |
| 27 C | 0.353 | 0.382 |
| 125 C | 0.280 | 0.358 at 70 C |

- -40 C is the worst temperature for every term, as in the thesis. The threshold's share grows as the overdrive shrinks in the cold.
- Our copy spreads more than the thesis's and our reference less. The plan gave the reference a diode of 8 units and the kit's better PMOS matching, and kept the copy at 28 um2 a unit.
- At -40 C the copy at 16 LSB carries 88 % of the variance.

## Pelgrom estimate

The kit's mos_tt_mismatch section draws for each instance a threshold shift of delvto_mm over the root of its gate area, a current factor of factuo_mm over the same root, and width and length errors of fixed sigma.

| device | threshold (mV um) | current factor (% um) | width (nm) | length (nm) |
|---|---|---|---|---|
| sg13_lv_nmos | 3.9 | 0.50 | 4 | 2 |
| sg13_lv_pmos | 2.2 | 0.33 | 4 | 2 |

gm/Id comes from DC sweeps of the kit's typical devices in ngspice at -40 C, the copy at 3 uA, 17 uA and 18 uA and the reference unit at 1 uA, each of the size that the cells' TOML files give. It is 7.55 /V for the copy at 16 uA, 22.2 /V at 1 uA, and 10.2 /V for the reference unit at 1 uA.

- A copy against the input scatters by sqrt(2) times one device, times its current in uA, I_OUT + 2.
- A level of n units less the pedestal of p units, both mirrored from the diode of D units, scatters by one unit times sqrt(n + p + (n - p)^2 / D). The diode's error moves both, so only their difference of n - p units takes it.
- A level alone scatters by one unit times sqrt(n + n^2 / D), and the pedestal alone the same with p.
- D = 8, level 1 takes n = 3, level 15 n = 17 and the pedestal p = 2. Level 15 less the pedestal is thus sqrt(47.125) units, against sqrt(53.125) for level 15 alone.

| term | one device (%) | 3 sigma, Pelgrom (LSB) | 3 sigma, Monte Carlo (LSB) |
|---|---|---|---|
| copy at 1 LSB | 1.644 | 0.070 | 0.070 |
| copy at 16 LSB | 0.576 | 0.391 | 0.399 |
| level 1 | 0.849 | 0.027 | 0.024 |
| level 15 | 0.849 | 0.167 | 0.148 |
| root-sum-square at level 15 | | 0.426 | 0.425 |

The estimate agrees with the samples within the scatter of 40 samples. Level 15 reads 11 % high, where the width term of the reference's 1 um fingers, 0.28 % a finger, is the largest part after the threshold. With the plan's 8.0 /V in place of 7.55 /V the copy at 16 LSB would read 0.413 LSB and the root-sum-square 0.445 LSB, so the plan's 0.418 LSB rests on a gm/Id near 7.6 /V, the figure of review R4.

## Independence

The study correlates copy15_lsb with level15_lsb - pedestal_lsb over the mirrors samples and sets combined_lsb's 3 sigma beside the root-sum-square of the cells runs, with the interval a 40-sample sigma takes nine times in ten.

| figure at -40 C | value |
|---|---|
| combined_lsb, mean (LSB) | -0.013 |
| combined_lsb, 3 sigma (LSB) | 0.384 |
| combined_lsb, mean minus and plus 3 sigma (LSB) | -0.397 to 0.372 |
| root-sum-square of the cells runs, 3 sigma (LSB) | 0.425 |
| ratio of the two | 0.90 |
| correlation of copy15_lsb and level15_lsb in the mirrors samples | 0.04 |
| 90 % interval of a 40-sample 3 sigma about the root-sum-square (LSB) | 0.345 to 0.503 |

- The copy and the level are not correlated, and the combined spread lies inside the interval that the root-sum-square predicts for 40 samples. The assumption of independence holds.
- The mirrors bench reads the copy at 15 LSB and the root-sum-square takes it at 16 LSB, as the thesis does, which puts the ratio a little below one for independent terms.
- A 40-sample sigma lies within 0.81 to 1.18 of the true sigma nine times in ten (chi-square with 39 degrees of freedom). The same budget can therefore read anywhere from about 0.35 LSB to 0.50 LSB from one seed set to the next.

mirror_spread reads -0.397 LSB at its worse end and is met. mirror_spread_corners, the same row at ss_cold and ff_cold, reads -0.400 LSB and is met too. The combined 3 sigma of 0.384 LSB is within the plan's 0.418 LSB. The root-sum-square of 0.425 LSB is not, by 2 %, and at its upper 90 % bound the same design could read 0.503 LSB on another seed set. The copy is where a larger margin would come from.
