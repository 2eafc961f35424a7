"""Layout primitives over klayout.db"""

from dataclasses import dataclass, field

import klayout.db as db

from pdbgr.kits import kit as kit_adapter


@dataclass
class Port:
    name: str
    layer: str
    box: tuple
    net: str


@dataclass
class Drawn:
    layout: db.Layout
    cell: db.Cell
    ports: list = field(default_factory=list)
    spice: str = ""

    def write(self, path):
        self.layout.write(str(path))


def new_layout(kit_name):
    kit = kit_adapter(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    return kit, layout


def add_port(kit, layout, cell, ports, name, metal, box):
    x1, y1, x2, y2 = box
    kit.label(layout, cell, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)
    ports.append(Port(name, metal, box, name))
