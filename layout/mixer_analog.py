# Analog top layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import PIN_LAYERS, Drawing, box_at  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_analog.gds"
BLOCKS = os.path.dirname(OUTPUT)
LAYER_NAMES = {spec: name for name, spec in PIN_LAYERS.items()}

# Floorplan
# The LO buffer, core, trim DAC and comparator are stacked on one vertical axis, from the bottom
# edge, where the RF and LO inputs come in, to the top edge, where the logic and the IF leave.
# The bias block stands to the left of the core. Every gap leaves room for the routes through it.
AXIS = 230.0
LO_GAP = 10.0
IF_GAP = 6.0
COMPARATOR_GAP = 8.0
BIAS_GAP = 14.0
EDGE = 4.0

d = Drawing("mixer_analog")


class Block:
    """A drawn block, copied into the top and placed, with its pins in the top's coordinates."""

    def __init__(self, name):
        source = db.Layout()
        source.read(os.path.join(BLOCKS, f"{name}.gds"))
        top = source.cell(name)
        if top is None:
            raise RuntimeError(f"{name}.gds has no cell {name}")
        self.name = name
        self.cell = d.layout.create_cell(name)
        self.cell.copy_tree(top)
        self.box = self.cell.dbbox()
        self.local_pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            layer = LAYER_NAMES.get((info.layer, info.datatype))
            for shape in top.shapes(index).each(db.Shapes.STexts):
                point = shape.dtext.trans.disp
                self.local_pins.setdefault(shape.dtext.string, []).append((layer, point.x, point.y))
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y
        d.place(self.cell, x, y)

    def pin(self, name, index=0):
        layer, x, y = self.local_pins[name][index]
        return layer, self.x + x, self.y + y

    def axis(self, left, right):
        """x of the block's own axis, halfway between two of its pins."""
        return (self.local_pins[left][0][1] + self.local_pins[right][0][1]) / 2


def wire(layer, points, width):
    """A Manhattan path through the points, one rectangle a segment with square ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment {x0, y0} to {x1, y1} is not Manhattan")
        half = width / 2
        d.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(lower, upper, x, y, size=1.0):
    d.stack(box_at(x - size / 2, y - size / 2, x + size / 2, y + size / 2), lower, upper)


def label(layer, text, x, y):
    d.label(layer, text, x, y)


# Read the blocks
lo = Block("lo_buffer")
core = Block("core")
dac = Block("trim_dac")
cmp = Block("comparator")

# Place them on the axis
lo.place(AXIS - lo.axis("lo_p", "lo_n"), EDGE)
core.place(AXIS - core.axis("lo_p", "lo_n"), lo.y + lo.box.top + LO_GAP)
dac.place(AXIS - dac.axis("if_p", "if_n"), core.y + core.box.top + IF_GAP)
cmp.place(AXIS - cmp.axis("in_p", "in_n"), dac.y + dac.box.top + COMPARATOR_GAP)
top_edge = cmp.y + cmp.box.top + EDGE

print(f"placed lo_buffer at {lo.x:.2f} {lo.y:.2f}, core at {core.x:.2f} {core.y:.2f}, "
      f"trim_dac at {dac.x:.2f} {dac.y:.2f}, comparator at {cmp.x:.2f} {cmp.y:.2f}")

# LO routes, mirror images of each other on TopMetal1
# Each leaves the buffer's pin, jogs out to the core's pin halfway up the gap and rises into it.
lo_lengths = []
for net in ("lo_p", "lo_n"):
    _, x0, y0 = lo.pin(net)
    _, x1, y1 = core.pin(net)
    via("m5", "tm1", x0, y0, 2.0)
    middle = (lo.y + lo.box.top + core.y) / 2
    points = [(x0, y0), (x0, middle), (x1, middle), (x1, y1)]
    wire("tm1", points, 2.0)
    lo_lengths.append(sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:])))
print(f"LO routes: {lo_lengths[0]:.2f} and {lo_lengths[1]:.2f} um")

# LO inputs straight down to the bottom edge
for net in ("lo_in_p", "lo_in_n"):
    layer, x, y = lo.pin(net)
    wire(layer, [(x, 0.0), (x, y)], 2.0)
    label(layer, net, x, 0.5)

# RF pins down the core's corners to the bottom edge, past the LO buffer
for net in ("rf_p", "rf_n"):
    layer, x, y = core.pin(net)
    wire(layer, [(x, 0.0), (x, y)], 0.8)
    label(layer, net, x, 0.5)

# IF lines up from the core through the DAC, into the comparator and on to the top edge
# The pair rises as mirror images; over the comparator it runs on TopMetal1 to the IF pins.
for net, input_net in (("if_p", "in_p"), ("if_n", "in_n")):
    _, x0, y0 = core.pin(net)
    _, x1, y1 = dac.pin(net)
    wire("m5", [(x0, y0), (x0, y1)], 1.0)
    dac_top = dac.y + dac.box.top
    layer, x2, y2 = cmp.pin(input_net)
    turn = dac_top + COMPARATOR_GAP / 2
    wire("m5", [(x0, dac_top - 0.5), (x0, turn)], 1.0)
    via("m4", "m5", x0, turn)
    wire("m4", [(x0, turn), (x2, turn)], 1.0)
    via(layer, "m4", x2, turn)
    wire(layer, [(x2, turn), (x2, y2)], 0.8)
    via("m5", "tm1", x0, turn, 2.0)
    wire("tm1", [(x0, turn), (x0, top_edge)], 2.0)
    label("tm1", net, x0, top_edge - 0.5)

# write
d.write(OUTPUT)
