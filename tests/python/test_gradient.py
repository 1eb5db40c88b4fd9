import collections
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import gradient  # noqa: E402

HEADER = "device,group,x_um,y_um,w_um,l_um\n"
CASES = ROOT / "tests/cases/gradient"
RANDOM = ROOT / "tests/cases/random_bytes.bin"


def table(tmp_path, rows, name="cell.csv"):
    """A device table with the netlist that declares its groups, one gate row a finger."""
    path = tmp_path / name
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    counts = collections.Counter(row.split(",")[1] for row in rows if row.split(",")[1:2] != ["dummy"])
    devices = "".join(f"XM{group} {group} in s b sg13_lv_nmos w=1u l=1u ng=1 m={count}\n" for group, count in counts.items())
    netlist(tmp_path, devices, path.with_suffix(".spice").name)
    return path


def netlist(tmp_path, devices, name="cell.spice"):
    path = tmp_path / name
    path.write_text(f".subckt cell in s b\n{devices}.ends\n")
    return path


def run(path, *extra, spice=None):
    spice = spice or pathlib.Path(path).with_suffix(".spice")
    return gradient.main([str(path), "--diode", "in", "--netlist", str(spice), *extra])


def command(*args):
    return subprocess.run([sys.executable, str(ROOT / "checks/gradient.py"), *map(str, args)], capture_output=True, text=True)


# RATIO ERRORS

def test_two_units_against_a_hand_calculation(tmp_path):
    # 0.1 mV/um over 100 um is 10 mV, and 10 /V times 10 mV takes 10 % off the output
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,100,0,1,1"])
    errors = gradient.ratio_errors(gradient.read_table(path), "in", 0.1, 10.0)
    assert errors[("out", "x")] == pytest.approx(-10.0, abs=1e-9)
    assert errors[("out", "y")] == pytest.approx(0.0, abs=1e-12)
    assert errors[("out", "diagonal")] == pytest.approx(-10.0 / 2**0.5, abs=1e-9)
    assert run(path) == 1


def test_a_case_just_past_the_limit_fails(tmp_path):
    # 0.1 um of offset is exactly 0.01 % at 10 /V
    inside = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,0.099,0,1,1"], "inside.csv")
    outside = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,0.101,0,1,1"], "outside.csv")
    assert run(inside) == 0
    assert run(outside) == 1


def test_the_worst_output_is_found_in_either_order(tmp_path, capsys):
    rows = ["Min,in,0,0,1,1", "Ma,a,0,0.5,1,1", "Mb,b,0,-2,1,1"]
    for order in (rows, [rows[0], rows[2], rows[1]]):
        errors = gradient.ratio_errors(gradient.read_table(table(tmp_path, order)), "in", 0.1, 10.0)
        assert gradient.worst(errors) == (("b", "y"), pytest.approx(0.2))
    assert gradient.worst({("a", "x"): -0.3, ("b", "x"): 0.2}) == (("a", "x"), -0.3)
    assert gradient.worst({("a", "x"): 0.2, ("b", "x"): -0.3}) == (("b", "x"), -0.3)


def test_a_common_centroid_passes_and_dummies_do_not_count(tmp_path):
    rows = ["Min,in,-1,-1,1,1", "Min,in,1,1,1,1", "Mout,out,-1,1,1,1", "Mout,out,1,-1,1,1", "MD1,dummy,50,50,1,1"]
    assert run(table(tmp_path, rows)) == 0


def test_missing_or_garbled_tables_fail(tmp_path):
    spice = netlist(tmp_path, "XMin in in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\nXMout out in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\n")
    assert run(tmp_path / "none.csv", spice=spice) == 2
    (tmp_path / "header.csv").write_text("device,x,y\nM,1,2\n")
    assert run(tmp_path / "header.csv", spice=spice) == 2
    assert run(table(tmp_path, ["Min,in,0,0,1"]), spice=spice) == 2
    assert run(table(tmp_path, ["Min,in,zero,0,1,1", "Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Min,in,0,0,-1,1", "Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Min,in,0,0,1,1"])) == 2
    assert run(table(tmp_path, []), spice=spice) == 2
    assert run(tmp_path, spice=spice) == 2


def test_a_table_of_random_bytes_fails_with_a_message(tmp_path):
    result = command(RANDOM, "--diode", "in", "--netlist", CASES / "mirror_nmos.spice")
    assert result.returncode == 2
    assert result.stdout.startswith("gradient: ERROR"), result.stdout
    assert "Traceback" not in result.stderr


