# Trim DAC layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import Drawing, box_at, standard_cell  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trim_dac.gds"

# Sizes, as in the netlist
UNIT_WIDTH = 1.0
UNIT_LENGTH = 10.0
SWITCH_WIDTH = 0.5
SWITCH_LENGTH = 0.13
CASCODE_WIDTH = 1.0
CASCODE_LENGTH = 1.0
RPPD_WIDTH = 0.5
RPPD_LENGTH = 48.0
CAP_SIDE = 36.5

# Unit source array, column c from the left and row r from the bottom
# Every bit's units map onto themselves when the array is turned by 180 degrees about the
# centre cell, so each bit shares the array's centroid. Bit 5 fills a checkerboard, bit 0 sits
# in the centre with the two series halves of the half step above and below it. The rows are
# listed from the top.
ARRAY = """
5 4 5 4 5
3 5 2 5 3
5 4 5 4 5
4 5 3 5 4
5 3 5 1 5
4 5 h 5 2
5 4 0 4 5
2 5 l 5 4
5 1 5 3 5
4 5 3 5 4
5 4 5 4 5
3 5 2 5 3
5 4 5 4 5
"""
CELLS = [line.split() for line in ARRAY.strip().splitlines()][::-1]
ROWS = len(CELLS)
COLUMNS = len(CELLS[0])

# Floorplan: x from the left edge, y from the bottom edge
# From the bottom: the vss, vcc and vb_dac rails, the source array, the tail buses, the rows of
# steering pairs and cascodes, the drivers, and the supply filter under its capacitor. The IF
# lines run straight through on Metal5 at IF_OFFSET either side of the axis.
XC = 45.0
WIDTH = 2 * XC
IF_OFFSET = 20.0
IF_WIDTH = 1.0
COLUMN_PITCH = 13.0
ROW_PITCH = 2.0
VSS_Y = (0.6, 1.6)
VCC_Y = (2.0, 2.8)
VB_DAC_Y = (3.2, 3.7)
ARRAY_Y = 4.5
ARRAY_TOP = ARRAY_Y + (ROWS + 1) * ROW_PITCH + 1.52
BUS_Y0 = ARRAY_TOP + 1.2
BUS_PITCH = 0.9
BUS_BITS = ["5", "4", "3", "2", "1"]
TIE_LOW_Y = BUS_Y0 + len(BUS_BITS) * BUS_PITCH + 0.5
ROW_Y0 = TIE_LOW_Y + 2.5

# Steering rows from the bottom, each bit's pair and cascodes with their finger count
# The fingers lie along x, so a row is as tall as its cascode's fingers side by side. Bit 5 has two
# fingers a device, which keeps its 32 um cascode within the half width, and every other device has
# one.
STEERING_ROWS = [("5", 2), ("4", 1), ("3", 1), ("2", 1), ("1", 1), ("0", 1), ("h", 1)]
UNITS = {"h": 1, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32}
ROW_STEP = 3.2
CASCODE_PITCH = 1.38
ROW_Y = {}
y = ROW_Y0
for bit, count in STEERING_ROWS:
    ROW_Y[bit] = y
    y += ROW_STEP + CASCODE_PITCH * (count - 1)
TIE_HIGH_Y = ROW_Y[STEERING_ROWS[-1][0]] + 2.7
VB_DACC_Y = TIE_HIGH_Y + 1.8
DRIVER_Y = VB_DACC_Y + 5.6
CHANNEL_GAP = 0.9
CHANNEL_PITCH = 0.6
DRIVER_GAP = 5.0
RPPD_Y = DRIVER_Y + 5.8
CAP_Y = DRIVER_Y + 7.5
TOP_Y = RPPD_Y + RPPD_LENGTH + 0.43 + 0.6

# Track slots over the gates of a column, in the unit's own x: one a tail net
SLOTS = {"5": 0, "4": 1, "3": 2, "2": 3, "1": 4, "0": 5, "mid": 6, "h": 7}
SLOT_X0 = 1.14
SLOT_PITCH = 1.2
TRACK = 0.4

# Steering row geometry, in the row's own frame (p side left of the axis, cascode activ bottom at 0)
CASCODE_INNER = 19.3
SWITCH_X = -17.8
LINK_X = (-19.1, -18.8)
TAIL_Y = (-0.05, 0.3)
VB_DACC_X = 42.45

d = Drawing("trim_dac")
layout = d.layout


