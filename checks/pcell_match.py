import csv
import io
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from layer_xor import MatchError, differences, layer_names, load, region

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
COLUMNS = ["core", "kind", "w_um", "l_um", "fingers"]
LARGEST_UM = 100
FINGERS = range(1, 257)
KINDS = ("nmos", "pmos", "cmim")
CORE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "MIM.drawing")


def decimal(text):
    """A plain positive decimal number such as 0.5 or 20, else None."""
    if not re.fullmatch(r"(0|[1-9][0-9]*)(\.[0-9]+)?", text) or float(text) <= 0:
        return None
    return float(text)


def size_problems(core):
    """What keeps the PCell from drawing a core at its size, checked in text before any drawing."""
    problems = []
    if core["kind"] not in KINDS:
        problems.append(f"kind {core['kind']} is none of {', '.join(KINDS)}")
    w, l = decimal(core["w"]), decimal(core["l"])
    fingers = int(core["fingers"]) if re.fullmatch(r"[1-9][0-9]*", core["fingers"]) else None
    for what, text, value in (("w_um", core["w"], w), ("l_um", core["l"], l)):
        if value is None:
            problems.append(f"{what} = {text!r} is not a plain positive decimal number")
    if fingers is None or fingers not in FINGERS:
        problems.append(f"fingers = {core['fingers']!r} is not a whole number from {FINGERS[0]} to {FINGERS[-1]}")
    elif w is not None and w / fingers > LARGEST_UM:
        problems.append(f"finger width = {core['w']} / {fingers} um is above {LARGEST_UM} um")
    if l is not None and l > LARGEST_UM:
        problems.append(f"l_um = {core['l']} is above {LARGEST_UM} um")
    return problems


def read_cores(path):
    """The lines of one core list after its header, each with its line number."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
        rows = list(csv.reader(io.StringIO(text, newline="")))
    except UnicodeDecodeError as error:
        raise MatchError(f"{path} is not UTF-8 text: {error.reason} at byte {error.start}")
    except csv.Error as error:
        raise MatchError(f"{path} is not CSV: {error}")
    if not rows or rows[0] != COLUMNS:
        raise MatchError(f"{path} does not open with {','.join(COLUMNS)}")
    # gaugecells ends every row with a newline, so a list without one was cut inside its last row
    if not text.endswith("\n"):
        raise MatchError(f"{path} line {len(rows)} ends without a newline, so the list is cut short")
    if len(rows) < 2:
        raise MatchError(f"{path} lists no core")
    return list(enumerate(rows[1:], start=2))


def catalogue(cells, out):
    """Each described cell with the cores of out/cores/CELL.csv, every size checked before any PCell is drawn."""
    if not os.path.isdir(cells):
        raise MatchError(f"missing folder {cells}: give the cell descriptions with -rd cells=FOLDER")
    names = sorted(name[: -len(".toml")] for name in os.listdir(cells) if name.endswith(".toml"))
    if not names:
        raise MatchError(f"no cell description (CELL.toml) in {cells}")
    found, problems = [], []
    for cell in names:
        path = os.path.join(out, "cores", f"{cell}.csv")
        if not os.path.isfile(path):
            problems.append(f"{cell} has no core list {path}: build the views first")
            continue
        try:
            lines = read_cores(path)
        except (MatchError, OSError) as error:
            problems.append(str(error))
            continue
        cores = []
        for number, row in lines:
            if len(row) != len(COLUMNS):
                problems.append(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
                continue
            core = dict(zip(["core", "kind", "w", "l", "fingers"], row), line=number)
            problems += [f"{path} line {number}: {problem}" for problem in size_problems(core)]
            cores.append(core)
        found.append((cell, cores))
    if problems:
        raise MatchError("\n".join(problems))
    return found


def core_layers(names):
    """The kit's layer and datatype of the active area, the gate poly and the MIM plate."""
    numbers = {name: key for key, name in names.items()}
    missing = [name for name in CORE_LAYERS if name not in numbers]
    if missing:
        raise MatchError(f"layer properties {LYP} define no {', '.join(missing)}")
    return tuple(numbers[name] for name in CORE_LAYERS)


def drawn_cores(layout, top, layers):
    """Every cell below the top without subcells of its own that draws a gate or a MIM plate."""
    activ, gatpoly, mim = layers
    found = []
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.child_cells():
            continue
        gate = region(layout, cell, activ) & region(layout, cell, gatpoly)
        if not gate.is_empty() or not region(layout, cell, mim).is_empty():
            found.append(cell.name)
    return sorted(found)


