import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
NGSPICE = shutil.which("ngspice")
LINE = re.compile(r"^(\w+) = (\S+)$")
_spec = importlib.util.spec_from_file_location("sigsteps", ROOT / "benches/sigcopy.py")
sigsteps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sigsteps)
sys.path.insert(0, str(ROOT / "study"))
import mismatch  # noqa: E402

# Steps of cmpdelay: (name, time of the step into iin, time of the step out of iin), in ns
STEPS = [("half", 40, 120), ("10u", 200, 280), ("1u", 360, 440), ("100n", 520, 640), ("overload", 760, 840), ("10n", 1040, 1240)]


def test_ngspice_is_installed():
    assert NGSPICE, "ngspice is not on PATH, so the bench tests cannot run"


def run(deck_path, cells, tmp_path, vdd=1.2, models=""):
    """The bench's printed figures with the given stand-in cells, as signoff prepends them."""
    body = deck_path.read_text().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text(f"* bench under test\n{models}.param vdd={vdd}\n{cells}\n{body}")
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return {match[1]: float(match[2]) for match in map(LINE.match, result.stdout.splitlines()) if match}


def printed(deck_path, cells, tmp_path, models=""):
    """Every value printed under each name, in order."""
    body = deck_path.read_text().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text(f"* bench under test\n{models}.param vdd=1.2\n{cells}\n{body}")
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    found = {}
    for match in map(LINE.match, result.stdout.splitlines()):
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


# SAMPLED BENCHES
def sampled_benches():
    """{bench: its [[bench]] entry} for every bench that a row with samples reruns."""
    found = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        includes = config.get("include", [])
        rows = list(config.get("spec", []))
        for name in [includes] if isinstance(includes, str) else includes:
            rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
        benches = {entry["name"]: entry for entry in config.get("bench", [])}
        # A row whose bench is not written yet stands on signoff/pending.
        for row in rows:
            name = row["figure"].split(".")[0]
            if row.get("samples") and name in benches:
                found[name] = benches[name]
    return found


def test_every_deck_that_a_sample_reruns_is_dc_only():
    benches = sampled_benches()
    assert {"mirror", "reflevels", "sigcopy", "mirrors"} <= set(benches)
    for name, entry in benches.items():
        deck = ROOT / entry["deck"] if "deck" in entry else sigsteps.DC_DECK
        if "command" in entry:
            assert entry["command"] == "python3 benches/sigcopy.py", name
        analyses = re.findall(r"(?m)^\s*(op|dc|tran|ac|noise)\b", deck.read_text())
        assert analyses and "tran" not in analyses and "ac" not in analyses, f"{name}: {analyses}"
        assert len(analyses) == 1, f"{name} runs {analyses} where one analysis gives every sampled figure"


# CMPDELAY
def comparator(falls, rises, supply_in=2e-6, supply_out=3e-6, trip=0.47):
    """A stand-in currentcomp: out is a waveform with edges at the given times in ns, iin sits at
    the trip point through 1 kohm, and vdd draws supply_in, or supply_out from 950 ns."""
    edges = sorted([(t, 0.0) for t in falls] + [(t, 1.2) for t in rises])
    points, level = ["0 1.2"], 1.2
    for time, to in edges:
        points += [f"{time}n {level}", f"{time + 0.1}n {to}"]
        level = to
    return f"""
.subckt currentcomp iin en_latch out vdd vss
Rin iin trip_source 1k
Vtrip trip_source vss {trip}
Vout out vss pwl({' '.join(points)})
Isupply vdd vss pwl(0 {supply_in} 949.9n {supply_in} 950n {supply_out})
.ends
"""


def decided(delays):
    """Edges that decide each case after its step by the given (into, out of) delays in ns."""
    falls, rises = [], []
    for name, into, out in STEPS:
        if name in delays:
            falls.append(into + delays[name][0])
            rises.append(out + delays[name][1])
    return falls, rises


CMPDELAY = ROOT / "benches/cmpdelay.sp"
ALL = {name: (3.0, 5.0) for name, _, _ in STEPS}


def test_cmpdelay_prints_the_worse_sign_in_either_order(tmp_path):
    figures = run(CMPDELAY, comparator(*decided(ALL)), tmp_path)
    assert figures["delay_half_ns"] == pytest.approx(5.05, abs=0.02)
    swapped = {name: (5.0, 3.0) for name in ALL}
    figures = run(CMPDELAY, comparator(*decided(swapped)), tmp_path)
    for name in ("half", "10u", "1u", "100n", "overload", "10n"):
        assert figures[f"delay_{name}_ns"] == pytest.approx(5.05, abs=0.02), name


def test_cmpdelay_prints_a_delay_just_past_the_binding_limit(tmp_path):
    delays = dict(ALL, half=(10.1, 2.0))
    figures = run(CMPDELAY, comparator(*decided(delays)), tmp_path)
    assert figures["delay_half_ns"] == pytest.approx(10.15, abs=0.02)


def test_cmpdelay_counts_to_the_last_crossing_after_a_glitch(tmp_path):
    falls, rises = decided(ALL)
    # out falls at once, comes back and falls for good 7 ns after the step
    falls = [41.0, 47.0] + falls[1:]
    rises = [42.0] + rises
    figures = run(CMPDELAY, comparator(falls, rises), tmp_path)
    assert figures["delay_half_ns"] == pytest.approx(7.05, abs=0.02)


