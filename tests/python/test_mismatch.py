import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study"))
import mismatch  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = shutil.which("ngspice")

CELLS = ROOT / "tests/cases/mismatch"

# Four orthogonal patterns of mean zero, so their sample sigmas are sqrt(40/39) and they do not correlate.
ALTERNATE = np.array([1.0, -1.0] * 20)
PAIRS = np.array([1.0, 1.0, -1.0, -1.0] * 10)
QUADS = np.array([1.0, 1.0, 1.0, 1.0, -1.0, -1.0, -1.0, -1.0] * 5)
TURNS = np.array([1.0, -1.0, -1.0, 1.0] * 10)
SCALE = math.sqrt(40 / 39)
PATTERNS = {"err1_lsb": ALTERNATE, "err15_lsb": PAIRS, "err16_lsb": PAIRS, "pedestal_lsb": QUADS}

# one sigma in LSB at -40, 27 and 125 C
SIGMAS = {
    ("sigcopy", "err1_lsb"): (0.023, 0.019, 0.015),
    ("sigcopy", "err15_lsb"): (0.12, 0.10, 0.08),
    ("sigcopy", "err16_lsb"): (0.13, 0.11, 0.085),
    ("reflevels", "err1_lsb"): (0.008, 0.007, 0.006),
    ("reflevels", "err15_lsb"): (0.05, 0.044, 0.039),
    ("reflevels", "pedestal_lsb"): (0.012, 0.011, 0.01),
}


def samples(sigma_lsb, pattern=ALTERNATE, mean=0.0):
    return mean + sigma_lsb / SCALE * pattern


def write_log(path, values):
    """A bench's log as signoff leaves it, with other figures around the ones read and the lines
    that end it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * run at tt, 1.2 V, -40 C", "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "No. of Data Rows : 1", "trip_v = 0.494871"]
    lines += [f"copy_error_lsb = {0.01 * k!r}" for k in range(3)]
    lines += [f"{name} = {value!r}" for name, value in values.items()]
    # ngspice prints its closing note with a space at the end
    lines.append("Note: Simulation executed from .control section ")
    if path.name == "command.log":
        lines.append("steps left out in a mismatch sample")
    path.write_text("\n".join(lines) + "\n")


def write_mirrors(root, copy, level, pedestal, patterns=(ALTERNATE, PAIRS, QUADS)):
    copies, levels, pedestals = (samples(s, pattern) for s, pattern in zip((copy, level, pedestal), patterns))
    for sample in range(40):
        c, l, p = float(copies[sample]), float(levels[sample]), float(pedestals[sample])
        write_log(mismatch.log_path(root, "mirrors", -40, sample + 1), {"copy15_lsb": c, "level15_lsb": l, "pedestal_lsb": p, "combined_lsb": c + p - l})


def write_runs(root, sigmas=None, copy=0.12, level=0.05, pedestal=0.012, combined=True, patterns=None):
    """Every sample of the cells benches and, when combined, of the mirrors bench at -40 C."""
    sigmas = {**SIGMAS, **(sigmas or {})}
    patterns = {**PATTERNS, **(patterns or {})}
    for bench in ("sigcopy", "reflevels"):
        names = mismatch.BENCHES[bench][1]
        for index, temperature in enumerate(mismatch.TEMPERATURES):
            columns = {name: samples(sigmas[(bench, name)][index], patterns[name]) for name in names}
            for sample in range(40):
                write_log(mismatch.log_path(root, bench, temperature, sample + 1), {name: float(columns[name][sample]) for name in names})
    if combined:
        write_mirrors(root, copy, level, pedestal)
    return root


MISMATCH_LIB = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = {nmos_vt}
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""

DEVICE = """.subckt sg13_lv_{kind} d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp
  + w='agauss(w, sg13g2_lv_{kind}_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, sg13g2_lv_{kind}_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
"""

CORNER = """* Typical
.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

* Typical with mismatch
.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_tt_mismatch
"""


def kit(tmp_path, nmos_vt="0.0039", devices=None):
    """A small stand-in of the kit's mismatch files, under a PDK root of its own."""
    models = mismatch.kit_folder(tmp_path / "pdk") / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(CORNER)
    (models / "sg13g2_moslv_mismatch.lib").write_text(MISMATCH_LIB.format(nmos_vt=nmos_vt))
    text = devices if devices is not None else DEVICE.format(kind="nmos") + DEVICE.format(kind="pmos")
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text(text)
    return tmp_path / "pdk"


def run(root, pdk_root, *extra, cells=CELLS):
    return mismatch.main([str(root), "--pdk-root", str(pdk_root), "--cells", str(cells), "--plan-gm-id", *extra])


def command(*args):
    return subprocess.run([sys.executable, str(ROOT / "study/mismatch.py"), *map(str, args)], capture_output=True, text=True)


# VERDICT

def test_a_combined_spread_just_past_the_limit_fails_and_just_inside_passes(tmp_path, capsys):
    # amplitudes of 0.6, 0.64 and 0.48 of the whole keep the combined sigma at the whole
    for name, three_sigma, code in (("inside", 0.499, 0), ("outside", 0.501, 1)):
        whole = three_sigma / 3
        root = write_runs(tmp_path / name, copy=0.6 * whole, level=0.64 * whole, pedestal=0.48 * whole)
        assert run(root, kit(tmp_path / name)) == code
        last = capsys.readouterr().out.strip().splitlines()[-1]
        assert last.startswith(f"mismatch: combined 3 sigma {three_sigma:.3f} LSB at -40 C against 0.5 LSB of mirror_spread, ")
        assert ("within it" if code == 0 else "past it") in last, last


def test_the_verdict_names_the_design_target():
    assert mismatch.verdict(0.42)[0] and "within the design target of 0.42 LSB" in mismatch.verdict(0.42)[1]
    assert mismatch.verdict(0.4201)[0] and "past the design target of 0.42 LSB" in mismatch.verdict(0.4201)[1]
    assert not mismatch.verdict(0.5001)[0]


