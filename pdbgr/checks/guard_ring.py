"""Guard-ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from pdbgr.kits import kit as kit_adapter


class GuardRingError(Exception):
    pass


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: not a readable GDS file ({error})") from None
    if not layout.has_cell(name):
        raise GuardRingError(f"{path}: no cell named {name}")
    return layout, layout.cell(name)


def region(layout, cell, kit, name):
    number, datatype = kit.layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def max_gap(kit):
    """Gap that one missing contact leaves in a row at minimum pitch."""
    return kit.rules["licon.size"] + 2 * kit.rules["licon.space"]


def check(path, name, kit_name="sky130"):
    kit = kit_adapter(kit_name)
    layout, cell = read_cell(path, name)
    dbu = layout.dbu

    devices = region(layout, cell, kit, "pnpid")
    if devices.is_empty():
        raise GuardRingError(f"{name}: no bipolar marker (PNPID), so there is no array to enclose")
    array = db.Region(devices.bbox())

    taps = region(layout, cell, kit, "tap") & region(layout, cell, kit, "psdm")
    taps = (taps - region(layout, cell, kit, "nwell")).merged()
    rings = [polygon for polygon in taps.each()
             if any((array - hole_of(polygon, index)).is_empty() for index in range(polygon.holes()))]
    if not rings:
        raise GuardRingError(f"{name}: no closed ring of substrate tap around the BJT array")
    ring = min(rings, key=lambda polygon: polygon.area())

    inner, outer = annulus(ring, name)
    contacts = region(layout, cell, kit, "licon") & db.Region(ring)
    gap, where = largest_gap(inner, outer, [box for box in (p.bbox() for p in contacts.each())])
    limit = max_gap(kit)
    gap_um, limit_um = gap * dbu, limit
    if gap_um >= limit_um - 1e-9:
        x, y = where
        raise GuardRingError(
            f"{name}: the ring's contact row leaves a gap of {gap_um:.3f} um near "
            f"({x * dbu:.3f}, {y * dbu:.3f}); one missing contact leaves {limit_um:.3f} um")
    return {"cell": name, "contacts": contacts.count(), "largest_gap_um": round(gap_um, 4),
            "limit_um": round(limit_um, 4)}


def hole_of(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def annulus(ring, name):
    hull = db.Polygon(list(ring.each_point_hull()))
    if ring.holes() != 1 or not hull.is_box() or not db.Polygon(list(ring.each_point_hole(0))).is_box():
        raise GuardRingError(f"{name}: the guard ring is not a rectangular annulus, which this check measures")
    return db.Polygon(list(ring.each_point_hole(0))).bbox(), hull.bbox()


def largest_gap(inner, outer, contacts):
    """Largest uncontacted stretch of the ring's centre line, walked once around."""
    left = (inner.left + outer.left) // 2
    right = (inner.right + outer.right) // 2
    bottom = (inner.bottom + outer.bottom) // 2
    top = (inner.top + outer.top) // 2
    width, height = right - left, top - bottom

    # centre line as four segments: bottom, right, top, left, anticlockwise
    sides = [
        (0, lambda b: b.bottom >= outer.bottom and b.top <= inner.bottom, lambda b: (b.left - left, b.right - left), width),
        (width, lambda b: b.left >= inner.right and b.right <= outer.right, lambda b: (b.bottom - bottom, b.top - bottom), height),
        (width + height, lambda b: b.bottom >= inner.top and b.top <= outer.top, lambda b: (right - b.right, right - b.left), width),
        (2 * width + height, lambda b: b.left >= outer.left and b.right <= inner.left, lambda b: (top - b.top, top - b.bottom), height),
    ]
    covered = []
    for start, on_side, span, length in sides:
        for box in contacts:
            if on_side(box):
                low, high = span(box)
                low, high = max(low, 0), min(high, length)
                if low < high:
                    covered.append((start + low, start + high))
    perimeter = 2 * (width + height)
    if not covered:
        return perimeter, (left, bottom)
    covered.sort()

    # merge, then measure every gap, the last one wrapping round
    merged = [list(covered[0])]
    for low, high in covered[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    gaps = [(merged[index + 1][0] - merged[index][1], merged[index][1]) for index in range(len(merged) - 1)]
    gaps.append((merged[0][0] + perimeter - merged[-1][1], merged[-1][1]))
    gap, at = max(gaps)
    return gap, point_on(at % perimeter, left, bottom, width, height)


def point_on(distance, left, bottom, width, height):
    if distance < width:
        return left + distance, bottom
    distance -= width
    if distance < height:
        return left + width, bottom + distance
    distance -= height
    if distance < width:
        return left + width - distance, bottom + height
    return left, bottom + height - (distance - width)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a BJT array is closed by a contacted substrate ring.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.kit)
    except Exception as error:
        print(f"guard ring: FAIL {error}", file=sys.stderr)
        return 1
    print(f"guard ring: pass {result['cell']}, {result['contacts']} contacts, "
          f"largest gap {result['largest_gap_um']} um (below {result['limit_um']} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
