import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

TEMPERATURES = (-40, 27, 125)
COLD = -40
SAMPLES = 40
LIMIT_LSB = 0.5
TARGET_LSB = 0.418
DIODE_UNITS = 8
SHARE = 0.90
# Every figure is an error in LSB, and an error past the converter's full scale is a broken bench
FULL_SCALE_LSB = 16

# bench: (configuration, figures, temperatures, log, last line). signoff logs a deck's run in
# run.log and a command's in command.log. ngspice ends a batch run of a .control section with its
# note, and sigcopy.py prints its own line after the DC deck of a mismatch sample, so a log that
# ends otherwise was cut short.
NGSPICE_END = "Note: Simulation executed from .control section"
BENCHES = {
    "sigcopy": ("cells", ("err1_lsb", "err16_lsb"), TEMPERATURES, "command.log", "steps left out in a mismatch sample"),
    "reflevels": ("cells", ("err1_lsb", "err15_lsb"), TEMPERATURES, "run.log", NGSPICE_END),
    "mirrors": ("flash4", ("copy15_lsb", "level15_lsb", "combined_lsb"), (COLD,), "run.log", NGSPICE_END),
}

# term: (bench, figure, level in LSB)
TERMS = {
    "copy at 1 LSB": ("sigcopy", "err1_lsb", 1),
    "copy at 16 LSB": ("sigcopy", "err16_lsb", 16),
    "level 1": ("reflevels", "err1_lsb", 1),
    "level 15": ("reflevels", "err15_lsb", 15),
}
SIGNAL, REFERENCE = "copy at 16 LSB", "level 15"
RSS = "root-sum-square at level 15"

# Thesis Tables 3.2 and 3.3 as (sigma, 3 sigma) in LSB, and the thesis temperature beside each of ours
THESIS_AT = {-40: -40, 27: 27, 125: 70}
THESIS = {
    "copy at 1 LSB": {-40: (0.019, 0.056), 27: (0.015, 0.044), 70: (0.013, 0.040)},
    "copy at 16 LSB": {-40: (0.116, 0.347), 27: (0.105, 0.314), 70: (0.100, 0.299)},
    "level 1": {-40: (0.012, 0.037), 27: (0.010, 0.029), 70: (0.009, 0.026)},
    "level 15": {-40: (0.091, 0.272), 27: (0.072, 0.217), 70: (0.065, 0.194)},
}

# The extracted netlists hold each half copy and each unit finger as an instance of its own.
COPY = {"model": "sg13_lv_nmos", "width_um": 2.5, "length_um": 5.6, "instances": 2}
UNIT = {"model": "sg13_lv_pmos", "width_um": 1.0, "length_um": 4.0, "instances": 2}

# point: (device, drain current in uA)
POINTS = {"copy1": (COPY, 1.0), "copy15": (COPY, 15.0), "copy16": (COPY, 16.0), "unit": (UNIT, 1.0)}
PLAN_GM_ID = {"copy15": 8.0, "unit": 10.1}
TERM_POINT = {"copy at 1 LSB": "copy1", "copy at 16 LSB": "copy16", "level 1": "unit", "level 15": "unit"}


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
        difference = mirrors["combined_lsb"] - (mirrors["copy15_lsb"] - mirrors["level15_lsb"])
        wrong = np.flatnonzero(np.abs(difference) > 1e-4)
        if wrong.size:
            raise MismatchError(f"mirrors sample {wrong[0] + 1} at {degrees(COLD)} has combined_lsb apart from copy15_lsb - level15_lsb")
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


def spreads(runs):
    """One sigma of each term and of the root-sum-square at each temperature."""
    table = {}
    for temperature in TEMPERATURES:
        row = {term: sigma(runs[bench][temperature][figure]) for term, (bench, figure, _) in TERMS.items()}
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
XMcopy copy_drain copy_gate 0 0 sg13_lv_nmos w=2.5u l=5.6u ng=1 m=2
Vunit_drain unit_drain 0 0.95
Vunit_gate unit_gate 0 0.7
XMunit unit_drain unit_gate vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
.control
dc Vcopy_gate 0.2 0.9 1m
wrdata copy.txt -i(Vcopy_drain)
dc Vunit_gate 1.0 0.3 -1m
wrdata unit.txt i(Vunit_drain)
.endc
.end
"""


def gm_over_id_at(gate_v, drain_a, current_a):
    """d ln(Id)/dVgs from a gate sweep, read at the given current."""
    order = np.argsort(drain_a)
    gate_v, drain_a = gate_v[order], drain_a[order]
    if drain_a[0] <= 0 or np.any(np.diff(drain_a) <= 0) or not drain_a[0] < current_a < drain_a[-1]:
        raise MismatchError(f"the gate sweep does not pass {current_a * 1e6:g} uA monotonically")
    slope = np.abs(np.gradient(np.log(drain_a), gate_v))
    return float(np.interp(math.log(current_a), np.log(drain_a), slope))


def gm_over_id(pdk_root, temperature=COLD):
    """gm/Id of each point from DC sweeps of the kit's typical devices."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MismatchError("ngspice is not on PATH; --plan-gm-id takes the plan's gm/Id instead")
    kit = kit_folder(pdk_root)
    with tempfile.TemporaryDirectory(prefix="mismatch_") as folder:
        folder = pathlib.Path(folder)
        # The drains sit at the trip point for the copy and 0.25 V below vdd for the unit under its cascode.
        (folder / "gm_id.sp").write_text(GM_ID_DECK.format(models=kit / "models", temperature=temperature))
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
    for point, (device, current_ua) in POINTS.items():
        sweep = sweeps["copy" if device is COPY else "unit"]
        found[point] = gm_over_id_at(sweep[:, 0], sweep[:, 1], current_ua * 1e-6)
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