def verified(cells, out):
    """The catalogue, once each core it lists is a subcell of its cell's GDS and each core of
    the GDS is listed."""
    found = catalogue(cells, out)
    layers = core_layers(layer_names(LYP))
    problems = []
    for cell, cores in found:
        path = os.path.join(out, "gds", f"{cell}.gds")
        listing = f"{out}/cores/{cell}.csv"
        try:
            layout, top = load(path, cell)
        except MatchError as error:
            problems.append(str(error))
            continue
        for core in cores:
            if layout.cell(core["core"]) is None:
                problems.append(f"{listing} line {core['line']}: core {core['core']} is not in {path}")
        listed = {core["core"] for core in cores}
        for name in drawn_cores(layout, top, layers):
            if name not in listed:
                problems.append(f"{listing} does not list the core {name} of {path}")
    if problems:
        raise MatchError("\n".join(problems))
    return found


def pcell(core):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    parameters = {"w": core["w"] + "u", "l": core["l"] + "u"}
    if core["kind"] != "cmim":
        parameters["ng"] = core["fingers"]
    device = layout.create_cell(core["kind"], "SG13_dev", parameters)
    if device is None:
        raise MatchError(f"SG13_dev has no {core['kind']}: run with KLAYOUT_PATH set to the kit's klayout folder")
    # The kit's PCell prints its own errors and hands back an empty cell, so an empty cell is a refusal.
    if device.bbox().empty():
        raise MatchError(f"SG13_dev drew nothing for {core['core']} ({core['kind']} w={core['w']} l={core['l']} ng={core['fingers']})")
    flat = layout.create_cell(f"{core['core']}_pcell")
    flat.copy_tree(device)
    flat.flatten(True)
    for other in [c for c in layout.each_cell() if c.cell_index() != flat.cell_index()]:
        layout.delete_cell(other.cell_index())
    return layout, flat


def build(found, out):
    folder = os.path.join(out, "pcell")
    os.makedirs(folder, exist_ok=True)
    for cell, cores in found:
        unit_layout, unit = load(os.path.join(out, "gds", f"{cell}.gds"), cell)
        for core in cores:
            layout, flat = pcell(core)
            layout.write(os.path.join(folder, f"{core['core']}.gds"))
            # the wrapper is our cell with each core's shapes replaced by the PCell's
            ours = unit_layout.cell(core["core"])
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
        with open(os.path.join(out, "spice", f"{cell}.spice"), encoding="utf-8") as handle:
            netlist = handle.read()
        if not netlist.startswith(f".subckt {cell} "):
            raise MatchError(f"{out}/spice/{cell}.spice does not open with .subckt {cell}")
        with open(os.path.join(folder, f"{cell}_pcell.spice"), "w") as handle:
            handle.write(netlist.replace(f".subckt {cell} ", f".subckt {cell}_pcell ", 1))
        print(f"pcell_match: wrote {cell}_pcell with {len(cores)} PCell cores")


def check(found, out):
    names = layer_names(LYP)
    failed = 0
    for cell, cores in found:
        for core in cores:
            size = f"{core['kind']} w={core['w']} l={core['l']}" + ("" if core["kind"] == "cmim" else f" ng={core['fingers']}")
            try:
                theirs = load(os.path.join(out, "pcell", f"{core['core']}.gds"), f"{core['core']}_pcell")
                ours = load(os.path.join(out, "gds", f"{cell}.gds"), core["core"])
                differing = differences(ours, theirs, names)
            except MatchError as error:
                differing = [str(error)]
            if differing:
                failed += 1
                for line in differing:
                    print(f"pcell_match: {core['core']} ({size}) differs on {line}")
            else:
                print(f"pcell_match: {core['core']} ({size}) matches the SG13_dev PCell")
    return failed


def main(variables):
    root = os.path.abspath(variables.get("root", "."))
    mode = variables.get("mode", "build")
    cells = os.path.join(root, variables.get("cells", "cells"))
    out = os.path.join(root, variables.get("out", "build"))
    try:
        if mode not in ("build", "check"):
            raise MatchError(f"unknown mode {mode}")
        found = verified(cells, out)
        if mode == "build":
            build(found, out)
            return 0
        return 1 if check(found, out) else 0
    except (MatchError, OSError, UnicodeDecodeError) as error:
        for line in str(error).splitlines():
            print(f"pcell_match: {line}")
        return 1


if __name__ == "__main__":
    sys.exit(main(globals()))
