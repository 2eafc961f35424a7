"""BJT array primitive"""

import klayout.db as db

from pdbgr.geometry import rectangular_ring
from pdbgr.layout import Drawn, add_port, new_layout
from pdbgr.layout.guard_ring import guard_ring

PITCH = 7.0
RING_CLEARANCE = 0.30


def bjt_array(kit_name="sky130", name="bjt_array"):
    """3 x 3 pnp units, Q1 in the centre and Q2 around it, in a substrate ring."""
    kit, layout = new_layout(kit_name)
    top = layout.create_cell(name)
    unit, _ = kit.pnp_unit(layout)
    ports = []
    devices = []

    # units
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            x, y = column * PITCH, row * PITCH
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            emitter = "E1" if (row, column) == (0, 0) else "E2"
            devices.append((f"Q{'1' if emitter == 'E1' else '2'}_{row + 1}{column + 1}", emitter))
            emitter_pad(kit, layout, top, x, y)
            base_strap(kit, layout, top, x, y)

    # Q2 emitters joined on met2
    half = PITCH + 0.5
    for x1, y1, x2, y2 in rectangular_ring(PITCH - 0.5, PITCH - 0.5, half, half):
        kit.box(layout, top, "met2", x1, y1, x2, y2)

    # substrate ring, its li1 meeting the base straps
    edge = 1.5 * PITCH
    outer, _ = guard_ring(kit, layout, top, edge + RING_CLEARANCE, edge + RING_CLEARANCE,
                          inner_li=RING_CLEARANCE)

    pad = kit.pnp_emitter / 2 - 0.12
    add_port(kit, layout, top, ports, "E1", "met2", (-pad, -pad, pad, pad))
    add_port(kit, layout, top, ports, "E2", "met2", (PITCH - pad, -pad, PITCH + pad, pad))
    ring = edge + RING_CLEARANCE
    add_port(kit, layout, top, ports, "VSS", "met1", (-outer, -0.2, -ring, 0.2))

    return Drawn(layout, top, ports, drawn_spice(name, kit.pnp_model, devices))


def emitter_pad(kit, layout, cell, x, y):
    pad = kit.pnp_emitter / 2 - 0.12
    enclose = kit.rules["met.enclose_via"]
    kit.cuts(layout, cell, "via", x - pad + enclose, y - pad + enclose, x + pad - enclose, y + pad - enclose)
    kit.box(layout, cell, "met2", x - pad, y - pad, x + pad, y + pad)


def base_strap(kit, layout, cell, x, y):
    """li1 frame from the base ring out to the middle of the channel."""
    inner = kit.pnp_emitter / 2 + 0.40
    for x1, y1, x2, y2 in rectangular_ring(inner, inner, PITCH / 2, PITCH / 2):
        kit.box(layout, cell, "li", x + x1, y + y1, x + x2, y + y2)


def drawn_spice(name, model, devices):
    lines = [f".subckt {name} E1 E2 VSS"]
    lines += [f"X{device} VSS VSS {emitter} {model}" for device, emitter in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
