import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BINARY = pathlib.Path(os.environ.get("GAUGECELLS", ROOT / "target" / "release" / "gaugecells"))

GOOD = 'primitive = "unit_mos"\n[mos]\nkind = "pmos"\nw = 2.0\nl = 4.0\n'


def run(*args):
    if not BINARY.exists():
        pytest.fail(f"{BINARY} is not built")
    return subprocess.run([str(BINARY), *args], capture_output=True, text=True, cwd=ROOT)


def files(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def test_build_writes_four_views_a_cell(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "unit_p.toml").write_text(GOOD)
    out = tmp_path / "out"
    result = run("build", "--cells", str(cells), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert files(out) == ["cores/unit_p.csv", "gds/unit_p.gds", "lef/unit_p.lef", "place/unit_p.csv", "spice/unit_p.spice"]
    assert (out / "spice/unit_p.spice").read_text().startswith(".subckt unit_p d g s b\n")


def test_the_kit_nokit_is_refused(tmp_path):
    out = tmp_path / "out"
    result = run("build", "--kit", "nokit", "--out", str(out))
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert not out.exists()


def test_a_refused_cell_leaves_nothing(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "good.toml").write_text(GOOD)
    (cells / "offgrid.toml").write_text(GOOD.replace("w = 2.0", "w = 2.002"))
    out = tmp_path / "out"
    result = run("build", "--cells", str(cells), "--out", str(out))
    assert result.returncode == 1
    assert "cell offgrid: w = 2.002 um is off the 0.005 um grid" in result.stderr
    assert not out.exists() or files(out) == []


def test_a_missing_kit_folder_is_named(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    result = subprocess.run([str(BINARY), "build", "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 1
    assert "missing file" in result.stderr and "sg13g2_tech_default.json" in result.stderr


def test_usage_errors_exit_two():
    assert run().returncode == 2
    assert run("build", "--cells").returncode == 2
    assert run("build", "--colour", "red").returncode == 2
