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
# The LO buffer, core, trim DAC and comparator stand on one vertical axis, from the bottom edge,
# where RF and LO come in, to the top edge, where the logic and the IF leave. The bias block
# stands at the left, its outputs facing a channel of tracks beside the core. vcc and vss run as
# Metal5 rails down the right edge.
AXIS = 230.0
EDGE = 4.0
LO_GAP = 10.0
IF_GAP = 6.0
COMPARATOR_GAP = 12.0
BIAS_X = 10.0
TRACK_X = 117.0
TRACK_PITCH = 2.2
VDD_LOGIC_X = 141.0
MUTE_X = 144.0
VCC_RAIL = (322.0, 326.0)
VSS_RAIL = (332.0, 340.0)

d = Drawing("mixer_analog")


class Block:
    """A drawn block copied into the top, with its pins in the top's coordinates."""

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

    @property
    def left(self):
        return self.x + self.box.left

    @property
    def right(self):
        return self.x + self.box.right

    @property
    def bottom(self):
        return self.y + self.box.bottom

    @property
    def top(self):
        return self.y + self.box.top


def wire(layer, points, width, edge=None):
    """A Manhattan path through the points, one rectangle a segment with square ends. A path
    that ends on the cell's edge ("top", "bottom" or "left") stops flush with it."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment {x0, y0} to {x1, y1} is not Manhattan")
        left, bottom = min(x0, x1) - half, min(y0, y1) - half
        right, top = max(x0, x1) + half, max(y0, y1) + half
        if edge == "top":
            top = min(top, top_edge)
        elif edge == "bottom":
            bottom = max(bottom, 0.0)
        elif edge == "left":
            left = max(left, 0.0)
        d.rect(layer, left, bottom, right, top)


def length(points):
    return sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))


def via(lower, upper, x, y, width=0.6, height=None):
    height = width if height is None else height
    d.stack(box_at(x - width / 2, y - height / 2, x + width / 2, y + height / 2), lower, upper)


# Read and place the blocks
lo = Block("lo_buffer")
core = Block("core")
dac = Block("trim_dac")
comparator = Block("comparator")
bias = Block("bias")

lo.place(AXIS - lo.axis("lo_p", "lo_n"), EDGE)
core.place(AXIS - core.axis("lo_p", "lo_n"), lo.top + LO_GAP)
dac.place(AXIS - dac.axis("if_p", "if_n"), core.top + IF_GAP)
comparator.place(AXIS - comparator.axis("in_p", "in_n"), dac.top + COMPARATOR_GAP)
bias.place(BIAS_X, EDGE - bias.box.bottom)
top_edge = comparator.top + EDGE
for block in (lo, core, dac, comparator, bias):
    print(f"placed {block.name} at {block.x:.2f} {block.y:.2f}")

# LO routes straight up on TopMetal1
# The buffer's outputs are Metal5 lines along its top edge, under the core's LO pins, so each
# route is one riser of the same length. TopMetal1 starts above the edge, clear of the output
# caps' top plates.
for net in ("lo_p", "lo_n"):
    _, x, _ = core.pin(net)
    start = lo.top + 1.0
    d.rect("m5", x - 1.0, lo.top - 1.5, x + 1.0, start + 1.0)
    via("m5", "tm1", x, start, 2.0, 2.0)
    points = [(x, start), (x, core.bottom + 1.5)]
    wire("tm1", points, 2.0)
    print(f"LO route {net}: {length(points):.2f} um")

# LO inputs down to the bottom edge
for net in ("lo_in_p", "lo_in_n"):
    layer, x, y = lo.pin(net)
    wire(layer, [(x, 0.0), (x, y)], 4.0, "bottom")
    d.label(layer, net, x, 0.5)

# RF pins from the core's bottom corners to the bottom edge, either side of the LO buffer
for net in ("rf_p", "rf_n"):
    layer, x, y = core.pin(net)
    wire(layer, [(x, 0.0), (x, y + 0.6)], 0.8, "bottom")
    d.label(layer, net, x, 0.5)

# IF from the core through the DAC into the comparator, and up to the top edge
# Each IF line jogs toward the axis to the comparator's input and rises on TopMetal1 to its pin;
# the two are mirror images about the axis.
turn = dac.top + COMPARATOR_GAP - 3.7
for net, input_net in (("if_p", "in_p"), ("if_n", "in_n")):
    _, x0, y0 = core.pin(net)
    _, _, y1 = dac.pin(net)
    wire("m5", [(x0, y0), (x0, y1)], 1.0)
    _, x2, y2 = comparator.pin(input_net)
    wire("m5", [(x0, dac.top - 1.0), (x0, turn), (x2, turn)], 1.0)
    via("m3", "m5", x2, turn, 1.0)
    wire("m3", [(x2, turn), (x2, y2 + 0.6)], 0.6)
    via("m5", "tm1", x0, turn, 2.0, 2.0)
    wire("tm1", [(x0, turn), (x0, top_edge)], 2.0, "top")
    d.label("tm1", net, x0, top_edge - 0.5)

# Comparator logic pins to the top edge
for net, port in (("clk", "cmp_clk"), ("out", "cmp"), ("en", "cmp_en")):
    _, x, y = comparator.pin(net)
    wire("m4", [(x, y), (x, top_edge)], 0.6, "top")
    d.label("m4", port, x, top_edge - 0.3)

# Trim code from the DAC's top edge, out past the comparator's right edge and up
# The code line that turns lowest runs farthest out, so that no two lines of a layer cross.
for bit in range(6):
    _, x, y = dac.pin(f"trim{bit}")
    turn_y = dac.top + 1.3 + 0.9 * bit
    column = comparator.right + 3.0 + 1.2 * (5 - bit)
    wire("m4", [(x, dac.top - 1.0), (x, turn_y)], 0.3)
    via("m3", "m4", x, turn_y, 0.4)
    wire("m3", [(x, turn_y), (column, turn_y), (column, top_edge)], 0.4, "top")
    d.label("m3", f"trim{bit}", column, top_edge - 0.3)

# Logic supply and mute in two tracks down the left of the column, to the core's left pins
_, x, _ = dac.pin("mute")
mute_y = dac.top + 2.5
wire("m4", [(x, dac.top - 1.0), (x, mute_y), (MUTE_X, mute_y)], 0.5)
via("m3", "m4", MUTE_X, mute_y)
_, _, y = core.pin("mute")
wire("m3", [(MUTE_X, top_edge), (MUTE_X, y), (core.left + 1.0, y)], 0.6, "top")
d.label("m3", "mute", MUTE_X, top_edge - 0.3)

_, x, _ = dac.pin("vdd_logic")
logic_y = dac.top + 4.5
wire("m1", [(x, dac.top - 0.6), (x, logic_y)], 0.46)
via("m1", "m4", x, logic_y, 0.8)
wire("m4", [(x, logic_y), (VDD_LOGIC_X, logic_y)], 0.5)
via("m3", "m4", VDD_LOGIC_X, logic_y)
_, _, y = core.pin("vdd_logic")
wire("m3", [(VDD_LOGIC_X, top_edge), (VDD_LOGIC_X, y)], 0.6, "top")
via("m3", "m4", VDD_LOGIC_X, y)
wire("m4", [(VDD_LOGIC_X, y), (core.left + 1.0, y)], 0.6)
_, x, y = comparator.pin("vdd_logic")
logic_top = top_edge - 2.0
wire("m4", [(x, y), (x, logic_top)], 0.6)
via("m2", "m4", x, logic_top)
wire("m2", [(x, logic_top), (VDD_LOGIC_X, logic_top)], 0.6)
via("m2", "m3", VDD_LOGIC_X, logic_top)
d.label("m3", "vdd_logic", VDD_LOGIC_X, top_edge - 0.3)

# Bias outputs, each on its own Metal3 track in the channel beside the core
# Metal4 leaves the bias block at the source and reaches the block's left pin at the target, on
# the pin's own layer.
targets = [("vb_ef", lo), ("vb_lo", lo), ("vb_tail", core), ("vb_rf", core),
           ("vb_dac", dac), ("vb_dacc", dac), ("vb_cmp", comparator), ("vb_cmpc", comparator)]
for index, (net, block) in enumerate(targets):
    track = TRACK_X + TRACK_PITCH * index
    _, x0, y0 = bias.pin(net)
    layer, x1, y1 = block.pin(net)
    wire("m4", [(x0, y0), (track, y0)], 0.5)
    via("m3", "m4", track, y0)
    wire("m3", [(track, y0), (track, y1)], 0.5)
    via("m3", "m4", track, y1)
    if layer == "m4":
        wire("m4", [(track, y1), (x1 + 0.5, y1)], 0.5)
    else:
        landing = block.left - 1.5
        wire("m4", [(track, y1), (landing, y1)], 0.5)
        via(layer, "m4", landing, y1)
        wire(layer, [(landing, y1), (x1 + 0.5, y1)], 0.5)

# Reference current in from the left edge
layer, x, y = bias.pin("iref")
wire(layer, [(0.0, y), (x, y)], 0.6, "left")
d.label(layer, "iref", 0.3, y)

# Supply rails down the right edge, vss with a tie along its length
rail_bottom, rail_top = 0.5, top_edge - 0.5
d.rect("m5", VCC_RAIL[0], rail_bottom, VCC_RAIL[1], rail_top)
d.rect("m5", VSS_RAIL[0], rail_bottom, VSS_RAIL[1], rail_top)
d.label("m5", "vcc", sum(VCC_RAIL) / 2, rail_top - 1.0)
d.label("m5", "vss", sum(VSS_RAIL) / 2, rail_top - 1.0)
d.tie(VSS_RAIL[0] + 1.0, 4.0, VSS_RAIL[1] - 1.0, rail_top - 4.0)
y = 6.0
while y < rail_top - 8.0:
    d.stack(box_at(VSS_RAIL[0] + 1.2, y, VSS_RAIL[1] - 1.2, y + 2.0), "m1", "m5")
    y += 40.0


def to_rail(rail, layer, x, y, width):
    """A strap from a block's supply line at (x, y) to a rail, with the cuts up to Metal5."""
    wire(layer, [(x, y), (rail[1], y)], width)
    if layer != "m5":
        d.stack(box_at(rail[0] + 0.5, y - width / 2, rail[1] - 0.5, y + width / 2), layer, "m5")