def test_cmpdelay_prints_no_delay_for_a_case_that_never_decides(tmp_path):
    delays = {name: value for name, value in ALL.items() if name != "10n"}
    figures = run(CMPDELAY, comparator(*decided(delays)), tmp_path)
    assert "delay_half_ns" in figures
    assert "delay_10n_ns" not in figures


def test_cmpdelay_prints_no_delay_when_only_one_sign_decides(tmp_path):
    falls, rises = decided(ALL)
    # out falls on the half-LSB step in and stays low when the current turns
    figures = run(CMPDELAY, comparator(falls, rises[1:]), tmp_path)
    assert "delay_half_ns" not in figures
    # the 10 uA step in finds out low already, and the cases after it decide
    assert "delay_10u_ns" not in figures
    assert "delay_1u_ns" in figures


def test_cmpdelay_supply_is_the_larger_state_in_either_order(tmp_path):
    figures = run(CMPDELAY, comparator(*decided(ALL), supply_in=2e-6, supply_out=4e-6), tmp_path)
    # the 1 uA drawn out of iin is taken off the second state
    assert figures["supply_ua"] == pytest.approx(3.0, abs=0.01)
    figures = run(CMPDELAY, comparator(*decided(ALL), supply_in=3.5e-6, supply_out=4e-6), tmp_path)
    assert figures["supply_ua"] == pytest.approx(3.5, abs=0.01)


def test_cmpdelay_prints_the_trip_point(tmp_path):
    figures = run(CMPDELAY, comparator(*decided(ALL), trip=0.431), tmp_path)
    assert figures["trip_v"] == pytest.approx(0.431, abs=1e-3)


def test_cmpdelay_without_its_cell_prints_nothing(tmp_path):
    figures = run(CMPDELAY, "", tmp_path)
    assert not any(name.startswith(("delay_", "supply")) for name in figures)


# CMPBANK
def bank(wrong_early=(), wrong_late=()):
    """A stand-in cmpbank15 whose outputs are right but for the comparators listed."""
    lines = [".subckt cmpbank15 " + " ".join(f"n{k}" for k in range(1, 16)) + " en_latch " + " ".join(f"t{k}" for k in range(1, 16)) + " vdd vss"]
    for k in range(1, 16):
        # odd inputs take current in first, so their output starts low
        first, second = (0.0, 1.2) if k % 2 else (1.2, 0.0)
        if k in wrong_early:
            first = 1.2 - first
        if k in wrong_late:
            second = 1.2 - second
        lines.append(f"V{k} t{k} vss pwl(0 {first} 60n {first} 60.1n {second})")
    lines.append(".ends")
    return "\n".join(lines)


CMPBANK = ROOT / "benches/cmpbank.sp"


def test_cmpbank_counts_no_wrong_output_on_a_right_bank(tmp_path):
    assert run(CMPBANK, bank(), tmp_path)["wrong_outputs"] == 0


def test_cmpbank_counts_wrong_outputs_of_either_sign_and_phase(tmp_path):
    assert run(CMPBANK, bank(wrong_early=[1]), tmp_path)["wrong_outputs"] == 1
    assert run(CMPBANK, bank(wrong_late=[2]), tmp_path)["wrong_outputs"] == 1
    assert run(CMPBANK, bank(wrong_early=[2, 15], wrong_late=[1]), tmp_path)["wrong_outputs"] == 3


def test_cmpbank_without_its_cell_prints_nothing(tmp_path):
    assert "wrong_outputs" not in run(CMPBANK, "", tmp_path)


# REFLEVELS
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
REFLEVELS = ROOT / "benches/reflevels.sp"
REFNODES = ROOT / "benches/refnodes.sp"


def kit(tmp_path):
    """The kit's typical models and their compiled devices, which the trip-point replica needs."""
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((PDK / "osdi").glob("*.osdi"))))
    return f".lib {PDK}/models/cornerMOSlv.lib mos_tt\n.temp 27\n"


def reference(levels=None, leak=None, kick=0.0, tau="10n", pedestal=2.0, pulse=None, iped=True):
    """A stand-in reference15: level k sources k + 2 uA, or the value given, into its node, and iped
    sources the pedestal in uA. leak puts a resistor from level 15's node to ground, and kick adds
    kick uA/V of node 14's fall to level 15, high-passed with the time constant tau. pulse adds
    (uA, from ns, to ns) to level 15 with 0.1 ns edges. Without iped the cell has the ports of
    release 2."""
    levels = levels or {}
    ports = " ".join(f"lvl{k}" for k in range(1, 16)) + (" imin iped" if iped else " imin")
    lines = [f".subckt reference15 iref {ports} vdd vss"]
    for k in range(1, 16):
        lines.append(f"I{k} vss lvl{k} {levels.get(k, k + 2)}u")
    lines.append("Imin vss imin 4u")
    if iped:
        lines.append(f"Ipedestal vss iped {pedestal}u")
    lines.append("Rref iref vss 1k")
    if leak:
        lines.append(f"Rleak lvl15 vss {leak}")
    lines.append(f"Cpass lvl14 pass 1p")
    lines.append(f"Rpass pass vss {{{tau}/1p}}")
    lines.append(f"Gkick vss lvl15 pass vss {kick}u")
    if pulse:
        size, start, stop = pulse
        lines.append(f"Ipulse vss lvl15 pwl(0 0 {start}n 0 {start + 0.1}n {size}u {stop}n {size}u {stop + 0.1}n 0)")
    lines.append(".ends")
    return "\n".join(lines)


