# How the primitives are drawn

Every primitive is a serde struct. A cell of the catalogue is one TOML file in `cells/`, named after the cell, whose `primitive` key picks the struct. `gaugecells build` builds every cell in memory first and writes its views only when all of them build, so a refused cell leaves no view behind.

```toml
primitive = "unit_mos"
dummies = 1

[mos]
kind = "nmos"
w = 5.0
l = 5.6
fingers = 1
```

Sizes are in um as the kit's PCell takes them, and `w` is the total over all fingers. A size off the 5 nm grid, a finger narrower than `Act_a` or a gate shorter than `Gat_a` is refused with the rule's name, and a refusal quotes the size as it was given. Every other size the kit allows builds in every primitive, as the table under Sizes below sets out.

## Technology

The crate holds rule names only. Values come from the kit's KLayout rule file `sg13g2_tech_default.json`, layer numbers from `sg13g2.lyp`, and the routing layers from `sg13g2.map`, which must agree with the layer properties. Every rule and layer that the crate uses is read and checked when the kit is loaded, before any cell. A missing file, rule or layer stops the build with its name, and so does a rule that is not a positive number of whole nm on the kit's grid. Only the metal enclosures of contacts and vias on their sides without endcap (`M1_c`, `V1_c`, `Mn_c`) may be zero. Coordinates are integer nm.

We refuse a rule above the bound in the table under Sizes as too large for the kit, and quote every refused rule as the file writes it. The layer properties must be whole XML. A file cut short is named as cut, with the line where it ends, rather than as a file that lacks a layer. An empty `PDK_ROOT` is refused as empty, where it would otherwise name a kit relative to the working folder.

## Mos

The core is drawn as the SG13_dev PCell draws nmos and pmos for the same W, L and fingers: one contact column per source and drain, contacts spread over the width and floored to the grid as the PCell does, Activ, GatPoly, Cont and Metal1, pSD and NWell for pmos, and the PCell's markers (HeatTrans over each gate, the TEXT label, and the Substrate mark of a pmos). Its origin is the lower left of the diffusion, as in the PCell. Pin shapes of the PCell are not drawn, since the ports of our cells are on their buses.

A finger narrower than a contact column (`Cnt_a + 2 Cnt_c`, 0.3 um) sits centred on the column's square of diffusion. The PCell floors half the difference to the grid, so where the difference is an odd number of 5 nm steps (0.295 um, or 0.155 um) the contact span comes out a little short of one contact, and the PCell draws the device without contacts. We refuse such a finger, before any view is written, rather than draw a core that differs from the PCell.

We hold the core to the PCell in two ways. `checks/pcell_match.py` runs in KLayout with the kit's PCell library. It takes the catalogue from the descriptions (`-rd cells=cells`, or `tests/cases/sizes` for the edge sizes with `-rd out=build/sizes`), fails where a cell has no core list, a listed core is not in its GDS, or a core of its GDS is not listed, and refuses a size in a core list that is not a plain decimal within the generator's bounds before it draws any PCell. A core of the GDS is a cell without subcells that draws a gate or a MIM plate. gaugecells ends every row of a core list with a newline, so a list without one was cut inside a row and fails. It reads every core subcell of the catalogue from build/cores, draws SG13_dev nmos or pmos at that W, L and finger count under `build/pcell/`, and XORs it against our core on every drawing-purpose layer. Any difference fails and names the layer and a place. The same script also puts the PCells in place of our cores inside each cell, as the cell CELL_pcell, and signoff holds the wrappers of the two unit cells to their netlists by LVS beside the units themselves. `make` draws the PCells and wrappers, and `make test` runs the XOR.

## UnitMos

The unit is the core as a subcell, with these parts added around it.

