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

Sizes are in um as the kit's PCell takes them, and `w` is the total over all fingers. A size off the 5 nm grid, a finger narrower than `Act_a` or a gate shorter than `Gat_a` is refused with the rule's name.

## Technology

The crate holds rule names only. Values come from the kit's KLayout rule file `sg13g2_tech_default.json`, layer numbers from `sg13g2.lyp`, and the routing layers from `sg13g2.map`, which must agree with the layer properties. A missing file, rule or layer stops the build with its name. Coordinates are integer nm.

## Mos

The core is drawn as the SG13_dev PCell draws nmos and pmos for the same W, L and fingers: one contact column per source and drain, contacts spread over the width and floored to the grid as the PCell does, Activ, GatPoly, Cont and Metal1, pSD and NWell for pmos, and the PCell's markers (HeatTrans over each gate, the TEXT label, and the Substrate mark of a pmos). Its origin is the lower left of the diffusion, as in the PCell. Pin shapes of the PCell are not drawn, since the ports of our cells are on their buses.

We hold the core to the PCell in two ways. `checks/pcell_match.py` runs in KLayout with the kit's PCell library. It reads every core subcell of the catalogue from build/cores, draws SG13_dev nmos or pmos at that W, L and finger count under `build/pcell/`, and XORs it against our core on every drawing-purpose layer. Any difference fails and names the layer and a place. The same script also puts the PCells in place of our cores inside each cell, as the cell CELL_pcell, and signoff holds the wrappers of the two unit cells to their netlists by LVS beside the units themselves. `make` draws the PCells and wrappers, and `make test` runs the XOR.

## UnitMos

The unit is the core as a subcell, with these parts added around it.

- Dummy fingers at both ends on the same diffusion, at the core's own gate-to-contact spacing, with the core's length unless `dummy_l` is given.
- Each dummy is tied, gate and far diffusion, to the core terminal it borders. All its terminals then sit on one net, so it carries no current and LVS drops it as a shorted device. With an odd finger count the right-hand dummy borders the drain and is tied to it.
- The source bus runs below the diffusion in Metal1. Source columns and source-side dummies reach down to it.
- The gates are joined by a poly strap above the diffusion, contacted to the gate pad at its left end, left of the first drain column.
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

## WideSwingCascode and RegulatedCascode

Cascode mirrors from a mirror row and a row of isolated cascode units, described with their results in `doc/cascode.md`.

## GuardRing

A closed ring of tap diffusion of at least `Cnt_a + 2 Cnt_c` width, contacted all round at the PCell's contact spacing and strapped in Metal1. A ptap ring carries pSD over the diffusion by `pSD_c1` on both edges. An ntap ring fills its outline and inside with NWell, `NW_e` beyond the diffusion.

## Views

| view | path | committed |
|---|---|---|
| GDS | build/gds/CELL.gds, the cell with its core as a subcell | never |
| SPICE subcircuit | build/spice/CELL.spice, shorted dummies left out | no |
| LEF abstract | build/lef/CELL.lef, pins on their buses and every other Metal1 and Metal2 shape as obstruction | lef/CELL.lef |
| device coordinates | build/place/CELL.csv, one row a gate finger, dummies in group dummy | no |
| core list | build/cores/CELL.csv, each core subcell with the kind, W, L and fingers it draws | no |

The GDS carries each port as pin shapes (Metal1 8/2, Metal2 10/2) with its name as a text on its first shape's layer (8/25, 10/25), and the outline on prBoundary (189/4).