def vstack(low, high, x, y, width, height):
    d.stack(box_at(x - width / 2, y - height / 2, x + width / 2, y + height / 2), low, high)


print(f"drawing the unit array: {COLUMNS} columns of {ROWS} units, a dummy at each end")

# Unit source: the kit's PCell with its gate bar above, its drain landed on Metal2
unit = d.pcell("nmosHV", w=UNIT_WIDTH * 1e-6, l=UNIT_LENGTH * 1e-6, ng=1)
strips = [box for box in d.m1_boxes(unit) if abs(box.height() - UNIT_WIDTH) < 1e-6]
SOURCE_STRIP, DRAIN_STRIP = strips[0], strips[-1]
UNIT_GATE = unit.dbbox_per_layer(layout.layer(5, 0))
GATE_CENTRE = UNIT_GATE.center().x
GATE_RAIL = (10.9, 11.15)
TIE_RAIL = (-1.6, -0.6)
DRAIN_X = DRAIN_STRIP.center().x
SOURCE_X = SOURCE_STRIP.center().x
STRAP_Y = (0.2, 0.8)


def unit_cell(name, gate_to, source_to_rail):
    """A unit source cell: gate bar joined to the gate rail or to the tie rail, drain pad on Metal2."""
    cell = layout.create_cell(f"trim_dac_{name}")
    d.place(unit, 0, 0, parent=cell)
    bar = box_at(UNIT_GATE.left, UNIT_WIDTH + 0.18, UNIT_GATE.right, UNIT_WIDTH + 0.5)
    d.rect("gatpoly", bar.left, bar.bottom, bar.right, bar.top, cell)
    d.cuts("cont", 0.16, 0.2, 0.07, 0.07, bar, cell)
    if gate_to == "rail":
        d.rect("m1", bar.left, UNIT_WIDTH + 0.21, GATE_RAIL[1], UNIT_WIDTH + 0.47, cell)
    else:
        d.rect("m1", TIE_RAIL[0] + 0.2, UNIT_WIDTH + 0.21, bar.right, UNIT_WIDTH + 0.47, cell)
    if source_to_rail:
        d.rect("m1", TIE_RAIL[1] - 0.3, 0.1, SOURCE_STRIP.right, 0.9, cell)
    else:
        pad = box_at(SOURCE_X - 0.145, STRAP_Y[0], SOURCE_X + 0.145, STRAP_Y[1])
        d.stack(pad, "m1", "m2", cell)
    pad = box_at(DRAIN_X - 0.145, STRAP_Y[0], DRAIN_X + 0.145, STRAP_Y[1])
    d.stack(pad, "m1", "m2", cell)
    return cell


# The upper half of the half-step cell has its source on the middle node, not on the tie rail.
unit_normal = unit_cell("unit", "rail", True)
unit_upper = unit_cell("unit_upper", "rail", False)
unit_dummy = unit_cell("unit_dummy", "tie", True)

# dummy drain to its own source on Metal2
d.rect("m2", TIE_RAIL[1] + 0.05, STRAP_Y[0], DRAIN_X + 0.145, STRAP_Y[1], unit_dummy)
d.stack(box_at(TIE_RAIL[1] + 0.1, STRAP_Y[0], TIE_RAIL[1] + 0.4, STRAP_Y[1]), "m1", "m2", unit_dummy)


def row_y(row):
    """Active bottom of array row (row -1 and ROWS are the dummies)."""
    return ARRAY_Y + (row + 1) * ROW_PITCH


