import os
import pathlib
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


# LAYER PROPERTIES

CASES = ROOT / "tests/cases/layer_xor"


def cut(tmp_path, text, name="cut.lyp"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_a_small_properties_file_names_each_source():
    assert layer_names(str(CASES / "two_layers.lyp")) == {(1, 0): "Activ.drawing", (5, 0): "GatPoly.drawing"}


def test_the_kit_properties_cut_in_half_fail(tmp_path):
    lines = LYP.read_text().splitlines(keepends=True)
    with pytest.raises(MatchError, match="close with </layer-properties>"):
        layer_names(cut(tmp_path, "".join(lines[: len(lines) // 2])))
    # every layer block whole, the closing tag alone missing
    last = max(number for number, line in enumerate(lines) if "</properties>" in line)
    with pytest.raises(MatchError, match="close with </layer-properties>"):
        layer_names(cut(tmp_path, "".join(lines[: last + 1])))


def test_the_closing_tag_is_the_limit(tmp_path):
    text = LYP.read_text().rstrip()
    assert layer_names(cut(tmp_path, text, "whole.lyp")) == layer_names(str(LYP))
    with pytest.raises(MatchError, match="close with </layer-properties>"):
        layer_names(cut(tmp_path, text[:-1], "short.lyp"))


def test_garbled_properties_fail(tmp_path):
    with pytest.raises(MatchError, match="not UTF-8"):
        layer_names(str(ROOT / "tests/cases/random_bytes.bin"))
    with pytest.raises(MatchError):
        layer_names(cut(tmp_path, "", "empty.lyp"))
    with pytest.raises(MatchError, match="not well-formed XML"):
        layer_names(str(CASES / "unclosed_properties.lyp"))
    with pytest.raises(MatchError, match="GatPoly"):
        layer_names(str(CASES / "source_not_a_layer.lyp"))
    with pytest.raises(MatchError, match="5/0@1"):
        layer_names(str(CASES / "name_missing.lyp"))
    with pytest.raises(MatchError, match="cannot read"):
        layer_names(str(tmp_path))


def test_a_layer_without_a_name_fails_on_either_side(tmp_path, theirs, names):
    def draw_unnamed(layout, cell):
        cell.shapes(layout.layer(250, 0)).insert(kdb.Box(0, 0, 100, 100))

    assert (250, 0) not in names
    extra = ours_changed(tmp_path, draw_unnamed)
    with pytest.raises(MatchError, match="250/0"):
        differences(extra, theirs, names)
    with pytest.raises(MatchError, match="250/0"):
        differences(theirs, extra, names)


def test_a_matching_layer_without_a_name_fails(theirs, names):
    without_heat = {key: name for key, name in names.items() if key != (51, 0)}
    with pytest.raises(MatchError, match="51/0"):
        differences(theirs, theirs, without_heat)
    with pytest.raises(MatchError, match="51/0"):
        differences(load(str(OURS), "unit_nmos_core"), theirs, without_heat)
