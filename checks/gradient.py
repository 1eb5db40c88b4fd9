import argparse
import csv
import io
import math
import re
import sys

import numpy as np

COLUMNS = ["device", "group", "x_um", "y_um", "w_um", "l_um"]
DIRECTIONS = {"x": (1.0, 0.0), "y": (0.0, 1.0), "diagonal": (math.sqrt(0.5), math.sqrt(0.5))}


class GradientError(Exception):
    pass


def finite(option, text, unit):
    """An option's value as a finite number, or an error that names the option as given."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise GradientError(f"{option} {text} is not a finite number of {unit}")
    return value


def positive(option, text, unit):
    value = finite(option, text, unit)
    if value <= 0:
        raise GradientError(f"{option} {text} is not a positive number of {unit}")
    return value


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            return handle.read()
    except OSError as error:
        raise GradientError(f"cannot read {what} {path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise GradientError(f"{what} {path} is not UTF-8 text: {error.reason} at byte {error.start}")


def read_table(path, leave_out=frozenset()):
    """Gate fingers by group, as (x, y, w) arrays in um; dummies and the devices named in
    leave_out, in lower case, are left out."""
    try:
        rows = list(csv.reader(io.StringIO(read_text(path, "table"), newline="")))
    except csv.Error as error:
        raise GradientError(f"table {path} is not CSV: {error}")
    if not rows or rows[0] != COLUMNS:
        raise GradientError(f"{path} does not open with the header {','.join(COLUMNS)}")
    groups = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise GradientError(f"{path} line {number} has {len(row)} fields")
        try:
            x, y, w, l = (float(v) for v in row[2:])
        except ValueError:
            raise GradientError(f"{path} line {number} has a field that is not a number")
        if not all(math.isfinite(v) for v in (x, y, w, l)) or w <= 0 or l <= 0:
            raise GradientError(f"{path} line {number} has a size that is not positive")
        if row[1] != "dummy" and row[0].lower() not in leave_out:
            groups.setdefault(row[1], []).append((x, y, w))
    if not groups:
        raise GradientError(f"{path} holds no device")
    return {name: np.array(fingers) for name, fingers in groups.items()}


def read_devices(path):
    """Each device of the netlist as (name without its X, drain, gate, m times ng)."""
    lines = read_text(path, "netlist").splitlines()
    body = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("*")]
    if not body:
        raise GradientError(f"netlist {path} is empty")
    first, last = body[0], body[-1]
    if first[1][0].lower() != ".subckt" or len(first[1]) < 2:
        raise GradientError(f"netlist {path} line {first[0]} does not open a .subckt")
    if last[1][0].lower() != ".ends":
        raise GradientError(f"netlist {path} line {last[0]} does not close the .subckt with .ends")
    devices = []
    for number, fields in body[1:-1]:
        where = f"netlist {path} line {number}"
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise GradientError(f"{where} is not a device of the form X... d g s b model")
        parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals or not key or key.lower() in parameters:
                raise GradientError(f"{where} has the parameter {field}")
            parameters[key.lower()] = value
        # SPICE takes one finger and one copy where ng or m is left out
        count = 1
        for key in ("ng", "m"):
            value = parameters.get(key, "1")
            if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
                raise GradientError(f"{where} has {key}={value}, not a whole number of at least 1")
            count *= int(value)
        devices.append((fields[0][1:], fields[1], fields[2], count))
    return devices


def read_netlist(path, gate=None):
    """Gate rows each drain net declares, m times ng summed over its devices, or over those on
    the given gate net alone."""
    declared = {}
    for _, drain, on, count in read_devices(path):
        if gate is None or on == gate:
            declared[drain] = declared.get(drain, 0) + count
    if not declared:
        raise GradientError(f"netlist {path} holds no device" + (f" on the gate {gate}" if gate is not None else ""))
    return declared


def off_gate(path, gate, declared):
    """Devices on another gate whose drain is an output of the array, such as a bias mirror's
    diode on the bias output, by name in lower case."""
    return frozenset(name.lower() for name, drain, on, _ in read_devices(path) if on != gate and drain in declared)


def only(pattern, declared, groups):
    """The outputs and groups whose whole names match the pattern."""
    try:
        wanted = re.compile(pattern)
    except re.error as error:
        raise GradientError(f"--outputs {pattern} is not a regular expression: {error}") from None
    declared = {name: count for name, count in declared.items() if wanted.fullmatch(name)}
    if not declared:
        raise GradientError(f"--outputs {pattern} matches no output of the netlist")
    return declared, {name: rows for name, rows in groups.items() if wanted.fullmatch(name)}


def compare(groups, declared, table, netlist):
    """Each declared output with the gate rows the netlist gives it, and no other group."""
    problems = []
    for name in sorted(declared):
        found = len(groups.get(name, ()))
        if found == 0:
            problems.append(f"output {name} is missing")
        elif found != declared[name]:
            problems.append(f"output {name} has {found} gate rows, not {declared[name]}")
    for name in sorted(set(groups) - set(declared)):
        problems.append(f"group {name} is not an output")
    if problems:
        raise GradientError(f"{table} does not hold the outputs of {netlist}: " + ", ".join(problems))


def ratio_errors(groups, diode, slope_mv_per_um, gm_id):
    """Each output's current per width against the diode's, in %, under a linear threshold slope."""
    if diode not in groups:
        raise GradientError(f"no group {diode} in the table")
    if len(groups) < 2:
        raise GradientError("the table holds the diode alone")
    errors = {}
    for direction, (ux, uy) in DIRECTIONS.items():
        def current_per_width(fingers):
            shift_v = slope_mv_per_um * 1e-3 * (fingers[:, 0] * ux + fingers[:, 1] * uy)
            change = gm_id * shift_v
            if not np.all(np.abs(change) < 1.0):
                raise GradientError(
                    f"a slope of {slope_mv_per_um:g} mV/um at gm/Id {gm_id:g} /V moves a finger's current by 100 % or more "
                    f"along {direction}, past any use of a linear model"
                )
            return np.sum(fingers[:, 2] * (1.0 - change)) / np.sum(fingers[:, 2])

        reference = current_per_width(groups[diode])
        for name, fingers in groups.items():
            if name != diode:
                errors[(name, direction)] = (current_per_width(fingers) / reference - 1.0) * 100.0
    return errors


def worst(errors):
    key = max(errors, key=lambda k: (abs(errors[k]), k))
    return key, errors[key]


def main(argv):
    parser = argparse.ArgumentParser(prog="gradient.py")
    parser.add_argument("table", help="build/place/CELL.csv")
    parser.add_argument("--netlist", required=True, help="build/spice/CELL.spice, which declares the outputs")
    parser.add_argument("--diode", required=True, help="group whose current the outputs copy")
    parser.add_argument("--slope", default="0.1", help="threshold slope in mV/um, of either sign")
    parser.add_argument("--gm-id", default="10", help="gm/Id of the units in 1/V")
    parser.add_argument("--limit", default="0.01", help="largest ratio error in %%")
    parser.add_argument("--gate", help="gate net of the array, where the cell holds other devices")
    parser.add_argument("--outputs", help="regular expression of the outputs to check, where the cell holds other devices")
    args = parser.parse_args(argv)
    try:
        slope = finite("--slope", args.slope, "mV/um")
        if slope == 0:
            raise GradientError(f"--slope {args.slope} applies no gradient, so every placement would pass")
        gm_id = positive("--gm-id", args.gm_id, "1/V")
        limit = positive("--limit", args.limit, "%")
        declared = read_netlist(args.netlist, args.gate)
        leave_out = off_gate(args.netlist, args.gate, declared) if args.gate is not None else frozenset()
        groups = read_table(args.table, leave_out)
        if args.outputs is not None:
            declared, groups = only(args.outputs, declared, groups)
        compare(groups, declared, args.table, args.netlist)
        errors = ratio_errors(groups, args.diode, slope, gm_id)
    except GradientError as error:
        print(f"gradient: ERROR {error}")
        return 2
    print(f"{'output':<12} {'direction':<9} {'error_pct':>10}")
    for (name, direction), value in sorted(errors.items()):
        print(f"{name:<12} {direction:<9} {value:>10.5f}")
    (name, direction), value = worst(errors)
    verdict = "PASS" if abs(value) <= limit else "FAIL"
    print(f"gradient: {verdict} {args.table}: worst {value:.5f} % at {name} along {direction}, limit {args.limit} %")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