def test_the_root_sum_square_is_held_to_the_design_target_just_inside_and_just_past(tmp_path, capsys):
    assert mismatch.target_line(0.42) == "mismatch: root-sum-square 3 sigma 0.420 LSB at -40 C, within the design target of 0.42 LSB"
    assert mismatch.target_line(0.4201).endswith("past the design target of 0.42 LSB")
    # amplitudes of 0.8 and 0.6 of the whole, the level term split 0.48 and 0.36
    pdk_root = kit(tmp_path)
    for name, three_sigma, word in (("inside", 0.419, "within"), ("outside", 0.421, "past")):
        whole = three_sigma / 3
        root = write_runs(tmp_path / name, {
            ("sigcopy", "err15_lsb"): (0.8 * whole, 0.1, 0.1),
            ("reflevels", "err15_lsb"): (0.48 * whole, 0.05, 0.05),
            ("reflevels", "pedestal_lsb"): (0.36 * whole, 0.01, 0.01),
        })
        assert run(root, pdk_root) == 0
        lines = capsys.readouterr().out.strip().splitlines()
        assert lines[-2] == f"mismatch: root-sum-square 3 sigma {three_sigma:.3f} LSB at -40 C, {word} the design target of 0.42 LSB"
        assert lines[-1].startswith("mismatch: combined 3 sigma")


# WORST TEMPERATURE AND TERM

def test_the_worst_temperature_follows_the_largest_spread_in_either_order(tmp_path, capsys):
    pdk_root = kit(tmp_path)
    index = {t: i for i, t in enumerate(mismatch.TEMPERATURES)}
    for hot, cold in ((125, -40), (-40, 125)):
        copy15 = [0.1, 0.1, 0.1]
        copy15[index[hot]] = 0.2
        copy16 = [0.1, 0.1, 0.1]
        copy16[index[cold]] = 0.15
        level1 = [0.01, 0.01, 0.01]
        level1[index[cold]] = 0.02
        pedestal = [0.01, 0.01, 0.01]
        pedestal[index[hot]] = 0.03
        root = write_runs(tmp_path / str(hot), {
            ("sigcopy", "err15_lsb"): copy15, ("sigcopy", "err16_lsb"): copy16,
            ("reflevels", "err1_lsb"): level1, ("reflevels", "pedestal_lsb"): pedestal,
            ("reflevels", "err15_lsb"): (0.04, 0.04, 0.04),
        })
        run(root, pdk_root)
        out = capsys.readouterr().out
        assert f"| root-sum-square at level 15 | {hot} C | " in out
        assert f"| copy at 15 LSB + pedestal | {hot} C | 0.600 |" in out
        assert f"| copy at 16 LSB | {cold} C | 0.450 |" in out
        assert f"| level 1 | {cold} C | 0.060 |" in out
        assert f"| pedestal | {hot} C | 0.090 |" in out
        assert f"| level 15 - pedestal | {hot} C | {3 * math.hypot(0.04, 0.03):.3f} |" in out
        assert "| level 15 | -40 C and 27 C and 125 C | 0.120 |" in out


def test_the_larger_term_follows_whichever_term_holds_more_variance(tmp_path, capsys):
    pdk_root = kit(tmp_path)
    # the level term is 0.09 or 0.12 from a level of 0.072 or 0.096 and a pedestal of 0.054 or 0.072
    for copy15, level15, pedestal, larger in ((0.12, 0.072, 0.054, "copy at 15 LSB + pedestal"), (0.09, 0.096, 0.072, "level 15 - pedestal")):
        root = write_runs(tmp_path / larger.replace(" ", "_"), {
            ("sigcopy", "err15_lsb"): (copy15,) * 3, ("reflevels", "err15_lsb"): (level15,) * 3, ("reflevels", "pedestal_lsb"): (pedestal,) * 3,
        })
        run(root, pdk_root)
        assert f"At -40 C the {larger} is the larger term, with 64 % of the variance" in capsys.readouterr().out
    row = {term: 0.05 for term in mismatch.TERMS}
    row.update({"copy at 15 LSB + pedestal": 0.1, "level 15 - pedestal": 0.1, "root-sum-square at level 15": math.sqrt(0.02)})
    lines = mismatch.worst_tables({t: row for t in mismatch.TEMPERATURES})
    assert "At -40 C the copy at 15 LSB + pedestal and the level 15 - pedestal hold equal shares of the variance of the root-sum-square." in lines


def test_ties_and_order_do_not_move_the_worst_temperature():
    values = {-40: 0.3, 27: 0.5, 125: 0.5}
    for order in itertools.permutations(values):
        assert mismatch.worst({t: values[t] for t in order}) == ([27, 125], 0.5)
    assert mismatch.worst({125: 0.2, -40: 0.1, 27: 0.15}) == ([125], 0.2)
    assert mismatch.worst({-40: 0.2, 125: 0.1, 27: 0.15}) == ([-40], 0.2)


# BROKEN RUNS

def drop_line(root, bench, temperature, sample, name):
    log = mismatch.log_path(root, bench, temperature, sample)
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if not line.startswith(name + " ")))


def replace_line(root, bench, temperature, sample, name, line):
    log = mismatch.log_path(root, bench, temperature, sample)
    lines = log.read_text().splitlines()
    at = next(number for number, text in enumerate(lines) if text.startswith(name + " "))
    kept = [text for text in lines if not text.startswith(name + " ")]
    log.write_text("\n".join(kept[:at] + [line] + kept[at:]) + "\n")


def cut(root, bench, temperature, sample, name, figure, kept):
    """The log cut inside a figure, after the first characters of its number."""
    replace_line(root, bench, temperature, sample, name, f"{name} = {figure}")
    log = mismatch.log_path(root, bench, temperature, sample)
    text = log.read_text()
    at = text.index(f"\n{name} = ") + len(name) + 4
    log.write_text(text[: at + kept])


