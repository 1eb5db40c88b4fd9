import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import layer_xor  # noqa: E402
import pcell_match  # noqa: E402
import pya  # noqa: E402
from layer_xor import MatchError  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CASES = ROOT / "tests/cases/pcell_match"
DESCRIPTION = 'primitive = "unit_mos"\n'


def catalogue(tmp_path, lists):
    """A description folder and a core-list folder, one cell for each entry; None leaves the core list out."""
    cells = tmp_path / "cells"
    cores = tmp_path / "out/cores"
    cells.mkdir()
    cores.mkdir(parents=True)
    for cell, source in lists.items():
        (cells / f"{cell}.toml").write_text(DESCRIPTION)
        if source is not None:
            shutil.copy(source, cores / f"{cell}.csv")
    return str(cells), str(tmp_path / "out")


def refused(tmp_path, lists):
    with pytest.raises(MatchError) as caught:
        pcell_match.catalogue(*catalogue(tmp_path, lists))
    return str(caught.value)


def klayout(root, *variables, timeout=120):
    """pcell_match.py run as the Makefile runs it, with the kit's PCells on the path."""
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-rd", f"root={root}", "-r", str(ROOT / "checks/pcell_match.py")]
    for variable in variables:
        command += ["-rd", variable]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=timeout)


def built(tmp_path, cells, folders=("gds", "cores", "pcell")):
    """Our built views of some catalogue cells, under tmp_path/descriptions and tmp_path/views."""
    (tmp_path / "descriptions").mkdir()
    for cell in cells:
        shutil.copy(ROOT / f"cells/{cell}.toml", tmp_path / "descriptions")
    for folder in folders:
        (tmp_path / "views" / folder).mkdir(parents=True)
        for path in (ROOT / "build" / folder).iterdir():
            if path.name.startswith(tuple(cells)):
                shutil.copy(path, tmp_path / "views" / folder)
    if not all((tmp_path / "views/gds" / f"{cell}.gds").exists() for cell in cells):
        pytest.fail("run make first: the catalogue must be built")
    return tmp_path / "views"


# CORE SIZES

def test_sizes_at_the_bounds_pass(tmp_path):
    cores = pcell_match.catalogue(*catalogue(tmp_path, {"cell": CASES / "sizes_inside.csv"}))
    assert [(core["core"], core["w"], core["l"], core["fingers"]) for _, listed in cores for core in listed] == [
        ("wide_core", "100", "100", "1"),
        ("many_core", "25600", "0.13", "256"),
        ("small_core", "0.15", "0.13", "1"),
        ("decimal_core", "5.6", "0.5", "2"),
    ]


def test_sizes_just_past_the_bounds_fail_each_on_its_line(tmp_path):
    message = refused(tmp_path, {"cell": CASES / "sizes_past.csv"})
    path = tmp_path / "out/cores/cell.csv"
    for number in range(2, 7):
        assert f"{path} line {number}:" in message, message
    assert "100 um" in message and "256" in message


def test_sizes_that_are_not_plain_positive_decimals_fail_each_on_its_line(tmp_path):
    message = refused(tmp_path, {"cell": CASES / "sizes_not_decimal.csv"})
    path = tmp_path / "out/cores/cell.csv"
    lines = (CASES / "sizes_not_decimal.csv").read_text().splitlines()
    for number in range(2, len(lines) + 1):
        assert f"{path} line {number}:" in message, (number, message)


def test_every_refused_size_is_named_at_once_in_either_order(tmp_path):
    for order in (("a", "b"), ("b", "a")):
        folder = tmp_path / "".join(order)
        folder.mkdir()
        lists = {order[0]: CASES / "sizes_past.csv", order[1]: CASES / "sizes_not_decimal.csv"}
        message = refused(folder, lists)
        assert f"{folder}/out/cores/a.csv line 2:" in message
        assert f"{folder}/out/cores/b.csv line 2:" in message


def test_a_mim_core_is_a_kind_of_its_own(tmp_path):
    source = tmp_path / "mim.csv"
    source.write_text("core,kind,w_um,l_um,fingers\nmim_core,cmim,20,20,1\nwrong_core,mim,20,20,1\n")
    message = refused(tmp_path, {"cell": source})
    assert "line 3: kind mim is none of nmos, pmos, cmim" in message and "line 2" not in message, message


@pytest.mark.parametrize(
    "source, expected",
    [
        (CASES / "garbled.csv", ["line 2 has 4 fields", "line 3: kind nfet", "line 4 has 6 fields"]),
        (CASES / "no_core.csv", ["lists no core"]),
        (CASES / "wrong_header.csv", ["does not open with"]),
        (ROOT / "tests/cases/random_bytes.bin", ["not UTF-8"]),
    ],
    ids=["garbled", "no_core", "wrong_header", "random_bytes"],
)
def test_garbled_core_lists_fail(tmp_path, source, expected):
    message = refused(tmp_path, {"cell": source})
    for part in expected:
        assert part in message, message


