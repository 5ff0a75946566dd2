"""Drawing primitives shared by the block scripts: kit layers, PCells, vias, gate heads and well ties."""
import os

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "nwell": (31, 0), "tgo": (44, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}


class Device:
    def __init__(self, canvas, cell, trans, turned):
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        along = (lambda b: b.center().y) if turned else (lambda b: b.center().x)
        shapes = lambda layer: sorted((trans * s.dbox for s in cell.shapes(canvas.layer(layer)).each()), key=along)
        self.strips = shapes("m1")
        self.gates = shapes("poly")


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width=0.3):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def via(self, kind, x, y, below=(0.2, 0.2), above=(0.2, 0.2)):
        lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[kind]
        self.box(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - below[0], y - below[1], x + below[0], y + below[1])
        self.box(upper, x - above[0], y - above[1], x + above[0], y + above[1])

    def via1(self, x, y):
        self.via("via1", x, y, below=(0.145, 0.145))

    def via2(self, x, y):
        self.via("via2", x, y)

    def via3(self, x, y):
        self.via("via3", x, y)

    def strip_via(self, strip, y):
        # a source or drain strip is 0.16 um wide, so the pad widens it to enclose the via
        self.via("via1", strip.center().x, y, below=(0.105, 0.145))

    def row_via(self, strip, x):
        self.via("via1", x, strip.center().y, below=(0.145, 0.105))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def mos(self, kind, w, l, fingers, x, y, turned=False):
        # (x, y) is the lower left corner of the active area, turned or not; w is one finger's width
        cell = self.pcell(kind, w=f"{w * fingers:g}u", l=f"{l:g}u", ng=str(fingers))
        if turned:
            return Device(self, cell, db.DCplxTrans(1, 90, False, x + w, y), True)
        return Device(self, cell, db.DCplxTrans(1, 0, False, x, y), False)

    def gate_head(self, gate, side, reach=0.44):
        if side == "below":
            x, y = gate.center().x, gate.bottom - reach + 0.2
            self.box("poly", gate.left, gate.bottom - reach, gate.right, gate.bottom)
        elif side == "above":
            x, y = gate.center().x, gate.top + reach - 0.2
            self.box("poly", gate.left, gate.top, gate.right, gate.top + reach)
        else:
            x, y = gate.left - reach + 0.2, gate.center().y
            self.box("poly", gate.left - reach, gate.bottom, gate.left, gate.top)
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        return x, y

    def tap(self, kind, x1, x2, y):
        # a horizontal strip 1 um wide, lower edge at y
        cell = self.pcell(kind, w="1u", l=f"{x2 - x1:g}u")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90, False, x2, y)))

    def tap_to_rail(self, x, y, width):
        for dx in [d for d in (-0.45, 0.0, 0.45) if abs(d) + 0.3 < width / 2]:
            self.via1(x + dx, y - 0.21)
            self.via1(x + dx, y + 0.21)
            self.via2(x + dx, y)
        self.hline("m2", x - width / 2, x + width / 2, y, 0.8)

    def rail_vias(self, x, y, rail_track):
        if rail_track:
            self.via("via1", x, y - 0.25, below=(0.105, 0.145))
            self.via("via1", x, y + 0.25, below=(0.105, 0.145))
        else:
            self.via2(x, y - 0.25)
            self.via2(x, y + 0.25)

    def tie_dummy(self, unit):
        x, y = self.gate_head(unit.gates[0], "below")
        source = unit.strips[0]
        self.box("m1", source.left, y - 0.13, x + 0.13, y + 0.13)
        self.box("m1", source.left, y - 0.13, source.right, source.bottom)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
