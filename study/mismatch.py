import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

TEMPERATURES = (-40, 27, 125)
COLD = -40
SAMPLES = 40
LIMIT_LSB = 0.5
# the plan's target, mirror_spread's 0.5 LSB over the upper 90 % bound of a 40-sample sigma, 1.18
TARGET_LSB = 0.42
SHARE = 0.90
# Every figure is an error in LSB, and an error past the converter's full scale is a broken bench
FULL_SCALE_LSB = 16

# bench: (configuration, figures, temperatures, log, last line). signoff logs a deck's run in
# run.log and a command's in command.log. ngspice ends a batch run of a .control section with its
# note, and sigcopy.py prints its own line after the DC deck of a mismatch sample, so a log that
# ends otherwise was cut short.
NGSPICE_END = "Note: Simulation executed from .control section"
BENCHES = {
    "sigcopy": ("cells", ("err1_lsb", "err15_lsb", "err16_lsb"), TEMPERATURES, "command.log", "steps left out in a mismatch sample"),
    "reflevels": ("cells", ("err1_lsb", "err15_lsb", "pedestal_lsb"), TEMPERATURES, "run.log", NGSPICE_END),
    "mirrors": ("flash4", ("copy15_lsb", "level15_lsb", "pedestal_lsb", "combined_lsb"), (COLD,), "run.log", NGSPICE_END),
}

# term: (bench, figures with their signs, side, I_OUT in LSB). One LSB and one reference unit are 1 uA.
TERMS = {
    "copy at 1 LSB": ("sigcopy", (("err1_lsb", 1),), "copy", 1),
    "copy at 15 LSB + pedestal": ("sigcopy", (("err15_lsb", 1),), "copy", 15),
    "copy at 16 LSB": ("sigcopy", (("err16_lsb", 1),), "copy", 16),
    "level 1": ("reflevels", (("err1_lsb", 1),), "level", 1),
    "level 15": ("reflevels", (("err15_lsb", 1),), "level", 15),
    "pedestal": ("reflevels", (("pedestal_lsb", 1),), "pedestal", 0),
    "level 15 - pedestal": ("reflevels", (("err15_lsb", 1), ("pedestal_lsb", -1)), "level less pedestal", 15),
}
SIGNAL, REFERENCE = "copy at 15 LSB + pedestal", "level 15 - pedestal"
THESIS_SIGNAL, THESIS_REFERENCE = "copy at 16 LSB", "level 15"
RSS = "root-sum-square at level 15"

# Thesis Tables 3.2 and 3.3 as (sigma, 3 sigma) in LSB, and the thesis temperature beside each of ours
THESIS_AT = {-40: -40, 27: 27, 125: 70}
THESIS = {
    "copy at 1 LSB": {-40: (0.019, 0.056), 27: (0.015, 0.044), 70: (0.013, 0.040)},
    "copy at 16 LSB": {-40: (0.116, 0.347), 27: (0.105, 0.314), 70: (0.100, 0.299)},
    "level 1": {-40: (0.012, 0.037), 27: (0.010, 0.029), 70: (0.009, 0.026)},
    "level 15": {-40: (0.091, 0.272), 27: (0.072, 0.217), 70: (0.065, 0.194)},
}

# point: (side, I_OUT in LSB) where gm/Id is read
POINTS = {"copy1": ("copy", 1), "copy15": ("copy", 15), "copy16": ("copy", 16), "unit": ("unit", None)}
TERM_POINT = {"copy at 1 LSB": "copy1", "copy at 15 LSB + pedestal": "copy15", "copy at 16 LSB": "copy16"}
# The plan gives gm/Id for the copy at 15 uA, before the pedestal, and none at 1 LSB.
PLAN_GM_ID = {"copy15": 8.0, "copy16": 8.0, "unit": 10.1}
PLAN_COPY_UA = 15


class MismatchError(Exception):
    pass


def degrees(temperature):
    return f"{temperature} C"


# RUN LOGS

def read_value(text, name, where):
    found = []
    for line in text.splitlines():
        if re.match(rf"{name}\b", line):
            match = re.fullmatch(rf"{name} = (\S+)", line.rstrip())
            if not match:
                raise MismatchError(f"{where} has the garbled line {line.strip()!r}")
            found.append(match[1])
    if not found:
        raise MismatchError(f"{where} has no line {name} = ...")
    if len(found) > 1:
        raise MismatchError(f"{where} has {len(found)} lines {name} = ...")
    try:
        value = float(found[0])
    except ValueError:
        raise MismatchError(f"{where} has {name} = {found[0]}, not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{where} has {name} = {found[0]}, not a finite number")
    if abs(value) > FULL_SCALE_LSB:
        raise MismatchError(f"{where} has {name} = {found[0]}, past the full scale of {FULL_SCALE_LSB} LSB")
    return value, found[0]