def test_reflevels_prints_each_level_and_the_monte_carlo_figures(tmp_path):
    # level 3 just past the 0.25 LSB of reference_levels, level 15 short
    figures = printed(REFLEVELS, reference({3: 5.26, 15: 16.9}), tmp_path, kit(tmp_path))
    errors = figures["error_lsb"]
    assert len(errors) == 15
    assert errors[2] == pytest.approx(0.26, abs=1e-3)
    assert errors[14] == pytest.approx(-0.1, abs=1e-3)
    assert all(abs(e) < 1e-3 for k, e in enumerate(errors) if k not in (2, 14))
    assert figures["err15_lsb"] == [pytest.approx(-0.1, abs=1e-3)]
    assert figures["err1_lsb"] == [pytest.approx(0.0, abs=1e-3)]
    assert figures["imin_lsb"] == [pytest.approx(0.0, abs=1e-3)]
    assert figures["pedestal_lsb"] == [pytest.approx(0.0, abs=1e-3)]
    assert 0.3 < figures["trip_v"][0] < 0.7
    # the other sense, level 1 short and level 15 long
    figures = printed(REFLEVELS, reference({1: 2.8, 15: 17.2}), tmp_path, kit(tmp_path))
    assert figures["err1_lsb"] == [pytest.approx(-0.2, abs=1e-3)]
    assert figures["err15_lsb"] == [pytest.approx(0.2, abs=1e-3)]
    assert figures["error_lsb"][0] == pytest.approx(-0.2, abs=1e-3)
    assert figures["error_lsb"][14] == pytest.approx(0.2, abs=1e-3)


def test_reflevels_reads_each_level_against_its_pedestal(tmp_path):
    # levels of k units alone are each two units short
    figures = printed(REFLEVELS, reference({k: k for k in range(1, 16)}), tmp_path, kit(tmp_path))
    assert figures["error_lsb"] == [pytest.approx(-2.0, abs=1e-3)] * 15
    assert figures["err1_lsb"] == [pytest.approx(-2.0, abs=1e-3)]
    assert figures["err15_lsb"] == [pytest.approx(-2.0, abs=1e-3)]
    assert figures["pedestal_lsb"] == [pytest.approx(0.0, abs=1e-3)]


def test_reflevels_reads_the_pedestal_in_either_sense(tmp_path):
    for pedestal, expected in ((2.3, 0.3), (1.8, -0.2)):
        figures = printed(REFLEVELS, reference(pedestal=pedestal), tmp_path, kit(tmp_path))
        assert figures["pedestal_lsb"] == [pytest.approx(expected, abs=1e-3)], pedestal
        # the pedestal's own output leaves the levels as they are
        assert all(abs(e) < 1e-3 for e in figures["error_lsb"]), pedestal
        assert figures["imin_lsb"] == [pytest.approx(0.0, abs=1e-3)], pedestal


def test_refnodes_compliance_is_the_larger_end_of_the_sweep(tmp_path):
    figures = printed(REFNODES, reference(leak="10meg"), tmp_path, kit(tmp_path))
    trip = figures["trip_v"][0]
    # the leak draws v/R, so the error grows towards whichever end lies further from the trip point
    expected = max(trip - 0.42, 0.6 - trip) / 10e6 * 1e6
    assert figures["compliance_lsb"][0] == pytest.approx(expected, rel=0.02)


def test_reflevels_leaves_the_node_figures_to_refnodes(tmp_path):
    figures = printed(REFLEVELS, reference(kick=1.0, leak="10meg"), tmp_path, kit(tmp_path))
    assert "err15_lsb" in figures
    assert not {"kick_lsb", "kick_window_lsb", "compliance_lsb"} & set(figures)


def test_refnodes_counts_from_nine_ns_after_the_fall_in_either_sense(tmp_path):
    for gain in (1.0, -1.0):
        figures = printed(REFNODES, reference(kick=gain), tmp_path, kit(tmp_path))
        # node 14 falls 0.5 V, and 9 ns later the high-pass holds exp(-0.9) of it
        assert figures["kick_lsb"][0] == pytest.approx(0.5 * math.exp(-0.9), rel=0.05), gain
    # a kick that has died away within 9 ns reads near zero
    figures = printed(REFNODES, reference(kick=1.0, tau="1n"), tmp_path, kit(tmp_path))
    assert figures["kick_lsb"][0] < 0.01


def test_refnodes_window_mean_of_an_exponential_kick_by_hand(tmp_path):
    # Node 14 falls 0.5 V at 20 ns, so a gain of 1 uA/V takes 0.5 uA off level 15, decaying with tau.
    # Its mean over the window from 20 ns to 35 ns is -0.5 uA x tau / 15 ns x (1 - exp(-15 ns / tau)),
    # -0.2590 LSB for tau = 10 ns, -0.1584 LSB for 5 ns and -0.0333 LSB for 1 ns. The 0.1 ns fall and
    # Gear's method at steps of up to 20 ps move the bench's figure by a few tenths of a percent, where
    # steps of up to 0.5 ns read the 1 ns kick 5 % short.
    for tau in (10.0, 5.0, 1.0):
        mean = -0.5 * tau / 15 * (1 - math.exp(-15 / tau))
        for gain in (1.0, -1.0):
            figures = printed(REFNODES, reference(kick=gain, tau=f"{tau}n"), tmp_path, kit(tmp_path))
            assert figures["kick_window_lsb"] == [pytest.approx(gain * mean, rel=0.01)], (tau, gain)


