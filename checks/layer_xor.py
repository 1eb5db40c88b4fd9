import os
import re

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
    text = open(lyp_path).read()
    names = {}
    for block in text.split("<properties>")[1:]:
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            names[(int(source.group(1)), int(source.group(2)))] = name.group(1)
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
    found = []
    keys = sorted(drawn_layers(our_layout, our_cell) | drawn_layers(their_layout, their_cell))
    for key in keys:
        xor = region(our_layout, our_cell, key) ^ region(their_layout, their_cell, key)
        if xor.is_empty():
            continue
        box = next(iter(xor.each())).bbox()
        x = box.center().x * our_layout.dbu
        y = box.center().y * our_layout.dbu
        name = names.get(key, "unnamed")
        found.append(f"{name} {key[0]}/{key[1]} at ({x:.3f}, {y:.3f}) um")
    return found
