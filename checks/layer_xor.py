import os
import re
from xml.etree import ElementTree

try:
    import klayout.db as kdb
except ImportError:
    import pya as kdb


class MatchError(Exception):
    pass


def layer_names(lyp_path):
    """(layer, datatype) to the kit's name, such as Activ.drawing."""
    if not os.path.exists(lyp_path):
        raise MatchError(f"missing layer properties {lyp_path}")
    try:
        with open(lyp_path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MatchError(f"cannot read layer properties {lyp_path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise MatchError(f"layer properties {lyp_path} are not UTF-8 text: {error.reason} at byte {error.start}")
    if not text.rstrip().endswith("</layer-properties>"):
        raise MatchError(f"layer properties {lyp_path} do not close with </layer-properties>, so the file is cut short")
    try:
        root = ElementTree.fromstring(text.encode("utf-8"))
    except ElementTree.ParseError as error:
        raise MatchError(f"layer properties {lyp_path} are not well-formed XML: {error}")
    names = {}
    for block in root.iter("properties"):
        name = (block.findtext("name") or "").strip()
        source = (block.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise MatchError(f"layer properties {lyp_path} give {name or 'a layer'} the source {source!r}, not layer/datatype")
        if not name:
            raise MatchError(f"layer properties {lyp_path} give the source {source} no name")
        names[(int(match.group(1)), int(match.group(2)))] = name
    if not names:
        raise MatchError(f"no layers in {lyp_path}")
    return names


def load(path, cell_name):
    if not os.path.exists(path):
        raise MatchError(f"missing GDS {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MatchError(f"unreadable GDS {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise MatchError(f"no cell {cell_name} in {path}")
    return layout, cell


def drawn_layers(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 0 and not kdb.Region(cell.begin_shapes_rec(index)).is_empty():
            found.add((info.layer, info.datatype))
    return found


def region(layout, cell, key):
    index = layout.find_layer(key[0], key[1])
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def differences(ours, theirs, names):
    """Each drawing-purpose layer of either cell where the two differ, with one place in um."""
    (our_layout, our_cell), (their_layout, their_cell) = ours, theirs
    if our_layout.dbu != their_layout.dbu:
        raise MatchError(f"database units differ: {our_layout.dbu} against {their_layout.dbu}")
    ours_drawn = drawn_layers(our_layout, our_cell)
    theirs_drawn = drawn_layers(their_layout, their_cell)
    unnamed = [
        f"{key[0]}/{key[1]} in {cell.name}"
        for drawn, cell in ((ours_drawn, our_cell), (theirs_drawn, their_cell))
        for key in sorted(drawn)
        if key not in names
    ]
    if unnamed:
        raise MatchError(f"layers drawn without a name in the layer properties: {', '.join(unnamed)}")
    found = []
    for key in sorted(ours_drawn | theirs_drawn):
        xor = region(our_layout, our_cell, key) ^ region(their_layout, their_cell, key)
        if xor.is_empty():
            continue
        box = next(iter(xor.each())).bbox()
        x = box.center().x * our_layout.dbu
        y = box.center().y * our_layout.dbu
        found.append(f"{names[key]} {key[0]}/{key[1]} at ({x:.3f}, {y:.3f}) um")
    return found
