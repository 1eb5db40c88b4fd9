import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from layer_xor import MatchError, differences, layer_names, load

ROOT = os.path.abspath(globals().get("root", "."))
MODE = globals().get("mode", "build")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def mos_of(description):
    """The Mos table of a catalogue cell, wherever it sits."""
    if isinstance(description, dict):
        if {"kind", "w", "l"} <= set(description) and description["kind"] in ("nmos", "pmos"):
            return description
        for value in description.values():
            found = mos_of(value)
            if found:
                return found
    return None


def catalogue():
    folder = os.path.join(ROOT, "cells")
    cells = []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".toml"):
            with open(os.path.join(folder, name), "rb") as handle:
                mos = mos_of(tomllib.load(handle))
            if mos:
                cells.append((name[:-5], mos))
    if not cells:
        raise MatchError(f"no transistor cells in {folder}")
    return cells


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def pcell(cell, mos):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    device = layout.create_cell(mos["kind"], "SG13_dev", {"w": um(mos["w"]), "l": um(mos["l"]), "ng": str(mos.get("fingers", 1))})
    if device is None:
        raise MatchError(f"SG13_dev has no {mos['kind']}: run with KLAYOUT_PATH set to the kit's klayout folder")
    core = layout.create_cell(f"{cell}_pcell_core")
    core.copy_tree(device)
    core.flatten(True)
    for other in [c for c in layout.each_cell() if c.cell_index() != core.cell_index()]:
        layout.delete_cell(other.cell_index())
    return layout, core


def build(folder):
    os.makedirs(folder, exist_ok=True)
    for cell, mos in catalogue():
        layout, core = pcell(cell, mos)
        layout.write(os.path.join(folder, f"{cell}_pcell_core.gds"))
        # the wrapper is our unit with its core cell's shapes replaced by the PCell's
        unit_layout, unit = load(os.path.join(ROOT, "build/gds", f"{cell}.gds"), cell)
        ours = unit_layout.cell(f"{cell}_core")
        if ours is None:
            raise MatchError(f"no cell {cell}_core in build/gds/{cell}.gds")
        ours.clear()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            ours.shapes(unit_layout.layer(info)).insert(core.shapes(index))
        ours.name = f"{cell}_pcell_core"
        unit.name = f"{cell}_pcell"
        unit_layout.write(os.path.join(folder, f"{cell}_pcell.gds"))
        # the same netlist as our unit's, under the wrapper's name
        with open(os.path.join(ROOT, "build/spice", f"{cell}.spice")) as handle:
            netlist = handle.read()
        if not netlist.startswith(f".subckt {cell} "):
            raise MatchError(f"build/spice/{cell}.spice does not open with .subckt {cell}")
        with open(os.path.join(folder, f"{cell}_pcell.spice"), "w") as handle:
            handle.write(netlist.replace(f".subckt {cell} ", f".subckt {cell}_pcell ", 1))
        print(f"pcell_match: wrote {cell}_pcell_core and {cell}_pcell")


def check(folder):
    names = layer_names(LYP)
    failed = 0
    for cell, mos in catalogue():
        theirs = load(os.path.join(folder, f"{cell}_pcell_core.gds"), f"{cell}_pcell_core")
        ours = load(os.path.join(ROOT, "build/gds", f"{cell}.gds"), f"{cell}_core")
        found = differences(ours, theirs, names)
        size = f"{mos['kind']} w={mos['w']} l={mos['l']} ng={mos.get('fingers', 1)}"
        if found:
            failed += 1
            for line in found:
                print(f"pcell_match: {cell} ({size}) differs on {line}")
        else:
            print(f"pcell_match: {cell} ({size}) matches the SG13_dev PCell")
    return failed


try:
    folder = os.path.join(ROOT, "build/pcell")
    if MODE == "build":
        build(folder)
        status = 0
    elif MODE == "check":
        status = 1 if check(folder) else 0
    else:
        raise MatchError(f"unknown mode {MODE}")
except (MatchError, OSError, tomllib.TOMLDecodeError) as error:
    print(f"pcell_match: {error}")
    status = 1
sys.exit(status)
