# Layout drawing primitives

import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2),
              "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, enclosure on the short side, enclosure on the long side
CUTS = {
    "m1": ("via1", 0.19, 0.29, 0.01, 0.05),
    "m2": ("via2", 0.19, 0.29, 0.01, 0.05),
    "m3": ("via3", 0.19, 0.29, 0.01, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.01, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42, 0.42),
}


def snap(value):
    return round(value / 0.005) * 0.005


def box_at(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


class Drawing:
    """One block's layout: its top cell and the kit's PCells placed in it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.mos_cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1, cell=None):
        box = box_at(x0, y0, x1, y1)
        (cell or self.top).shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, size, space, short, long, box, cell=None):
        width, height = box.width(), box.height()
        margin_x = long if width - size >= 2 * long else short
        margin_y = long if margin_x == short or height - size >= 2 * long else short
        count_x = int((width - 2 * margin_x + space) // (size + space) + 1e-9)
        count_y = int((height - 2 * margin_y + space) // (size + space) + 1e-9)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for {name} in {box}")

        # snap the array once so that every cut keeps its exact size and pitch
        x0 = snap(box.left + (width - count_x * size - (count_x - 1) * space) / 2)
        y0 = snap(box.bottom + (height - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(name, x, y, x + size, y + size, cell)

    def stack(self, box, lower, upper, cell=None):
        """Metal on every level from lower to upper over box, with the cuts between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.rect(METALS[index], box.left, box.bottom, box.right, box.top, cell)
        for index in range(first, last):
            self.cuts(*CUTS[METALS[index]], box, cell)

    def hline(self, name, x0, x1, y, width):
        return self.rect(name, x0, y - width / 2, x1, y + width / 2)

    def vline(self, name, x, y0, y1, width):
        return self.rect(name, x - width / 2, y0, x + width / 2, y1)

    def label(self, name, text, x, y):
        index = self.layout.layer(*PIN_LAYERS[name])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found")
        return cell

    def place(self, cell, x, y, mirror=False, rotation=0, parent=None):
        trans = db.DTrans(rotation, mirror, db.DVector(x, y))
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def m1_boxes(self, cell):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(8, 0)).each()),
                      key=lambda box: (box.left, box.bottom))

    def mos(self, kind, width, length, fingers=1):
        """A kit MOS PCell with its fingers strapped: gate on a Metal1 bar above, sources on a
        Metal1 bar below, drains on a Metal2 strap across the middle. Returns the cell and its
        terminal boxes."""
        key = (kind, width, length, fingers)
        if key in self.mos_cells:
            return self.mos_cells[key]
        device = self.pcell(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers)
        cell = self.layout.create_cell(f"{self.name}_{kind}_{len(self.mos_cells)}")
        self.place(device, 0, 0, parent=cell)
        finger = width / fingers
        strips = [box for box in self.m1_boxes(device) if abs(box.height() - finger) < 1e-6]
        strips = sorted({(round(box.left, 3), box) for box in strips}, key=lambda item: item[0])
        strips = [box for _, box in strips]
        gates = sorted((shape.dbbox() for shape in device.shapes(self.layout.layer(5, 0)).each()),
                       key=lambda box: box.left)

        # gate bar over the finger ends
        left = min(gates[0].left, gates[0].center().x - 0.25)
        right = max(gates[-1].right, gates[-1].center().x + 0.25)
        self.rect("gatpoly", left, finger + 0.18, right, finger + 0.5, cell)
        bar = db.DBox(left, finger + 0.18, right, finger + 0.5)
        self.cuts("cont", 0.16, 0.2, 0.07, 0.07, bar, cell)
        gate = self.rect("m1", left, finger + 0.21, right, finger + 0.47, cell)

        # sources join below the active area
        sources, drains = strips[0::2], strips[1::2]
        for box in sources:
            self.rect("m1", box.left, -0.5, box.right, 0, cell)
        source = self.rect("m1", sources[0].left, -0.5, sources[-1].right, -0.2, cell)

        # drains join on Metal2 across the middle
        height = min(0.6, finger)
        middle = finger / 2
        for box in drains:
            pad = self.rect("m1", box.center().x - 0.145, middle - height / 2,
                            box.center().x + 0.145, middle + height / 2, cell)
            self.cuts("via1", 0.19, 0.29, 0.01, 0.05, pad, cell)
        drain = self.rect("m2", drains[0].center().x - 0.2, middle - height / 2,
                          drains[-1].center().x + 0.2, middle + height / 2, cell)
        self.mos_cells[key] = (cell, {"g": gate, "s": source, "d": drain, "box": cell.dbbox()})
        return self.mos_cells[key]

    def place_mos(self, kind, size, x, y, fingers=1, mirror=False):
        cell, pins = self.mos(kind, size[0], size[1], fingers)
        trans = self.place(cell, x, y, mirror=mirror)
        return {name: box.transformed(trans) for name, box in pins.items()}

    def tie(self, x0, y0, x1, y1):
        """Substrate tie over a rectangle, its Metal1 returned."""
        self.place(self.pcell("ptap1", w=(x1 - x0) * 1e-6, l=(y1 - y0) * 1e-6), x0, y0)
        return db.DBox(x0 + 0.08, y0 + 0.03, x1 - 0.08, y1 - 0.03)

    def well_tie(self, x0, y0, x1, y1):
        self.place(self.pcell("ntap1", w=(x1 - x0) * 1e-6, l=(y1 - y0) * 1e-6), x0, y0)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")


STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def standard_cell(drawing, name):
    """A kit standard cell copied, under its own name, from the kit's GDS into the drawing."""
    cell = drawing.layout.cell(name)
    if cell is not None:
        return cell
    library = db.Layout()
    library.read(STDCELL_GDS)
    source = library.cell(name)
    if source is None:
        raise RuntimeError(f"standard cell {name} not found in {STDCELL_GDS}")
    cell = drawing.layout.create_cell(name)
    cell.copy_tree(source)
    return cell