def check_whole(text, log, last):
    if not text.strip():
        raise MismatchError(f"{log} is empty")
    tail = text.splitlines()[-1]
    if tail.rstrip() != last:
        raise MismatchError(f"{log} ends with {tail!r} where a whole log ends with the line {last!r}, so it is cut short")
    if not text.endswith("\n"):
        raise MismatchError(f"{log} ends without the newline of its last line, so it is cut short")


def spans(numbers):
    """Whole numbers in ascending order as runs: 1 to 3, 7."""
    runs = []
    for number in numbers:
        if runs and number == runs[-1][1] + 1:
            runs[-1][1] = number
        else:
            runs.append([number, number])
    return ", ".join(str(a) if a == b else f"{a} to {b}" for a, b in runs)


def sample_folder(root, bench, temperature, sample):
    configuration = BENCHES[bench][0]
    return pathlib.Path(root) / configuration / "spec" / bench / f"tt_temp_{temperature}_sample_{sample}"


def log_path(root, bench, temperature, sample):
    return sample_folder(root, bench, temperature, sample) / BENCHES[bench][3]


def read_bench(root, bench, temperature):
    """Each figure of the bench over its samples at one temperature."""
    names, last = BENCHES[bench][1], BENCHES[bench][4]
    folders = [sample_folder(root, bench, temperature, sample) for sample in range(1, SAMPLES + 1)]
    missing = [number for number, folder in enumerate(folders, start=1) if not folder.is_dir()]
    if missing:
        raise MismatchError(
            f"{bench} at {degrees(temperature)} has {SAMPLES - len(missing)} of {SAMPLES} samples, "
            f"no folder for sample {spans(missing)} ({folders[missing[0] - 1]})"
        )
    values = {name: [] for name in names}
    texts = {name: [] for name in names}
    for sample in range(1, SAMPLES + 1):
        log = log_path(root, bench, temperature, sample)
        try:
            text = log.read_text(encoding="utf-8", errors="replace")
        except OSError as error:
            raise MismatchError(f"cannot read {log}: {error.strerror}") from None
        check_whole(text, log, last)
        for name in names:
            value, given = read_value(text, name, log)
            values[name].append(value)
            texts[name].append(given)
    found = {name: np.array(numbers) for name, numbers in values.items()}
    for name, numbers in found.items():
        where = f"{bench} {name} at {degrees(temperature)}"
        if np.all(numbers == numbers[0]):
            raise MismatchError(
                f"{where} reads {texts[name][0]} in all {SAMPLES} samples under {folders[0].parent}, "
                "so mismatch does not act in the run"
            )
    return found


def read_runs(root, combined=True):
    if not pathlib.Path(root).exists():
        raise MismatchError(f"no run folder {root}")
    if not pathlib.Path(root).is_dir():
        raise MismatchError(f"the run folder {root} is not a folder")
    runs = {}
    for bench, (_, _, temperatures, _, _) in BENCHES.items():
        if bench == "mirrors" and not combined:
            continue
        runs[bench] = {temperature: read_bench(root, bench, temperature) for temperature in temperatures}
    if combined:
        mirrors = runs["mirrors"][COLD]
        # The bench echoes six digits, so the difference is held to a tenth of a thousandth.
        difference = mirrors["combined_lsb"] - (mirrors["copy15_lsb"] + mirrors["pedestal_lsb"] - mirrors["level15_lsb"])
        wrong = np.flatnonzero(np.abs(difference) > 1e-4)
        if wrong.size:
            raise MismatchError(
                f"mirrors sample {wrong[0] + 1} at {degrees(COLD)} has combined_lsb apart from "
                f"copy15_lsb + pedestal_lsb - level15_lsb by {difference[wrong[0]]:+.6f} LSB"
            )
    return runs


# STATISTICS

