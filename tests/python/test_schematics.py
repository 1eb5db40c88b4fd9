import math
import pathlib
import re
from dataclasses import dataclass

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/schematics"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "ng", "m")
MIM = "cap_cmim"
MIM_SIZES = ("w", "l", "m")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    sizes: tuple

    def __str__(self):
        sizes = " ".join(f"{key}={size(key, value)}" for key, value in zip(SIZES, self.sizes))
        return f"{self.name} {' '.join(self.nets)} {self.model} {sizes}".rstrip()


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list


def size(key, value):
    return f"{value * 1e6:g}u" if key in ("w", "l") else f"{value:g}"


# READING
def cards(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    found = []
    for row, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{row}: a continuation with no card before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((row, line))
    return found


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE[match[2]]


def device(words, where):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    # A card without sizes calls the subcircuit named last, by position
    if split == len(words) and words[-1] not in MODELS:
        if len(words) < 3:
            raise NetlistError(f"{where}: {words[0]} needs nets and a subcircuit")
        return Device(words[0], tuple(words[1:-1]), words[-1], ())
    # A MIM capacitor has two plates and no fingers
    if words[split - 1] == MIM:
        return mim(words, split, where)
    if len(words[1:split]) != 5:
        raise NetlistError(f"{where}: {words[0]} needs four nets and a model before its sizes")
    *nets, model = words[1:split]
    if model not in MODELS:
        raise NetlistError(f"{where}: {model} is neither {' nor '.join(MODELS)}")
    sizes = {}
    for word in words[split:]:
        key, _, text = word.partition("=")
        if key not in SIZES or key in sizes:
            raise NetlistError(f"{where}: '{word}' is no size of its own")
        sizes[key] = number(text, where)
    if len(sizes) != len(SIZES):
        raise NetlistError(f"{where}: {words[0]} needs {', '.join(SIZES)}")
    if min(sizes.values()) <= 0 or any(sizes[key] != int(sizes[key]) for key in ("ng", "m")):
        raise NetlistError(f"{where}: {words[0]} needs positive sizes and whole ng and m")
    return Device(words[0], tuple(nets), model, tuple(sizes[key] for key in SIZES))


def mim(words, split, where):
    if len(words[1:split]) != 3:
        raise NetlistError(f"{where}: {words[0]} needs two plates before {MIM}")
    sizes = {}
    for word in words[split:]:
        key, _, text = word.partition("=")
        if key not in MIM_SIZES or key in sizes:
            raise NetlistError(f"{where}: '{word}' is no size of its own")
        sizes[key] = number(text, where)
    if len(sizes) != len(MIM_SIZES) or min(sizes.values()) <= 0 or sizes["m"] != int(sizes["m"]):
        raise NetlistError(f"{where}: {words[0]} needs positive w, l and a whole m")
    return Device(words[0], tuple(words[1:3]), MIM, tuple(sizes[key] for key in MIM_SIZES))


def read(path):
    """The one subcircuit of a SPICE file, in lower case as SPICE reads it."""
    subcircuit = None
    ended = False
    for line, card in cards(path):
        where = f"{path}:{line}"
        words = card.lower().split()
        if words[0] == ".subckt" and subcircuit is None and len(words) > 1:
            if len(set(words[2:])) != len(words[2:]):
                raise NetlistError(f"{where}: a port is named twice")
            subcircuit = Subcircuit(words[1], tuple(words[2:]), [])
        elif words[0] == ".ends" and subcircuit is not None and not ended and words[1:] in ([], [subcircuit.name]):
            ended = True
        elif words[0].startswith("x") and subcircuit is not None and not ended:
            subcircuit.devices.append(device(words, where))
        else:
            raise NetlistError(f"{where}: cannot read '{card}'")
    if not ended:
        raise NetlistError(f"{path}: no whole .subckt to .ends")
    names = [item.name for item in subcircuit.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: a device is named twice")
    return subcircuit


# COMPARISON
# LVS takes sizes within 1 %, where the layout rounds a finger onto the grid
TOLERANCE = 0.01


def same_sizes(one, other):
    return one.model == other.model and all(math.isclose(a, b, rel_tol=TOLERANCE) for a, b in zip(one.sizes, other.sizes))


def orders(device):
    """The device's nets, and for a MOS also with drain and source swapped."""
    if device.model in MODELS:
        drain, gate, source, bulk = device.nets
        return [device.nets, (source, gate, drain, bulk)]
    return [device.nets]


def joined(one, other, ports, forward, backward):
    """The renaming of inner nets extended to pair these two devices, or None."""
    for nets in orders(one):
        found = join(nets, other.nets, ports, forward, backward)
        if found:
            return found
    return None


def join(nets, others, ports, forward, backward):
    forward, backward = dict(forward), dict(backward)
    for a, b in zip(nets, others):
        if a in ports or b in ports:
            if a != b:
                return None
        elif forward.setdefault(a, b) != b or backward.setdefault(b, a) != a:
            return None
    return forward, backward


def pairs(schematic, layout, ports):
    """The most device pairs that one renaming of inner nets allows, and that renaming."""
    most = min(len(schematic), len(layout))
    best = ([], {})

    def search(index, found, forward, backward, used):
        nonlocal best
        if len(found) + len(schematic) - index <= len(best[0]) or len(best[0]) == most:
            return
        if index == len(schematic):
            best = (found, forward)
            return
        for slot, other in enumerate(layout):
            if slot not in used and same_sizes(schematic[index], other):
                renaming = joined(schematic[index], other, ports, forward, backward)
                if renaming:
                    search(index + 1, found + [(schematic[index], other)], *renaming, used | {slot})
        search(index + 1, found, forward, backward, used)

    search(0, [], {}, {}, frozenset())
    return best


def differences(layout_path, schematic_path):
    layout, schematic = read(layout_path), read(schematic_path)
    found = []
    if layout.name != schematic.name:
        found.append(f"subcircuit {layout.name} in the layout view, {schematic.name} in the schematic")
    if layout.ports != schematic.ports:
        found.append(f"ports {' '.join(layout.ports)} in the layout view, {' '.join(schematic.ports)} in the schematic")
    ports = set(layout.ports) | set(schematic.ports)
    paired, renaming = pairs(schematic.devices, layout.devices, ports)
    schematic_only = [item for item in schematic.devices if item not in {one for one, _ in paired}]
    layout_only = [item for item in layout.devices if item not in {other for _, other in paired}]

    # Unpaired devices on the same nets are one device with a changed value
    for one in schematic_only:
        named = [[renaming.get(net, net) if net not in ports else net for net in nets] for nets in orders(one)]
        twin = next((other for other in layout_only if list(other.nets) in named), None)
        if twin is None:
            found.append(f"{one} is in the schematic only")
            continue
        layout_only.remove(twin)
        changed = [("model", one.model, twin.model)] if one.model != twin.model else []
        changed += [(key, size(key, a), size(key, b)) for key, a, b in zip(SIZES, one.sizes, twin.sizes) if not math.isclose(a, b, rel_tol=1e-9)]
        found.append(f"{one.name} ({' '.join(one.nets)}): " + ", ".join(f"{key} {a} in the schematic, {b} in the layout view" for key, a, b in changed))
    found += [f"{other} is in the layout view only" for other in layout_only]
    return found


def rounded(layout_path, schematic_path):
    """Each paired size that the layout draws within the tolerance but not exactly."""
    layout, schematic = read(layout_path), read(schematic_path)
    paired, _ = pairs(schematic.devices, layout.devices, set(layout.ports) | set(schematic.ports))
    return [
        (one.name, key, size(key, a), size(key, b))
        for one, other in paired
        for key, a, b in zip(SIZES, one.sizes, other.sizes)
        if not math.isclose(a, b, rel_tol=1e-9)
    ]


def shared_cards(layout_path, schematic_path):
    """The schematic's device cards that the layout view holds word for word."""
    layout = {str(item) for item in read(layout_path).devices}
    return sorted(item.name for item in read(schematic_path).devices if str(item) in layout)


# CATALOGUE
# Sizes that the layout rounds onto the grid, as each cell's note gives them
ROUNDED = {
    "reference15": [("xmc8", "w", "20u", "20.01u"), ("xmc9", "w", "22u", "22.005u")],
}

# Cards where the note's device and net names leave one way to write the device
SHARED = {
    "currentcomp": ["xma1", "xma2", "xme1", "xme2"],
    "sigmirror15": ["xct", "xmtd"],
}


def layout_view(cell):
    return ROOT / "build/spice" / f"{cell}.spice"


def schematic(cell):
    return ROOT / "schematic" / f"{cell}.spice"


@pytest.mark.parametrize("cell", CELLS)
def test_the_layout_view_matches_the_schematic(cell):
    assert differences(layout_view(cell), schematic(cell)) == []
    assert rounded(layout_view(cell), schematic(cell)) == ROUNDED.get(cell, [])


@pytest.mark.parametrize("cell", CELLS)
def test_the_schematic_is_written_apart_from_the_layout_view(cell):
    assert shared_cards(layout_view(cell), schematic(cell)) == SHARED.get(cell, [])


# CASES
REFERENCE = CASES / "regulated.spice"


def case(name):
    return CASES / f"regulated_{name}.spice"


def test_other_names_order_and_notation_match():
    assert differences(REFERENCE, case("rewritten")) == []
    assert differences(case("rewritten"), REFERENCE) == []


def test_a_missing_file_fails():
    with pytest.raises(NetlistError, match="no such file"):
        differences(CASES / "absent.spice", REFERENCE)
    with pytest.raises(NetlistError, match="no such file"):
        differences(REFERENCE, CASES / "absent.spice")


def test_a_garbled_line_fails():
    with pytest.raises(NetlistError, match=r"regulated_garbled.spice:10: '' is not a number"):
        differences(case("garbled"), REFERENCE)
    with pytest.raises(NetlistError, match=r"regulated_garbled.spice:10"):
        differences(REFERENCE, case("garbled"))


@pytest.mark.parametrize(
    "text",
    [
        "XM1 d g s sg13_lv_nmos w=1u l=1u ng=1 m=1",
        "XM1 d g s b sg13_lv_nmos w=1u l=1u ng=1",
        "XM1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0",
        "XM1 d g s b sg13_lv_nmos w=1u l=1u ng=1.5 m=1",
        "XM1 d g s b nmos w=1u l=1u ng=1 m=1",
        "R1 d s 1k",
    ],
)
def test_a_line_that_is_no_kit_device_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell d g s b\n{text}\n.ends\n")
    with pytest.raises(NetlistError, match="cell.spice:2"):
        read(path)


def test_calls_match_by_position():
    assert differences(CASES / "bank.spice", CASES / "bank.spice") == []
    call = "xc2 n2 en_latch t2 vdd vss currentcomp"
    swapped = "xc2 en_latch n2 t2 vdd vss currentcomp"
    assert differences(CASES / "bank.spice", CASES / "bank_swapped.spice") == [f"{swapped} is in the schematic only", f"{call} is in the layout view only"]
    assert differences(CASES / "bank_swapped.spice", CASES / "bank.spice") == [f"{call} is in the schematic only", f"{swapped} is in the layout view only"]


def test_a_call_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a\nXC1 a\n.ends\n")
    with pytest.raises(NetlistError, match="cell.spice:2: xc1 needs nets and a subcircuit"):
        read(path)


def test_an_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=1\n")
    with pytest.raises(NetlistError, match="no whole .subckt"):
        read(path)


def test_a_device_missing_on_either_side_fails():
    device = "xmaout g1 x1 s b sg13_lv_nmos w=2u l=1u ng=2 m=1"
    assert differences(REFERENCE, case("device_missing")) == [f"{device} is in the layout view only"]
    assert differences(case("device_missing"), REFERENCE) == [f"{device} is in the schematic only"]


def test_a_device_added_on_either_side_fails():
    device = "xmpspare g1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1"
    assert differences(REFERENCE, case("device_added")) == [f"{device} is in the schematic only"]
    assert differences(case("device_added"), REFERENCE) == [f"{device} is in the layout view only"]


def test_a_changed_ratio_fails():
    assert differences(REFERENCE, case("ratio_changed")) == ["xmout (x1 in s b): m 3 in the schematic, 4 in the layout view"]


@pytest.mark.parametrize(
    "line, changed, expected",
    [
        ("XMCout", ("w=20u", "w=20.205u"), "xmcout (out g1 x1 b): w 20.205u in the schematic, 20u in the layout view"),
        ("XMCout", ("l=1u", "l=1.1u"), "xmcout (out g1 x1 b): l 1.1u in the schematic, 1u in the layout view"),
        ("XMCout", ("ng=2", "ng=4"), "xmcout (out g1 x1 b): ng 4 in the schematic, 2 in the layout view"),
        ("XMAout", ("sg13_lv_nmos", "sg13_lv_pmos"), "xmaout (g1 x1 s b): model sg13_lv_pmos in the schematic, sg13_lv_nmos in the layout view"),
        (".subckt", ("regulated", "regulator"), "subcircuit regulated in the layout view, regulator in the schematic"),
    ],
)
def test_one_changed_value_fails(tmp_path, line, changed, expected):
    text = "".join(
        row.replace(*changed) if row.startswith(line + " ") else row
        for row in REFERENCE.read_text().splitlines(keepends=True)
    )
    path = tmp_path / "changed.spice"
    path.write_text(text)
    assert differences(REFERENCE, path) == [expected]


def test_an_amplifier_on_the_other_branch_fails():
    found = differences(REFERENCE, case("crossed"))
    assert "xmaout g1 x0 s b sg13_lv_nmos w=2u l=1u ng=2 m=1 is in the schematic only" in found


def test_ports_in_another_order_fail():
    assert differences(REFERENCE, case("ports_reordered")) == [
        "ports in out vbp vdd s b in the layout view, in out vbp vdd b s in the schematic"
    ]


def test_a_size_within_the_tolerance_pairs_and_is_listed(tmp_path):
    for drawn, listed in (("w=20.005u", "20.005u"), ("w=20.195u", "20.195u")):
        path = tmp_path / "rounded.spice"
        path.write_text(REFERENCE.read_text().replace("XMCout out g1 x1 b sg13_lv_nmos w=20u", f"XMCout out g1 x1 b sg13_lv_nmos {drawn}"))
        assert differences(REFERENCE, path) == []
        assert rounded(REFERENCE, path) == [("xmcout", "w", listed, "20u")]
        assert rounded(path, REFERENCE) == [("xmcout", "w", "20u", listed)]
    assert rounded(REFERENCE, REFERENCE) == []


def test_drain_and_source_swap_but_no_other_pins(tmp_path):
    text = REFERENCE.read_text()
    card = next(row for row in text.splitlines() if row.startswith("XMCout "))
    name, drain, gate, source, *rest = card.split()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(card, " ".join([name, source, gate, drain, *rest])))
    assert differences(REFERENCE, swapped) == []
    assert differences(swapped, REFERENCE) == []
    crossed = tmp_path / "crossed.spice"
    crossed.write_text(text.replace(card, " ".join([name, gate, drain, source, *rest])))
    assert differences(REFERENCE, crossed) != []


def test_a_reordered_copy_shares_every_card(tmp_path):
    lines = REFERENCE.read_text().splitlines()
    body = sorted(line for line in lines[1:-1] if not line.startswith("*"))
    copy = tmp_path / "copy.spice"
    copy.write_text("\n".join([lines[0], *body, lines[-1]]) + "\n")
    every = sorted(item.name for item in read(REFERENCE).devices)
    assert shared_cards(REFERENCE, copy) == every
    assert shared_cards(copy, REFERENCE) == every
    assert shared_cards(REFERENCE, case("rewritten")) == []
    assert shared_cards(case("rewritten"), REFERENCE) == []


def test_shared_cards_of_a_missing_file_fail():
    with pytest.raises(NetlistError, match="no such file"):
        shared_cards(CASES / "absent.spice", REFERENCE)
    with pytest.raises(NetlistError, match="no such file"):
        rounded(REFERENCE, CASES / "absent.spice")