- Dummy fingers at both ends on the same diffusion, at the core's own gate-to-contact spacing, with the core's length unless `dummy_l` is given.
- Each dummy is tied, gate and far diffusion, to the core terminal it borders. All its terminals then sit on one net, so it carries no current and LVS drops it as a shorted device. With an odd finger count the right-hand dummy borders the drain and is tied to it.
- The source bus runs below the diffusion in Metal1. Source columns and source-side dummies reach down to it.
- The gates are joined by a poly strap above the diffusion, contacted to the gate pad at its left end, left of the first drain column. A tie contact on a gate of an odd number of grid steps sits half a step left of the gate's centre, on the grid.
- The drain bus runs above the gate pad. Drain columns and drain-side dummies reach up to it.
- A guard ring closes around all of it, a ptap ring for nmos and an ntap ring filled with NWell for pmos. Its gap to the device is the largest of `Act_b`, `M1_b`, `M1_e`, `Gat_d` and `pSD_d + pSD_c1`.

| port | layer | shape |
|---|---|---|
| d | Metal1 | drain bus |
| g | Metal1 | gate pad |
| s | Metal1 | source bus |
| b | Metal1 | guard ring |

## Mirror

A diode and its outputs in one interdigitated row of units, described with its results in `doc/mirror.md`.

```toml
primitive = "mirror"
ratios = [4, 2, 4, 8]
rail_width = 2.0

[unit]
kind = "nmos"
w = 5.0
l = 5.6
fingers = 2
```

## DiffPair and CentroidArray

An interdigitated A B B A pair with a common source, and a common-centroid array of units with a ratio per output, both described in `doc/array.md`.

## Rows of units

The mirror, the pair, the array and the cascodes are built of rows of units by one builder.

- A unit of an even finger count starts and ends on a source column, and neighbouring units share it. Shorted dummy fingers on the same diffusion close the row's ends.
- A unit of an odd finger count ends on its drain, so it cannot share. Each unit then sits on a diffusion of its own, all in one orientation, `Act_b` from the next. The row's dummy fingers sit on diffusions of their own one unit gap beyond the end units, so that every unit sees the same neighbours. A pmos row of such units gets one pSD over the whole row.
- The units of a cascode row are isolated: each has its own diffusion, and its source rises to a track like its drain.
- A run of neighbouring units on one gate net shares a poly strap, with its gate pads over the source columns inside the run, where no drain column rises.
- A lone unit, or a unit of an isolated row, has its pad over its first gate where the pad and its Via1 landing fit between the gate's columns with `M1_b` to spare, which takes a gate of about 0.43 um. Otherwise the pad and landing are drawn narrow, with their `M1_c1` and `V1_c1` endcaps above and below only, at the nearest place where they clear every rising column and every other pad, and the strap runs out to the pad with `Gat_b` to the next run's strap. For a gate of the kit's minimum length that place is over the unit's source column. An isolated row whose gates are too short for that widens the space between its units until the pad fits there.
- A Metal2 track with a single landing is lengthened towards the row's left end to the Metal2 minimum area.
- Where the source is also the bulk, each rail carries a tap below it, and the tap runs on into the guard ring's diffusion, so that its implant joins the ring's. The tap takes a contact at every tenth place of the minimum contact pitch. It carries only the well's leakage, and contacts at the minimum pitch made Magic's resistance extraction of reference15 take 24 minutes, since each contact is a tile of the supply net that the extraction compares with every other (doc/reference.md, Extraction).

## Sizes

