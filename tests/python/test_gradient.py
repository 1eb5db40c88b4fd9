import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import gradient  # noqa: E402

HEADER = "device,group,x_um,y_um,w_um,l_um\n"


def table(tmp_path, rows, name="cell.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return path


def run(path, *extra):
    return gradient.main([str(path), "--diode", "in", *extra])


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
    assert run(tmp_path / "none.csv") == 2
    (tmp_path / "header.csv").write_text("device,x,y\nM,1,2\n")
    assert run(tmp_path / "header.csv") == 2
    assert run(table(tmp_path, ["Min,in,0,0,1"])) == 2
    assert run(table(tmp_path, ["Min,in,zero,0,1,1", "Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Min,in,0,0,-1,1", "Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Mout,out,0,0,1,1"])) == 2
    assert run(table(tmp_path, ["Min,in,0,0,1,1"])) == 2
    assert run(table(tmp_path, [])) == 2


def test_the_command_line_exits_by_verdict(tmp_path):
    path = table(tmp_path, ["Min,in,0,0,1,1", "Mout,out,100,0,1,1"])
    result = subprocess.run([sys.executable, str(ROOT / "checks/gradient.py"), str(path), "--diode", "in"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1].startswith("gradient: FAIL")