def test_the_command_line_exits_by_verdict(tmp_path):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,100,0,1,1"])
    result = command(path, "--diode", "in", "--netlist", path.with_suffix(".spice"))
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1].startswith(f"gradient: FAIL {path}: ")


# OPTIONS

@pytest.mark.parametrize(
    "option, text, message",
    [
        ("--gm-id", "-8", "--gm-id -8 is not a positive number of 1/V"),
        ("--gm-id", "0", "--gm-id 0 is not a positive number of 1/V"),
        ("--gm-id", "nan", "--gm-id nan is not a finite number of 1/V"),
        ("--gm-id", "inf", "--gm-id inf is not a finite number of 1/V"),
        ("--gm-id", "ten", "--gm-id ten is not a finite number of 1/V"),
        ("--slope", "nan", "--slope nan is not a finite number of mV/um"),
        ("--slope", "-inf", "--slope -inf is not a finite number of mV/um"),
        ("--slope", "0", "--slope 0 applies no gradient, so every placement would pass"),
        ("--slope", "0.0", "--slope 0.0 applies no gradient, so every placement would pass"),
        ("--limit", "-0.01", "--limit -0.01 is not a positive number of %"),
        ("--limit", "0", "--limit 0 is not a positive number of %"),
        ("--limit", "nan", "--limit nan is not a finite number of %"),
        ("--limit", "inf", "--limit inf is not a finite number of %"),
        ("--limit", "", "--limit  is not a finite number of %"),
    ],
)
def test_an_option_that_is_not_finite_or_not_positive_fails_by_name(tmp_path, capsys, option, text, message):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,0.05,0,1,1"])
    assert run(path) == 0
    capsys.readouterr()
    assert run(path, f"{option}={text}") == 2
    assert capsys.readouterr().out == f"gradient: ERROR {message}\n"


def test_the_command_line_names_a_negative_gm_id_and_a_slope_of_nan():
    for option, text, message in (("--gm-id", "-8", "is not a positive number of 1/V"), ("--slope", "nan", "is not a finite number of mV/um")):
        result = command(CASES / "mirror_nmos.csv", "--netlist", CASES / "mirror_nmos.spice", "--diode", "in", option, text)
        assert result.returncode == 2
        assert result.stdout == f"gradient: ERROR {option} {text} {message}\n"


def test_options_just_inside_their_bounds_pass(tmp_path):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,0.05,0,1,1"])
    assert run(path, "--gm-id", "0.001") == 0
    assert run(path, "--slope", "-0.001") == 0
    assert run(path, "--limit", "0.006") == 0
    assert run(path, "--limit", "0.004") == 1


def test_a_negative_slope_turns_the_error_over(tmp_path):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,100,0,1,1"])
    rising = gradient.ratio_errors(gradient.read_table(path), "in", 0.1, 10.0)
    falling = gradient.ratio_errors(gradient.read_table(path), "in", -0.1, 10.0)
    assert rising[("out", "x")] == pytest.approx(-10.0, abs=1e-9)
    assert falling[("out", "x")] == pytest.approx(10.0, abs=1e-9)
    assert run(path, "--slope", "-0.1") == 1


@pytest.mark.parametrize("slope", ["1", "-1"])
def test_a_current_moved_by_a_whole_share_fails_in_either_sense(tmp_path, capsys, slope):
    # 1 mV/um over 100 um at 10 /V moves the output's current by 100 %
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,100,0,1,1"])
    inside = slope.replace("1", "0.999")
    assert run(path, "--slope", inside, "--limit", "100") == 0
    capsys.readouterr()
    assert run(path, "--slope", slope) == 2
    assert capsys.readouterr().out == (
        f"gradient: ERROR a slope of {slope} mV/um at gm/Id 10 /V moves a finger's current by 100 % or more along x, past any use of a linear model\n"
    )


# DECLARED OUTPUTS

def test_a_whole_table_passes_and_the_same_table_cut_at_a_group_boundary_fails(capsys):
    spice = CASES / "mirror_nmos.spice"
    assert gradient.main([str(CASES / "mirror_nmos.csv"), "--diode", "in", "--gm-id", "8", "--netlist", str(spice)]) == 0
    assert gradient.main([str(CASES / "mirror_nmos_cut.csv"), "--diode", "in", "--gm-id", "8", "--netlist", str(spice)]) == 2
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("gradient: ERROR") and "out2" in last, last


