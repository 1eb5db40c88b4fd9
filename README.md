# gaugecells

gaugecells is a Rust library of typed layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos). One typed description of a primitive writes its SPICE subcircuit, its GDS, its LEF and a table of device coordinates. We prove the library by building the 4-bit current-mode flash ADC front end of the thesis "Component implementation for digital slope control of high-voltage automotive switch applications", laid out whole, extracted and re-simulated.

## Commands

| command | what it does |
|---|---|
| `make` | builds the crate, writes every view of every cell in `cells/` under `build/` and of every edge size in `tests/cases/sizes/` under `build/sizes/`, and runs KLayout with the kit's PCell library to draw the kit's PCell of every core under `build/pcell/` and `build/sizes/pcell/`, with each cell rebuilt on those PCells |
| `make test` | runs `cargo test`, the Python tests, the XOR of our cores against the kit's PCell, the gradient and ring continuity checks, `signoff run` on `signoff/primitives.toml`, `signoff/sizes.toml`, `signoff/cells.toml` and `signoff/flash4.toml`, the mismatch budget study on their Monte Carlo runs, then prints the time of each step, signoff's time for each of its checks and `signoff/pending` |

Both commands expect `PDK_ROOT` to name the folder that holds `ihp-sg13g2` (default `/opt/pdk`). `make test` makes the Python environment of our checks in `.venv/` from the pinned `requirements.txt` when it is absent, and CI's `.ci/run` calls the same `make test`. A failed build leaves `build/` as the last good build wrote it and says so.

`make lef` copies the built abstracts into `lef/` after a layout change. CI compares the committed `lef/` with `build/lef/` and never copies. `make catalogue` writes the views of `cells/` alone. A planted fault whose check reads nothing else builds only that.

## Tools we need

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS decks, Magic extraction, our benches on the extracted netlists, and the limits; CI ran signoff 1.6c |
| Rust (cargo) | the crate; `gds21` and `lef21` come from crates.io |
| IHP SG13G2 kit under `$PDK_ROOT` | rules from its KLayout rule file, layers from its `sg13g2.lyp` and `sg13g2.map` |
| KLayout | `make` and the XOR run it with the kit's PCell library on `KLAYOUT_PATH`, and `signoff` runs the kit's DRC deck in it |
| Magic, netgen, ngspice | called by `signoff` |
| Python 3 with venv | `make test` installs pytest, numpy and klayout from `requirements.txt` for the command-line tests, the gradient and the ring continuity checks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, the list of what is not built or not met yet.

crates.io serves `gds21` and `lef21` only as 3.0.0-pre.2 for the 3.x line, so we pin that pre-release in `Cargo.toml`.

## Time on two cores

`make test` prints the time of each step and a table of signoff's own time for each check, which includes the wait for a core. The Monte Carlo samples rerun only DC decks, and each layout is extracted with wire resistance only where a one-off run showed that it moves a figure by more than a tenth of its margin.

The last measurement was .ci/run on a clean clone of commit 0616dd9 with an empty HOME, pinned to two cores with `taskset -c 0,1` on an otherwise idle machine. It passed in 23 min 39 s, of which `make test` took 1,419 s. Runs of earlier commits took 26 min 24 s at f6a9467 with the pedestal, and 19 min 38 s at d35f6d5 and 25 min 4 s at 3f68325 before it, and a run on this kind of machine may vary by about 15 %.

| step | s |
|---|---|
| views, with the crate built from nothing | 54 |
| cargo test | 20 |
| Python tests, with their environment made | 106 |
| PCell XOR, gradient and ring checks | 12 |
| signoff primitives | 109 |
| signoff sizes | 41 |
| signoff cells | 805 |
| signoff flash4 | 271 |

| configuration | drc | lvs | pex | spec | faults |
|---|---|---|---|---|---|
| primitives | 24 | 22 | 22 | 86 | 23 |
| sizes | 40 | 23 | 21 | 28 | |
| cells | 57 | 58 | 107 | 758 | 46 |
| flash4 | 21 | 4 | 3 | 270 | |

signoff runs a configuration's checks side by side, so its times overlap. In cells the 124 runs of reflevels on the extraction with wire resistance add up to 463 s and the four runs of refnodes, at steps of 20 ps, to 499 s, by the times of their command and log files, so about 8 minutes of the spec check on two cores, and in flash4 the 124 runs of the mirrors bench take the whole of it. Release 2 as it landed took 96.7 minutes in the same way, with other work on the machine's other cores. Its cells configuration alone took 74 minutes, 28 of them in Magic's resistance extraction of reference15.

