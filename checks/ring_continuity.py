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


def ring_problems(ring, channels, cont, metal1, dbu):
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
    if closed_loop(metal1 & band, channels) is None:
        place = next(iter((band - metal1).each()), None)
        at = "" if place is None else f" near ({place.bbox().center().x * dbu:.3f}, {place.bbox().center().y * dbu:.3f}) um"
        found.append(f"the Metal1 strap over the ring does not close{at}")
    return found


def problems(layout, cell, names):
    """What keeps each guard ring of the cell from being one closed, contacted, strapped loop of tap diffusion."""
    get = lambda name: flat(layout, cell, names[name])  # noqa: E731
    activ, poly, cont, metal1, psd, nwell = (get(name) for name in NEEDED)
    channels = activ & poly
    if channels.is_empty():
        return ["no transistor channel to guard"]
    tap = ((activ & psd) - nwell) + ((activ & nwell) - psd)
    tap.merge()
    found = []
    guarded = kdb.Region()
    for polygon in tap.each_merged():
        if polygon.holes() == 0:
            continue
        inside = channels & kdb.Region(polygon).hulls()
        if inside.is_empty():
            continue
        guarded += inside
        where = polygon.bbox().center()
        for line in ring_problems(polygon, inside, cont, metal1, layout.dbu):
            found.append(f"{line} (ring around ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um)")
    outside = channels - guarded
    if not outside.is_empty():
        place = next(iter(outside.each())).bbox().center()
        found.insert(0, f"no closed loop of tap diffusion around the channel at ({place.x * layout.dbu:.3f}, {place.y * layout.dbu:.3f}) um")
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
            print(f"ring: PASS {cell_name}: every channel inside a closed, contacted and strapped loop")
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