def log(root, bench, temperature, sample):
    return mismatch.log_path(root, bench, temperature, sample)


def mirrors_figure(root, sample, name):
    text = log(root, "mirrors", -40, sample).read_text()
    return float(re.search(rf"^{name} = (\S+)$", text, re.M)[1])


def combined(root, sample):
    """What combined_lsb must read from the other figures of a mirrors sample."""
    return sum(sign * mirrors_figure(root, sample, name) for name, sign in (("copy15_lsb", 1), ("pedestal_lsb", 1), ("level15_lsb", -1)))


NOTE = "'Note: Simulation executed from .control section'"

# break: (what it does to the runs, the error it gives)
BREAKS = {
    "missing_bench_folder": (
        lambda root: shutil.rmtree(root / "flash4"),
        lambda root: f"mirrors at -40 C has 0 of 40 samples, no folder for sample 1 to 40 ({mismatch.sample_folder(root, 'mirrors', -40, 1)})",
    ),
    "missing_sample_folder": (
        lambda root: shutil.rmtree(mismatch.sample_folder(root, "reflevels", 27, 1)),
        lambda root: f"reflevels at 27 C has 39 of 40 samples, no folder for sample 1 ({mismatch.sample_folder(root, 'reflevels', 27, 1)})",
    ),
    "39_samples": (
        lambda root: shutil.rmtree(mismatch.sample_folder(root, "sigcopy", 125, 40)),
        lambda root: f"sigcopy at 125 C has 39 of 40 samples, no folder for sample 40 ({mismatch.sample_folder(root, 'sigcopy', 125, 40)})",
    ),
    "missing_command_log": (
        lambda root: log(root, "sigcopy", -40, 3).unlink(),
        lambda root: f"cannot read {log(root, 'sigcopy', -40, 3)}: No such file or directory",
    ),
    "missing_run_log": (
        lambda root: log(root, "reflevels", 125, 3).unlink(),
        lambda root: f"cannot read {log(root, 'reflevels', 125, 3)}: No such file or directory",
    ),
    "missing_line": (
        lambda root: drop_line(root, "reflevels", 125, 12, "err15_lsb"),
        lambda root: f"{log(root, 'reflevels', 125, 12)} has no line err15_lsb = ...",
    ),
    "garbled_line": (
        lambda root: replace_line(root, "sigcopy", 27, 5, "err1_lsb", "err1_lsb 0.01"),
        lambda root: f"{log(root, 'sigcopy', 27, 5)} has the garbled line 'err1_lsb 0.01'",
    ),
    "garbled_number": (
        lambda root: replace_line(root, "sigcopy", -40, 7, "err16_lsb", "err16_lsb = 0.0x12"),
        lambda root: f"{log(root, 'sigcopy', -40, 7)} has err16_lsb = 0.0x12, not a number",
    ),
    "not_finite": (
        lambda root: replace_line(root, "reflevels", -40, 8, "err1_lsb", "err1_lsb = nan"),
        lambda root: f"{log(root, 'reflevels', -40, 8)} has err1_lsb = nan, not a finite number",
    ),
    "past_a_double": (
        lambda root: replace_line(root, "mirrors", -40, 2, "level15_lsb", "level15_lsb = 1e400"),
        lambda root: f"{log(root, 'mirrors', -40, 2)} has level15_lsb = 1e400, not a finite number",
    ),
    "huge": (
        lambda root: replace_line(root, "sigcopy", -40, 9, "err16_lsb", "err16_lsb = 1e300"),
        lambda root: f"{log(root, 'sigcopy', -40, 9)} has err16_lsb = 1e300, past the full scale of 16 LSB",
    ),
    "duplicate_line": (
        lambda root: replace_line(root, "reflevels", 27, 9, "err15_lsb", "err15_lsb = 0.01\nerr15_lsb = 0.01"),
        lambda root: f"{log(root, 'reflevels', 27, 9)} has 2 lines err15_lsb = ...",
    ),
    "missing_pedestal": (
        lambda root: drop_line(root, "reflevels", 27, 14, "pedestal_lsb"),
        lambda root: f"{log(root, 'reflevels', 27, 14)} has no line pedestal_lsb = ...",
    ),
    "garbled_pedestal": (
        lambda root: replace_line(root, "reflevels", 125, 3, "pedestal_lsb", "pedestal_lsb: 0.004"),
        lambda root: f"{log(root, 'reflevels', 125, 3)} has the garbled line 'pedestal_lsb: 0.004'",
    ),
    "garbled_pedestal_number": (
        lambda root: replace_line(root, "reflevels", -40, 40, "pedestal_lsb", "pedestal_lsb = 2u"),
        lambda root: f"{log(root, 'reflevels', -40, 40)} has pedestal_lsb = 2u, not a number",
    ),
    "missing_copy_at_15": (
        lambda root: drop_line(root, "sigcopy", -40, 21, "err15_lsb"),
        lambda root: f"{log(root, 'sigcopy', -40, 21)} has no line err15_lsb = ...",
    ),
    "missing_mirrors_pedestal": (
        lambda root: drop_line(root, "mirrors", -40, 30, "pedestal_lsb"),
        lambda root: f"{log(root, 'mirrors', -40, 30)} has no line pedestal_lsb = ...",
    ),
    "combined_apart": (
        lambda root: replace_line(root, "mirrors", -40, 4, "combined_lsb", "combined_lsb = 1.5"),
        lambda root: f"mirrors sample 4 at -40 C has combined_lsb apart from copy15_lsb + pedestal_lsb - level15_lsb by {1.5 - combined(root, 4):+.6f} LSB",
    ),
    "combined_without_the_pedestal": (
        lambda root: replace_line(root, "mirrors", -40, 1, "combined_lsb", f"combined_lsb = {combined(root, 1) - mirrors_figure(root, 1, 'pedestal_lsb')!r}"),
        lambda root: "mirrors sample 1 at -40 C has combined_lsb apart from copy15_lsb + pedestal_lsb - level15_lsb by "
        f"{-mirrors_figure(root, 1, 'pedestal_lsb'):+.6f} LSB",
    ),
    "cut_in_the_last_figure": (
        lambda root: cut(root, "mirrors", -40, 7, "combined_lsb", "0.0123456", 3),
        lambda root: f"{log(root, 'mirrors', -40, 7)} ends with 'combined_lsb = 0.0' where a whole log ends with the line {NOTE}, so it is cut short",
    ),
    "cut_in_a_figure_of_a_command": (
        lambda root: cut(root, "sigcopy", 125, 12, "err16_lsb", "-0.0876543", 5),
        lambda root: f"{log(root, 'sigcopy', 125, 12)} ends with 'err16_lsb = -0.08' where a whole log ends with the line "
        "'steps left out in a mismatch sample', so it is cut short",
    ),
    "cut_in_the_last_line": (
        lambda root: log(root, "reflevels", 27, 6).write_text(log(root, "reflevels", 27, 6).read_text()[:-10]),
        lambda root: f"{log(root, 'reflevels', 27, 6)} ends with 'Note: Simulation executed from .control' where a whole log ends with the line {NOTE}, so it is cut short",
    ),
    "cut_before_the_last_newline": (
        lambda root: log(root, "reflevels", 27, 6).write_text(log(root, "reflevels", 27, 6).read_text()[:-1]),
        lambda root: f"{log(root, 'reflevels', 27, 6)} ends without the newline of its last line, so it is cut short",
    ),
    "empty_log": (
        lambda root: log(root, "sigcopy", 27, 2).write_text(""),
        lambda root: f"{log(root, 'sigcopy', 27, 2)} is empty",
    ),
}