def test_the_netlist_declares_m_times_ng_gate_rows_by_drain_net(tmp_path):
    spice = netlist(tmp_path, "XMin in in s b sg13_lv_nmos w=2u l=1u ng=2 m=3\nXMo1 out in s b sg13_lv_nmos w=1u l=1u ng=1 m=2\nXMo2 out in s b sg13_lv_nmos w=1u l=1u ng=4 m=1\n")
    assert gradient.read_netlist(spice) == {"in": 6, "out": 6}


def test_one_gate_row_fewer_or_more_than_declared_fails(tmp_path):
    spice = netlist(tmp_path, "XMin in in s b sg13_lv_nmos w=1u l=1u ng=2 m=1\nXMout out in s b sg13_lv_nmos w=1u l=1u ng=2 m=1\n")
    inside = ["Min,in,-1,0,1,1", "Min,in,1,0,1,1", "Mout,out,-1,0,1,1", "Mout,out,1,0,1,1"]
    assert run(table(tmp_path, inside, "equal.csv"), spice=spice) == 0
    assert run(table(tmp_path, inside[:3], "fewer.csv"), spice=spice) == 2
    assert run(table(tmp_path, inside + ["Mout,out,0,0,1,1"], "more.csv"), spice=spice) == 2
    assert run(table(tmp_path, inside[1:], "fewer_diode.csv"), spice=spice) == 2
    assert run(table(tmp_path, ["Min,in,0,0,1,1"] + inside, "more_diode.csv"), spice=spice) == 2


def test_a_declared_output_missing_or_an_undeclared_group_fails(tmp_path):
    spice = netlist(tmp_path, "XMin in in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\nXMa a in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\nXMb b in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\n")
    assert run(table(tmp_path, ["Min,in,0,0,1,1", "Ma,a,0,0,1,1", "Mb,b,0,0,1,1"], "all.csv"), spice=spice) == 0
    assert run(table(tmp_path, ["Min,in,0,0,1,1", "Ma,a,0,0,1,1"], "without_b.csv"), spice=spice) == 2
    assert run(table(tmp_path, ["Min,in,0,0,1,1", "Mb,b,0,0,1,1"], "without_a.csv"), spice=spice) == 2
    extra = ["Min,in,0,0,1,1", "Ma,a,0,0,1,1", "Mb,b,0,0,1,1", "Mc,c,0,0,1,1"]
    assert run(table(tmp_path, extra, "extra.csv"), spice=spice) == 2


NETLIST = ".subckt cell in out s b\nXMin in in s b sg13_lv_nmos w=1u l=1u ng=1 m=2\nXMout out in s b sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n"
DIODE = "XMin in in s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n"


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        ".subckt cell in out s b\n.ends\n",
        NETLIST.replace(".subckt cell in out s b\n", ""),
        NETLIST.replace(".ends\n", ""),
        NETLIST + NETLIST,
        NETLIST.replace(DIODE, "XMin in in s b\n"),
        NETLIST.replace("ng=1 m=2", "ng=two m=2"),
        NETLIST.replace("ng=1 m=2", "ng=0 m=2"),
        NETLIST.replace("ng=1 m=2", "ng=1 m=-2"),
        NETLIST.replace("ng=1 m=2", "ng=1 m=2.5"),
        NETLIST.replace("ng=1 m=2", "ng=1 m=2 m=2"),
        NETLIST.replace("ng=1 m=2", "ng 1 m=2"),
        NETLIST.replace(DIODE, DIODE + "R1 in s 1k\n"),
        NETLIST.replace(DIODE, DIODE + "+ ng=2\n"),
    ],
    ids=[
        "empty",
        "blank",
        "no_device",
        "no_subckt",
        "no_ends",
        "two_subckts",
        "short_device",
        "ng_not_a_number",
        "ng_zero",
        "m_negative",
        "m_fraction",
        "m_twice",
        "ng_without_value",
        "resistor",
        "continuation",
    ],
)
def test_an_empty_or_garbled_netlist_fails(tmp_path, text):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Min,in,0,0,1,1", "Mout,out,0,0,1,1"])
    spice = tmp_path / "garbled.spice"
    spice.write_text(NETLIST)
    assert run(path, spice=spice) == 0
    spice.write_text(text)
    assert run(path, spice=spice) == 2


