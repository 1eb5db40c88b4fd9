import os
import pathlib
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import ring_continuity  # noqa: E402
from layer_xor import MatchError  # noqa: E402

UNIT = ROOT / "build/gds/unit_nmos.gds"


@pytest.fixture(scope="module")
def names():
    return ring_continuity.layers(ring_continuity.LYP)


def changed(tmp_path, names, cuts, layers, source=UNIT):
    """A built cell flattened, with each box (um) cut out of the named layers."""
    if not source.exists():
        pytest.fail(f"run make first: {source.name} must be built")
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(source.stem)
    cell.flatten(True)
    for name in layers:
        index = layout.find_layer(*names[name])
        region = kdb.Region(cell.shapes(index))
        for box in cuts:
            region -= kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    path = tmp_path / source.name
    layout.write(str(path))
    return path


def right_side(names):
    layout = kdb.Layout()
    layout.read(str(UNIT))
    box = layout.cell("unit_nmos").dbbox()
    # a 1 um cut across the middle of the ring's right side
    y = box.center().y
    return (box.right - 1.0, y - 0.5, box.right + 0.1, y + 0.5)


def test_a_closed_ring_passes(names, capsys):
    assert ring_continuity.check([str(UNIT)]) == 0
    assert "ring: PASS unit_nmos" in capsys.readouterr().out
    assert ring_continuity.check([str(ROOT / "build/gds/cascode_regulated.gds")]) == 0


def test_an_open_ring_fails(tmp_path, names, capsys):
    path = changed(tmp_path, names, [right_side(names)], ["Activ.drawing", "Metal1.drawing", "Cont.drawing"])
    assert ring_continuity.check([str(path)]) == 1
    assert "no closed loop of tap diffusion" in capsys.readouterr().out


def test_a_ring_broken_only_in_metal1_fails(tmp_path, names, capsys):
    path = changed(tmp_path, names, [right_side(names)], ["Metal1.drawing"])
    assert ring_continuity.check([str(path)]) == 1
    out = capsys.readouterr().out
    assert "the Metal1 strap over the ring does not close near" in out
    assert "no closed loop" not in out


def test_one_open_ring_of_two_fails(tmp_path, names, capsys):
    source = ROOT / "build/gds/cascode_regulated.gds"
    layout = kdb.Layout()
    layout.read(str(source))
    box = layout.top_cell().dbbox()
    # the PMOS block's ring is the rightmost shape of the cell
    cut = (box.right - 1.0, box.bottom + 1.0, box.right + 0.1, box.bottom + 2.0)
    path = changed(tmp_path, names, [cut], ["Activ.drawing", "Metal1.drawing", "Cont.drawing"], source)
    assert ring_continuity.check([str(path)]) == 1
    assert "no closed loop of tap diffusion around the channel" in capsys.readouterr().out


def test_a_side_without_contacts_fails(tmp_path, names, capsys):
    layout = kdb.Layout()
    layout.read(str(UNIT))
    box = layout.cell("unit_nmos").dbbox()
    path = changed(tmp_path, names, [(box.left - 0.1, box.bottom + 0.3, box.left + 0.5, box.top - 0.3)], ["Cont.drawing"])
    assert ring_continuity.check([str(path)]) == 1
    assert "no contact on the left side of the ring" in capsys.readouterr().out


def test_missing_or_garbled_inputs_fail(tmp_path, capsys):
    assert ring_continuity.main([str(tmp_path / "unit_nmos.gds")]) == 1
    garbled = tmp_path / "unit_nmos.gds"
    garbled.write_text("not a stream\n")
    assert ring_continuity.main([str(garbled)]) == 1
    assert ring_continuity.main([]) == 2
    with pytest.raises(MatchError):
        ring_continuity.layers(str(tmp_path / "none.lyp"))
    out = capsys.readouterr().out
    assert "missing GDS" in out and "unreadable GDS" in out