@pytest.mark.parametrize("name", BREAKS)
def test_a_broken_run_exits_2_with_one_error_line(tmp_path, capsys, name):
    root = write_runs(tmp_path / "runs")
    pdk_root = kit(tmp_path)
    assert run(root, pdk_root) == 0
    capsys.readouterr()
    damage, message = BREAKS[name]
    damage(root)
    assert run(root, pdk_root) == 2
    assert capsys.readouterr().out == f"mismatch: ERROR {message(root)}\n"


def test_a_figure_just_past_the_full_scale_fails_and_one_just_inside_is_read(tmp_path):
    root = write_runs(tmp_path / "runs")
    replace_line(root, "reflevels", 125, 3, "err1_lsb", "err1_lsb = -16.001")
    with pytest.raises(mismatch.MismatchError, match=r"has err1_lsb = -16.001, past the full scale of 16 LSB"):
        mismatch.read_runs(root)
    replace_line(root, "reflevels", 125, 3, "err1_lsb", "err1_lsb = -15.999")
    assert mismatch.read_runs(root)["reflevels"][125]["err1_lsb"][2] == -15.999


def test_a_figure_equal_in_every_sample_fails_and_one_sample_apart_passes(tmp_path, capsys):
    root = write_runs(tmp_path / "runs", {("reflevels", "err1_lsb"): (0.0, 0.007, 0.006)})
    assert run(root, kit(tmp_path)) == 2
    folder = mismatch.sample_folder(root, "reflevels", -40, 1).parent
    assert capsys.readouterr().out == f"mismatch: ERROR reflevels err1_lsb at -40 C reads 0.0 in all 40 samples under {folder}, so mismatch does not act in the run\n"
    replace_line(root, "reflevels", -40, 40, "err1_lsb", "err1_lsb = 1e-06")
    assert mismatch.read_runs(root)["reflevels"][-40]["err1_lsb"][39] == 1e-06


def test_a_mirrors_run_equal_in_every_sample_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    for sample in range(1, 41):
        write_log(mismatch.log_path(root, "mirrors", -40, sample), {"copy15_lsb": 0.0123, "level15_lsb": -0.01, "pedestal_lsb": 0.001, "combined_lsb": 0.0233})
    assert run(root, kit(tmp_path)) == 2
    folder = mismatch.sample_folder(root, "mirrors", -40, 1).parent
    assert capsys.readouterr().out == f"mismatch: ERROR mirrors copy15_lsb at -40 C reads 0.0123 in all 40 samples under {folder}, so mismatch does not act in the run\n"


def test_combined_just_past_the_sum_of_its_terms_fails_in_either_sense_and_just_inside_passes(tmp_path):
    root = write_runs(tmp_path / "runs")
    for offset, fails in ((1.5e-4, True), (-1.5e-4, True), (0.5e-4, False), (-0.5e-4, False)):
        replace_line(root, "mirrors", -40, 17, "combined_lsb", f"combined_lsb = {combined(root, 17) + offset!r}")
        if fails:
            message = f"mirrors sample 17 at -40 C has combined_lsb apart from copy15_lsb + pedestal_lsb - level15_lsb by {offset:+.6f} LSB"
            with pytest.raises(mismatch.MismatchError, match=f"^{re.escape(message)}$"):
                mismatch.read_runs(root)
        else:
            assert mismatch.read_runs(root)["mirrors"][-40]["combined_lsb"][16] == pytest.approx(combined(root, 17) + offset)


def test_a_run_folder_that_is_a_file_or_missing_fails(tmp_path, capsys):
    pdk_root = kit(tmp_path)
    given = tmp_path / "report.json"
    given.write_text("{}\n")
    assert run(given, pdk_root) == 2
    assert capsys.readouterr().out == f"mismatch: ERROR the run folder {given} is not a folder\n"
    assert run(tmp_path / "none", pdk_root) == 2
    assert capsys.readouterr().out == f"mismatch: ERROR no run folder {tmp_path / 'none'}\n"
    result = command(given, "--pdk-root", pdk_root, "--plan-gm-id")
    assert result.returncode == 2
    assert result.stdout == f"mismatch: ERROR the run folder {given} is not a folder\n"


