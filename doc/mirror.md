# Ratioed current mirror

`Mirror` puts a diode and its outputs in one row of identical units. A unit of an even finger count starts and ends on a source column, and neighbouring units share that column. Units of an odd finger count, one finger included, each sit on a diffusion of their own (doc/library.md, Rows of units). The row order mirrors about the centre, and each half interleaves the groups in proportion to their counts. A group with an even count then has its centroid on the row centre. One shorted dummy finger closes each end of the row.

- The source rail runs below the row in Metal1 and Metal2 with a Via1 array between them, and every source column drops onto it.
- The gates share one poly strap above the row. A gate pad sits over every source column between two units, where no drain column passes.
- Above the pads run Metal2 tracks. Track 0 joins the gate pads and carries no current. Track 1 collects the diode's drains. They meet only at the row's left end, so that no drop along the diode's track reaches a gate. Each output has a track of its own above them.
- A guard ring closes around all of it, ptap for nmos and ntap in NWell for pmos.

| port | layer | shape |
|---|---|---|
| in | Metal2 | diode track, gate track and their link |
| out1 .. outN | Metal2 | output tracks |
| s | Metal1 and Metal2 | source rail |
| b | Metal1 | guard ring |

## Test instances

| cell | unit | ratios (diode first) | rail | bench current |
|---|---|---|---|---|
| mirror_nmos | sg13_lv_nmos W 5 um, L 5.6 um, 2 fingers | 4 : 2, 4, 8 | 2 um | 16 uA a unit |
| mirror_pmos | sg13_lv_pmos W 2 um, L 4 um, 2 fingers | 4 : 4, 8, 15 | 1 um | 1 uA a unit |

The NMOS unit is the signal copy unit at its full-scale current. The PMOS unit is the reference unit at its 1 uA, with the 4-unit diode of the reference array and its level 15 as the last output.

The bench `mirror` holds each output at its diode's voltage with a controlled source and prints `ratio_error_pct` for every output, the current against k/4 of the input. Both mirrors use `parasitics = "rc"`, so the rail's resistance is in the netlist. The rail was sized by hand. At the nmos mirror's 288 uA, a 2 um rail of worst-case Metal1 (0.135 ohm/sq) and Metal2 (0.103 ohm/sq) drops about 0.23 mV from its label at the centre to the row's ends. The groups share that drop, since each is spread symmetrically about the centre.

## Results

From `signoff run signoff/primitives.toml` at commit "Ratioed mirror, its bench and the mirror note", 40 samples a corner.

| row | limit | worst figure | where |
|---|---|---|---|
| mirror_ratio | within 0.5 % | 0.019 % | ss_cold |
| mirror_ratio_mc | within 2.5 % | 2.08 % | ff_cold, sample 3, pmos out1 |

The worst Monte Carlo figure comes from the 4 : 4 output of the PMOS mirror, whose sigma is near 0.7 % at -40 C. Its margin to the limit is therefore about 0.6 sigma on the fixed seeds, and a change that redraws the samples may move it.

## Sigma against a hand calculation

The kit's mismatch model gives each extracted finger a threshold shift of sigma `delvto_mm / sqrt(W L)`, a mobility factor of sigma `factuo_mm / sqrt(W L)`, and absolute width and length errors `dw_mm` and `dl_mm` that do not scale with area. For a unit of n fingers of width W/n, the relative current error is

    sigma_unit^2 = (gm/Id x delvto_mm / sqrt(W L))^2 + (factuo_mm / sqrt(W L))^2 + (dw_mm / (W/n))^2 / n + (dl_mm / L)^2 / n

and an output of k units against a diode of d units has `sigma = sigma_unit x sqrt(1/k + 1/d)`. gm/Id comes from an ngspice operating point of one diode-connected unit at tt, 27 C, at the bench current.

| term at tt | nmos unit | pmos unit |
|---|---|---|
| gm/Id | 6.18 /V | 8.92 /V |
| delvto_mm, factuo_mm | 3.9 mV um, 0.5 % um | 2.2 mV um, 0.33 % um |
| threshold term | 0.455 % | 0.694 % |
| mobility term | 0.094 % | 0.117 % |
| width and length terms | 0.113 %, 0.025 % | 0.283 %, 0.035 % |
| sigma_unit | 0.479 % | 0.759 % |