# (uA, from ns, to ns) of a pulse on level 15, and its mean over the window from 20 to 35 ns
WINDOW_PULSES = [
    ((0.3, 24.0, 29.0), 0.3 * 5 / 15),
    ((-0.3, 24.0, 29.0), -0.3 * 5 / 15),
    ((0.3, 5.0, 19.8), 0.0),
    ((-0.3, 5.0, 19.8), 0.0),
    ((0.3, 35.1, 50.0), 0.0),
    ((-0.3, 35.1, 50.0), 0.0),
    # across the release, 5 ns and half the 0.1 ns edge inside
    ((0.3, 10.0, 25.0), 0.3 * 5.05 / 15),
    # across the next hold, 4.9 ns and half the edge inside
    ((-0.3, 30.0, 45.0), -0.3 * 4.95 / 15),
]


@pytest.mark.parametrize("pulse, expected", WINDOW_PULSES)
def test_refnodes_window_counts_only_the_kick_from_the_release_to_the_hold(tmp_path, pulse, expected):
    figures = printed(REFNODES, reference(pulse=pulse), tmp_path, kit(tmp_path))
    assert figures["kick_window_lsb"] == [pytest.approx(expected, abs=2e-4)]


def test_reflevels_and_refnodes_without_their_cell_print_nothing(tmp_path):
    for deck in (REFLEVELS, REFNODES):
        for cell in ("", reference(iped=False)):
            figures = printed(deck, cell, tmp_path, kit(tmp_path))
            assert not {"error_lsb", "pedestal_lsb", "kick_lsb", "kick_window_lsb", "compliance_lsb"} & set(figures), deck.name


# SIGCOPY
SIGCOPY = ROOT / "benches/sigcopy.py"


def signal_mirror(gains=None, offsets=None, tau=None, kick=None, kick_from="0", ring=0.0, supply_half=2.0, supply_full=2.0):
    """A stand-in sigmirror15: copy k sinks gain times the input, through a first-order lag of the
    time constant tau if given, plus an offset in uA. kick adds a tenth of the input's step,
    high-passed with 5 ns, to copy 15 from the time kick_from, beyond its final value on "rise"
    or on "fall" steps only. ring adds a sine of that many uA to copy 15. vdd draws supply_half
    uA at I_OUT of 0.5 uA and supply_full uA at 16 uA, along a line of the input, which carries the
    pedestal of 2 uA on top."""
    gains, offsets = gains or {}, offsets or {}
    ports = " ".join(f"cp{k}" for k in range(1, 16))
    # follow carries the input at 1 V per uA
    lines = [
        f".subckt sigmirror15 iin {ports} vx vss vdd",
        "Vin iin vss 0.5",
        "Fin vss follow Vin 1",
        "Rfollow follow vss 1meg",
        "Vvx vx vss 0.45",
    ]
    if tau:
        lines.append(f"Cfollow follow vss {{{tau}/1meg}}")
    for k in range(1, 16):
        lines.append(f"G{k} cp{k} vss follow vss {gains.get(k, 1.0)}u")
        lines.append(f"I{k} cp{k} vss {offsets.get(k, 0.0)}u")
    if kick:
        side = "max(v(kick), 0)" if kick == "rise" else "min(v(kick), 0)"
        # the high-pass hangs on a buffer, so that its capacitor does not slow follow
        lines += ["Ebuffer buffer vss follow vss 1", "Ckick buffer kick 1p", "Rkick kick vss 5k", f"Bkick cp15 vss I = 0.1u*{side}*(time >= {kick_from})"]
    if ring:
        lines.append(f"Iring cp15 vss sin(0 {ring}u 20meg)")
    slope = (supply_full - supply_half) / 15.5
    lines.append(f"Isupply vdd vss {supply_half - 2.5 * slope}u")
    lines.append(f"Gsupply vdd vss follow vss {slope}u")
    lines.append(".ends")
    return "\n".join(lines)