def test_39_samples_name_the_missing_one(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    shutil.rmtree(mismatch.sample_folder(root, "sigcopy", 125, 40))
    assert run(root, kit(tmp_path)) == 2
    assert "sigcopy at 125 C has 39 of 40 samples, no folder for sample 40" in capsys.readouterr().out


def test_a_kit_that_applies_a_term_otherwise_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    changed = DEVICE.format(kind="nmos").replace("factuo='agauss(1,", "factuo='agauss(1.0,") + DEVICE.format(kind="pmos")
    assert run(root, kit(tmp_path / "changed", devices=changed)) == 2
    assert capsys.readouterr().out.startswith("mismatch: ERROR the kit's mos_tt_mismatch section does not apply sg13g2_lv_nmos_factuo_mm")
    assert run(root, kit(tmp_path / "garbled", nmos_vt="3.9mV")) == 2
    assert "sets sg13g2_lv_nmos_delvto_mm = 3.9mV, not a number" in capsys.readouterr().out


# CELLS

def stand_in(folder):
    shutil.copytree(CELLS, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


SIGNAL_UNIT = '[array.unit]\nkind = "nmos"\nw = 3.0\nl = 5.6\nfingers = 1\n'
REFERENCE_UNIT = '[array.unit]\nkind = "pmos"\nw = 2.0\nl = 4.0\nfingers = 2\n'
PEDESTAL_OUTPUT = '[[outputs]]\nsource = "source_ped"\ndrain = "iped"\n'
PEDESTAL_UNITS = 'name = "source_ped"\nunits = 2\n'

# break: (file, text, its replacement, the error after the file's path)
CELL_BREAKS = {
    "reference_without_the_unit": ("reference15", REFERENCE_UNIT, "", " has no array.unit"),
    "signal_without_the_unit": ("sigmirror15", SIGNAL_UNIT, "", " has no array.unit"),
    "without_the_width": ("sigmirror15", "w = 3.0\n", "", " has no array.unit.w"),
    "without_the_fingers": ("reference15", "fingers = 2\n", "", " has no array.unit.fingers"),
    "width_as_text": ("sigmirror15", "w = 3.0", 'w = "3.0"', " gives array.unit.w = '3.0', not a positive number"),
    "width_zero": ("reference15", "w = 2.0", "w = 0.0", " gives array.unit.w = 0.0, not a positive number"),
    "length_not_finite": ("sigmirror15", "l = 5.6", "l = nan", " gives array.unit.l = nan, not a positive number"),
    "fingers_not_whole": ("reference15", "fingers = 2", "fingers = 2.0", " gives array.unit.fingers = 2.0, not a positive whole number"),
    "unit_of_the_other_kind": ("sigmirror15", 'kind = "nmos"', 'kind = "pmos"', " gives array.unit.kind = 'pmos', where the study takes nmos"),
    "without_the_pedestal_output": ("reference15", PEDESTAL_OUTPUT, "", " has 0 outputs with drain iped and a source, where the study takes one"),
    "pedestal_without_units": ("reference15", PEDESTAL_UNITS, 'name = "source_ped"\n', " has no units for the array output source_ped"),
    "pedestal_source_missing": ("reference15", 'name = "source_ped"', 'name = "source_pedestal"', " has no array output source_ped"),
    "pedestal_of_three": ("reference15", PEDESTAL_UNITS, 'name = "source_ped"\nunits = 3\n', " gives lvl1 3 units, where level 1 and the pedestal of 3 take 4"),
    "level_15_without_the_pedestal": ("reference15", "units = 17", "units = 15", " gives lvl15 15 units, where level 15 and the pedestal of 2 take 17"),
    "level_15_units_as_text": ("reference15", "units = 17", 'units = "17"', " gives units of the array output source15 = '17', not a positive whole number"),
    "without_a_diode": ("reference15", "diode = true\n", "", " has 0 array outputs with diode = true, where the study takes one"),
    "without_copy_15": ("sigmirror15", 'name = "cp15"', 'name = "cp16"', " has no array output cp15"),
    "copy_of_another_size": ("sigmirror15", 'name = "cp15"\nunits = 2', 'name = "cp15"\nunits = 3', " gives cp15 3 units and iin 2, where the estimate takes a copy of the input's size"),
    "two_outputs_of_a_name": ("sigmirror15", 'name = "cp1"', 'name = "cp15"', " has two array outputs cp15"),
    "garbled": ("reference15", "[array]\n", "[array\n", " does not parse as TOML: "),
}


@pytest.mark.parametrize("name", CELL_BREAKS)
def test_a_broken_cell_file_exits_2_with_one_error_line(tmp_path, capsys, name):
    root = write_runs(tmp_path / "runs")
    pdk_root = kit(tmp_path)
    cells = stand_in(tmp_path / "cells")
    assert run(root, pdk_root, cells=cells) == 0
    capsys.readouterr()
    cell, old, new, message = CELL_BREAKS[name]
    edit(cells / f"{cell}.toml", old, new)
    assert run(root, pdk_root, cells=cells) == 2
    out = capsys.readouterr().out
    assert out.startswith(f"mismatch: ERROR {cells / cell}.toml{message}") and out.count("\n") == 1, out


def test_a_missing_or_undecodable_cell_file_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    pdk_root = kit(tmp_path)
    cells = stand_in(tmp_path / "cells")
    (cells / "sigmirror15.toml").write_bytes(b"\xff\xfe")
    assert run(root, pdk_root, cells=cells) == 2
    assert capsys.readouterr().out == f"mismatch: ERROR {cells / 'sigmirror15.toml'} is not UTF-8 text\n"
    (cells / "reference15.toml").unlink()
    shutil.copy(CELLS / "sigmirror15.toml", cells)
    assert run(root, pdk_root, cells=cells) == 2
    assert capsys.readouterr().out == f"mismatch: ERROR cannot read {cells / 'reference15.toml'}: No such file or directory\n"
    assert run(root, pdk_root, cells=tmp_path / "none") == 2
    assert capsys.readouterr().out == f"mismatch: ERROR cannot read {tmp_path / 'none' / 'sigmirror15.toml'}: No such file or directory\n"


def test_the_study_prints_the_sizes_and_counts_it_reads(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    assert run(root, kit(tmp_path)) == 0
    out = capsys.readouterr().out
    assert f"The copy is 2 units of sg13_lv_nmos W 3 um, L 5.6 um, one finger each, from {CELLS / 'sigmirror15.toml'}" in out
    assert "A copy against the input is sqrt(2) x one device of 33.6 um2 x its current in uA, I_OUT + 2." in out
    assert "both mirrored from the diode of D = 8 units, is one unit of 8 um2 x sqrt(n + p + (n - p)^2 / D)" in out
    assert "Level 1 takes n = 3, level 15 n = 17 and the pedestal p = 2." in out
    assert "| sg13_lv_nmos 2 x W 3 um, L 5.6 um | 17 | - | 8.0 |" in out
    assert "| level 15 - pedestal | sg13_lv_pmos | 10.10 |" in out
    assert "| copy at 15 LSB + pedestal | sg13_lv_nmos | 8.00 |" in out and f"{math.sqrt(2) * 17:.3f}" in out
    assert "Our copies carry I_OUT and the pedestal, 3 uA and 18 uA, where the thesis's carry 1 uA and 16 uA." in out


def test_the_cells_of_the_design_give_the_pedestal_and_the_counts():
    design = mismatch.read_design(ROOT / "cells")
    assert (design["diode"], design["levels"], design["pedestal"]) == (8, {1: 3, 15: 17}, 2)
    assert design["copy"]["model"] == "sg13_lv_nmos" and design["copy"]["instances"] == 2 and design["copy"]["length_um"] == 6.5 and design["copy"]["width_um"] == 2.6
    assert design["unit"]["model"] == "sg13_lv_pmos" and design["unit"]["width_um"] == 1.0 and design["unit"]["instances"] == 2


# HAND CALCULATIONS

def test_sigma_and_root_sum_square_against_a_hand_calculation():
    assert mismatch.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    # copy at 15 LSB: mean 0.1, deviations 0, -0.2, 0.2, sigma 0.2
    # level 15 less the pedestal: 0.03, 0.15, 0.33 less 0.03, 0, 0.03 is 0, 0.15, 0.3, sigma 0.15
    runs = {
        "sigcopy": {t: {"err1_lsb": np.array([0.0, 0.01, 0.02]), "err15_lsb": np.array([0.1, -0.1, 0.3]),
                        "err16_lsb": np.array([0.0, 0.0, 0.9])} for t in mismatch.TEMPERATURES},
        "reflevels": {t: {"err1_lsb": np.array([0.0, 0.0, 0.03]), "err15_lsb": np.array([0.03, 0.15, 0.33]),
                          "pedestal_lsb": np.array([0.03, 0.0, 0.03])} for t in mismatch.TEMPERATURES},
    }
    row = mismatch.spreads(runs)[-40]
    assert row["copy at 15 LSB + pedestal"] == pytest.approx(0.2)
    assert row["level 15 - pedestal"] == pytest.approx(0.15)
    assert row["copy at 16 LSB"] == pytest.approx(math.sqrt(0.27))
    # level 15 alone: mean 0.17, deviations -0.14, -0.02, 0.16
    assert row["level 15"] == pytest.approx(math.sqrt(0.0228))
    assert row["pedestal"] == pytest.approx(math.sqrt(0.0003))
    assert row["copy at 1 LSB"] == pytest.approx(0.01)
    assert row["root-sum-square at level 15"] == pytest.approx(0.25)
    # the thesis's Equation 3.27 at -40 C
    assert 3 * mismatch.thesis_root_sum_square(-40) == pytest.approx(0.442, abs=5e-4)


def test_the_root_sum_square_takes_the_copy_at_15_lsb_and_the_level_less_the_pedestal(tmp_path):
    found = {}
    for name, copy15, copy16, pattern in (("as_given", 0.12, 0.05, QUADS), ("swapped", 0.05, 0.12, QUADS), ("following", 0.12, 0.05, PAIRS)):
        # level 15 at 0.05 and the pedestal at 0.03, apart or moving with the level in the same samples
        root = write_runs(tmp_path / name, {
            ("sigcopy", "err15_lsb"): (copy15,) * 3, ("sigcopy", "err16_lsb"): (copy16,) * 3,
            ("reflevels", "err15_lsb"): (0.05,) * 3, ("reflevels", "pedestal_lsb"): (0.03,) * 3,
        }, patterns={"pedestal_lsb": pattern}, combined=False)
        found[name] = mismatch.spreads(mismatch.read_runs(root, combined=False))[-40]
    assert found["as_given"]["root-sum-square at level 15"] == pytest.approx(math.hypot(0.12, 0.05, 0.03))
    assert found["swapped"]["root-sum-square at level 15"] == pytest.approx(math.hypot(0.05, 0.05, 0.03))
    assert found["following"]["level 15 - pedestal"] == pytest.approx(0.02)
    assert found["following"]["root-sum-square at level 15"] == pytest.approx(math.hypot(0.12, 0.02))
    assert found["following"]["level 15"] == pytest.approx(0.05)


def test_the_pelgrom_arithmetic_against_a_hand_calculation():
    # 4 mV um over 4 um2 is 2 mV, at 10 /V a 2 % threshold part
    parts = mismatch.device_mismatch(4.0, 0.0, 0.0, 0.0, 2.0, 2.0, 1, 10.0)
    assert parts["sigma_vt_mv"] == pytest.approx(2.0)
    assert parts["device"] == pytest.approx(2.0)
    # four instances of W 1 um, L 2 um: 8 um2, 4 nm on 1 um is 0.4 % an instance and 0.2 % for four
    parts = mismatch.device_mismatch(4.0, 1.0, 4.0, 2.0, 1.0, 2.0, 4, 10.0)
    assert parts["sigma_vt_mv"] == pytest.approx(4 / math.sqrt(8))
    assert parts["current_factor"] == pytest.approx(1 / math.sqrt(8))
    assert parts["width"] == pytest.approx(0.2)
    assert parts["length"] == pytest.approx(0.05)
    assert parts["device"] == pytest.approx(math.sqrt((10 * 4 / math.sqrt(8) / 10) ** 2 + 1 / 8 + 0.04 + 0.0025))


def test_the_level_variance_against_a_hand_calculation():
    # 17 + 2 + 15^2 / 8 and 17 + 17^2 / 8 unit variances
    assert mismatch.level_variance(17, 2, 8) == pytest.approx(47.125)
    assert mismatch.level_variance(17, 0, 8) == pytest.approx(53.125)
    # the old level 15 of 15 units, sqrt(1/15 + 1/8) x 15 units
    assert math.sqrt(mismatch.level_variance(15, 0, 8)) == pytest.approx(math.sqrt(1 / 15 + 1 / 8) * 15)
    # a pedestal equal to the level leaves the two apart, with nothing from the diode
    assert mismatch.level_variance(4, 4, 8) == pytest.approx(8.0)
    design = mismatch.read_design(CELLS)
    assert mismatch.term_factor("level 15 - pedestal", design) == pytest.approx(math.sqrt(47.125))
    assert mismatch.term_factor("level 15", design) == pytest.approx(math.sqrt(53.125))
    assert mismatch.term_factor("level 1", design) == pytest.approx(math.sqrt(3 + 9 / 8))
    assert mismatch.term_factor("pedestal", design) == pytest.approx(math.sqrt(2 + 4 / 8))
    assert mismatch.term_factor("copy at 1 LSB", design) == pytest.approx(math.sqrt(2) * 3)
    assert mismatch.term_factor("copy at 15 LSB + pedestal", design) == pytest.approx(math.sqrt(2) * 17)
    assert mismatch.term_factor("copy at 16 LSB", design) == pytest.approx(math.sqrt(2) * 18)


def test_the_pelgrom_estimate_of_each_term_with_the_kit_of_the_files(tmp_path):
    terms = mismatch.read_kit(mismatch.kit_folder(kit(tmp_path)))
    estimate = mismatch.pelgrom(terms, {"copy15": 8.0, "copy16": 7.8, "unit": 10.0}, mismatch.read_design(CELLS))
    # the stand-in copy is two half units of W 3 um, L 5.6 um, 33.6 um2
    copy = math.sqrt((8.0 * 3.9e-3 / math.sqrt(33.6) * 100) ** 2 + (0.5 / math.sqrt(33.6)) ** 2 + (0.4 / 3 / math.sqrt(2)) ** 2 + (2e-3 / 5.6 * 100 / math.sqrt(2)) ** 2)
    unit = math.sqrt((10.0 * 2.2e-3 / math.sqrt(8) * 100) ** 2 + (0.33 / math.sqrt(8)) ** 2 + (0.4 / math.sqrt(2)) ** 2 + (0.05 / math.sqrt(2)) ** 2)
    assert estimate["copy at 15 LSB + pedestal"]["sigma"] == pytest.approx(math.sqrt(2) * copy / 100 * 17)
    assert estimate["copy at 16 LSB"]["gm_id"] == 7.8
    assert estimate["level 15 - pedestal"]["sigma"] == pytest.approx(unit / 100 * math.sqrt(47.125))
    assert estimate["level 15"]["sigma"] == pytest.approx(unit / 100 * math.sqrt(17 + 17 ** 2 / 8))
    assert estimate["pedestal"]["sigma"] == pytest.approx(unit / 100 * math.sqrt(2 + 2 ** 2 / 8))
    assert estimate["root-sum-square at level 15"] == pytest.approx(math.hypot(math.sqrt(2) * copy / 100 * 17, unit / 100 * math.sqrt(47.125)))
    assert estimate["copy at 1 LSB"] is None


def test_the_estimate_follows_the_sizes_of_the_cells(tmp_path):
    terms = mismatch.read_kit(mismatch.kit_folder(kit(tmp_path)))
    gm_id = {"copy15": 8.0, "copy16": 8.0, "unit": 10.0}
    wide = mismatch.pelgrom(terms, gm_id, mismatch.read_design(CELLS))
    cells = stand_in(tmp_path / "narrow")
    edit(cells / "sigmirror15.toml", "w = 3.0", "w = 2.5")
    edit(cells / "reference15.toml", "l = 4.0", "l = 2.0")
    narrow = mismatch.pelgrom(terms, gm_id, mismatch.read_design(cells))
    # the threshold part goes with the root of the gate area
    assert narrow["copy at 15 LSB + pedestal"]["threshold"] == pytest.approx(wide["copy at 15 LSB + pedestal"]["threshold"] * math.sqrt(3.0 / 2.5))
    assert narrow["level 15 - pedestal"]["threshold"] == pytest.approx(wide["level 15 - pedestal"]["threshold"] * math.sqrt(2))


def test_the_kit_gives_its_threshold_current_factor_width_and_length_terms():
    terms = mismatch.read_kit(mismatch.kit_folder(PDK_ROOT))
    nmos, pmos = terms["sg13_lv_nmos"], terms["sg13_lv_pmos"]
    assert (nmos["delvto"], nmos["factuo"], nmos["dw"], nmos["dl"]) == pytest.approx((3.9, 0.5, 4.0, 2.0))
    assert (pmos["delvto"], pmos["factuo"], pmos["dw"], pmos["dl"]) == pytest.approx((2.2, 0.33, 4.0, 2.0))
    assert nmos["delvto_name"] == "sg13g2_lv_nmos_delvto_mm" and nmos["dw_applied"] == "sg13g2_moslv_mod_mismatch.lib"


def test_the_interval_of_a_40_sample_sigma_against_chi_square_tables():
    # two degrees of freedom make an exponential, whose median is 2 ln 2
    assert mismatch.chi_square_quantile(0.5, 2) == pytest.approx(2 * math.log(2), rel=1e-9)
    assert mismatch.chi_square_quantile(0.05, 39) == pytest.approx(25.695, abs=1e-3)
    assert mismatch.chi_square_quantile(0.95, 39) == pytest.approx(54.572, abs=1e-3)
    low, high = mismatch.sigma_interval(40)
    assert low == pytest.approx(math.sqrt(25.695 / 39), abs=1e-4)
    assert high == pytest.approx(math.sqrt(54.572 / 39), abs=1e-4)


def test_independent_terms_give_a_ratio_of_one_and_correlated_ones_do_not(tmp_path):
    root = write_runs(tmp_path / "independent")
    runs = mismatch.read_runs(root)
    found = mismatch.independence(runs, mismatch.spreads(runs))
    assert found["correlation"] == pytest.approx(0.0, abs=1e-12)
    assert found["spread"] / found["rss"] == pytest.approx(1.0)
    assert found["own"] == pytest.approx(found["spread"])
    # a level less the pedestal that follows the copy takes its share off the combined error
    write_mirrors(root, 0.13, 0.08, 0.015, patterns=(ALTERNATE, ALTERNATE, ALTERNATE))
    found = mismatch.independence(mismatch.read_runs(root), mismatch.spreads(runs))
    assert found["correlation"] == pytest.approx(1.0)
    assert found["spread"] == pytest.approx(3 * 0.065)
    assert found["pedestal"] == pytest.approx(3 * 0.015)
    # the pedestal moving against the level leaves the copy alone
    write_mirrors(root, 0.13, 0.05, 0.05, patterns=(ALTERNATE, PAIRS, PAIRS))
    found = mismatch.independence(mismatch.read_runs(root), mismatch.spreads(runs))
    assert found["correlation"] is None
    assert found["spread"] == pytest.approx(3 * 0.13)


# COMMAND LINE

def test_without_the_mirrors_bench_no_combined_leaves_out_the_test_and_the_verdict(tmp_path, capsys):
    root = write_runs(tmp_path / "runs", combined=False)
    pdk_root = kit(tmp_path)
    assert run(root, pdk_root) == 2
    assert capsys.readouterr().out.startswith("mismatch: ERROR mirrors at -40 C has 0 of 40 samples")
    assert run(root, pdk_root, "--no-combined") == 0
    out = capsys.readouterr().out
    assert "## Pelgrom estimate at -40 C" in out
    assert "Independence" not in out and "mismatch: combined" not in out
    assert out.strip().splitlines()[-1].startswith("mismatch: the independence test and the verdict are left out")


def test_the_command_exits_by_verdict_and_opens_its_lines_with_its_name(tmp_path):
    root = write_runs(tmp_path / "runs")
    pdk_root = kit(tmp_path)
    result = command(root, "--pdk-root", pdk_root, "--cells", CELLS, "--plan-gm-id")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1].split()[:2] == ["mismatch:", "combined"]
    shutil.rmtree(mismatch.sample_folder(root, "sigcopy", 27, 40))
    result = command(root, "--pdk-root", pdk_root, "--cells", CELLS, "--plan-gm-id")
    assert result.returncode == 2
    assert result.stdout.split()[:2] == ["mismatch:", "ERROR"]
    assert "Traceback" not in result.stderr


# OPERATING POINTS

@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_gm_over_id_from_the_kit_devices_in_ngspice(tmp_path):
    design = mismatch.read_design(CELLS)
    gm_id = mismatch.gm_over_id(PDK_ROOT, design)
    assert 7.0 < gm_id["copy16"] < gm_id["copy15"] < 9.0
    assert gm_id["copy1"] > 1.8 * gm_id["copy16"]
    assert 9.0 < gm_id["unit"] < 11.5
    # a narrower copy at the same current runs at more overdrive
    cells = stand_in(tmp_path / "narrow")
    edit(cells / "sigmirror15.toml", "w = 3.0", "w = 2.5")
    narrow = mismatch.gm_over_id(PDK_ROOT, mismatch.read_design(cells))
    assert narrow["copy15"] < gm_id["copy15"] - 0.3
    assert narrow["unit"] == gm_id["unit"]


def test_each_bench_is_read_from_the_log_that_signoff_writes_for_it():
    import tomllib

    for bench, (configuration, _, _, log, _) in mismatch.BENCHES.items():
        entries = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())["bench"]
        (entry,) = [entry for entry in entries if entry["name"] == bench]
        assert log == ("command.log" if "command" in entry else "run.log"), bench


def test_each_figure_takes_the_samples_and_temperatures_of_its_signoff_row():
    import tomllib

    rows = [row for path in sorted((ROOT / "signoff").glob("*.limits.toml")) for row in tomllib.loads(path.read_text()).get("spec", [])]
    checked = 0
    for bench, (_, figures, temperatures, _, _) in mismatch.BENCHES.items():
        for figure in figures:
            for row in rows:
                if row["figure"] == f"{bench}.{figure}" and "corners" not in row:
                    temperature = row["at"]["temp"]
                    assert row["samples"] == mismatch.SAMPLES, row["name"]
                    assert tuple(temperature if isinstance(temperature, list) else [temperature]) == temperatures, row["name"]
                    checked += 1
    assert checked == 5
