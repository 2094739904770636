"""Boxes, labels, contacts and vias of a cell that a layout script draws on the kit's layers."""

import klayout.db as db

from glassbias.layers import CUTS, METALS, pin, text

# by level: level 1 is Metal1, and via N joins levels N and N + 1
METAL = {level: METALS[name] for level, name in enumerate(METALS, 1)}
PIN = {level: pin(name) for level, name in enumerate(METALS, 1)}
TEXT = {level: text(name) for level, name in enumerate(METALS, 1)}
VIA = {level: CUTS[name][0] for level, name in enumerate(list(CUTS)[1:], 1)}
CONTACT = CUTS["contact"][0]


class Drawing:
    def __init__(self, name, grid=None, label_size=0.16):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.grid = grid
        self.label_size = label_size

    def snap(self, value):
        return value if self.grid is None else round(value / self.grid) * self.grid

    def box(self, layer, x1, y1, x2, y2):
        x1, x2, y1, y2 = (self.snap(value) for value in (min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, level, name, x, y, pin=False, size=None):
        self.top.shapes(self.layout.layer(*TEXT[level])).insert(db.DText(name, db.DTrans(db.DVector(self.snap(x), self.snap(y)))))
        if pin:
            width, height = size or (self.label_size, self.label_size)
            self.box(PIN[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contacts(self, x1, y1, x2, y2, inside=0.07, inside_y=None):
        """Contacts of 0.16 um at 0.34 um pitch, inside the box by a margin"""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)

        def centres(low, high, margin):
            count = max(1, int((high - low - 2 * margin - 0.16) / 0.34 + 1e-6) + 1)
            start = round(((low + high) / 2 - (count - 1) * 0.17) / 0.005) * 0.005
            return [start + 0.34 * index for index in range(count)]
        for x in centres(x1, x2, inside):
            for y in centres(y1, y2, inside if inside_y is None else inside_y):
                self.box(CONTACT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, level, x, y, pad=0.0):
        """One via from metal level to level + 1, with square pads where asked"""
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad:
            for metal in (level, level + 1):
                self.box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