def test_a_list_cut_inside_its_last_row_fails(tmp_path):
    # the last row read 12 fingers before the cut, so only the missing newline shows it
    message = refused(tmp_path, {"cell": CASES / "cut_in_last_row.csv"})
    assert message == f"{tmp_path}/out/cores/cell.csv line 3 ends without a newline, so the list is cut short"


def test_a_cell_without_a_core_list_fails(tmp_path):
    message = refused(tmp_path, {"first": CASES / "sizes_inside.csv", "second": None})
    assert "second" in message and "no core list" in message


def test_a_missing_or_empty_description_folder_fails(tmp_path):
    with pytest.raises(MatchError, match="missing folder"):
        pcell_match.catalogue(str(tmp_path / "none"), str(tmp_path))
    with pytest.raises(MatchError, match="no cell description"):
        pcell_match.catalogue(str(tmp_path), str(tmp_path))


# CORES OF THE GDS

def rectangle(layout, cell, key, box):
    cell.shapes(layout.layer(*key)).insert(pya.Box(*box))


def test_the_cores_of_a_gds_are_its_leaf_cells_that_draw_a_gate_or_a_mim():
    layout = pya.Layout()
    top = layout.create_cell("top")
    row = layout.create_cell("row")
    cells = {name: layout.create_cell(name) for name in ("gate_core", "mim_core", "tap", "poly_only", "unused_core")}
    layers = pcell_match.core_layers(layer_xor.layer_names(PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    activ, gatpoly, mim = layers
    rectangle(layout, cells["gate_core"], activ, (0, 0, 1000, 500))
    rectangle(layout, cells["gate_core"], gatpoly, (400, -200, 600, 700))
    rectangle(layout, cells["mim_core"], mim, (0, 0, 5000, 5000))
    rectangle(layout, cells["tap"], activ, (0, 0, 1000, 500))
    rectangle(layout, cells["poly_only"], gatpoly, (0, 0, 200, 1000))
    rectangle(layout, cells["unused_core"], mim, (0, 0, 5000, 5000))
    # dummy fingers drawn in a cell with subcells make no core of it
    rectangle(layout, row, activ, (0, 0, 1000, 500))
    rectangle(layout, row, gatpoly, (400, -200, 600, 700))
    for name in ("gate_core", "tap", "poly_only"):
        row.insert(pya.CellInstArray(cells[name].cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(row.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(cells["mim_core"].cell_index(), pya.Trans()))
    assert pcell_match.drawn_cores(layout, top, layers) == ["gate_core", "mim_core"]


def test_a_kit_without_a_core_layer_fails():
    with pytest.raises(MatchError, match="define no GatPoly.drawing"):
        pcell_match.core_layers({(1, 0): "Activ.drawing", (36, 0): "MIM.drawing"})


# KLAYOUT RUNS

def test_the_check_passes_on_built_cells_and_fails_without_a_core_list(tmp_path):
    views = built(tmp_path, ["unit_nmos", "mirror_pmos"])
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("matches the SG13_dev PCell") == 2
    (views / "cores/mirror_pmos.csv").unlink()
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "mirror_pmos has no core list" in result.stdout, result.stdout


def test_the_check_fails_without_the_core_lists(tmp_path):
    built(tmp_path, ["unit_nmos"], folders=("gds",))
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "unit_nmos has no core list" in result.stdout, result.stdout


def test_the_check_fails_without_the_pcell_views(tmp_path):
    built(tmp_path, ["unit_nmos"], folders=("gds", "cores"))
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "missing GDS" in result.stdout, result.stdout


def test_the_check_fails_on_a_core_the_cell_lacks(tmp_path):
    views = built(tmp_path, ["unit_nmos"])
    (views / "cores/unit_nmos.csv").write_text("core,kind,w_um,l_um,fingers\nunit_nmos_core9,nmos,5,5.6,2\n")
    shutil.copy(views / "pcell/unit_nmos_core.gds", views / "pcell/unit_nmos_core9.gds")
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "unit_nmos_core9 is not in" in result.stdout, result.stdout


def test_the_check_fails_on_a_list_without_its_mim_row(tmp_path):
    views = built(tmp_path, ["sigmirror15"])
    listing = views / "cores/sigmirror15.csv"
    rows = listing.read_text().splitlines(keepends=True)
    assert rows[-1].startswith("sigmirror15_mim_CT,cmim,")
    listing.write_text("".join(rows[:-1]))
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"pcell_match: {listing} does not list the core sigmirror15_mim_CT of {views}/gds/sigmirror15.gds"]


def test_the_check_fails_on_a_list_cut_after_a_line(tmp_path):
    views = built(tmp_path, ["sigmirror15"])
    listing = views / "cores/sigmirror15.csv"
    rows = listing.read_text().splitlines(keepends=True)
    listing.write_text("".join(rows[:-2]))
    missing = sorted(row.split(",")[0] for row in rows[-2:])
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"pcell_match: {listing} does not list the core {name} of {views}/gds/sigmirror15.gds" for name in missing]


def test_the_check_fails_on_a_list_cut_inside_its_last_row(tmp_path):
    views = built(tmp_path, ["unit_nmos"])
    listing = views / "cores/unit_nmos.csv"
    assert listing.read_text() == "core,kind,w_um,l_um,fingers\nunit_nmos_core,nmos,5,5.6,2\n"
    listing.write_text("core,kind,w_um,l_um,fingers\nunit_nmos_core,nmos,5,5.6,")
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"pcell_match: {listing} line 2 ends without a newline, so the list is cut short"]


def test_the_build_refuses_an_unlisted_core_before_drawing_any_pcell(tmp_path):
    views = built(tmp_path, ["sigmirror15"], folders=("gds", "cores", "spice"))
    listing = views / "cores/sigmirror15.csv"
    listing.write_text("".join(listing.read_text().splitlines(keepends=True)[:-1]))
    result = klayout(tmp_path, "mode=build", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "does not list the core sigmirror15_mim_CT" in result.stdout, result.stdout
    assert not (views / "pcell").exists() or not any((views / "pcell").iterdir())


def test_the_build_refuses_a_bad_size_before_drawing_any_pcell(tmp_path):
    views = built(tmp_path, ["unit_nmos", "unit_pmos"], folders=("gds", "cores", "spice"))
    (views / "cores/unit_pmos.csv").write_text("core,kind,w_um,l_um,fingers\nunit_pmos_core,pmos,abc,4,2\n")
    result = klayout(tmp_path, "mode=build", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert f"{views}/cores/unit_pmos.csv line 2:" in result.stdout, result.stdout
    assert not (views / "pcell").exists() or not any((views / "pcell").iterdir())


def test_the_build_refuses_a_core_the_cell_lacks_before_drawing_any_pcell(tmp_path):
    views = built(tmp_path, ["unit_nmos"], folders=("gds", "cores", "spice"))
    (views / "cores/unit_nmos.csv").write_text("core,kind,w_um,l_um,fingers\nunit_nmos_core9,nmos,5,5.6,2\n")
    result = klayout(tmp_path, "mode=build", "cells=descriptions", "out=views")
    assert result.returncode == 1
    assert "unit_nmos_core9 is not in" in result.stdout, result.stdout
    assert not (views / "pcell").exists() or not any((views / "pcell").iterdir())


def test_the_build_and_the_check_pass_on_a_built_cell(tmp_path):
    views = built(tmp_path, ["unit_pmos"], folders=("gds", "cores", "spice"))
    result = klayout(tmp_path, "mode=build", "cells=descriptions", "out=views")
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in (views / "pcell").iterdir()) == ["unit_pmos_core.gds", "unit_pmos_pcell.gds", "unit_pmos_pcell.spice"]
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_pcell_that_draws_nothing_fails(tmp_path):
    # the size check refuses these first, so we call the drawing step alone
    script = tmp_path / "draw.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(ROOT / 'checks')!r})\n"
        "import pcell_match\n"
        "for w in ('abc', '2'):\n"
        "    try:\n"
        "        pcell_match.pcell({'core': 'bad_core', 'kind': 'pmos', 'w': w, 'l': '4', 'fingers': '2'})\n"
        "        print('drawn', w)\n"
        "    except pcell_match.MatchError as error:\n"
        "        print('refused', w, error)\n"
    )
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, env=environment, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("drawn", "refused"))]
    assert lines[0].startswith("refused abc SG13_dev drew nothing for bad_core"), result.stdout
    assert lines[1] == "drawn 2", result.stdout


def test_the_build_and_the_check_pass_on_a_mim(tmp_path):
    views = built(tmp_path, ["sigmirror15"], folders=("gds", "cores", "spice"))
    result = klayout(tmp_path, "mode=build", "cells=descriptions", "out=views")
    assert result.returncode == 0, result.stdout + result.stderr
    result = klayout(tmp_path, "mode=check", "cells=descriptions", "out=views")
    assert result.returncode == 0, result.stdout + result.stderr
    mims = [line for line in result.stdout.splitlines() if "_mim_" in line]
    assert mims and all("(cmim w=" in line and line.endswith("matches the SG13_dev PCell") for line in mims), result.stdout