def sigcopy(cell, tmp_path, seed="", netlist=True, output=False):
    """The printed figures and exit code of the sigcopy command, and its output if asked, with the
    stand-in cell and the kit's typical models given as signoff gives them."""
    models = kit(tmp_path)
    (tmp_path / "header.spice").write_text(f"{models}.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(cell)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / ("cells.spice" if netlist else "absent.spice")), SIGNOFF_SEED=seed)
    result = subprocess.run([sys.executable, str(SIGCOPY)], capture_output=True, text=True, cwd=ROOT, env=environment, timeout=600)
    found = {}
    for match in map(LINE.match, result.stdout.splitlines()):
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return (found, result.returncode, result.stdout) if output else (found, result.returncode)


# The steps of I_OUT in benches/sigsteps.sp in uA
LEVELS = [0.5, 15.5, 14.5, 15.5, 1.5, 0.5, 1.5, 15.5, 0.5, 15.5, 8.5]
SIZES = [abs(b - a) for a, b in zip(LEVELS, LEVELS[1:])]


def test_sigcopy_prints_each_copy_and_the_monte_carlo_figures(tmp_path):
    figures, code = sigcopy(signal_mirror(offsets={3: 0.3, 15: -0.2}), tmp_path)
    assert code == 0
    errors = figures["copy_error_lsb"]
    assert len(errors) == 15
    assert errors[2] == pytest.approx(0.3, abs=1e-3)
    assert errors[14] == pytest.approx(-0.2, abs=1e-3)
    assert all(abs(e) < 1e-3 for k, e in enumerate(errors) if k not in (2, 14))
    for name in ("err_half_lsb", "err1_lsb", "err15_lsb", "err16_lsb"):
        assert figures[name] == [pytest.approx(-0.2, abs=1e-3)], name
    assert 0.3 < figures["trip_v"][0] < 0.7
    figures, _ = sigcopy(signal_mirror(offsets={15: 0.2}), tmp_path)
    for name in ("err_half_lsb", "err1_lsb", "err15_lsb", "err16_lsb"):
        assert figures[name] == [pytest.approx(0.2, abs=1e-3)], name


def test_sigcopy_reads_each_copy_against_i_out_and_the_pedestal(tmp_path):
    # copies of I_OUT alone are each the pedestal short
    figures, code = sigcopy(signal_mirror(offsets={k: -2.0 for k in range(1, 16)}), tmp_path, seed="1")
    assert code == 0
    assert figures["copy_error_lsb"] == [pytest.approx(-2.0, abs=1e-3)] * 15
    for name in ("err_half_lsb", "err1_lsb", "err15_lsb", "err16_lsb"):
        assert figures[name] == [pytest.approx(-2.0, abs=1e-3)], name


def test_sigcopy_shows_a_gain_error_just_past_the_limit(tmp_path):
    # copy 15 carries 18 uA at 16 LSB, and 1.96 % of it is 0.3528 LSB, past the 0.347 LSB of
    # signal_16_mc. The same gain reads 17, 3 and 2.5 times 1.96 % at 15, 1 and 0.5 LSB.
    figures, _ = sigcopy(signal_mirror(gains={15: 1.0196}), tmp_path, seed="1")
    assert figures["err16_lsb"] == [pytest.approx(0.3528, abs=1e-4)]
    assert figures["err15_lsb"] == [pytest.approx(0.3332, abs=1e-4)]
    assert figures["err1_lsb"] == [pytest.approx(0.0588, abs=1e-4)]
    assert figures["err_half_lsb"] == [pytest.approx(0.049, abs=1e-4)]
    assert figures["copy_error_lsb"][14] == pytest.approx(0.3528, abs=1e-4)
    # the other sense
    figures, _ = sigcopy(signal_mirror(gains={15: 0.9804}), tmp_path, seed="1")
    assert figures["err16_lsb"] == [pytest.approx(-0.3528, abs=1e-4)]
    assert figures["err15_lsb"] == [pytest.approx(-0.3332, abs=1e-4)]


def test_sigcopy_runs_only_its_dc_deck_in_a_mismatch_sample(tmp_path):
    figures, code = sigcopy(signal_mirror(tau="5n"), tmp_path, seed="10003")
    assert code == 0
    assert "err16_lsb" in figures and "supply_ua" in figures
    assert "settle_ns" not in figures and "overshoot_pct" not in figures
    assert not (tmp_path / "sigsteps_tran.txt").exists()


def test_sigcopy_settling_of_a_first_order_copy(tmp_path):
    figures, code = sigcopy(signal_mirror(tau="5n"), tmp_path)
    assert code == 0
    # the band of 0.25 uA is reached after tau ln(step/0.25), and the 0.1 ns edge adds half its length;
    # the bench's largest time step of 0.5 ns leaves about 0.07 ns of integration error
    expected = [5 * math.log(size / 0.25) + 0.05 for size in SIZES]
    assert figures["settle_ns"] == [pytest.approx(value, abs=0.1) for value in expected]
    assert all(abs(value) < 0.05 for value in figures["overshoot_pct"])


def test_sigcopy_steps_carry_the_pedestal_and_are_named_by_i_out(tmp_path):
    figures, code, output = sigcopy(signal_mirror(tau="5n"), tmp_path, output=True)
    assert code == 0
    # the input halfway through each level, the first before the steps start at 20 ns
    table = sigsteps.read_table(tmp_path / "sigsteps_tran.txt", ["time", "input"])
    middles = [10e-9] + [(220 + 400 * n) * 1e-9 for n in range(10)]
    found = [table["input"][min(range(len(table["time"])), key=lambda row: abs(table["time"][row] - t))] for t in middles]
    assert [round(value * 1e6, 3) for value in found] == [level + 2.0 for level in LEVELS]
    dc = sigsteps.read_table(tmp_path / "sigsteps_dc.txt", ["input"])
    assert [round(value * 1e6, 3) for value in dc["input"]] == [2.5 + 0.5 * n for n in range(31)]
    named = re.findall(r"(?m)^step from (\S+) uA to (\S+) uA at ", output)
    assert [(float(a), float(b)) for a, b in named] == list(zip(LEVELS, LEVELS[1:]))


def test_sigcopy_overshoot_is_read_in_the_direction_of_each_step(tmp_path):
    # the high-pass peaks at 0.99 of the step after the 0.1 ns edge, and the kick takes a tenth of it
    rises = [b > a for a, b in zip(LEVELS, LEVELS[1:])]
    for side in ("rise", "fall"):
        figures, code = sigcopy(signal_mirror(kick=side), tmp_path)
        assert code == 0, side
        for rising, value in zip(rises, figures["overshoot_pct"]):
            if rising == (side == "rise"):
                assert value == pytest.approx(9.9, abs=0.1), side
            else:
                assert value < 0.05, side


def test_sigcopy_reads_the_fall_to_mid_range_and_the_single_lsb_steps(tmp_path):
    # the kick starts with the last step, the fall from 15.5 to 8.5 uA, which a copy can overshoot
    figures, _ = sigcopy(signal_mirror(kick="fall", kick_from="3500n"), tmp_path)
    assert figures["overshoot_pct"][-1] == pytest.approx(9.9, abs=0.1)
    assert all(value < 0.05 for value in figures["overshoot_pct"][:-1])
    assert len(figures["settle_ns"]) == 10


def test_sigcopy_fails_a_step_outside_its_band_when_its_window_ends(tmp_path):
    # a lag of 100 ns needs 409 ns to settle 15 uA, past the 400 ns window
    figures, code = sigcopy(signal_mirror(tau="100n"), tmp_path)
    assert code == 1
    assert "settle_ns" not in figures
    # a copy that rings for ever
    figures, code = sigcopy(signal_mirror(ring=0.5), tmp_path)
    assert code == 1
    assert "settle_ns" not in figures


def test_sigcopy_supply_is_the_larger_state_in_either_order(tmp_path):
    # the input's 18 uA and the trip replica stay out of the figure
    figures, _ = sigcopy(signal_mirror(supply_half=2.0, supply_full=3.0), tmp_path, seed="1")
    assert figures["supply_ua"] == [pytest.approx(3.0, abs=0.01)]
    figures, _ = sigcopy(signal_mirror(supply_half=3.5, supply_full=2.0), tmp_path, seed="1")
    assert figures["supply_ua"] == [pytest.approx(3.5, abs=0.01)]


def test_sigcopy_without_its_cell_fails(tmp_path):
    figures, code = sigcopy("", tmp_path)
    assert code != 0
    assert not any(name in figures for name in ("err16_lsb", "settle_ns", "overshoot_pct"))
    figures, code = sigcopy(signal_mirror(), tmp_path, netlist=False)
    assert code != 0 and not figures.get("err16_lsb")


def test_sigcopy_without_signoff_settings_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SIGCOPY)], capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# SIGCOPY STEPS
PEDESTAL = sigsteps.PEDESTAL * 1e6