def test_a_missing_or_undecodable_netlist_fails(tmp_path):
    path = CASES / "mirror_nmos.csv"
    assert run(path, spice=tmp_path / "none.spice") == 2
    assert run(path, spice=tmp_path) == 2
    result = command(path, "--diode", "in", "--netlist", RANDOM)
    assert result.returncode == 2
    assert result.stdout.startswith("gradient: ERROR"), result.stdout
    assert "Traceback" not in result.stderr


def test_the_netlist_is_required():
    result = command(CASES / "mirror_nmos.csv", "--diode", "in")
    assert result.returncode != 0
    assert "--netlist" in result.stderr


# ARRAYS INSIDE LARGER CELLS

CELL = (
    "XMin in line s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n"
    "XMout out line s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n"
    "XMamp amp in s b sg13_lv_nmos w=4u l=1u ng=2 m=1\n"
    "XMpad in in in b sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
)
CELL_ROWS = ["Min,in,-1,0,1,1", "Min,in,1,0,1,1", "Mout,out,0,-1,1,1", "Mout,out,0,1,1,1", "Mamp,amp,50,0,4,1", "Mamp,amp,52,0,4,1", "Mpad,dummy,60,0,1,1"]


def test_the_array_of_a_larger_cell_is_checked_on_its_gate_and_outputs(tmp_path):
    # the netlist counts the shorted dummy on the input and the amplifier has a group of its own,
    # so only the gate and the outputs together leave the array
    spice = netlist(tmp_path, CELL)
    path = tmp_path / "cell.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in CELL_ROWS))
    assert run(path, spice=spice) == 2
    assert run(path, "--gate", "line", spice=spice) == 2
    assert run(path, "--gate", "line", "--outputs", "in|out", spice=spice) == 0
    moved = path.with_name("moved.csv")
    moved.write_text(HEADER + "".join(row.replace("Mout,out,0,1", "Mout,out,0,3") + "\n" for row in CELL_ROWS))
    assert run(moved, "--gate", "line", "--outputs", "in|out", spice=spice) == 1


BIASED = (
    "XMin in line s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n"
    "XMbias bias line s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n"
    "XMN1 bias bias s b sg13_lv_nmos w=1u l=2u ng=1 m=1\n"
)
BIASED_ROWS = ["Min,in,-1,0,1,1", "Min,in,1,0,1,1", "Mbias,bias,0,-1,1,1", "Mbias,bias,0,1,1,1", "MN1,bias,50,0,1,2"]


@pytest.mark.parametrize("order", [BIASED, "".join(reversed(BIASED.splitlines(keepends=True)))], ids=["mirror_last", "mirror_first"])
def test_a_device_off_the_gate_on_an_output_is_left_out(tmp_path, order):
    # the bias mirror's diode shares the drain net of the array's bias units
    spice = netlist(tmp_path, order)
    path = tmp_path / "cell.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in BIASED_ROWS))
    # without the gate the diode counts as a unit of the bias output, 50 um off the centre
    assert run(path, spice=spice) == 1
    assert run(path, "--gate", "line", spice=spice) == 0
    assert gradient.off_gate(spice, "line", gradient.read_netlist(spice, "line")) == {"mn1"}
    moved = path.with_name("moved.csv")
    moved.write_text(HEADER + "".join(row.replace("Mbias,bias,0,1", "Mbias,bias,0,3") + "\n" for row in BIASED_ROWS))
    assert run(moved, "--gate", "line", spice=spice) == 1


def test_a_row_the_netlist_does_not_hold_still_counts(tmp_path):
    spice = netlist(tmp_path, BIASED)
    path = tmp_path / "cell.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in BIASED_ROWS + ["Mstray,bias,60,0,1,1"]))
    assert run(path, "--gate", "line", spice=spice) == 2


def test_a_gate_or_output_filter_that_matches_nothing_or_is_garbled_fails(tmp_path):
    spice = netlist(tmp_path, CELL)
    path = tmp_path / "cell.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in CELL_ROWS))
    assert run(path, "--gate", "nothing", "--outputs", "in|out", spice=spice) == 2
    assert run(path, "--gate", "line", "--outputs", "cp[0-9]+", spice=spice) == 2
    assert run(path, "--gate", "line", "--outputs", "(in|out", spice=spice) == 2
