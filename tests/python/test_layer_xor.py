import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
from layer_xor import MatchError, differences, layer_names, load  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LYP = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAUGECELLS = pathlib.Path(os.environ.get("GAUGECELLS", ROOT / "target" / "release" / "gaugecells"))
PCELL = ROOT / "build/pcell/unit_nmos_core.gds"
OURS = ROOT / "build/gds/unit_nmos.gds"


@pytest.fixture(scope="module")
def names():
    return layer_names(str(LYP))


@pytest.fixture(scope="module")
def theirs():
    if not PCELL.exists() or not OURS.exists():
        pytest.fail("run make first: the PCell and our unit must be built")
    return load(str(PCELL), "unit_nmos_core_pcell")


def ours_changed(tmp_path, change):
    layout, cell = load(str(OURS), "unit_nmos_core")
    change(layout, cell)
    path = tmp_path / "changed.gds"
    layout.write(str(path))
    return load(str(path), "unit_nmos_core")


def test_a_matching_pair_passes(theirs, names):
    assert differences(load(str(OURS), "unit_nmos_core"), theirs, names) == []


def test_a_core_shifted_by_one_grid_step_fails_on_every_layer(tmp_path, theirs, names):
    shifted = ours_changed(tmp_path, lambda layout, cell: cell.transform(kdb.Trans(5, 0)))
    found = differences(shifted, theirs, names)
    layers = [line.split(" at ")[0] for line in found]
    for layer in ["Activ.drawing 1/0", "GatPoly.drawing 5/0", "Cont.drawing 6/0", "Metal1.drawing 8/0", "HeatTrans.drawing 51/0"]:
        assert layer in layers, found
    assert all(" at (" in line and line.endswith(") um") for line in found)
    # the same layers are named whichever side comes first
    assert [line.split(" at ")[0] for line in differences(theirs, shifted, names)] == layers


def test_a_wrong_width_fails(tmp_path, theirs, names):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "unit_nmos.toml").write_text('primitive = "unit_mos"\n[mos]\nkind = "nmos"\nw = 4.99\nl = 5.6\nfingers = 2\n')
    result = subprocess.run([str(GAUGECELLS), "build", "--cells", str(cells), "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    narrow = load(str(tmp_path / "out/gds/unit_nmos.gds"), "unit_nmos_core")
    found = differences(narrow, theirs, names)
    assert any(line.startswith("Activ.drawing 1/0 at ") for line in found), found


def test_a_layer_on_one_side_only_is_named(tmp_path, theirs, names):
    def drop_heat(layout, cell):
        cell.clear(layout.layer(51, 0))

    found = differences(ours_changed(tmp_path, drop_heat), theirs, names)
    assert [line.split(" at ")[0] for line in found] == ["HeatTrans.drawing 51/0"]


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MatchError, match="missing GDS"):
        load(str(tmp_path / "none.gds"), "unit_nmos_core")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(MatchError, match="unreadable GDS"):
        load(str(garbled), "unit_nmos_core")
    with pytest.raises(MatchError, match="no cell nothing"):
        load(str(OURS), "nothing")
    with pytest.raises(MatchError, match="missing layer properties"):
        layer_names(str(tmp_path / "none.lyp"))


def test_the_check_fails_without_the_core_list(tmp_path):
    shutil.copytree(ROOT / "build/gds", tmp_path / "build/gds")
    result = subprocess.run(
        ["klayout", "-zz", "-rd", f"root={tmp_path}", "-rd", "mode=check", "-r", str(ROOT / "checks/pcell_match.py")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert "missing folder" in result.stdout


def test_the_check_fails_without_the_pcell_views(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "build/gds", tmp_path / "build/gds")
    shutil.copytree(ROOT / "build/cores", tmp_path / "build/cores")
    result = subprocess.run(
        ["klayout", "-zz", "-rd", f"root={tmp_path}", "-rd", "mode=check", "-r", str(ROOT / "checks/pcell_match.py")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert "missing GDS" in result.stdout
