"""SKY130 kit adapter"""

import klayout.db as db

from pdbgr.geometry import rectangular_ring

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "pnpid": (82, 44),
}

# Rule values in um, from the SKY130 design rules
RULES = {
    "grid": 0.005,
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.enclose_diff": 0.18,
    "diff.width": 0.15,
    "difftap.space": 0.27,
    "tap.nwell_space": 0.13,
    "implant.enclose": 0.125,
    "implant.width": 0.38,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclose": 0.12,
    "li.width": 0.17,
    "li.space": 0.17,
    "li.enclose_licon": 0.08,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.enclose_mcon": 0.06,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "via.size": 0.15,
    "via.space": 0.17,
    "met.enclose_via": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
}

PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_EMITTER = 3.40


def grid(value):
    step = RULES["grid"]
    return round(round(value / step) * step, 6)


class Kit:
    name = "sky130"
    layers = LAYERS
    rules = RULES
    pnp_model = PNP_MODEL
    pnp_emitter = PNP_EMITTER

    def layer(self, layout, name):
        number, datatype = LAYERS[name]
        return layout.layer(number, datatype)

    def box(self, layout, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(layout, name)).insert(
            db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))

    def label(self, layout, cell, metal, text, x, y):
        cell.shapes(self.layer(layout, metal + ".label")).insert(
            db.DText(text, db.DTrans(grid(x), grid(y))))

    def cuts(self, layout, cell, cut, x1, y1, x2, y2):
        """Fill a box with the largest centred array of cuts."""
        size = RULES[cut + ".size"]
        pitch = size + RULES[cut + ".space"]
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        left = grid((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = grid((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layout, cell, cut, x, y, x + size, y + size)
        return columns * rows

    def contacted_diffusion(self, layout, cell, kind, x1, y1, x2, y2):
        """Diffusion or tap with its implant, licon array and li1 cover."""
        implant = {"pdiff": "psdm", "ptap": "psdm", "ntap": "nsdm"}[kind]
        active = "diff" if kind == "pdiff" else "tap"
        grow = RULES["implant.enclose"]
        inset = RULES["licon.diff_enclose"]
        self.box(layout, cell, active, x1, y1, x2, y2)
        self.box(layout, cell, implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        self.cuts(layout, cell, "licon", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        self.box(layout, cell, "li", x1, y1, x2, y2)

    def pnp_unit(self, layout):
        """One pnp_05v5 W3p40L3p40: p+ emitter in an n-well base ringed by n-tap."""
        cell = layout.create_cell("pnp_05v5_unit")
        half = PNP_EMITTER / 2
        gap = 0.40
        ring = 0.41
        inner = half + gap
        outer = inner + ring
        well = outer + 0.20

        # emitter
        self.contacted_diffusion(layout, cell, "pdiff", -half, -half, half, half)
        pad = half - 0.12
        enclose = RULES["met1.enclose_mcon"]
        self.cuts(layout, cell, "mcon", -pad + enclose, -pad + enclose, pad - enclose, pad - enclose)
        self.box(layout, cell, "met1", -pad, -pad, pad, pad)

        # base ring
        for x1, y1, x2, y2 in rectangular_ring(inner, inner, outer, outer):
            self.contacted_diffusion(layout, cell, "ntap", x1, y1, x2, y2)

        # base well and marker
        self.box(layout, cell, "nwell", -well, -well, well, well)
        self.box(layout, cell, "pnpid", -well, -well, well, well)
        return cell, well

