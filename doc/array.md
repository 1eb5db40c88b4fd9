# Differential pair, centroid array and the gradient check

## DiffPair

`DiffPair` puts the two halves of a pair in one row of units in the order A B B A, repeated, with one shorted dummy finger at each end and a common source rail below. With an even count of units a side, both halves have their centroid on the row centre. Each run of neighbouring units of one half has its own gate strap. Two units of a run share a gate pad over their common source column, and a lone unit has its pad over its first gate, or beside it towards its source column where the gate is shorter than about 0.43 um (doc/library.md, Rows of units). The four Metal2 tracks (ga, gb, da, db) all span the same length, so both halves see the same wiring.

| port | layer |
|---|---|
| da, db, ga, gb | Metal2 tracks |
| s | Metal1 and Metal2 rail |
| b | Metal1 guard ring |

The catalogue's `diffpair_nmos` has two units a side of sg13_lv_nmos W 4 um, L 1 um, 2 fingers.

## CentroidArray

`CentroidArray` places units of one size on a grid of sites so that the centroid of every output is the grid's centre, and builds each grid row as a row of units.

- An output of an odd count needs a centre site, so the grid must be odd by odd. The odd output of fewest units takes the centre.
- Each other odd output takes a zero-sum triple of sites. Two such outputs share a triple and its mirror image. A last odd output leaves its triple's mirror image as spare sites.
- Everything else goes in point-symmetric pairs, sorted from the centre outwards and dealt to the outputs in proportion to their counts, so that each output has pairs near and far.
- Spare sites and a ring of dummy units around the grid hold units with drain and gate tied to the source rail.
- Every row has the same pitch, so that point-symmetric sites stay point-symmetric in the layout.
- Each row's Metal2 tracks run to one Metal3 line an output. The gate line carries no current and meets the diode's drain line only at the top.
- Where the source is also the bulk, every row carries a well or substrate tie under its rail, and the rails join the guard ring.

`refarray15` is the reference array of the front end: 164 units of the PMOS reference unit on 13 by 13 sites, 5 spare sites, one ring of dummy units, ports iref, lvl1 to lvl15, imin, iped and vdd. The diode takes 8 units, level k takes k + 2 units, I_MIN 4 and the pedestal I_P 2, so that every level carries the two units of I_P on top of its own. The diode of 8 units at iref = 8 uA follows the recomputed mismatch budget of review T3.

- Level 1, of 3 units, is the odd output of fewest units and takes the centre site. The seven other odd levels take zero-sum triples, and the triple of level 15 leaves its mirror image spare.
- reference15 holds the same array with two more units for its cascode bias (doc/reference.md). Its 166 units do not fit the 143 sites of 11 by 13, so the grid is 13 by 13, and the array fills it but for the three sites of that image. refarray15 leaves the outermost pair spare as well.
- The outline is 133.58 by 151.43 um, 20,228 um2, in the build at commit fb81429, about 4.7 times the 4300 um2 of the plan. Each row carries a channel of up to thirteen tracks, and that channel sets the row pitch.

## Gradient check

`checks/gradient.py` reads a device table (build/place/CELL.csv), applies a threshold slope of 0.1 mV/um along x, along y and along the diagonal, and turns it into current with a stated gm/Id, to first order. It reports each output's current per unit width against the diode's and fails when any lies more than 0.01 % from nominal. Dummies do not count. The cell's netlist (build/spice/CELL.spice) declares the outputs, and a table that lacks one, holds another group, or has a different number of gate rows for one (m times ng) is an error, as is a missing, unreadable or garbled table or netlist. In a larger cell `--gate` and `--outputs` pick the array. The netlist's devices on the gate declare the outputs, and a device on another gate whose drain is an output, such as the bias mirror's diode MN1 on the bias output of reference15, is left out of the table. The slope may take either sign but not zero, and gm/Id and the limit must be positive. None of the three may be nan or infinite, and a slope that moves a finger's current by 100 % or more is refused, since the first-order model then means nothing.

| cell | diode | gm/Id | worst error |
|---|---|---|---|
| refarray15 | iref | 10 /V | 0.00000 % |
| reference15, array units | source_ref | 10 /V | 0.00000 % |
| mirror_nmos | in | 8 /V | 0.00000 % |
| mirror_pmos | in | 10 /V | 0.00000 % |
| diffpair_nmos | da | 10 /V | 0.00000 % |

The figures of refarray15 and reference15 are from `make gradient` at commit fb81429, with the pedestal of release 3, and the others from `make gradient` at commit "Cascoded reference with its bias and gate line capacitor, the 8-unit reference diode, the reflevels bench and the array_spacing fault". The test of two units 100 um apart along x gives -10 % at 10 /V, which is 0.1 mV/um x 100 um x 10 /V, and -7.07 % along the diagonal.

The fault `units_in_sequence` (tests/faults/units_in_sequence.patch) places the units of the array output after output. On the 13 by 13 array the check then reports -6.5 % for iped along the diagonal, and signoff's faults check holds that `make gradient` fails on it.
