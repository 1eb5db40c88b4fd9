# Mismatch budget

A comparator of the front end compares copy k of the signal with reference level k, so the threshold moves by the copy's error minus the level's. The two come from separate arrays, the NMOS signal mirror sigmirror15 and the PMOS reference reference15, and the thesis adds their spreads as a root-sum-square because they are independent (its section 3.1.2, Equation 3.27). It reaches 0.442 LSB at 3 sigma at -40 C (Equation 3.28). The specification's binding row mirror_spread allows 0.5 LSB at -40 C over 40 samples, and the plan aims at 0.418 LSB.

We take every term from signoff's Monte Carlo runs and set it beside the thesis and beside a Pelgrom estimate from the kit's mismatch model, and we test the independence with the mirrors bench, which reads both cells in one sample.

## Sources

- `signoff run signoff/cells.toml` runs sigcopy and reflevels on the extracted cells, 40 samples at tt at each of -40 C, 27 C and 125 C. sigcopy gives copy 15 at 1 LSB and at 16 LSB, reflevels level 1 and level 15. In a sample each runs its DC deck alone. sigmirror15 is extracted without wire resistance since release 3 (doc/sigmirror.md, Extraction), and with it no figure below moved by more than 0.001 LSB.
- `signoff run signoff/flash4.toml` runs benches/mirrors.sp, 40 samples at tt and at -40 C. It holds sigmirror15 with 15 uA in and reference15 with 8 uA out, every output at the comparator's trip point, and prints copy15_lsb, level15_lsb and their difference combined_lsb. The same bench runs 40 samples at ss_cold and ff_cold for the stretch row mirror_spread_corners. The mirrors bench reads DC currents only, so flash4.toml extracts the cells without wire resistance. It reads both currents at one operating point, with a follower on each node, and at tt that moved combined_lsb by less than 0.000001 LSB against the two operating points it took until release 3.
- `study/mismatch.py build/signoff` reads the run folders of both, forms the figures below and prints them as tables. It runs its two DC sweeps in ngspice directly, as the bench tests do, rather than through spicelib. `make test` runs it after the sign-off, and it fails when a sample is missing, a log is cut short, a line does not parse, a figure is not finite or lies past the full scale of 16 LSB, or a figure reads the same in every sample. A whole log ends with ngspice's note "Simulation executed from .control section", or for sigcopy with the line that sigcopy.py prints after the DC deck of a sample. The tables here are its output from the runs named above, cut to the columns we discuss.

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

gm/Id comes from DC sweeps of the kit's typical devices in ngspice at -40 C. It is 7.55 /V for the copy at 16 uA, 22.2 /V at 1 uA, and 10.2 /V for the reference unit at 1 uA. A copy against the input unit scatters by the root of two times one device of 28 um2, and level k against the diode of 8 units by one unit times the root of 1/k + 1/8.

| term | one device (%) | 3 sigma, Pelgrom (LSB) | 3 sigma, Monte Carlo (LSB) |
|---|---|---|---|
| copy at 1 LSB | 1.644 | 0.070 | 0.070 |
| copy at 16 LSB | 0.576 | 0.391 | 0.399 |
| level 1 | 0.849 | 0.027 | 0.024 |
| level 15 | 0.849 | 0.167 | 0.148 |
| root-sum-square at level 15 | | 0.426 | 0.425 |

The estimate agrees with the samples within the scatter of 40 samples. Level 15 reads 11 % high, where the width term of the reference's 1 um fingers, 0.28 % a finger, is the largest part after the threshold. With the plan's 8.0 /V in place of 7.55 /V the copy at 16 LSB would read 0.413 LSB and the root-sum-square 0.445 LSB, so the plan's 0.418 LSB rests on a gm/Id near 7.6 /V, the figure of review R4.

## Independence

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
