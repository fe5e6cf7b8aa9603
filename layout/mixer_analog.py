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
COMPARATOR_GAP = 12.0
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
# The pins are on Metal5, and the climb to TopMetal1 waits until the route has left the buffer,
# whose output caps reach its top edge.
for net in ("lo_p", "lo_n"):
    _, x0, y0 = lo.pin(net)
    _, x1, y1 = core.pin(net)
    climb = lo.y + lo.box.top + 2.0
    wire("m5", [(x0, y0), (x0, climb)], 2.0)
    via("m5", "tm1", x0, climb, 2.0)
    middle = (lo.y + lo.box.top + core.y) / 2 + 1.0
    points = [(x0, climb), (x0, middle), (x1, middle), (x1, y1)]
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
    turn = dac_top + COMPARATOR_GAP - 4.0
    wire("m5", [(x0, dac_top - 0.5), (x0, turn)], 1.0)
    via("m4", "m5", x0, turn)
    wire("m4", [(x0, turn), (x2, turn)], 1.0)
    via(layer, "m4", x2, turn)
    wire(layer, [(x2, turn), (x2, y2)], 0.8)
    via("m5", "tm1", x0, turn, 2.0)
    wire("tm1", [(x0, turn), (x0, top_edge)], 2.0)
    label("tm1", net, x0, top_edge - 0.5)

# Supply rails on the right, wide, over substrate ties
# Every block has its vcc and vss lines across its whole width, so each is strapped from its right
# end. The vss rail lies on a tie strip over its whole length.
rail_x = {"vss": AXIS + 96.0, "vcc": AXIS + 106.0}
RAIL = 6.0
for net, x in rail_x.items():
    d.rect("m5", x - RAIL / 2, 0.0, x + RAIL / 2, top_edge)
    label("m5", net, x, top_edge - 1.0)
d.tie(rail_x["vss"] - RAIL / 2, 0.5, rail_x["vss"] + RAIL / 2, top_edge - 0.5)
for y in range(10, int(top_edge) - 10, 20):
    via("m1", "m5", rail_x["vss"], y, RAIL - 1.0)


def strap(block, net, y_local, layer, width):
    """A strap from the right end of a block's supply line to its rail."""
    y = block.y + y_local
    x0 = block.x + block.box.right - 1.0
    wire(layer, [(x0, y), (rail_x[net], y)], width)
    via(layer, "m5", rail_x[net], y, max(width, 1.0))


strap(lo, "vss", 1.0, "m1", 0.8)
strap(lo, "vcc", lo.local_pins["vcc"][0][2], "m4", 1.6)
strap(core, "vss", 1.5, "m1", 0.8)
strap(core, "vcc", core.local_pins["vcc"][0][2], "m3", 0.8)
strap(dac, "vss", 1.1, "m3", 0.9)
strap(dac, "vcc", 2.4, "m4", 0.8)
strap(cmp, "vss", 1.0, "m1", 0.8)
strap(cmp, "vcc", 142.48, "m4", 1.0)

# Mirror every line that crosses one RF pin's line with a stub across the other's
# The LO buffer's and the core's vss and vcc reach the rails past rf_n, and the LO buffer's bias
# lines come from the bias block past rf_p, so each is run on past the other RF line as well.
_, rf_p_x, _ = core.pin("rf_p")
_, rf_n_x, _ = core.pin("rf_n")
for block, y_local, layer, width in ((lo, 1.0, "m1", 0.8), (lo, lo.local_pins["vcc"][0][2], "m4", 1.6),
                                     (core, 1.5, "m1", 0.8)):
    y = block.y + y_local
    wire(layer, [(rf_p_x - 3.0, y), (block.x + 1.0, y)], width)
for net, width in (("vb_ef", 0.6), ("vb_lo", 0.6)):
    layer, _, y = lo.pin(net)
    wire(layer, [(lo.x + lo.box.right - 1.0, y), (rf_n_x + 3.0, y)], width)

# Logic pins on the top edge
# The comparator's pins rise straight to the edge. The DAC's bits leave its top edge in a
# staircase to the right and rise beside the comparator. mute and vdd_logic run down two tracks
# left of the stack to the core's left edge, and reach the DAC in the gap below the comparator.
for pin, net in (("clk", "cmp_clk"), ("en", "cmp_en"), ("out", "cmp")):
    layer, x, y = cmp.pin(pin)
    wire(layer, [(x, y), (x, top_edge)], 0.5)
    label(layer, net, x, top_edge - 0.5)

dac_top = dac.y + dac.box.top
cmp_right = cmp.x + cmp.box.right
for bit in range(6):
    layer, x, y = dac.pin(f"trim{bit}")
    track_y = dac_top + 1.0 + 0.8 * bit
    track_x = cmp_right + 3.0 + 1.2 * (5 - bit)
    wire(layer, [(x, y), (x, track_y)], 0.3)
    via("m2", layer, x, track_y, 0.5)
    wire("m2", [(x, track_y), (track_x, track_y)], 0.3)
    via("m2", "m3", track_x, track_y, 0.5)
    wire("m3", [(track_x, track_y), (track_x, top_edge)], 0.5)
    label("m3", f"trim{bit}", track_x, top_edge - 0.5)

track = {"vdd_logic": AXIS - 89.0, "mute": AXIS - 86.0}
_, core_left, _ = core.pin("vdd_logic")
for net in track:
    d.rect("m3", track[net] - 0.3, core.y, track[net] + 0.3, top_edge)
    label("m3", net, track[net], top_edge - 0.5)

# vdd_logic: the DAC's pin on its top edge, the core's on its left edge, the comparator's on top
layer, x, y = dac.pin("vdd_logic")
gap_y = dac_top + 1.5
wire(layer, [(x, y), (x, gap_y)], 0.3)
via(layer, "m2", x, gap_y, 0.5)
wire("m2", [(track["vdd_logic"], gap_y), (x, gap_y)], 0.5)
via("m2", "m3", track["vdd_logic"], gap_y, 0.6)
layer, x, y = core.pin("vdd_logic")
wire(layer, [(track["vdd_logic"], y), (x, y)], 0.6)
via("m3", layer, track["vdd_logic"], y, 0.6)
layer, x, y = cmp.pin("vdd_logic")
cover_y = top_edge - 1.5
wire(layer, [(x, y), (x, cover_y)], 0.5)
via("m2", layer, x, cover_y, 0.5)
wire("m2", [(track["vdd_logic"], cover_y), (AXIS + 26.0, cover_y)], 0.5)
via("m2", "m3", track["vdd_logic"], cover_y, 0.6)

# mute: the DAC's pin on its top edge, the core's line across its bottom
layer, x, y = dac.pin("mute")
gap_y = dac_top + 3.0
wire(layer, [(x, y), (x, gap_y)], 0.3)
via("m2", layer, x, gap_y, 0.6)
wire("m2", [(track["mute"], gap_y), (x, gap_y)], 0.5)
via("m2", "m3", track["mute"], gap_y, 0.6)
layer, x, y = core.pin("mute")
wire(layer, [(track["mute"], y), (x, y)], 0.6)

# write
d.write(OUTPUT)
