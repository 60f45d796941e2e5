from dataclasses import dataclass

import klayout.db as kdb

from . import tech


@dataclass
class Pin:
    net: str
    metal: str
    box: tuple  # (x0, y0, x1, y1) in nm, as drawn on the pin datatype


class Drawing:
    """One cell being drawn, with the nets its metal is meant to carry."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pins = []
        self.channels = []  # (device, x0, y0, x1, y1) of every drawn finger

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        coordinates = [tech.snap(v) for v in (x0, y0, x1, y1)]
        return self.cell.shapes(self.layer(spec)).insert(kdb.Box(*coordinates))

    def mark(self, shape, family):
        """Names the primitive on a device shape, so the matching check finds the group without hints."""
        shape.set_property(tech.MARK, f"loupgen {family}")

    def via(self, spec, x, y):
        half = tech.VIA_SIZE // 2
        self.box(spec, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        half = tech.CONT_SIZE // 2
        self.box(tech.CONT, x - half, y - half, x + half, y + half)

    def pin(self, metal, net, x0, y0, x1, y1):
        layer, _ = tech.METALS[metal]
        box = self.box((layer, tech.PIN_DATATYPE), x0, y0, x1, y1).box
        text = kdb.Text(net, kdb.Trans(kdb.Point(tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2))))
        self.cell.shapes(self.layer((layer, tech.TEXT_DATATYPE))).insert(text)
        self.pins.append(Pin(net, metal, (box.left, box.bottom, box.right, box.top)))

    def bbox(self):
        return self.cell.bbox()
