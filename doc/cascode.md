# Cascode mirrors

Both cascodes follow the thesis "Component implementation for digital slope control of high-voltage automotive switch applications", section 3.1.2, "Raising the output resistance" (Figures 3.18 and 3.19). They are built from the rows of the other primitives. The mirror units sit in an interdigitated row on a source rail, the cascode units in a row of isolated units above it, and every net that both rows use runs on a Metal3 line left of the rows.

## WideSwingCascode

The mirror row holds the input, the outputs and the bias diode, all of the mirror unit. The bias diode sets the common cascode gate voltage from the current fed into vbias. Each mirror unit has a cascode unit above it. The input's cascode drain is the mirror gate, so the input needs only one gate-source voltage.

| port | layer | net |
|---|---|---|
| in | Metal3 line | input, mirror gates |
| out1 .. outN | Metal2 tracks | cascode drains |
| vbias | Metal3 line | bias diode, cascode gates |
| s | Metal1 and Metal2 rail | sources |
| b | Metal1 guard ring | bulk |

## RegulatedCascode

Every branch, the input's too, has its mirror unit, its cascode and a local amplifier. The amplifier is a common-source transistor that senses the mirror drain and drives the cascode gate against a PMOS load. Both branches regulate their mirror drains to the same voltage, so the input still needs only one gate-source voltage and the copies see the input's drain voltage. The loads and their bias diode sit in an ntap ring of their own beside the NMOS ring, and each cascode gate crosses between the rings on a Metal4 strap. We kept the amplifier to one transistor because the 1.08 V supply leaves no room for a differential amplifier whose inputs sit at the mirror drain, about 0.35 V.

| port | layer | net |
|---|---|---|
| in | Metal3 line | input, mirror gates |
| out1 .. outN | Metal2 tracks | cascode drains |
| vbp | Metal3 line | PMOS bias diode, load gates |
| vdd | Metal1 rail and ntap ring | load sources and NWell |
| s | Metal3 line over both NMOS rails | sources |
| b | Metal1 ptap ring | bulk |

## Test instances and bench

| cell | mirror unit | cascode unit | other units | bias |
|---|---|---|---|---|
| cascode_wide | nmos W 5 um, L 5.6 um, 2 fingers, 2 : 2 | nmos W 20 um, L 1 um, 2 fingers | bias diode of one mirror unit | 28 uA into vbias |
| cascode_regulated | the same, 2 : 2 | the same | amplifier nmos W 2 um, L 1 um; load and bias diode pmos W 2 um, L 4 um | 4 uA out of vbp |

The bench `cascode` feeds 32 uA, 16 uA a unit, into each input and sweeps the outputs from 0 to 1.08 V together with the output of a simple mirror of two unit_nmos a side. It prints the output resistance at 0.6 V, from the points 5 mV either side, and the compliance voltage, the lowest output voltage from which the output resistance stays at half its value at 0.6 V or more. The rows are our own stretch rows in signoff/primitives.toml.

From `signoff sim signoff/primitives.toml cascode` at commit "Regulated cascode, the cascode note, and the ring check for several rings":

| corner | simple mirror | wide-swing | gain | regulated | gain | compliance simple, wide, regulated |
|---|---|---|---|---|---|---|
| tt | 0.255 Mohm | 3.34 Mohm | 13.1 | 104 Mohm | 407 | 0.325, 0.44, 0.455 V |
| ss_hot | 0.300 Mohm | 2.46 Mohm | 8.2 | 16.0 Mohm | 53 | 0.42, 0.56, 0.485 V |
| ss_cold | 0.225 Mohm | 3.03 Mohm | 13.5 | 61.1 Mohm | 272 | 0.27, 0.355, 0.51 V |
| ff_cold | 0.218 Mohm | 3.51 Mohm | 16.1 | 145 Mohm | 662 | 0.26, 0.36, 0.42 V |

| row | limit | result |
|---|---|---|
| wide_swing_rout | gain 10 or more | missed at ss_hot, 8.2 |
| wide_swing_compliance | 0.45 V at most | missed at ss_hot, 0.56 V |
| regulated_rout | gain 50 or more | met, worst 53 at ss_hot |
| regulated_compliance | 0.45 V at most | missed at tt, ss_hot and ss_cold, worst 0.51 V |

The wide-swing cascode's weakness is the one the thesis names. Its bias comes from a fixed current, so at ss_hot the mirror drains sit at 0.41 V and the cascodes leave saturation early. The regulated cascode's compliance is set by its amplifier's gate-source voltage, 0.34 V at tt, which holds the mirror drains where the long mirror units stay saturated.

## Output resistance against a hand calculation

At tt, 27 C, 0.6 V on the output, we took gm, gmb and gds of the output branch from an ngspice operating point of the schematic netlists and put them into the usual expressions.

- Wide-swing: Rout = r_oc (1 + (gm_c + gmb_c) r_om) + r_om.
- Regulated: Rout = r_oc (1 + (gm_c (1 + A) + gmb_c) r_om) + r_om, with A = gm_a / (gds_a + gds_p).

| figure | wide-swing | regulated |
|---|---|---|
| gm_c, gmb_c | 622 uS, 65.6 uS | 622 uS, 65.4 uS |
| gds_c, gds_m | 28.4 uS, 7.61 uS | 28.8 uS, 7.01 uS |
| A | | 32.4, from gm_a 56.8 uS, gds_a 1.61 uS, gds_p 0.143 uS |
| hand | 3.34 Mohm | 104 Mohm |
| bench on the extracted netlist | 3.34 Mohm | 104 Mohm |

Both agree within 1 %.
