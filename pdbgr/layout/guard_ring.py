"""Guard ring primitive"""

from pdbgr.geometry import rectangular_ring


def guard_ring(kit, layout, cell, half_x, half_y, width=0.41, kind="ptap", inner_li=0.0):
    """Tap ring around a centred clear box, contacted on li1 and strapped on met1.

    The ring's inner edge lies at half_x, half_y; inner_li widens its li1
    inward so that it can meet straps inside. Returns the outer half-widths.
    """
    outer_x, outer_y = half_x + width, half_y + width
    sides = rectangular_ring(half_x, half_y, outer_x, outer_y)
    enclose = kit.rules["met1.enclose_mcon"]
    space = kit.rules["mcon.space"]
    for x1, y1, x2, y2 in sides:
        kit.contacted_diffusion(layout, cell, kind, x1, y1, x2, y2)
        kit.box(layout, cell, "met1", x1, y1, x2, y2)

    # mcon rows: the side rows stop short of the full-width rows
    for index, (x1, y1, x2, y2) in enumerate(sides):
        end = enclose + (space if index >= 2 else 0)
        if index >= 2:
            kit.cuts(layout, cell, "mcon", x1 + enclose, y1 + end, x2 - enclose, y2 - end)
        else:
            kit.cuts(layout, cell, "mcon", x1 + enclose, y1 + enclose, x2 - enclose, y2 - enclose)

    if inner_li:
        for x1, y1, x2, y2 in rectangular_ring(half_x - inner_li, half_y - inner_li, half_x, half_y):
            kit.box(layout, cell, "li", x1, y1, x2, y2)
    return outer_x, outer_y

