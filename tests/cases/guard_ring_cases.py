"""Guard-ring test layouts"""

import klayout.db as db

from pdbgr.kits import kit as kit_adapter
from pdbgr.layout.bjt_array import PITCH, RING_CLEARANCE, bjt_array

KIT = kit_adapter("sky130")
UM = 1000


def built():
    drawn = bjt_array("sky130")
    return drawn.layout, drawn.cell


def layer(layout, name):
    return KIT.layer(layout, name)


def ring_inner(cell, layout):
    """Inner half-width of the array's ring in dbu."""
    return round((1.5 * PITCH + RING_CLEARANCE) * UM)


def bottom_row(layout, cell):
    """Licon shapes of the ring's bottom side, left to right."""
    inner = ring_inner(cell, layout)
    shapes = [shape for shape in cell.shapes(layer(layout, "licon")).each() if shape.box.top <= -inner]
    return sorted(shapes, key=lambda shape: shape.box.left)


def left_row(layout, cell):
    inner = ring_inner(cell, layout)
    shapes = [shape for shape in cell.shapes(layer(layout, "licon")).each()
              if shape.box.right <= -inner and -inner < shape.box.bottom < inner]
    return sorted(shapes, key=lambda shape: shape.box.bottom)


def slot(layout, cell, width_um):
    """Cut the ring's left side across with a slot of the given width."""
    index = layer(layout, "tap")
    inner = ring_inner(cell, layout)
    cut = db.Region(db.Box(-inner - 2 * UM, 0, -inner + 10, round(width_um * UM)))
    taps = db.Region(cell.shapes(index)) - cut
    cell.shapes(index).clear()
    cell.shapes(index).insert(taps)


def short_row(layout, cell):
    """Drop the last contact of the left side, so the row ends one pitch early."""
    cell.shapes(layer(layout, "licon")).erase(left_row(layout, cell)[-1])


def widen(layout, cell, index, gap_um):
    """Drop contact index of the bottom row and pull the next one in to leave gap_um."""
    row = bottom_row(layout, cell)
    removed, following = row[index], row[index + 1]
    before = row[index - 1].box.right
    shift = following.box.left - before - round(gap_um * UM)
    licon = cell.shapes(layer(layout, "licon"))
    licon.erase(removed)
    licon.replace(following, following.box.moved(-shift, 0))


def write(layout, path):
    layout.write(str(path))
    return path