We compared this with `signoff sim signoff/primitives.toml mirror --corner tt --samples 300` on the same commit, taking the standard deviation of each output's 300 values in spec/values.csv. With 300 samples the estimate itself spreads by about 4 %.

| output | k : d | hand sigma | Monte Carlo sigma | difference |
|---|---|---|---|---|
| nmos out1 | 2 : 4 | 0.415 % | 0.398 % | -4 % |
| nmos out2 | 4 : 4 | 0.339 % | 0.332 % | -2 % |
| nmos out3 | 8 : 4 | 0.294 % | 0.285 % | -3 % |
| pmos out1 | 4 : 4 | 0.537 % | 0.528 % | -2 % |
| pmos out2 | 8 : 4 | 0.465 % | 0.454 % | -2 % |
| pmos out3 | 15 : 4 | 0.427 % | 0.428 % | 0 % |

All six agree within 5 %, against the 25 % asked. The width term matters for the PMOS unit, whose 1 um fingers make a 4 nm width error worth 0.4 % a finger. Left out, the hand figure for pmos out1 drops to 0.50 %, 6 % under the simulation. The first 40 of these samples are the seeds of the signed-off run, whose sigma for pmos out1 reads 0.65 %, 21 % above the hand figure. That is within two spreads of a 40-sample estimate.

## At the comparator node

The mirror bench holds every output at its diode's voltage, where a simple mirror copies exactly. In the front end a copy's drain sits at the comparator node instead, which moves between about 0.4 V and 0.6 V. The bench mirrornode therefore holds every output of both mirrors at 0.4 V and at 0.6 V, and the stretch rows mirror_ratio_at_0v4 and mirror_ratio_at_0v6 print the result against the 0.5 % of mirror_ratio. It is a deck of its own because the 160 Monte Carlo samples of mirror_ratio_mc rerun the mirror deck, which then solves two mirrors instead of six, in about a third of the time. Both decks hold the same circuits as the one deck before them, and at tt the split moved no figure by more than 0.000001 %. The cascode bench gives the same two figures for a simple mirror of two unit_nmos a side and for both cascodes, at 16 uA a unit.

From `signoff run signoff/primitives.toml` at commit "Mirror and cascode benches read the ratio error with outputs at 0.4 V and 0.6 V, and two stretch rows of our own hold the mirrors there". The mirror columns give the worst output of each mirror.

| corner | mirror_nmos 0.4 V | mirror_nmos 0.6 V | mirror_pmos 0.4 V | mirror_pmos 0.6 V |
|---|---|---|---|---|
| tt | -1.92 % | +0.91 % | +0.59 % | +0.16 % |
| ss_hot | -2.88 % | -0.02 % | +0.25 % | -0.24 % |
| ss_cold | -2.45 % | +0.71 % | +0.22 % | -0.41 % |
| ff_cold | -1.30 % | +1.95 % | +1.09 % | +0.67 % |

| corner | simple 0.4 V | simple 0.6 V | wide-swing 0.4 V | wide-swing 0.6 V | regulated 0.4 V | regulated 0.6 V |
|---|---|---|---|---|---|---|
| tt | -1.91 % | +0.91 % | -0.23 % | +0.06 % | -0.01 % | +0.00 % |
| ss_hot | -2.86 % | -0.02 % | -2.02 % | -0.01 % | -0.15 % | -0.00 % |
| ss_cold | -2.44 % | +0.70 % | -0.20 % | +0.04 % | -0.42 % | +0.00 % |
| ff_cold | -1.28 % | +1.94 % | -0.09 % | +0.12 % | -0.00 % | +0.00 % |

- A simple NMOS copy is off its ratio by up to 2.9 % across the node's range, six times the 0.5 % that mirror_ratio allows at the diode's voltage. That is why the signal mirror holds its input unit's drain at V_X, a replica of the comparator's trip point, so that copy and input unit sit near the same voltage at the threshold.
- The PMOS mirror, whose 4 um units have a smaller output conductance, stays within 1.1 %. The reference levels are cascoded all the same, for the kickback of review case S1.
- The wide-swing cascode holds 0.23 % down to 0.4 V except at ss_hot, where its compliance of 0.56 V (doc/cascode.md) puts 0.4 V out of its range and it is no better than the simple mirror. The regulated cascode stays within 0.42 %, its worst at ss_cold near its 0.51 V compliance.
