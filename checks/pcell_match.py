import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from layer_xor import MatchError, differences, layer_names, load

ROOT = os.path.abspath(globals().get("root", "."))
MODE = globals().get("mode", "build")
OUT = os.path.join(ROOT, globals().get("out", "build"))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
COLUMNS = ["core", "kind", "w_um", "l_um", "fingers"]


def catalogue():
    """Each built cell with its core subcells and the device each draws, from OUT/cores/CELL.csv."""
    folder = os.path.join(OUT, "cores")
    if not os.path.isdir(folder):
        raise MatchError(f"missing folder {folder}: build the views first")
    cells = []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".csv"):
            continue
        with open(os.path.join(folder, name), newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != COLUMNS:
            raise MatchError(f"{folder}/{name} does not open with {','.join(COLUMNS)}")
        cores = []
        for row in rows[1:]:
            if len(row) != len(COLUMNS) or row[1] not in ("nmos", "pmos"):
                raise MatchError(f"{folder}/{name} has the line {','.join(row)}")
            cores.append({"core": row[0], "kind": row[1], "w": row[2], "l": row[3], "fingers": row[4]})
        if cores:
            cells.append((name[:-4], cores))
    if not cells:
        raise MatchError(f"no cores listed in {folder}")
    return cells


def pcell(core):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    device = layout.create_cell(core["kind"], "SG13_dev", {"w": core["w"] + "u", "l": core["l"] + "u", "ng": core["fingers"]})
    if device is None:
        raise MatchError(f"SG13_dev has no {core['kind']}: run with KLAYOUT_PATH set to the kit's klayout folder")
    flat = layout.create_cell(f"{core['core']}_pcell")
    flat.copy_tree(device)
    flat.flatten(True)
    for other in [c for c in layout.each_cell() if c.cell_index() != flat.cell_index()]:
        layout.delete_cell(other.cell_index())
    return layout, flat


def build(folder):
    os.makedirs(folder, exist_ok=True)
    for cell, cores in catalogue():
        unit_layout, unit = load(os.path.join(OUT, "gds", f"{cell}.gds"), cell)
        for core in cores:
            layout, flat = pcell(core)
            layout.write(os.path.join(folder, f"{core['core']}.gds"))
            # the wrapper is our cell with each core's shapes replaced by the PCell's
            ours = unit_layout.cell(core["core"])
            if ours is None:
                raise MatchError(f"no cell {core['core']} in {OUT}/gds/{cell}.gds")
            ours.clear()
            for index in layout.layer_indexes():
                ours.shapes(unit_layout.layer(layout.get_info(index))).insert(flat.shapes(index))
            ours.name = f"{core['core']}_pcell"
        for other in unit_layout.each_cell():
            if other.cell_index() != unit.cell_index() and not other.name.endswith("_pcell"):
                other.name = f"{other.name}_pcell"
        unit.name = f"{cell}_pcell"
        unit_layout.write(os.path.join(folder, f"{cell}_pcell.gds"))
        # the same netlist as our cell's, under the wrapper's name
        with open(os.path.join(OUT, "spice", f"{cell}.spice")) as handle:
            netlist = handle.read()
        if not netlist.startswith(f".subckt {cell} "):
            raise MatchError(f"{OUT}/spice/{cell}.spice does not open with .subckt {cell}")
        with open(os.path.join(folder, f"{cell}_pcell.spice"), "w") as handle:
            handle.write(netlist.replace(f".subckt {cell} ", f".subckt {cell}_pcell ", 1))
        print(f"pcell_match: wrote {cell}_pcell with {len(cores)} PCell cores")


def check(folder):
    names = layer_names(LYP)
    failed = 0
    for cell, cores in catalogue():
        for core in cores:
            theirs = load(os.path.join(folder, f"{core['core']}.gds"), f"{core['core']}_pcell")
            ours = load(os.path.join(OUT, "gds", f"{cell}.gds"), core["core"])
            found = differences(ours, theirs, names)
            size = f"{core['kind']} w={core['w']} l={core['l']} ng={core['fingers']}"
            if found:
                failed += 1
                for line in found:
                    print(f"pcell_match: {core['core']} ({size}) differs on {line}")
            else:
                print(f"pcell_match: {core['core']} ({size}) matches the SG13_dev PCell")
    return failed


try:
    folder = os.path.join(OUT, "pcell")
    if MODE == "build":
        build(folder)
        status = 0
    elif MODE == "check":
        status = 1 if check(folder) else 0
    else:
        raise MatchError(f"unknown mode {MODE}")
except (MatchError, OSError) as error:
    print(f"pcell_match: {error}")
    status = 1
sys.exit(status)