def write_tables(folder, steps, dc=None, window=400.0, copy=None):
    """The DC and transient tables of sigsteps.sp for steps of I_OUT with a first-order copy, (from,
    to, tau in ns) each, sampled every 0.1 ns. copy, where given, changes the copy as a function of
    (time in ns, step number, ns since the step, value). Currents in uA, and the tables add the
    pedestal to the input and the copy."""
    levels = sorted({level for step in steps for level in step[:2]})
    dc = dc if dc is not None else {level: level for level in levels}
    rows = ["i-sweep input copy"] + [f"{input * 1e-6:.8e} {input * 1e-6:.8e} {(dc[level] + PEDESTAL) * 1e-6:.8e}"
                                     for level in sorted(dc) for input in [level + PEDESTAL]]
    (folder / "sigsteps_dc.txt").write_text("\n".join(rows) + "\n")
    rows, start = ["time input copy"], 20.0
    span = start + window * len(steps)
    samples = round(span / 0.1)
    for n in range(samples + 1):
        time = span * n / samples
        number = min(max(int((time - start) // window), -1), len(steps) - 1)
        if number < 0:
            level, value = steps[0][0], dc[steps[0][0]]
        else:
            old, new, tau = steps[number]
            since = time - (start + number * window)
            level = new if since > 0 else old
            value = dc[new] + (dc[old] - dc[new]) * math.exp(-since / tau) if since > 0 else dc[old]
            if copy:
                value = copy(time, number, since, value)
        rows.append(f"{time * 1e-9:.10e} {(level + PEDESTAL) * 1e-6:.8e} {(value + PEDESTAL) * 1e-6:.8e}")
    (folder / "sigsteps_tran.txt").write_text("\n".join(rows) + "\n")


def test_steps_settle_where_a_first_order_copy_enters_the_band(tmp_path):
    write_tables(tmp_path, [(0.5, 15.5, 5.0), (15.5, 14.5, 2.0)])
    first, second = sigsteps.steps(tmp_path)
    assert first["settle_ns"] == pytest.approx(5.0 * math.log(15 / 0.25), abs=0.1)
    assert second["settle_ns"] == pytest.approx(2.0 * math.log(1 / 0.25), abs=0.1)
    assert (first["from_ua"], first["to_ua"], second["to_ua"]) == (0.5, 15.5, 14.5)


def test_steps_band_is_centred_on_the_operating_point_and_not_the_window_end(tmp_path):
    # a slow tail of 0.26 uA is left at the window's end, just past the band about the operating point
    def tail(time, number, since, value):
        return value + 0.26 * (since > 50)

    write_tables(tmp_path, [(0.5, 15.5, 5.0)], copy=tail)
    with pytest.raises(sigsteps.Failure, match=r"the step from 0\.5 uA to 15\.5 uA at 20 ns is 0\.26 uA from its operating point"):
        sigsteps.steps(tmp_path)
    # 0.24 uA stays inside it, so the step settles at its first entry
    write_tables(tmp_path, [(0.5, 15.5, 5.0)], copy=lambda time, number, since, value: value + 0.24 * (since > 50))
    (step,) = sigsteps.steps(tmp_path)
    assert step["settle_ns"] == pytest.approx(5.0 * math.log(15 / 0.25), abs=0.1)


def test_steps_settle_at_the_last_exit_from_the_band(tmp_path):
    # a glitch of 0.3 uA at 150 ns after the step takes it out of the band once more
    def glitch(time, number, since, value):
        return value - 0.3 * (150 <= since < 151)

    write_tables(tmp_path, [(15.5, 0.5, 5.0)], copy=glitch)
    (step,) = sigsteps.steps(tmp_path)
    assert 150.9 < step["settle_ns"] < 151.2


def test_steps_overshoot_only_past_the_final_value_in_the_step_direction(tmp_path):
    # 1 uA past the final value: above it on the rise, below it on the fall
    def beyond(time, number, since, value):
        sense = 1 if number == 0 else -1
        return value + sense * 1.0 * (10 <= since < 20)

    write_tables(tmp_path, [(0.5, 15.5, 2.0), (15.5, 8.5, 2.0)], copy=beyond)
    rise, fall = sigsteps.steps(tmp_path)
    assert rise["overshoot_pct"] == pytest.approx(100 / 15, abs=0.01)
    assert fall["overshoot_pct"] == pytest.approx(100 / 7, abs=0.01)

    # the same excursions against the step direction are no overshoot
    def against(time, number, since, value):
        sense = -1 if number == 0 else 1
        return value + sense * 1.0 * (10 <= since < 20)

    write_tables(tmp_path, [(0.5, 15.5, 2.0), (15.5, 8.5, 2.0)], copy=against)
    rise, fall = sigsteps.steps(tmp_path)
    assert rise["overshoot_pct"] < 0.01 and fall["overshoot_pct"] < 0.01


def test_steps_report_every_step_in_either_order(tmp_path):
    # the slower step first, then last
    for steps in ([(0.5, 15.5, 9.0), (15.5, 0.5, 3.0)], [(0.5, 15.5, 3.0), (15.5, 0.5, 9.0)]):
        write_tables(tmp_path, steps)
        lines = sigsteps.report(sigsteps.steps(tmp_path)).splitlines()
        settled = [float(line.split("= ")[1]) for line in lines if line.startswith("settle_ns")]
        assert settled == [pytest.approx(tau * math.log(15 / 0.25), abs=0.1) for _, _, tau in steps]
        # each step named by I_OUT, the pedestal taken off
        assert lines[0].startswith("step from 0.5 uA to 15.5 uA at 20 ns settles in ")
        assert lines[1].startswith("step from 15.5 uA to 0.5 uA at 420 ns settles in ")


def test_steps_fail_on_a_missing_or_garbled_waveform(tmp_path):
    write_tables(tmp_path, [(0.5, 15.5, 5.0)])
    (tmp_path / "sigsteps_tran.txt").unlink()
    with pytest.raises(sigsteps.Failure, match="missing"):
        sigsteps.steps(tmp_path)
    good = tmp_path / "good"
    good.mkdir()
    write_tables(good, [(0.5, 15.5, 5.0)])
    text = (good / "sigsteps_tran.txt").read_text().splitlines()
    for name, lines, match in (
        ("cut", text[:2], "too few"),
        ("word", text[:50] + ["1.0e-8 5.0e-07 nonsense"] + text[50:], "not a row of numbers"),
        ("short", text[:50] + ["1.0e-8 5.0e-07"] + text[50:], "has 2 values"),
        ("nan", text[:50] + ["1.0e-8 5.0e-07 nan"] + text[50:], "not finite"),
        ("header", ["time input"] + text[1:], "no column copy"),
        ("backwards", text[:1] + text[1:][::-1], "does not rise"),
        ("flat", [text[0]] + [line.rsplit(" ", 2)[0] + " 5.0e-07 5.0e-07" for line in text[1:]], "no step"),
    ):
        (tmp_path / "sigsteps_tran.txt").write_text("\n".join(lines) + "\n")
        with pytest.raises(sigsteps.Failure, match=match):
            sigsteps.steps(tmp_path)
    (tmp_path / "sigsteps_tran.txt").write_text((good / "sigsteps_tran.txt").read_text())
    # operating points at I_OUT of 0.5 and 1 uA, with the pedestal
    (tmp_path / "sigsteps_dc.txt").write_text("i-sweep input copy\n2.5e-06 2.5e-06 2.5e-06\n3.0e-06 3.0e-06 3.0e-06\n")
    with pytest.raises(sigsteps.Failure, match=r"no operating point at I_OUT of 15\.5 uA"):
        sigsteps.steps(tmp_path)


def test_steps_fail_where_the_copy_does_not_follow_the_input(tmp_path):
    write_tables(tmp_path, [(0.5, 15.5, 5.0)], dc={0.5: 0.5, 15.5: 0.6})
    with pytest.raises(sigsteps.Failure, match=r"moves 0\.1 uA between the operating points at 0\.5 uA and 15\.5 uA"):
        sigsteps.steps(tmp_path)


# MIRRORS
MIRRORS = ROOT / "benches/mirrors.sp"


def test_mirrors_prints_copy_15_minus_level_15_in_either_sense(tmp_path):
    # a copy that carries 0.3 LSB too much over a level 0.1 LSB short, and the same the other way
    cells = signal_mirror(offsets={15: 0.3}) + "\n" + reference({15: 16.9})
    figures = printed(MIRRORS, cells, tmp_path, kit(tmp_path))
    assert figures["copy15_lsb"] == [pytest.approx(0.3, abs=1e-3)]
    assert figures["level15_lsb"] == [pytest.approx(-0.1, abs=1e-3)]
    assert figures["pedestal_lsb"] == [pytest.approx(0.0, abs=1e-3)]
    assert figures["combined_lsb"] == [pytest.approx(0.4, abs=1e-3)]
    assert 0.3 < figures["trip_v"][0] < 0.7
    cells = signal_mirror(offsets={15: -0.3}) + "\n" + reference({15: 17.1})
    figures = printed(MIRRORS, cells, tmp_path, kit(tmp_path))
    assert figures["copy15_lsb"] == [pytest.approx(-0.3, abs=1e-3)]
    assert figures["level15_lsb"] == [pytest.approx(0.1, abs=1e-3)]
    assert figures["combined_lsb"] == [pytest.approx(-0.4, abs=1e-3)]


def test_mirrors_shows_a_pedestal_error_in_the_threshold_in_either_sense(tmp_path):
    # an exact copy of I_OUT and a pedestal 0.3 LSB long carries it into copy 15 and the threshold
    for pedestal, error in ((2.3, 0.3), (1.8, -0.2)):
        figures = printed(MIRRORS, signal_mirror() + "\n" + reference(pedestal=pedestal), tmp_path, kit(tmp_path))
        assert figures["pedestal_lsb"] == [pytest.approx(error, abs=1e-3)], pedestal
        assert figures["copy15_lsb"] == [pytest.approx(0.0, abs=1e-3)], pedestal
        assert figures["level15_lsb"] == [pytest.approx(0.0, abs=1e-3)], pedestal
        assert figures["combined_lsb"] == [pytest.approx(error, abs=1e-3)], pedestal


def test_mirrors_combined_is_copy_plus_pedestal_minus_level(tmp_path):
    # a copy error of 0.1 LSB and a pedestal 0.05 LSB long over a level 0.2 LSB long
    cells = signal_mirror(offsets={15: 0.1}) + "\n" + reference({15: 17.2}, pedestal=2.05)
    figures = printed(MIRRORS, cells, tmp_path, kit(tmp_path))
    assert figures["copy15_lsb"] == [pytest.approx(0.1, abs=1e-3)]
    assert figures["pedestal_lsb"] == [pytest.approx(0.05, abs=1e-3)]
    assert figures["level15_lsb"] == [pytest.approx(0.2, abs=1e-3)]
    assert figures["combined_lsb"] == [pytest.approx(-0.05, abs=1e-3)]
    # a mirror gain error scales with the 17 uA that copy 15 carries, pedestal included
    cells = signal_mirror(gains={15: 1.02}) + "\n" + reference()
    figures = printed(MIRRORS, cells, tmp_path, kit(tmp_path))
    assert figures["copy15_lsb"] == [pytest.approx(0.34, abs=1e-3)]
    assert figures["combined_lsb"] == [pytest.approx(0.34, abs=1e-3)]


def test_mirrors_reads_copy_and_level_15_alone(tmp_path):
    # errors on other copies and levels leave the figure as it is
    cells = signal_mirror(offsets={14: 0.5, 1: -0.5}) + "\n" + reference({14: 15.0, 1: 4.0})
    figures = printed(MIRRORS, cells, tmp_path, kit(tmp_path))
    assert figures["combined_lsb"] == [pytest.approx(0.0, abs=1e-3)]


def test_mirrors_without_its_cells_prints_nothing(tmp_path):
    assert printed(MIRRORS, reference(), tmp_path, kit(tmp_path)) == {}
    assert printed(MIRRORS, signal_mirror(), tmp_path, kit(tmp_path)) == {}
    # a reference without iped
    assert printed(MIRRORS, signal_mirror() + "\n" + reference(iped=False), tmp_path, kit(tmp_path)) == {}


# ENDS OF THE SAMPLE LOGS
def test_each_sample_log_ends_with_the_line_that_the_mismatch_study_reads_as_its_end(tmp_path):
    # signoff runs a deck under stdbuf with both streams in run.log, and a command with both in command.log
    cells = {"reflevels": reference(), "mirrors": signal_mirror() + "\n" + reference()}
    for bench, deck in (("reflevels", REFLEVELS), ("mirrors", MIRRORS)):
        folder = tmp_path / bench
        folder.mkdir()
        body = deck.read_text().split("\n", 1)[1]
        (folder / "run.sp").write_text(f"* {bench} sample\n{kit(folder)}.param vdd=1.2\n{cells[bench]}\n{body}")
        done = subprocess.run(["stdbuf", "-oL", NGSPICE, "-b", "run.sp"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder, timeout=300)
        assert done.returncode == 0, done.stdout
        assert done.stdout.endswith("\n") and done.stdout.splitlines()[-1].rstrip() == mismatch.BENCHES[bench][4], done.stdout[-300:]
    folder = tmp_path / "sigcopy"
    folder.mkdir()
    (folder / "header.spice").write_text(f"{kit(folder)}.param vdd=1.2\n")
    (folder / "cells.spice").write_text(signal_mirror())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_SEED="10003")
    done = subprocess.run([sys.executable, str(SIGCOPY)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT, env=environment, timeout=600)
    assert done.returncode == 0, done.stdout
    assert done.stdout.endswith("\n") and done.stdout.splitlines()[-1] == mismatch.BENCHES["sigcopy"][4], done.stdout[-300:]