# vcc straps from each block's right end
_, _, y = lo.pin("vcc")
to_rail(VCC_RAIL, "m4", lo.right - 1.0, y, 1.6)
_, _, y = core.pin("vcc")
to_rail(VCC_RAIL, "m3", core.right - 1.0, y, 0.8)
_, _, y = dac.pin("vcc")
to_rail(VCC_RAIL, "m4", dac.right - 1.0, y, 0.8)
_, _, y = max(comparator.pin("vcc", index) for index in (0, 1))
to_rail(VCC_RAIL, "m4", comparator.right - 1.0, y, 1.0)

# Bias vcc over TopMetal1, from its top edge across to the rail
_, _, y = bias.pin("vcc")
strap_x = bias.left + 50.0
low = y - 0.77
d.stack(box_at(strap_x - 1.0, low, strap_x + 1.0, low + 1.27), "m4", "m5")
d.stack(box_at(strap_x - 1.0, low, strap_x + 1.0, low + 2.0), "m5", "tm1")
d.rect("tm1", strap_x - 1.0, low, VCC_RAIL[1], low + 2.0)
d.stack(box_at(VCC_RAIL[0], low, VCC_RAIL[1], low + 2.0), "m5", "tm1")

# vss line along the bottom edge under the bias block and the LO buffer, with its tie
vss_low, vss_high = 1.0, 2.5
d.rect("m1", bias.left + 0.6, vss_low, VSS_RAIL[1] - 1.0, vss_high)
d.tie(bias.left + 2.0, vss_low, VSS_RAIL[0] - 2.0, vss_high)
d.rect("m1", bias.left + 0.6, vss_low, bias.right - 0.6, bias.bottom + 1.0)
d.rect("m1", lo.left + 0.6, vss_low, lo.right - 0.6, lo.bottom + 1.0)
d.stack(box_at(VSS_RAIL[0] + 1.2, vss_low, VSS_RAIL[1] - 1.2, vss_high), "m1", "m5")

# Core vss down both sides of the LO buffer to the bottom line
for x in (AXIS - 70.0, AXIS + 70.0):
    wire("m1", [(x, vss_low), (x, core.bottom + 1.3)], 1.0)

# DAC and comparator vss to the rail
_, _, y = dac.pin("vss")
to_rail(VSS_RAIL, "m3", dac.right - 1.0, dac.bottom + 20.0, 2.0)
to_rail(VSS_RAIL, "m1", comparator.right - 1.0, comparator.bottom + 12.0, 2.0)

# Mirror the crossings of rf_p on rf_n
# On the left, vb_ef, vb_lo and a vcc stub of the LO buffer cross rf_p; on the right, the LO
# buffer's vcc strap crosses rf_n, and two stubs from the vcc rail stand for the bias lines.
_, _, y = lo.pin("vcc")
d.rect("m4", core.left - 3.0, y - 0.8, lo.left + 1.0, y + 0.8)
for net in ("vb_ef", "vb_lo"):
    _, _, y = lo.pin(net)
    to_rail(VCC_RAIL, "m4", AXIS + (AXIS - core.left) - 6.0, y, 0.5)

d.write(OUTPUT)