Every size that the kit allows for sg13_lv_nmos and sg13_lv_pmos builds in every primitive, with the exceptions below. The edge sizes in `tests/cases/sizes/` (the kit's minimum W and L of each kind, gates of an odd number of grid steps, one finger and sixteen, a 20 um gate, odd finger counts in every row primitive, a 31 by 31 array and an NMOS array with its source on the bulk) are signed off in DRC and LVS by `signoff/sizes.toml`, beside the catalogue.

| primitive | refuses | reason |
|---|---|---|
| every one | a size off the 5 nm grid, a total width that the fingers do not divide on the grid | the kit's `grid` rule |
| every one | a finger narrower than `Act_a`, a gate or dummy gate shorter than `Gat_a` | the kit's minimum |
| every one | a finger under 0.3 um that differs from 0.3 um by an odd number of 5 nm steps | the kit's PCell draws it without contacts |
| every one | a ring narrower than `Cnt_a + 2 Cnt_c` | no contact would fit |
| every row primitive | a rail too narrow for the dummy gate ties, or for the ties and a tap | the ties sit inside the rail |
| `Mirror` | fewer than one diode and one output, or a branch of no units | |
| `DiffPair` | no unit a side | |
| `CentroidArray` | anything but one diode, given first; a port name given twice; an output of no units | the diode's line meets the gate line |
| `CentroidArray` | an odd count on a grid with an even side; two outputs of one unit; more units than sites; no free triple or pair left | no centroid on the centre |
| `WideSwingCascode` | a mirror and cascode of different kinds, no bias unit | |
| `RegulatedCascode` | anything but nmos mirror, cascode and amplifier with a pmos load | |
| `CascodedReference` | a `finger_width` off the grid, narrower than `Act_a` or wider than the largest finger width | the kit's minimum and our bound |
| `CascodedReference` | a cascode `w` off the grid or narrower than `Act_a`, a cascode `l` shorter than `Gat_a` or longer than our bound | the kit's minimum and our bound |
| `CascodedReference` | a cascode `w` that gives an output more fingers of `finger_width` than a core takes, or the cascodes more than the gate width of a cell | our bounds, named by the cascode's `w` |
| `CascodedReference` | a cascode finger that the kit refuses, once `w` times an output's units is split by `finger_width` | the kit's minimum, named with both keys |
| `CascodedReference` | a `fingers` key on the cascode | the fingers follow from `finger_width` |
| `CascodedReference` | an nmos array, an array bulk apart from its source | the cascodes are pmos on the supply |
| `CascodedReference` | two ports on one net or on names that differ only in case, a drain on the cascode gate line or on an array output | SPICE would join the nets |
| `CascodedReference` | a drain on the gate other than the diode's, an output with two cascodes, the diode as the bias | a level would join the gate line or lose its port |
| `CascodedReference` | a cascode block narrower than the array | its tracks would miss the array's lines |

gaugecells also sets its own upper bounds, so that a mistyped size is refused before anything is drawn rather than drawn into a file of gigabytes.

| quantity | largest |
|---|---|
| finger width, gate length, dummy gate length, rail and ring width | 100 um |
| fingers of a core | 256 |
| units of a cell, over all outputs, dummy sites of an array included | 4096 |
| gate width of a cell, over all its units | 20000 um |
| sites along either side of an array | 101 |
| dummy fingers at a row's end, rings of dummy units around an array | 16 |
| length rule of the kit that gaugecells reads, area rule as its square | 100 um |

Every cell, port and net name is a letter followed by letters, digits and underscores, so that no name reads as ground or splits in a view. Two port names of an array that differ only in case are refused, because SPICE takes them as one, and so are two cells whose GDS structures would differ only in case. A cell may not end in `_pcell`, which the PCell wrappers take.

Refused descriptions give the reason and write no view. A size past a bound is refused as too large before its grid is checked, and a value of 1e16 or more, or under 1e-6, is quoted with its exponent, as 1e30. Every refused cell is named. The views of a run are written to a staging folder inside the output folder and moved into place only when all are written, and a refusal or a failed write leaves the output folder as it was, which the error says. `tests/cases/refused/` holds the narrow finger, and cargo test holds its message.

## WideSwingCascode and RegulatedCascode

Cascode mirrors from a mirror row and a row of isolated cascode units, described with their results in `doc/cascode.md`.

## Composite cells

A block of single transistors, such as the current comparator, is described as a list of slots and laid out by `composite::build`. Each `Part` is a library unit with one shorted dummy at each end, its nets given as drain, gate and source. Its bulk is the block's ground for nmos and its supply for pmos. A `Slot` holds an nmos part, a pmos part or both, one above the other.

- The nmos parts stand from the left in one row in a ptap ring. The pmos parts stand above them in a row in an ntap ring, flipped about x so that their drains and gates face the nmos row.
- Between the rows runs a channel of Metal3 tracks, one for each net that leaves its slot. The `Plan` gives their order from the bottom. We place each track as near as the pitch allows to the middle of its pins by an isotonic least-squares fit, within the band between the rows' facing pins.
- Pins reach their tracks, or their partner in the same slot, by Metal2 columns. Columns take places earliest-deadline first and share an x where their spans keep the spacing apart. A column shorter than the Metal2 minimum area is lengthened.
- A source on its row's rail drops to the ring, which carries the supply or the ground. Nets that the `Plan` names as through run from edge to edge, so that blocks placed side by side join them.
- Dummy gates take the kit's shortest length, which keeps the parts short.

The comparator checks the size of every part before it lays out a row, so that a refused size names the part as the description keys it, as in `amplifier_n finger width = 0.1 um`. A bank holds a comparator of the catalogue by name, and we refuse a bank that names another bank or itself. A bank whose comparator is refused says so on the line after the comparator's own refusal.

`Rect::flipped` and `Drawing::flipped` reflect a shape or a drawing about the x axis, and `BareUnit::flipped` a unit with its buses and dummies. `Call` places one subcircuit in another's netlist by position, which the comparator bank uses.

## CascodedReference

A `CentroidArray` whose outputs each leave through a PMOS cascode, described with its results in doc/reference.md. The array takes a `gate` of its own, so that the diode's drain line stays apart from the gate line and reaches it through the diode's cascode. A cascode of an output of k units is k times the given cascode wide, split into the fewest fingers no wider than `finger_width`, each on the grid. The cascode takes no `fingers` of its own, since `finger_width` sets them. The cascode block is a composite cell above the array, and every array line climbs to its track on Metal4.

## SignalMirror

A `CentroidArray` of NMOS units with a gate line of its own, and an amplifier beside it, described with its results in doc/sigmirror.md. The array's first output is the input unit, whose drain line stays apart from the gate line. The amplifier is a list of slots as in a composite cell, each with the block it belongs to. Each block is built by `composite::build` and the blocks stack beside the array from the bottom. The nets that the array and the amplifier share leave the array lines on Metal4 runs at their tracks' heights, and a net that two blocks share joins its tracks by a Metal4 column with a Via3 on each. We refuse a part of the wrong kind for its row, a size of a part named with the part, a part on a copy output, names that clash, and an amplifier that leaves iin, gate, vx, vss or vdd open.

Capacitors between two of the cell's nets are `Mim` capacitors over the cell. Each stands at a given place or, without one, at the first place from the left where both of its Metal4 legs reach a Metal3 track or line of their nets. Plates that overlap, a net that does not exist and both plates on one net are refused.

## Mim

The kit's cmim as its PCell draws it: the MIM layer w by l, the Metal5 bottom plate `Mim_c` larger all round, Vmim at the PCell's pitch centred and floored to the grid, and the TopMetal1 top plate over them. Sides under `Mim_a`, over 100 um or off the grid, an area over `Mim_g`, and sides so short that the top plate would break `TM1_a` are refused. The top plate reaches Metal4 through a TopVia1 on a Metal5 island beside the bottom plate, and the bottom plate through a Via4 on a Metal5 tab. The tech reader does not read the MIM and top metal rules, so src/mim.rs keeps the kit's values under the rules' names. `checks/pcell_match.py` XORs each MIM against the kit's cmim PCell like the MOS cores.

## GuardRing

A closed ring of tap diffusion of at least `Cnt_a + 2 Cnt_c` width, contacted all round at the PCell's contact spacing and strapped in Metal1. A ptap ring carries pSD over the diffusion by `pSD_c1` on both edges. An ntap ring fills its outline and inside with NWell, `NW_e` beyond the diffusion.

## Views

| view | path | committed |
|---|---|---|
| GDS | build/gds/CELL.gds, the cell with its core as a subcell, dated 1 January 1970 so that two builds give the same bytes | never |
| SPICE subcircuit | build/spice/CELL.spice, shorted dummies left out | no |
| LEF abstract | build/lef/CELL.lef, pins on their buses and every other Metal1 and Metal2 shape as obstruction | lef/CELL.lef |
| device coordinates | build/place/CELL.csv, one row a gate finger, dummies in group dummy | no |
| core list | build/cores/CELL.csv, each core subcell with the kind, W, L and fingers it draws | no |

The GDS carries each port as pin shapes (Metal1 8/2, Metal2 10/2) with its name as a text on its first shape's layer (8/25, 10/25), and the outline on prBoundary (189/4).