class Column:
    """One array column: columns right of the centre are mirrored, so the array is its own
    mirror image about the axis apart from the bit assignment."""

    def __init__(self, index):
        self.index = index
        self.mirrored = index > COLUMNS // 2
        self.gate_centre = XC + (index - COLUMNS // 2) * COLUMN_PITCH
        self.origin = self.gate_centre + (GATE_CENTRE if self.mirrored else -GATE_CENTRE)

    def x(self, local):
        return self.origin - local if self.mirrored else self.origin + local

    def span(self, a, b):
        x0, x1 = self.x(a), self.x(b)
        return min(x0, x1), max(x0, x1)

    def place(self, cell, row):
        if self.mirrored:
            d.place(cell, self.origin, row_y(row), mirror=True, rotation=2)
        else:
            d.place(cell, self.origin, row_y(row))

    def slot_x(self, net):
        return self.x(SLOT_X0 + SLOT_PITCH * SLOTS[net])


columns = [Column(index) for index in range(COLUMNS)]
track_reach = {}
for column in columns:
    # tie rail, the column's vss, down to the bottom rail
    x0, x1 = column.span(*TIE_RAIL)
    rail = d.tie(x0, VB_DAC_Y[0] - 1.0, x1, row_y(ROWS) + UNIT_WIDTH + 0.4)
    d.rect("m1", rail.left, VSS_Y[0], rail.right, rail.bottom + 0.1)

    # gate rail down to the vb_dac bus
    x0, x1 = column.span(*GATE_RAIL)
    d.rect("m1", x0, VB_DAC_Y[0], x1, row_y(ROWS - 1) + UNIT_WIDTH + 0.47)
    vstack("m1", "m2", (x0 + x1) / 2, sum(VB_DAC_Y) / 2, 0.25, 0.5)

    for row in (-1, ROWS):
        column.place(unit_dummy, row)
    for row in range(ROWS):
        bit = CELLS[row][column.index]
        y = row_y(row)
        column.place(unit_upper if bit == "h" else unit_normal, row)

        # drain strap to its tail track, and for the upper half cell its source to the middle track
        net = {"l": "mid", "h": "h"}.get(bit, bit)
        slot = SLOT_X0 + SLOT_PITCH * SLOTS[net]
        x0, x1 = column.span(slot - TRACK / 2, DRAIN_X)
        d.rect("m2", x0, y + STRAP_Y[0], x1, y + STRAP_Y[1])
        vstack("m2", "m3", column.x(slot), y + 0.5, TRACK, 0.6)
        track_reach.setdefault((column.index, net), []).append(y)
        if bit == "h":
            slot = SLOT_X0 + SLOT_PITCH * SLOTS["mid"]
            x0, x1 = column.span(SOURCE_X - 0.145, slot + TRACK / 2)
            d.rect("m2", x0, y + STRAP_Y[0], x1, y + STRAP_Y[1])
            vstack("m2", "m3", column.x(slot), y + 0.5, TRACK, 0.6)
            track_reach[(column.index, "mid")].append(y)

# vb_dac bus along the bottom, out to the left edge
d.rect("m2", 0.0, VB_DAC_Y[0], max(c.span(*GATE_RAIL)[1] for c in columns), VB_DAC_Y[1])
d.label("m2", "vb_dac", 0.3, sum(VB_DAC_Y) / 2)

# Metal4 shields under the IF lines over the array, tied to the tie rails beneath them
for sign in (-1, 1):
    x = XC + sign * IF_OFFSET
    d.rect("m4", x - 1.0, ARRAY_Y - 0.5, x + 1.0, ARRAY_TOP - 0.5)
    rail = columns[COLUMNS // 2 + sign].span(*TIE_RAIL)
    for row in range(0, ROWS, 3):
        vstack("m1", "m4", (rail[0] + rail[1]) / 2, row_y(row) + 1.5, 0.6, 0.4)

print("drawing the tail buses and risers")

# Tail buses above the array, one a bit that more than one column holds
# Every column's track of a bit ends on the bit's bus. The centre column's tracks go on up as
# risers to the steering rows, so bits 0 and the half step need no bus.
bus_y = {bit: BUS_Y0 + index * BUS_PITCH for index, bit in enumerate(BUS_BITS)}
centre = columns[COLUMNS // 2]
bus_x = {bit: [centre.slot_x(bit)] for bit in BUS_BITS}
for (index, net), ys in track_reach.items():
    column = columns[index]
    x = column.slot_x(net)
    if net == "mid":
        d.vline("m3", x, min(ys) + 0.2, max(ys) + 0.8, TRACK)
        continue
    if index != COLUMNS // 2:
        d.vline("m3", x, min(ys) + 0.2, bus_y[net] + 0.25, TRACK)
        vstack("m2", "m3", x, bus_y[net], TRACK, 0.5)
        bus_x[net].append(x)
for bit in BUS_BITS:
    d.hline("m2", min(bus_x[bit]) - TRACK / 2, max(bus_x[bit]) + TRACK / 2, bus_y[bit], 0.5)
    vstack("m2", "m3", centre.slot_x(bit), bus_y[bit], TRACK, 0.5)

# risers: the centre column's tracks, from their lowest unit or bus to their steering row
for bit in SLOTS:
    if bit == "mid":
        continue
    ys = track_reach.get((COLUMNS // 2, bit), [])
    start = min(ys) + 0.2 if ys else bus_y[bit] - 0.25
    tail = ROW_Y[bit] + sum(TAIL_Y) / 2
    x = centre.slot_x(bit)
    d.vline("m3", x, start, tail + 0.2, TRACK)
    vstack("m1", "m3", x, tail, TRACK, 0.4)

print("drawing the steering rows")


def sel_x(position):
    """Distance from the axis of the output of the driver in position 0 to 6 from the axis."""
    return DRIVER_GAP + 1.44 * position + 0.97


def a_x(position):
    return DRIVER_GAP + 1.44 * position + 0.47


# Driver positions from the axis: bit k in position k, the half step in position 6
POSITION = {"0": 0, "1": 1, "2": 2, "3": 3, "4": 4, "5": 5, "h": 6}


def lying_mos(name, kind, width, length, fingers):
    """A kit MOS PCell turned so that its fingers run along x from 0 to the finger width, with the
    gate bar at the left end and the sources joined at the right end. Returns the cell and its
    gate bar, source bar and drain strip (one or two fingers have one drain strip)."""
    finger = width / fingers
    device = d.pcell(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers)
    cell = layout.create_cell(f"trim_dac_{name}")
    turn = db.DTrans(1, True, db.DVector(0, 0))
    d.place(device, 0, 0, mirror=True, rotation=1, parent=cell)
    strips = sorted((box.transformed(turn) for box in d.m1_boxes(device) if abs(box.height() - finger) < 1e-6),
                    key=lambda box: box.bottom)
    gates = sorted((shape.dbbox().transformed(turn) for shape in device.shapes(layout.layer(5, 0)).each()),
                   key=lambda box: box.bottom)

    # gate bar over the left finger ends
    bottom = min(gates[0].bottom, gates[0].center().y - 0.25)
    top = max(gates[-1].top, gates[-1].center().y + 0.25)
    bar = d.rect("gatpoly", -0.5, bottom, -0.18, top, cell)
    d.cuts("cont", 0.16, 0.2, 0.07, 0.07, bar, cell)
    gate = d.rect("m1", -0.47, bottom, -0.21, top, cell)

    # sources join beyond the right finger ends
    sources, drains = strips[0::2], strips[1::2]
    for box in sources:
        d.rect("m1", finger, box.bottom, finger + 0.5, box.top, cell)
    source = d.rect("m1", finger + 0.2, sources[0].bottom, finger + 0.5, sources[-1].top, cell)
    if len(drains) != 1:
        raise ValueError(f"{name}: {fingers} fingers give {len(drains)} drain strips, not one")
    return cell, {"g": gate, "s": source, "d": drains[0]}


# Steering rows, the p side drawn left of the axis in a cell of its own and the n side its mirror
# image, so if_p and if_n see the same devices and wiring. Each row holds a bit's cascode (across
# the IF line) and, inside it, its steering switch; the tails meet on the axis.
row_geometry = {}
for bit, fingers in STEERING_ROWS:
    cell = layout.create_cell(f"trim_dac_steer_{bit}")
    cascode_finger = CASCODE_WIDTH * UNITS[bit] / fingers
    cas_cell, cas = lying_mos(f"cascode_{bit}", "nmosHV", CASCODE_WIDTH * UNITS[bit], CASCODE_LENGTH, fingers)
    sw_cell, sw = lying_mos(f"switch_{bit}", "nmos", SWITCH_WIDTH * UNITS[bit], SWITCH_LENGTH, fingers)
    cas_x = -CASCODE_INNER - cascode_finger
    d.place(cas_cell, cas_x, 0, parent=cell)
    d.place(sw_cell, SWITCH_X, 0, parent=cell)
    cas = {name: box.moved(db.DVector(cas_x, 0)) for name, box in cas.items()}
    sw = {name: box.moved(db.DVector(SWITCH_X, 0)) for name, box in sw.items()}

    # switch drain to the cascode source bar, up the link beside it
    drain_y = sw["d"].center().y
    pad = box_at(SWITCH_X + 0.05, drain_y - 0.145, SWITCH_X + 0.45, drain_y + 0.145)
    d.stack(pad, "m1", "m2", cell)
    d.stack(box_at(LINK_X[0], drain_y - 0.145, LINK_X[1], drain_y + 0.145), "m1", "m2", cell)
    d.rect("m2", LINK_X[0], pad.bottom, pad.right, pad.top, cell)
    d.rect("m1", LINK_X[0], min(cas["s"].bottom, pad.bottom), LINK_X[1], max(cas["s"].top, pad.top), cell)

    # switch source along to the axis, where the mirror image meets it
    d.rect("m1", sw["s"].left, TAIL_Y[0], 0.15, TAIL_Y[1], cell)

    # switch gate down under the tail and along to its driver line
    # Keep the gate line beside the source side and away from the cascode node. A steering edge
    # coupled into the cascode nodes of bits 0 to 4 and not into bit 5's unbalanced the major
    # carry, and the IF overshot its final value by 0.6 of a step.
    x = -sel_x(POSITION[bit])
    channel = TAIL_Y[0] - 0.3 - 0.4
    d.rect("m1", sw["g"].left, channel, sw["g"].right, sw["g"].top, cell)
    d.rect("m1", sw["g"].left, channel, max(sw["g"].right, x + 0.2), channel + 0.4, cell)
    d.stack(box_at(x - 0.2, channel, x + 0.2, channel + 0.4), "m1", "m3", cell)

    # cascode gate out to the vb_dacc line
    gate_y = cas["g"].center().y
    d.rect("m1", -VB_DACC_X - 0.2, gate_y - 0.2, cas["g"].right, gate_y + 0.2, cell)
    d.stack(box_at(-VB_DACC_X - 0.2, gate_y - 0.2, -VB_DACC_X + 0.2, gate_y + 0.2), "m1", "m2", cell)

    # cascode drain up to the IF line where the line crosses it
    drain_y = cas["d"].center().y
    d.stack(box_at(-IF_OFFSET - 0.3, drain_y - 0.15, -IF_OFFSET + 0.3, drain_y + 0.15), "m1", "m5", cell)
    row_geometry[bit] = {"channel": ROW_Y[bit] + channel, "vb_dacc": ROW_Y[bit] + gate_y}

    d.place(cell, XC, ROW_Y[bit])
    d.place(cell, XC, ROW_Y[bit], mirror=True, rotation=2)

# vb_dacc lines at the cascodes' outer ends, joined above the rows and out to the left edge
for sign in (-1, 1):
    x = XC + sign * VB_DACC_X
    d.vline("m2", x, row_geometry[STEERING_ROWS[0][0]]["vb_dacc"] - 0.2, VB_DACC_Y + 0.3, 0.3)
    vstack("m2", "m4", x, VB_DACC_Y, 0.4, 0.6)
d.hline("m4", 0.0, XC + VB_DACC_X + 0.2, VB_DACC_Y, 0.6)
d.label("m4", "vb_dacc", 0.3, VB_DACC_Y)

# ties below and above the rows
ties = [d.tie(1.6, TIE_LOW_Y, WIDTH - 1.6, TIE_LOW_Y + 0.8), d.tie(1.6, TIE_HIGH_Y, WIDTH - 1.6, TIE_HIGH_Y + 0.8)]

print("drawing the drivers and the supply filter")

# Drivers: kit inverters in two abutting groups either side of the axis, the p-side group mirrored
# Position k from the axis holds bit k: the first inverter of each bit on the n side and its
# second on the p side, so each steering line drops straight to its row. The half step runs the
# other way, its first inverter (from mute) on the p side.
inverter = standard_cell(d, "sg13g2_inv_1")
first = {"0": "n", "1": "n", "2": "n", "3": "n", "4": "n", "5": "n", "h": "p"}
for bit, position in POSITION.items():
    d.place(inverter, XC + DRIVER_GAP + 1.44 * position, DRIVER_Y)
    d.place(inverter, XC - DRIVER_GAP - 1.44 * position, DRIVER_Y, mirror=True, rotation=2)

    # outputs down to the steering rows
    for sign in (-1, 1):
        x = XC + sign * sel_x(position)
        d.stack(box_at(x - 0.11, DRIVER_Y + 2.4, x + 0.11, DRIVER_Y + 3.1), "m1", "m3")
        d.rect("m3", x - 0.11, row_geometry[bit]["channel"], x + 0.11, DRIVER_Y + 3.1)

    # first output to the second input, on a channel track under the drivers
    # Inner positions take the tracks nearest the drivers, so no rising input crosses a track.
    y = DRIVER_Y - CHANNEL_GAP - CHANNEL_PITCH * position
    source = 1 if first[bit] == "n" else -1
    x_out = XC + source * sel_x(position)
    x_in = XC - source * a_x(position)
    d.hline("m2", min(x_out, x_in) - 0.15, max(x_out, x_in) + 0.15, y, 0.3)
    d.stack(box_at(x_out - 0.11, y - 0.15, x_out + 0.11, y + 0.15), "m2", "m3")
    d.rect("m2", x_in - 0.15, y - 0.15, x_in + 0.15, DRIVER_Y + 1.835)
    d.stack(box_at(x_in - 0.15, DRIVER_Y + 1.535, x_in + 0.15, DRIVER_Y + 1.835), "m1", "m2")

    # first input up to the top edge
    x = XC + source * a_x(position)
    d.stack(box_at(x - 0.15, DRIVER_Y + 1.535, x + 0.15, DRIVER_Y + 1.835), "m1", "m2")
    d.stack(box_at(x - 0.15, DRIVER_Y + 1.535, x + 0.15, DRIVER_Y + 2.1), "m2", "m4")
    d.rect("m4", x - 0.15, DRIVER_Y + 1.535, x + 0.15, TOP_Y)
    d.label("m4", "mute" if bit == "h" else f"trim{bit}", x, TOP_Y - 0.3)

# driver rails: vss across the block to the edge straps, vdd_drv across the two groups
d.rect("m1", 0.3, DRIVER_Y - 0.22, WIDTH - 0.3, DRIVER_Y + 0.22)
d.rect("m1", XC - DRIVER_GAP - 1.44 * 7, DRIVER_Y + 3.56, XC + DRIVER_GAP + 1.44 * 7, DRIVER_Y + 4.0)

# Supply filter: the rppd on the axis under the capacitor, vdd_logic in at the top edge
rppd = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=RPPD_LENGTH * 1e-6)
d.place(rppd, XC - RPPD_WIDTH / 2, RPPD_Y)
d.rect("m1", XC - 0.23, RPPD_Y + RPPD_LENGTH + 0.07, XC + 0.23, TOP_Y)
d.label("m1", "vdd_logic", XC, TOP_Y - 0.3)
d.rect("m1", XC - 0.23, DRIVER_Y + 3.8, XC + 0.23, RPPD_Y - 0.07)

# capacitor: bottom plate (Metal5) to vss, top plate out to a vdd_drv landing below it
cap = d.pcell("cmim", w=CAP_SIDE * 1e-6, l=CAP_SIDE * 1e-6)
d.place(cap, XC - CAP_SIDE / 2, CAP_Y)
landing = box_at(XC + 2.0, DRIVER_Y + 4.3, XC + 4.0, CAP_Y - 1.4)
d.stack(landing, "m1", "tm1")
d.rect("tm1", landing.left, landing.bottom, landing.right, CAP_Y + 1.0)
d.rect("m1", XC - 0.23, DRIVER_Y + 3.8, landing.right, landing.bottom + 0.5)
d.stack(box_at(XC - 3.4, CAP_Y + 2.0, XC - 2.4, CAP_Y + 3.0), "m2", "m5")
d.rect("m2", XC - 3.2, DRIVER_Y - 0.2, XC - 2.6, CAP_Y + 3.0)
vstack("m1", "m2", XC - 2.9, DRIVER_Y, 0.6, 0.4)

print("drawing the rails and the IF lines")

# Rails: vss tie row at the bottom, vcc above it, straps up both edges
bottom = d.tie(0.3, VSS_Y[0], WIDTH - 0.3, VSS_Y[1])
d.stack(bottom, "m1", "m3")
d.label("m3", "vss", 0.8, sum(VSS_Y) / 2)
d.rect("m4", 0.0, VCC_Y[0], WIDTH, VCC_Y[1])
d.label("m4", "vcc", 0.3, sum(VCC_Y) / 2)
for x in (0.8, WIDTH - 0.8):
    d.vline("m3", x, VSS_Y[0], DRIVER_Y + 0.22, 1.0)
    for tie in ties:
        d.stack(box_at(x - 0.5, tie.bottom, x + 0.5, tie.top), "m1", "m3")
        d.rect("m1", min(x, tie.left), tie.bottom, max(x, tie.right), tie.top)
    vstack("m1", "m3", x, DRIVER_Y, 1.0, 0.44)

# IF lines on Metal5 from the bottom edge to the top edge, labelled at the bottom
for sign, net in ((-1, "if_p"), (1, "if_n")):
    x = XC + sign * IF_OFFSET
    d.vline("m5", x, 0.0, TOP_Y, IF_WIDTH)
    d.label("m5", net, x, 0.3)

d.write(OUTPUT)