def copy_sigma(device_pct, level_lsb):
    """A copy against the input unit, each one device."""
    return math.sqrt(2) * device_pct / 100 * level_lsb


def level_sigma(unit_pct, level, diode_units=DIODE_UNITS):
    """Level k of k units against the diode."""
    return unit_pct / 100 * math.sqrt(1 / level + 1 / diode_units) * level


def pelgrom(kit_terms, gm_id):
    """One sigma of each term in LSB with its device parts, or None where no gm/Id is given."""
    estimate = {}
    for term, (bench, _, level) in TERMS.items():
        device = COPY if bench == "sigcopy" else UNIT
        point = TERM_POINT[term]
        if gm_id.get(point) is None:
            estimate[term] = None
            continue
        model = kit_terms[device["model"]]
        parts = device_mismatch(model["delvto"], model["factuo"], model["dw"], model["dl"], device["width_um"], device["length_um"], device["instances"], gm_id[point])
        parts["gm_id"] = gm_id[point]
        parts["sigma"] = copy_sigma(parts["device"], level) if device is COPY else level_sigma(parts["device"], level)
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


def monte_carlo_tables(table):
    lines = [
        f"Figures in LSB at tt, sigma about the mean of {SAMPLES} samples with n - 1. "
        "The thesis gives 70 C and 175 C where we run 125 C, so its 70 C stands beside our 125 C.",
        "",
    ]
    for title, terms, source in (
        ("Signal copy", ("copy at 1 LSB", "copy at 16 LSB"), "Table 3.2"),
        ("Reference", ("level 1", "level 15"), "Table 3.3"),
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
        lines += [f"## {title}", "", f"Beside the thesis's {source}.", ""]
        lines += markdown(header, rows)
    rows = []
    for temperature in TEMPERATURES:
        thesis = THESIS_AT[temperature]
        thesis_rss = 3 * root_sum_square(THESIS[SIGNAL][thesis][0], THESIS[REFERENCE][thesis][0])
        row = table[temperature]
        rows.append([degrees(temperature), fixed(3 * row[SIGNAL], 3), fixed(3 * row[REFERENCE], 3), fixed(3 * row[RSS], 3), degrees(thesis), fixed(thesis_rss, 3)])
    lines += ["## Root-sum-square at level 15", "", "3 x sqrt(sigma(copy at 16 LSB)^2 + sigma(level 15)^2), the thesis's Equation 3.27 with the signal at 16 LSB and the reference at 15 LSB. The thesis column applies it to the thesis's own sigmas.", ""]
    lines += markdown(["temperature", "copy at 16 LSB, 3 sigma", "level 15, 3 sigma", "root-sum-square, 3 sigma", "thesis at", "thesis root-sum-square"], rows)
    return lines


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


def pelgrom_tables(kit_terms, gm_id, estimate, table, computed):
    lines = ["## Pelgrom estimate at -40 C", ""]
    rows = []
    for model, terms in kit_terms.items():
        rows.append([model] + [f"{terms[key + '_name']} = {fixed(terms[key], unit)}" for key, unit in (("delvto", 1), ("factuo", 2), ("dw", 0), ("dl", 0))])
    keys = ("delvto", "factuo", "dw", "dl")
    sets = sorted({terms[key + "_file"] for terms in kit_terms.values() for key in keys})
    applies = sorted({terms[key + "_applied"] for terms in kit_terms.values() for key in keys})
    lines += [
        f"The mos_tt_mismatch section of the kit's cornerMOSlv.lib includes {' and '.join(sets)}, which sets the terms below, "
        f"and {' and '.join(applies)}, which applies them. "
        "Each instance draws delvto and factuo with a sigma of the term over the root of its gate area in um2, "
        "and its w and l with a fixed sigma of dw_mm and dl_mm. "
        "The extracted netlists hold each half copy and each unit finger as an instance of its own, so each carries its own width and length error.",
        "",
    ]
    lines += markdown(["device", "threshold (mV um)", "current factor (% um)", "width (nm)", "length (nm)"], rows)
    rows = []
    for point, (device, current_ua) in POINTS.items():
        shape = f"{device['model']} {device['instances']} x W {device['width_um']:g} um, L {device['length_um']:g} um"
        rows.append([shape, f"{current_ua:g}", fixed(gm_id.get(point) if computed else None, 2), fixed(PLAN_GM_ID.get(point), 1)])
    if computed:
        source = "from DC sweeps of the kit's typical devices in ngspice at -40 C, with the copy's drain at 0.5 V and the unit's 0.25 V below vdd"
    else:
        source = "from the plan, its copy figure at 15 uA for the copy at 16 LSB and none for the copy at 1 LSB"
    lines += [f"We take gm/Id {source}.", ""]
    lines += markdown(["device", "current (uA)", "ngspice (1/V)", "plan (1/V)"], rows)
    rows = []
    for term in TERMS:
        parts = estimate[term]
        device = COPY if TERMS[term][0] == "sigcopy" else UNIT
        ours = table[COLD][term]
        if parts is None:
            rows.append([term, device["model"]] + ["-"] * 9 + [fixed(3 * ours, 3)])
            continue
        rows.append([term, device["model"], fixed(parts["gm_id"], 2), fixed(parts["sigma_vt_mv"], 3)]
                    + [fixed(parts[key], 3) for key in ("threshold", "current_factor", "width", "length", "device")]
                    + [fixed(parts["sigma"], 4), fixed(3 * parts["sigma"], 3), fixed(3 * ours, 3)])
    rows.append([RSS, "", "", "", "", "", "", "", "", fixed(estimate[RSS], 4), fixed(3 * estimate[RSS], 3), fixed(3 * table[COLD][RSS], 3)])
    lines += [
        "sigma(dI/I) of one device is the root-sum-square of gm/Id x sigma_Vt, the current factor, the width and the length parts. "
        "A copy against the input unit is sqrt(2) times one device of 28 um2, times the level. "
        f"Level k against the diode of {DIODE_UNITS} units is one unit of 8 um2 times sqrt(1/k + 1/{DIODE_UNITS}) x k.",
        "",
    ]
    header = ["term", "device", "gm/Id (1/V)", "sigma_Vt (mV)", "threshold (%)", "current factor (%)", "width (%)", "length (%)",
              "one device (%)", "sigma (LSB)", "3 sigma (LSB)", "Monte Carlo 3 sigma (LSB)"]
    return lines + markdown(header, rows)


def independence(runs, table):
    mirrors = runs["mirrors"][COLD]
    combined = mirrors["combined_lsb"]
    copy, level = mirrors["copy15_lsb"], mirrors["level15_lsb"]
    own = 3 * root_sum_square(sigma(copy), sigma(level))
    rss = 3 * table[COLD][RSS]
    spread = 3 * sigma(combined)
    if sigma(copy) > 0 and sigma(level) > 0:
        correlation = float(np.corrcoef(copy, level)[0, 1])
    else:
        correlation = None
    low, high = sigma_interval(SAMPLES)
    return {
        "mean": float(np.mean(combined)),
        "spread": spread,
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
        ["root-sum-square of the mirrors samples' own copy15_lsb and level15_lsb, 3 sigma (LSB)", fixed(found["own"], 3)],
        ["correlation of copy15_lsb and level15_lsb", fixed(found["correlation"], 3)],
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
        "The mirrors bench reads the copy at 15 LSB where the root-sum-square takes it at 16 LSB, as the thesis does, so independent terms put the ratio a little below one. "
        "The mirrors samples' own root-sum-square differs from the combined 3 sigma only through the correlation of the two terms. "
        "signoff's mirror_spread row reads the mean minus and plus 3 sigma against -0.5 and 0.5 LSB.",
        "",
    ]
    return lines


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
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"), help="folder that holds ihp-sg13g2")
    parser.add_argument("--plan-gm-id", action="store_true", help="take the plan's gm/Id rather than sweeping the devices in ngspice")
    parser.add_argument("--no-combined", action="store_true", help="leave out the mirrors bench, the independence test and the verdict")
    args = parser.parse_args(argv)
    combined = not args.no_combined
    try:
        runs = read_runs(args.root, combined)
        table = spreads(runs)
        kit_terms = read_kit(kit_folder(args.pdk_root))
        # the plan's copy figure is at 15 uA, and it gives none at 1 uA
        gm_id = {"copy16": PLAN_GM_ID["copy15"], "unit": PLAN_GM_ID["unit"]} if args.plan_gm_id else gm_over_id(args.pdk_root)
        estimate = pelgrom(kit_terms, gm_id)
        found = independence(runs, table) if combined else None
    except MismatchError as error:
        print(f"mismatch: ERROR {error}")
        return 2
    lines = monte_carlo_tables(table) + worst_tables(table) + pelgrom_tables(kit_terms, gm_id, estimate, table, not args.plan_gm_id)
    if not combined:
        print("\n".join(lines))
        print("mismatch: the independence test and the verdict are left out, since --no-combined reads no mirrors bench")
        return 0
    within, line = verdict(found["spread"])
    print("\n".join(lines + independence_table(found)))
    print(line)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
