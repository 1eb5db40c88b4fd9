import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layer_xor import MatchError, kdb, layer_names, load  # noqa: E402

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
NEEDED = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "pSD.drawing", "NWell.drawing"]


def layers(lyp_path):
    by_name = {name: key for key, name in layer_names(lyp_path).items()}
    missing = [name for name in NEEDED if name not in by_name]
    if missing:
        raise MatchError(f"{lyp_path} does not define {', '.join(missing)}")
    return by_name


def flat(layout, cell, key):
    index = layout.find_layer(key[0], key[1])
    result = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def encloses(polygon, region):
    """The polygon's holes, filled, cover every shape of the region."""
    if polygon.holes() == 0:
        return False
    filled = kdb.Region(polygon).hulls()
    return (region - filled).is_empty()


def closed_loop(region, channels):
    """The polygon of the region that closes around every channel, or None."""
    for polygon in region.each_merged():
        if encloses(polygon, channels):
            return polygon
    return None


def problems(layout, cell, names):
    """What keeps the cell's guard ring from being one closed, contacted, strapped loop of tap diffusion."""
    get = lambda name: flat(layout, cell, names[name])  # noqa: E731
    activ, poly, cont, metal1, psd, nwell = (get(name) for name in NEEDED)
    channels = activ & poly
    if channels.is_empty():
        return ["no transistor channel to guard"]
    tap = ((activ & psd) - nwell) + ((activ & nwell) - psd)
    tap.merge()
    ring = closed_loop(tap, channels)
    if ring is None:
        return ["no closed loop of tap diffusion around every channel"]
    found = []
    band = kdb.Region(ring)
    box = ring.bbox()
    hole = (band.hulls() - band).bbox()
    width = min(hole.left - box.left, box.right - hole.right, hole.bottom - box.bottom, box.top - hole.top)
    sides = {
        "bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + width),
        "top": kdb.Box(box.left, box.top - width, box.right, box.top),
        "left": kdb.Box(box.left, box.bottom + width, box.left + width, box.top - width),
        "right": kdb.Box(box.right - width, box.bottom + width, box.right, box.top - width),
    }
    contacts = cont & band
    for side, area in sides.items():
        if (contacts & kdb.Region(area)).is_empty():
            found.append(f"no contact on the {side} side of the ring")
    strap = metal1 & band
    if closed_loop(strap, channels) is None:
        where = band - metal1
        place = next(iter(where.each()), None)
        at = "" if place is None else f" near ({place.bbox().center().x * layout.dbu:.3f}, {place.bbox().center().y * layout.dbu:.3f}) um"
        found.append(f"the Metal1 strap over the ring does not close{at}")
    return found


def check(paths, lyp_path=LYP):
    names = layers(lyp_path)
    failed = 0
    for path in paths:
        cell_name = os.path.splitext(os.path.basename(path))[0]
        try:
            layout, cell = load(path, cell_name)
            found = problems(layout, cell, names)
        except MatchError as error:
            found = [str(error)]
        for line in found:
            print(f"ring: FAIL {cell_name}: {line}")
        if found:
            failed += 1
        else:
            print(f"ring: PASS {cell_name}: one closed, contacted and strapped loop")
    return failed


def main(argv):
    if not argv:
        print("usage: ring_continuity.py CELL.gds ...")
        return 2
    try:
        return 1 if check(argv) else 0
    except MatchError as error:
        print(f"ring: FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