def sigma(values):
    """Sample standard deviation about the mean, with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MismatchError("a standard deviation needs two samples or more")
    return float(np.std(values, ddof=1))


def root_sum_square(*sigmas):
    return math.sqrt(sum(s * s for s in sigmas))


def term_samples(runs, term, temperature):
    """A term in each sample, formed from its figures of that sample."""
    bench, figures, _, _ = TERMS[term]
    return sum(sign * runs[bench][temperature][figure] for figure, sign in figures)


def spreads(runs):
    """One sigma of each term and of the root-sum-square at each temperature."""
    table = {}
    for temperature in TEMPERATURES:
        row = {term: sigma(term_samples(runs, term, temperature)) for term in TERMS}
        row[RSS] = root_sum_square(row[SIGNAL], row[REFERENCE])
        table[temperature] = row
    return table


def worst(by_temperature):
    """The largest value and every temperature that holds it, coldest first."""
    largest = max(by_temperature.values())
    return sorted(t for t, value in by_temperature.items() if value == largest), largest


def gamma_below(a, x):
    """Regularised lower incomplete gamma function, from its power series."""
    if x <= 0:
        return 0.0
    term = total = 1.0 / a
    n = 0
    while term > total * 1e-17:
        n += 1
        term *= x / (a + n)
        total += term
    return min(1.0, total * math.exp(a * math.log(x) - x - math.lgamma(a)))


def chi_square_quantile(p, dof):
    low, high = 0.0, dof + 40.0 * math.sqrt(2.0 * dof)
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_below(dof / 2, middle / 2) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(samples, share=SHARE):
    """Where a sample standard deviation of that many samples falls, as a share of the true sigma."""
    dof = samples - 1
    tail = (1 - share) / 2
    return math.sqrt(chi_square_quantile(tail, dof) / dof), math.sqrt(chi_square_quantile(1 - tail, dof) / dof)


# DESIGN

def read_toml(path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MismatchError(f"{path} is not UTF-8 text") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path} does not parse as TOML: {error}") from None


def entry(table, keys, path):
    value = table
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise MismatchError(f"{path} has no {'.'.join(keys[: depth + 1])}")
        value = value[key]
    return value


def positive(value, what, path, whole=False):
    if whole:
        good = isinstance(value, int) and not isinstance(value, bool) and value > 0
    else:
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
    if not good:
        raise MismatchError(f"{path} gives {what} = {value!r}, not a positive {'whole number' if whole else 'number'}")
    return value


def unit_device(cell, path, kind):
    """The array unit as the gm/Id deck draws it."""
    given = entry(cell, ("array", "unit", "kind"), path)
    if given != kind:
        raise MismatchError(f"{path} gives array.unit.kind = {given!r}, where the study takes {kind}")
    found = {"model": f"sg13_lv_{kind}"}
    for key, name, whole in (("w", "unit_width_um", False), ("l", "length_um", False), ("fingers", "fingers", True)):
        found[name] = positive(entry(cell, ("array", "unit", key), path), f"array.unit.{key}", path, whole)
    return found


def device(unit, units):
    """That many units in parallel. The extracted netlists hold each finger as an instance of its own."""
    return dict(unit, units=units, width_um=unit["unit_width_um"] / unit["fingers"], instances=units * unit["fingers"])


def array_outputs(cell, path):
    outputs = entry(cell, ("array", "outputs"), path)
    if not isinstance(outputs, list) or not all(isinstance(output, dict) for output in outputs):
        raise MismatchError(f"{path} gives array.outputs, not a list of tables")
    found = {}
    for output in outputs:
        name = output.get("name")
        if not isinstance(name, str):
            raise MismatchError(f"{path} has an array output without a name")
        if name in found:
            raise MismatchError(f"{path} has two array outputs {name}")
        found[name] = output
    return found


def output_units(outputs, name, path):
    if name not in outputs:
        raise MismatchError(f"{path} has no array output {name}")
    if "units" not in outputs[name]:
        raise MismatchError(f"{path} has no units for the array output {name}")
    return positive(outputs[name]["units"], f"units of the array output {name}", path, whole=True)


def diode_output(outputs, path):
    diodes = [name for name, output in outputs.items() if output.get("diode") is True]
    if len(diodes) != 1:
        raise MismatchError(f"{path} has {len(diodes)} array outputs with diode = true, where the study takes one")
    return diodes[0]


def source_of(cell, drain, path):
    """The array output behind a cascoded output of the cell."""
    outputs = entry(cell, ("outputs",), path)
    if not isinstance(outputs, list) or not all(isinstance(output, dict) for output in outputs):
        raise MismatchError(f"{path} gives outputs, not a list of tables")
    sources = [output.get("source") for output in outputs if output.get("drain") == drain]
    if len(sources) != 1 or not isinstance(sources[0], str):
        raise MismatchError(f"{path} has {len(sources)} outputs with drain {drain} and a source, where the study takes one")
    return sources[0]


def read_design(cells):
    """The copy, the reference unit and the unit counts of the comparison at level 15."""
    cells = pathlib.Path(cells)
    path = cells / "sigmirror15.toml"
    cell = read_toml(path)
    unit = unit_device(cell, path, "nmos")
    outputs = array_outputs(cell, path)
    given = diode_output(outputs, path)
    copy, input_units = output_units(outputs, "cp15", path), output_units(outputs, given, path)
    if copy != input_units:
        raise MismatchError(f"{path} gives cp15 {copy} units and {given} {input_units}, where the estimate takes a copy of the input's size")
    design = {"signal_file": path, "copy": device(unit, copy)}
    path = cells / "reference15.toml"
    cell = read_toml(path)
    outputs = array_outputs(cell, path)
    pedestal = output_units(outputs, source_of(cell, "iped", path), path)
    levels = {level: output_units(outputs, source_of(cell, f"lvl{level}", path), path) for level in (1, 15)}
    for level, count in levels.items():
        if count != level + pedestal:
            raise MismatchError(f"{path} gives lvl{level} {count} units, where level {level} and the pedestal of {pedestal} take {level + pedestal}")
    design.update(
        reference_file=path,
        unit=device(unit_device(cell, path, "pmos"), 1),
        diode=output_units(outputs, diode_output(outputs, path), path),
        levels=levels,
        pedestal=pedestal,
    )
    return design


def gate_area(device):
    return device["unit_width_um"] * device["length_um"] * device["units"]


def fingers(device):
    return "one finger" if device["fingers"] == 1 else f"{device['fingers']} fingers"


def shape(device):
    return f"{device['model']} {device['instances']} x W {device['width_um']:g} um, L {device['length_um']:g} um"


# KIT MISMATCH MODEL

def kit_folder(pdk_root):
    return pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def read_text(path):
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None


def read_kit(kit):
    """The mismatch terms of both devices, in mV um, % um, nm and nm, with the files they came from."""
    models = kit / "models"
    corner = read_text(models / "cornerMOSlv.lib")
    section = re.search(r"^\.LIB mos_tt_mismatch\s*$(.*?)^\.ENDL mos_tt_mismatch", corner, re.M | re.S | re.I)
    if not section:
        raise MismatchError(f"{models / 'cornerMOSlv.lib'} has no section mos_tt_mismatch")
    included = re.findall(r"^\s*\.include\s+(\S+)", section[1], re.M | re.I)
    parameters, texts = {}, {}
    for name in included:
        text = read_text(models / name)
        for key, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
            parameters[key.lower()] = (value, name)
        texts[name] = re.sub(r"\s+", "", text).lower()
    terms = {}
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        prefix = "sg13g2_lv_" + model.split("_")[-1]
        # each term as the model applies it to one instance, and the scale to the unit we print
        forms = {
            "delvto": (f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)", 1e3),
            "factuo": (f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)", 1e2),
            "dw": (f"w='agauss(w,{prefix}_dw_mm,", 1e9),
            "dl": (f"l='agauss(l,{prefix}_dl_mm,", 1e9),
        }
        found = {}
        for term, (form, scale) in forms.items():
            key = f"{prefix}_{term}_mm"
            if key not in parameters:
                raise MismatchError(f"the kit's mos_tt_mismatch section sets no {key}")
            applied = [name for name, text in texts.items() if form in text]
            if not applied:
                raise MismatchError(f"the kit's mos_tt_mismatch section does not apply {key} as {form}...")
            value, source = parameters[key]
            try:
                found[term] = float(value) * scale
            except ValueError:
                raise MismatchError(f"{source} sets {key} = {value}, not a number") from None
            found[term + "_name"] = key
            found[term + "_file"] = source
            found[term + "_applied"] = applied[0]
        terms[model] = found
    return terms


# OPERATING POINTS

GM_ID_DECK = """* gm/Id of the signal copy and the reference unit
.lib {models}/cornerMOSlv.lib mos_tt
.temp {temperature}
Vdd vdd 0 1.2
Vcopy_drain copy_drain 0 0.5
Vcopy_gate copy_gate 0 0.5
XMcopy copy_drain copy_gate 0 0 {copy[model]} w={copy[unit_width_um]:g}u l={copy[length_um]:g}u ng={copy[fingers]} m={copy[units]}
Vunit_drain unit_drain 0 0.95
Vunit_gate unit_gate 0 0.7
XMunit unit_drain unit_gate vdd vdd {unit[model]} w={unit[unit_width_um]:g}u l={unit[length_um]:g}u ng={unit[fingers]} m=1
.control
dc Vcopy_gate 0.2 0.9 1m
wrdata copy.txt -i(Vcopy_drain)
dc Vunit_gate 1.0 0.3 -1m
wrdata unit.txt i(Vunit_drain)
.endc
.end
"""


def point_current(design, point):
    """Drain current in uA of a gm/Id point. A copy carries I_OUT and the pedestal, a unit 1 uA."""
    side, level = POINTS[point]
    return level + design["pedestal"] if side == "copy" else 1


def gm_over_id_at(gate_v, drain_a, current_a):
    """d ln(Id)/dVgs from a gate sweep, read at the given current."""
    order = np.argsort(drain_a)
    gate_v, drain_a = gate_v[order], drain_a[order]
    if drain_a[0] <= 0 or np.any(np.diff(drain_a) <= 0) or not drain_a[0] < current_a < drain_a[-1]:
        raise MismatchError(f"the gate sweep does not pass {current_a * 1e6:g} uA monotonically")
    slope = np.abs(np.gradient(np.log(drain_a), gate_v))
    return float(np.interp(math.log(current_a), np.log(drain_a), slope))


def gm_over_id(pdk_root, design, temperature=COLD):
    """gm/Id of each point from DC sweeps of the kit's typical devices."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MismatchError("ngspice is not on PATH; --plan-gm-id takes the plan's gm/Id instead")
    kit = kit_folder(pdk_root)
    with tempfile.TemporaryDirectory(prefix="mismatch_") as folder:
        folder = pathlib.Path(folder)
        # The drains sit at the trip point for the copy and 0.25 V below vdd for the unit under its cascode.
        deck = GM_ID_DECK.format(models=kit / "models", temperature=temperature, copy=design["copy"], unit=design["unit"])
        (folder / "gm_id.sp").write_text(deck)
        try:
            shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
        except OSError as error:
            raise MismatchError(f"cannot copy the kit's {kit / '.spiceinit'}: {error.strerror}") from None
        environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
        try:
            result = subprocess.run([ngspice, "-b", "gm_id.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise MismatchError("ngspice took over 120 s on the gm/Id sweeps") from None
        sweeps = {}
        for name in ("copy", "unit"):
            try:
                sweeps[name] = np.loadtxt(folder / f"{name}.txt", ndmin=2)
            except (OSError, ValueError):
                last = (result.stderr.strip().splitlines() or ["no message"])[-1]
                raise MismatchError(f"ngspice wrote no {name} sweep (exit {result.returncode}): {last}") from None
    found = {}
    for point, (side, _) in POINTS.items():
        sweep = sweeps[side]
        found[point] = gm_over_id_at(sweep[:, 0], sweep[:, 1], point_current(design, point) * 1e-6)
    return found


# PELGROM ESTIMATE

def device_mismatch(a_vt_mv_um, a_beta_pct_um, dw_nm, dl_nm, width_um, length_um, instances, gm_id):
    """sigma(dI/I) of one device in %, and its parts, for that many equal instances in parallel."""
    area = width_um * length_um * instances
    sigma_vt_mv = a_vt_mv_um / math.sqrt(area)
    parts = {
        "sigma_vt_mv": sigma_vt_mv,
        "threshold": gm_id * sigma_vt_mv * 1e-3 * 100,
        "current_factor": a_beta_pct_um / math.sqrt(area),
        # width and length errors are fixed per instance, so only the instance count averages them
        "width": dw_nm * 1e-3 / width_um * 100 / math.sqrt(instances),
        "length": dl_nm * 1e-3 / length_um * 100 / math.sqrt(instances),
    }
    parts["device"] = root_sum_square(parts["threshold"], parts["current_factor"], parts["width"], parts["length"])
    return parts


def level_variance(units, less, diode_units):
    """Unit variances of n units less p units, both mirrored from the diode of D units."""
    return units + less + (units - less) ** 2 / diode_units


def term_units(term, design):
    """Units of a reference term and of the pedestal taken off it."""
    side, level = TERMS[term][2], TERMS[term][3]
    if side == "pedestal":
        return design["pedestal"], 0
    return design["levels"][level], design["pedestal"] if side == "level less pedestal" else 0


def term_factor(term, design):
    """The term's sigma in LSB over one device's sigma(dI/I)."""
    side, level = TERMS[term][2], TERMS[term][3]
    if side == "copy":
        return math.sqrt(2) * (level + design["pedestal"])
    return math.sqrt(level_variance(*term_units(term, design), design["diode"]))


def pelgrom(kit_terms, gm_id, design):
    """One sigma of each term in LSB with its device parts, or None where no gm/Id is given."""
    estimate = {}
    for term, (_, _, side, _) in TERMS.items():
        device = design["copy"] if side == "copy" else design["unit"]
        point = TERM_POINT.get(term, "unit")
        if gm_id.get(point) is None:
            estimate[term] = None
            continue
        model = kit_terms[device["model"]]
        parts = device_mismatch(model["delvto"], model["factuo"], model["dw"], model["dl"], device["width_um"], device["length_um"], device["instances"], gm_id[point])
        parts["gm_id"] = gm_id[point]
        parts["factor"] = term_factor(term, design)
        parts["sigma"] = parts["device"] / 100 * parts["factor"]
        estimate[term] = parts
    estimate[RSS] = root_sum_square(estimate[SIGNAL]["sigma"], estimate[REFERENCE]["sigma"])
    return estimate


# TABLES

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def fixed(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def thesis_root_sum_square(temperature):
    thesis = THESIS_AT[temperature]
    return root_sum_square(THESIS[THESIS_SIGNAL][thesis][0], THESIS[THESIS_REFERENCE][thesis][0])


def monte_carlo_tables(table, design):
    pedestal, levels = design["pedestal"], design["levels"]
    lines = [
        f"Figures in LSB at tt, sigma about the mean of {SAMPLES} samples with n - 1. "
        "The thesis gives 70 C and 175 C where we run 125 C, so its 70 C stands beside our 125 C.",
        "",
    ]
    for title, terms, source, currents in (
        ("Signal copy", ("copy at 1 LSB", "copy at 16 LSB"), "Table 3.2",
         f"Our copies carry I_OUT and the pedestal, {1 + pedestal} uA and {16 + pedestal} uA, where the thesis's carry 1 uA and 16 uA."),
        ("Reference", ("level 1", "level 15"), "Table 3.3",
         f"Our levels take the pedestal too, {levels[1]} units and {levels[15]} units, where the thesis's take 1 and 15."),
    ):
        header = ["temperature", "thesis at"]
        for term in terms:
            header += [f"{term}, sigma", "3 sigma", "thesis sigma", "thesis 3 sigma"]
        rows = []
        for temperature in TEMPERATURES:
            thesis = THESIS_AT[temperature]
            row = [degrees(temperature), degrees(thesis)]
            for term in terms:
                ours = table[temperature][term]
                row += [fixed(ours, 4), fixed(3 * ours, 3), fixed(THESIS[term][thesis][0], 3), fixed(THESIS[term][thesis][1], 3)]
            rows.append(row)
        lines += [f"## {title}", "", f"Beside the thesis's {source}. {currents}", ""]
        lines += markdown(header, rows)
    terms = (SIGNAL, "pedestal", REFERENCE)
    header = ["temperature"]
    for term in terms:
        header += [f"{term}, sigma", "3 sigma"]
    header += ["root-sum-square, 3 sigma", "thesis at", "thesis Equation 3.27, 3 sigma"]
    rows = []
    for temperature in TEMPERATURES:
        row = table[temperature]
        rows.append([degrees(temperature)] + [text for term in terms for text in (fixed(row[term], 4), fixed(3 * row[term], 3))]
                    + [fixed(3 * row[RSS], 3), degrees(THESIS_AT[temperature]), fixed(3 * thesis_root_sum_square(temperature), 3)])
    lines += [
        "## Root-sum-square at level 15",
        "",
        f"Comparator 15 sets copy 15 at I_OUT = 15 LSB and the pedestal, {15 + pedestal} uA, against level 15 of {levels[15]} units. "
        f"The {SIGNAL} is sigcopy's err15_lsb, the copy against {15 + pedestal} uA. "
        f"The pedestal is reflevels' pedestal_lsb, iped against {pedestal} uA. "
        f"The {REFERENCE} is reflevels' err15_lsb - pedestal_lsb of each sample, since the pedestal that reaches the copy through the mirror's input takes its own error off level 15's. "
        f"Our root-sum-square is 3 x sqrt(sigma({SIGNAL})^2 + sigma({REFERENCE})^2). "
        f"The thesis column is its Equation 3.27 on its own sigmas, 3 x sqrt(sigma({THESIS_SIGNAL})^2 + sigma({THESIS_REFERENCE})^2), "
        "with the copy at 16 uA, the level at 15 uA and no pedestal.",
        "",
    ]
    return lines + markdown(header, rows)


def worst_tables(table):
    rows = []
    for term in (RSS, *TERMS):
        temperatures, largest = worst({t: table[t][term] for t in TEMPERATURES})
        rows.append([term, " and ".join(degrees(t) for t in temperatures), fixed(3 * largest, 3)])
    temperatures, _ = worst({t: table[t][RSS] for t in TEMPERATURES})
    row = table[temperatures[0]]
    share = row[SIGNAL] ** 2 / row[RSS] ** 2 * 100
    if row[SIGNAL] == row[REFERENCE]:
        sentence = f"At {degrees(temperatures[0])} the {SIGNAL} and the {REFERENCE} hold equal shares of the variance of the root-sum-square."
    else:
        larger = SIGNAL if row[SIGNAL] > row[REFERENCE] else REFERENCE
        sentence = f"At {degrees(temperatures[0])} the {larger} is the larger term, with {max(share, 100 - share):.0f} % of the variance of the root-sum-square."
    lines = ["## Worst temperature", ""]
    lines += markdown(["figure", "worst temperature", "largest 3 sigma (LSB)"], rows)
    return lines + [sentence, ""]


def pelgrom_tables(kit_terms, gm_id, estimate, table, computed, design):
    lines = ["## Pelgrom estimate at -40 C", ""]
    rows = []
    for model, terms in kit_terms.items():
        rows.append([model] + [f"{terms[key + '_name']} = {fixed(terms[key], unit)}" for key, unit in (("delvto", 1), ("factuo", 2), ("dw", 0), ("dl", 0))])
    keys = ("delvto", "factuo", "dw", "dl")
    sets = sorted({terms[key + "_file"] for terms in kit_terms.values() for key in keys})
    applies = sorted({terms[key + "_applied"] for terms in kit_terms.values() for key in keys})
    copy, unit = design["copy"], design["unit"]
    lines += [
        f"The mos_tt_mismatch section of the kit's cornerMOSlv.lib includes {' and '.join(sets)}, which sets the terms below, "
        f"and {' and '.join(applies)}, which applies them. "
        "Each instance draws delvto and factuo with a sigma of the term over the root of its gate area in um2, "
        "and its w and l with a fixed sigma of dw_mm and dl_mm. "
        "The extracted netlists hold each finger of each unit as an instance of its own, so each carries its own width and length error.",
        "",
    ]
    lines += markdown(["device", "threshold (mV um)", "current factor (% um)", "width (nm)", "length (nm)"], rows)
    rows = []
    for point, (side, _) in POINTS.items():
        rows.append([shape(design[side]), f"{point_current(design, point):g}", fixed(gm_id.get(point) if computed else None, 2), fixed(PLAN_GM_ID.get(point), 1)])
    if computed:
        source = "from DC sweeps of the kit's typical devices in ngspice at -40 C, with the copy's drain at 0.5 V and the unit's 0.25 V below vdd"
    else:
        source = "from the plan"
    lines += [
        f"The copy is {copy['units']} units of {copy['model']} W {copy['unit_width_um']:g} um, L {copy['length_um']:g} um, {fingers(copy)} each, "
        f"from {design['signal_file']}, and the reference unit {unit['model']} W {unit['unit_width_um']:g} um, L {unit['length_um']:g} um, "
        f"{fingers(unit)}, from {design['reference_file']}. We take gm/Id {source}. "
        f"The plan gives its copy figure at {PLAN_COPY_UA} uA, before the pedestal, and we set it beside the copy at "
        f"{15 + design['pedestal']} uA and {16 + design['pedestal']} uA. It gives none for the copy at {1 + design['pedestal']} uA.",
        "",
    ]
    lines += markdown(["device", "current (uA)", "ngspice (1/V)", "plan (1/V)"], rows)
    rows = []
    for term in TERMS:
        parts = estimate[term]
        device = copy if TERMS[term][2] == "copy" else unit
        ours = table[COLD][term]
        factor = fixed(term_factor(term, design), 3)
        if parts is None:
            rows.append([term, device["model"]] + ["-"] * 7 + [factor, "-", "-", fixed(3 * ours, 3)])
            continue
        rows.append([term, device["model"], fixed(parts["gm_id"], 2), fixed(parts["sigma_vt_mv"], 3)]
                    + [fixed(parts[key], 3) for key in ("threshold", "current_factor", "width", "length", "device")]
                    + [factor, fixed(parts["sigma"], 4), fixed(3 * parts["sigma"], 3), fixed(3 * ours, 3)])
    rows.append([RSS] + [""] * 9 + [fixed(estimate[RSS], 4), fixed(3 * estimate[RSS], 3), fixed(3 * table[COLD][RSS], 3)])
    pedestal, diode, levels = design["pedestal"], design["diode"], design["levels"]
    lines += [
        "sigma(dI/I) of one device is the root-sum-square of gm/Id x sigma_Vt, the current factor, the width and the length parts. "
        f"A copy against the input is sqrt(2) x one device of {gate_area(copy):g} um2 x its current in uA, I_OUT + {pedestal}. "
        f"A level of n units less the pedestal of p units, both mirrored from the diode of D = {diode} units, is one unit of {gate_area(unit):g} um2 "
        "x sqrt(n + p + (n - p)^2 / D). A level alone is one unit x sqrt(n + n^2 / D), and the pedestal alone the same with p. "
        f"Level 1 takes n = {levels[1]}, level 15 n = {levels[15]} and the pedestal p = {pedestal}. "
        "The factor is the term's sigma over one device's sigma(dI/I).",
        "",
    ]
    header = ["term", "device", "gm/Id (1/V)", "sigma_Vt (mV)", "threshold (%)", "current factor (%)", "width (%)", "length (%)",
              "one device (%)", "factor", "sigma (LSB)", "3 sigma (LSB)", "Monte Carlo 3 sigma (LSB)"]
    return lines + markdown(header, rows)


def independence(runs, table):
    mirrors = runs["mirrors"][COLD]
    combined = mirrors["combined_lsb"]
    copy, reference = mirrors["copy15_lsb"], mirrors["level15_lsb"] - mirrors["pedestal_lsb"]
    own = 3 * root_sum_square(sigma(copy), sigma(reference))
    rss = 3 * table[COLD][RSS]
    spread = 3 * sigma(combined)
    if sigma(copy) > 0 and sigma(reference) > 0:
        correlation = float(np.corrcoef(copy, reference)[0, 1])
    else:
        correlation = None
    low, high = sigma_interval(SAMPLES)
    return {
        "mean": float(np.mean(combined)),
        "spread": spread,
        "pedestal": 3 * sigma(mirrors["pedestal_lsb"]),
        "rss": rss,
        "own": own,
        "correlation": correlation,
        "low": low,
        "high": high,
    }


def independence_table(found):
    rows = [
        ["combined_lsb, mean (LSB)", fixed(found["mean"], 4)],
        ["combined_lsb, 3 sigma (LSB)", fixed(found["spread"], 3)],
        ["combined_lsb, mean - 3 sigma to mean + 3 sigma (LSB)", f"{found['mean'] - found['spread']:.3f} to {found['mean'] + found['spread']:.3f}"],
        ["root-sum-square at -40 C, 3 sigma (LSB)", fixed(found["rss"], 3)],
        ["ratio of combined_lsb to the root-sum-square", fixed(found["spread"] / found["rss"], 3)],
        ["pedestal_lsb, 3 sigma (LSB)", fixed(found["pedestal"], 3)],
        ["root-sum-square of the mirrors samples' own copy15_lsb and level15_lsb - pedestal_lsb, 3 sigma (LSB)", fixed(found["own"], 3)],
        ["correlation of copy15_lsb and level15_lsb - pedestal_lsb", fixed(found["correlation"], 3)],
        [f"{SHARE * 100:.0f} % interval of a {SAMPLES}-sample sigma over the true sigma", f"{found['low']:.3f} to {found['high']:.3f}"],
        ["the same about the root-sum-square, 3 sigma (LSB)", f"{found['low'] * found['rss']:.3f} to {found['high'] * found['rss']:.3f}"],
    ]
    inside = found["low"] * found["rss"] <= found["spread"] <= found["high"] * found["rss"]
    lines = ["## Independence at -40 C", ""]
    lines += markdown(["figure", "value"], rows)
    lines += [
        f"The interval comes from the chi-square distribution with {SAMPLES - 1} degrees of freedom. "
        f"The combined 3 sigma lies {'inside' if inside else 'outside'} it, so the root-sum-square of the cells runs "
        f"{'predicts' if inside else 'does not predict'} the combined error within the scatter of {SAMPLES} samples. "
        "The mirrors bench feeds the measured pedestal into the mirror's input beside 15 uA, so copy15_lsb is the copy against what it is fed, "
        "and combined_lsb is copy15_lsb + pedestal_lsb - level15_lsb, the two terms of the root-sum-square in one sample. "
        "Independent terms put the ratio at one. "
        "The mirrors samples' own root-sum-square differs from the combined 3 sigma only through the correlation of the two terms. "
        "signoff's mirror_spread row reads the mean minus and plus 3 sigma against -0.5 and 0.5 LSB.",
        "",
    ]
    return lines


def target_line(rss):
    return f"mismatch: root-sum-square 3 sigma {rss:.3f} LSB at -40 C, {'within' if rss <= TARGET_LSB else 'past'} the design target of {TARGET_LSB} LSB"


def verdict(spread):
    within = spread <= LIMIT_LSB
    target = "within" if spread <= TARGET_LSB else "past"
    return within, (
        f"mismatch: combined 3 sigma {spread:.3f} LSB at -40 C against {LIMIT_LSB} LSB of mirror_spread, "
        f"{'within' if within else 'past'} it, and {target} the design target of {TARGET_LSB} LSB"
    )


def main(argv):
    parser = argparse.ArgumentParser(prog="mismatch.py")
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff's run folder")
    parser.add_argument("--cells", default="cells", help="folder that holds sigmirror15.toml and reference15.toml")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"), help="folder that holds ihp-sg13g2")
    parser.add_argument("--plan-gm-id", action="store_true", help="take the plan's gm/Id rather than sweeping the devices in ngspice")
    parser.add_argument("--no-combined", action="store_true", help="leave out the mirrors bench, the independence test and the verdict")
    args = parser.parse_args(argv)
    combined = not args.no_combined
    try:
        runs = read_runs(args.root, combined)
        table = spreads(runs)
        design = read_design(args.cells)
        kit_terms = read_kit(kit_folder(args.pdk_root))
        gm_id = dict(PLAN_GM_ID) if args.plan_gm_id else gm_over_id(args.pdk_root, design)
        estimate = pelgrom(kit_terms, gm_id, design)
        found = independence(runs, table) if combined else None
    except MismatchError as error:
        print(f"mismatch: ERROR {error}")
        return 2
    lines = monte_carlo_tables(table, design) + worst_tables(table) + pelgrom_tables(kit_terms, gm_id, estimate, table, not args.plan_gm_id, design)
    target = target_line(3 * table[COLD][RSS])
    if not combined:
        print("\n".join(lines))
        print(target)
        print("mismatch: the independence test and the verdict are left out, since --no-combined reads no mirrors bench")
        return 0
    within, line = verdict(found["spread"])
    print("\n".join(lines + independence_table(found)))
    print(target)
    print(line)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