## Cells

| cell | primitive | device | layout |
|---|---|---|---|
| unit_nmos | `UnitMos` | sg13_lv_nmos W 5 um, L 5.6 um, 2 fingers | one shorted dummy at each end, ptap ring |
| unit_pmos | `UnitMos` | sg13_lv_pmos W 2 um, L 4 um, 2 fingers | one shorted dummy at each end, ntap ring in NWell |
| mirror_nmos | `Mirror` | 4 : 2, 4, 8 units of unit_nmos | interdigitated row, source rail, ptap ring |
| mirror_pmos | `Mirror` | 4 : 4, 8, 15 units of unit_pmos | interdigitated row, source rail, ntap ring in NWell |
| diffpair_nmos | `DiffPair` | 2 units a side, sg13_lv_nmos W 4 um, L 1 um | A B B A row, common source rail, ptap ring |
| refarray15 | `CentroidArray` | 164 units of unit_pmos: diode 8, level k of k + 2 units, I_MIN 4, the pedestal I_P 2 | 13 by 13 sites, dummy ring, ntap ring in NWell |
| cascode_wide | `WideSwingCascode` | 2 : 2 units of unit_nmos, cascodes W 20 um, L 1 um | mirror row with the bias diode, cascode row above, ptap ring |
| cascode_regulated | `RegulatedCascode` | 2 : 2 units of unit_nmos, a cascode and a local amplifier a branch | NMOS rows in a ptap ring, PMOS loads in an ntap ring beside it |
| currentcomp | `CurrentComparator` | 24 transistors: followers, two inverters, a reset gate and a latch | NMOS row in a ptap ring under a flipped PMOS row in an ntap ring, Metal3 tracks between |
| cmpbank15 | `ComparatorBank` | 15 instances of currentcomp | a row of comparators joined by vdd, vss and en_latch |
| reference15 | `CascodedReference` | the array of refarray15 with 2 bias units, a PMOS cascode on each output, the cascode bias and a 6 pF gate line capacitor | the array below a cascode block of a PMOS row in an ntap ring over an NMOS pair in a ptap ring |
| sigmirror15 | `SignalMirror` | an input unit and 15 copies, each two half units of W 2.6 um and L 6.5 um, an amplifier that holds the input drain at the trip point of a replica inverter, an input termination through a 1.84 pF MIM capacitor, and two clamps | 4 by 8 sites with a dummy ring, six composite blocks stacked beside it, the kit's cmim over the array |

`signoff/cells.toml` holds the release 2 cells to DRC, LVS, extraction and LEF, and runs the benches `cmpdelay`, `cmpbank`, `reflevels`, `refnodes` and `sigcopy` on their extracted netlists at every corner. reference15 is extracted with wire resistance and the others with capacitance only, each as a one-off run with and without it decided (doc/reference.md and doc/sigmirror.md, Extraction). The decks that the Monte Carlo samples rerun hold DC analyses only, and the transients run once a corner in decks of their own. `signoff/sizes.toml` holds the edge sizes of `tests/cases/sizes/` to the kit's DRC and LVS, and its bench `sizes` holds each extracted edge unit to the drain current of the kit's device of its description. doc/library.md lists the sizes each primitive takes and refuses.

Each catalogue cell also has a schematic under `schematic/`, written in SPICE from its note's sizes table and apart from the generator. signoff holds every layout to it by LVS. A test holds the generated netlist equal to it device for device, with drain and source either way round and sizes within LVS's 1 %, and requires every size that the layout rounds to be the one its note names. Another test lists the few cards that a schematic shares word for word with the generated netlist, so a copy of the generator's output fails.

The NMOS unit is release 2's signal copy (28 um2 of gate), which the mirrors still use, and the PMOS unit is the 1 uA reference unit. Every unit cell has the ports d, g, s and b on Metal1, and the ring is b. The mirrors are described in `doc/mirror.md`, the pair and the array in `doc/array.md`, the cascodes in `doc/cascode.md`, the comparator and its bank in `doc/comparator.md`, the cascoded reference in `doc/reference.md`, the signal mirror in `doc/sigmirror.md`.

See `doc/library.md` for how a primitive is drawn and `doc/design_review.rst` for the findings on the plan and what covers each.
