# Mixer core layout

import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Sizes, as in the core's netlists
QUAD_COUNT = 6
NPN_NX = 10
LOAD_LENGTH = 195.3
LOAD_WIDTH = 1.0
LOAD_SEGMENTS = 5
RE_LENGTH = 37.8
RE_WIDTH = 2.0
TAIL_WIDTH = 240.0
TAIL_LENGTH = 1.0
TAIL_FINGERS = 24
SERIES_WIDTH = 60.0
SERIES_LENGTH = 0.45
SERIES_FINGERS = 6
SHUNT_WIDTH = 40.0
SHUNT_LENGTH = 0.45
SHUNT_FINGERS = 4
RETURN_LENGTH = 5.7
BIAS_LENGTH = 10.0
RPPD_WIDTH = 0.5
CAP_SIDE = 36.5
SHIFTER_NMOS = (4.0, 0.45)
SHIFTER_PMOS = (0.5, 1.0)
INVERTER_NMOS = (0.74, 0.13)
INVERTER_PMOS = (1.12, 0.13)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, enclosure on the short side, enclosure on the long side
CUTS = {
    "m1": ("via1", 0.19, 0.29, 0.01, 0.05),
    "m2": ("via2", 0.19, 0.29, 0.01, 0.05),
    "m3": ("via3", 0.19, 0.29, 0.01, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.01, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42, 0.42),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1, cell=None):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    (cell or top).shapes(layer(name)).insert(box)
    return box


def cuts(name, size, space, short, long, box, cell=None):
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
            rect(name, x, y, x + size, y + size, cell)


def stack(box, lower, upper, cell=None):
    """Metal on every level from lower to upper over box, with the cuts between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], box.left, box.bottom, box.right, box.top, cell)
    for index in range(first, last):
        cuts(*CUTS[METALS[index]], box, cell)


def hline(name, x0, x1, y, width):
    return rect(name, x0, y - width / 2, x1, y + width / 2)


def vline(name, x, y0, y1, width):
    return rect(name, x - width / 2, y0, x + width / 2, y1)


def label(name, text, x, y):
    top.shapes(layout.layer(*PIN_LAYERS[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(*PIN_LAYERS[name])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found")
    return cell


def place(cell, x, y, mirror=False, rotation=0, parent=None):
    trans = db.DTrans(rotation, mirror, db.DVector(x, y))
    (parent or top).insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def m1_boxes(cell):
    return sorted((shape.dbbox() for shape in cell.shapes(layout.layer(8, 0)).each()),
                  key=lambda box: (box.left, box.bottom))


# MOS with its gate, source and drain strapped
mos_cells = {}


def mos(kind, width, length, fingers=1):
    """A wired MOS cell: gate on a Metal1 bar above, sources on a Metal1 bar below, drains on a
    Metal2 strap across the middle. Returns the cell and its terminal boxes."""
    key = (kind, width, length, fingers)
    if key in mos_cells:
        return mos_cells[key]
    device = pcell(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers)
    cell = layout.create_cell(f"{kind}_{len(mos_cells)}")
    place(device, 0, 0, parent=cell)
    finger = width / fingers
    strips = [box for box in m1_boxes(device) if abs(box.height() - finger) < 1e-6]
    strips = sorted({(round(box.left, 3), box) for box in strips}, key=lambda item: item[0])
    strips = [box for _, box in strips]
    gates = sorted((shape.dbbox() for shape in device.shapes(layout.layer(5, 0)).each()),
                   key=lambda box: box.left)

    # gate bar over the finger ends
    left = min(gates[0].left, gates[0].center().x - 0.25)
    right = max(gates[-1].right, gates[-1].center().x + 0.25)
    rect("gatpoly", left, finger + 0.18, right, finger + 0.5, cell)
    bar = db.DBox(left, finger + 0.18, right, finger + 0.5)
    cuts("cont", 0.16, 0.2, 0.07, 0.07, bar, cell)
    gate = rect("m1", left, finger + 0.21, right, finger + 0.47, cell)

    # sources join below the active area
    sources, drains = strips[0::2], strips[1::2]
    for box in sources:
        rect("m1", box.left, -0.5, box.right, 0, cell)
    source = rect("m1", sources[0].left, -0.5, sources[-1].right, -0.2, cell)

    # drains join on Metal2 across the middle
    height = min(0.6, finger)
    middle = finger / 2
    for box in drains:
        pad = rect("m1", box.center().x - 0.145, middle - height / 2, box.center().x + 0.145,
                   middle + height / 2, cell)
        cuts("via1", 0.19, 0.29, 0.01, 0.05, pad, cell)
    drain = rect("m2", drains[0].center().x - 0.2, middle - height / 2, drains[-1].center().x + 0.2,
                 middle + height / 2, cell)
    mos_cells[key] = (cell, {"g": gate, "s": source, "d": drain, "box": cell.dbbox()})
    return mos_cells[key]


def place_mos(kind, size, x, y, fingers=1, mirror=False):
    cell, pins = mos(kind, size[0], size[1], fingers)
    trans = place(cell, x, y, mirror=mirror)
    return {name: box.transformed(trans) for name, box in pins.items()}


def tie(x0, y0, x1, y1):
    """Substrate tie over a rectangle, its Metal1 returned."""
    place(pcell("ptap1", w=(x1 - x0) * 1e-6, l=(y1 - y0) * 1e-6), x0, y0)
    return db.DBox(x0 + 0.08, y0 + 0.03, x1 - 0.08, y1 - 0.03)


def well_tie(x0, y0, x1, y1):
    place(pcell("ntap1", w=(x1 - x0) * 1e-6, l=(y1 - y0) * 1e-6), x0, y0)


# npn13G2 geometry of the PCell at Nx=10, relative to its origin
npn = pcell("npn13G2", Nx=NPN_NX)
NPN_BOX = npn.dbbox()
NPN_PITCH_X = NPN_BOX.width()
NPN_PITCH_Y = NPN_BOX.height()
NPN_EMITTER = npn.dbbox_per_layer(layout.layer(10, 0))
NPN_BASE, NPN_COLLECTOR = sorted((shape.dbbox() for shape in npn.shapes(layout.layer(8, 2)).each()),
                                 key=lambda box: box.bottom)

# Floorplan, x from the left edge and y from the bottom tie row
ARRAY_COLUMNS = 6
ARRAY_X = 12.0
XC = ARRAY_X + ARRAY_COLUMNS * NPN_PITCH_X / 2
TAIL_Y = 4.0
RE_Y = TAIL_Y + TAIL_WIDTH / TAIL_FINGERS + 3.0
GM_Y = RE_Y + RE_LENGTH + 5.0
IN_P_Y = GM_Y + NPN_BOX.top + 1.7
IN_N_Y = IN_P_Y + 2.0
ARRAY_Y = IN_N_Y + 2.5
TIE_GAP = 2.6
ARRAY_TOP = ARRAY_Y + QUAD_COUNT * NPN_PITCH_Y + TIE_GAP
LO_P_Y = ARRAY_TOP + 3.5
LO_N_Y = LO_P_Y + 2.0
IF_P_Y = LO_N_Y + 2.0
IF_N_Y = IF_P_Y + 2.0
LOAD_Y = IF_N_Y + 4.5
CAP_Y = GM_Y - 0.7 - CAP_SIDE - 0.6
SWITCH_Y = CAP_Y + 5.0
SHUNT_Y = RE_Y + 4.0
SHIFTER_Y = 5.5
ON_HV_Y = 17.5
LINE = 1.0
BUS = 0.9


def X(sign, distance):
    """x at a distance from the centre line, on the p side (sign -1) or the n side (sign +1)."""
    return XC + sign * distance


def side_rect(name, sign, d0, y0, d1, y1):
    return rect(name, X(sign, d0), y0, X(sign, d1), y1)


def side_place(cell, sign, distance, y):
    return place(cell, X(sign, distance), y, mirror=sign > 0, rotation=2 if sign > 0 else 0)


def box_at(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# Switching quad, common centroid
# Each row holds every transistor once, and rows alternate between a pattern and its mirror in
# the order ABBA, so every transistor's centroid sits at the array centre for an even count.
TRANSISTORS = {1: ("if_p", "lo_p", "in_p"), 2: ("if_n", "lo_n", "in_p"),
               3: ("if_n", "lo_p", "in_n"), 4: ("if_p", "lo_n", "in_n")}
ROW_A, ROW_B = (1, 2, 4, 3), (3, 4, 2, 1)
BUS_OFFSET = {"if_p": 1.5, "in_p": 5.5, "lo": 9.25, "in_n": 13.0, "if_n": 17.0}
LINE_Y = {"in_p": IN_P_Y, "in_n": IN_N_Y, "lo_p": LO_P_Y, "lo_n": LO_N_Y, "if_p": IF_P_Y, "if_n": IF_N_Y}

row_y = [ARRAY_Y - NPN_BOX.bottom + row * NPN_PITCH_Y + (TIE_GAP if row >= QUAD_COUNT // 2 else 0)
         for row in range(QUAD_COUNT)]
middle_tie_y = ARRAY_Y + (QUAD_COUNT // 2) * NPN_PITCH_Y + 0.8
tie_rows = [ARRAY_Y - 1.6, middle_tie_y, ARRAY_TOP + 0.8]
bus_x = {net: [] for net in LINE_Y}

print(f"drawing the quad array: {QUAD_COUNT} instances a transistor, {ARRAY_COLUMNS} columns")

# place the ties above, below and through the array
array_right = ARRAY_X + ARRAY_COLUMNS * NPN_PITCH_X
for y in tie_rows:
    tie(ARRAY_X, y, array_right, y + 1.0)
tie(ARRAY_X - 2.0, ARRAY_Y - 1.6, ARRAY_X - 1.0, ARRAY_TOP + 1.8)
tie(array_right + 1.0, ARRAY_Y - 1.6, array_right + 2.0, ARRAY_TOP + 1.8)

for column in range(ARRAY_COLUMNS):
    origin_x = ARRAY_X - NPN_BOX.left + column * NPN_PITCH_X
    bus = {name: origin_x + NPN_EMITTER.left + offset for name, offset in BUS_OFFSET.items()}
    dummy = column in (0, ARRAY_COLUMNS - 1)
    for row, y in enumerate(row_y):
        place(npn, origin_x, y)
        if dummy:
            # a dummy puts all three terminals on the one bus in the LO slot
            nets = ("lo", "lo", "lo")
        else:
            pattern = ROW_A if row % 4 in (0, 3) else ROW_B
            collector, base, emitter = TRANSISTORS[pattern[column - 1]]
            nets = (collector, "lo", emitter)
            lo_net = base

        # connect collector, base and emitter to their buses
        x = bus[nets[0]]
        stack(box_at(x - BUS / 2, y + NPN_COLLECTOR.bottom, x + BUS / 2, y + NPN_COLLECTOR.top), "m1", "m3")
        x = bus[nets[1]]
        stack(box_at(x - BUS / 2, y + NPN_BASE.bottom, x + BUS / 2, y + NPN_BASE.top), "m1", "m3")
        x = bus[nets[2]]
        stack(box_at(x - BUS / 2, y + NPN_EMITTER.bottom, x + BUS / 2, y + NPN_EMITTER.top), "m2", "m3")

    # dummies: every terminal on one bus down to the ties
    if dummy:
        x = bus["lo"]
        vline("m3", x, tie_rows[0], tie_rows[-1] + 1.0, BUS)
        for y in tie_rows:
            stack(box_at(x - BUS / 2, y + 0.1, x + BUS / 2, y + 0.9), "m1", "m3")
        continue

    # run the buses out to the collection lines
    for name in ("if_p", "if_n"):
        vline("m3", bus[name], ARRAY_Y + 1.0, LINE_Y[name] + LINE / 2, BUS)
        bus_x[name].append(bus[name])
    vline("m3", bus["lo"], ARRAY_Y + 1.0, LINE_Y[lo_net] + LINE / 2, BUS)
    bus_x[lo_net].append(bus["lo"])
    for name in ("in_p", "in_n"):
        vline("m3", bus[name], LINE_Y[name] - LINE / 2, ARRAY_TOP - 1.0, BUS)
        bus_x[name].append(bus[name])

# gm collectors rise to the emitter lines of the quad
gm_origin = 27.0
for sign, net in ((-1, "in_p"), (1, "in_n")):
    x = X(sign, gm_origin - NPN_EMITTER.center().x)
    stack(box_at(x - BUS / 2, GM_Y + NPN_COLLECTOR.bottom, x + BUS / 2, GM_Y + NPN_COLLECTOR.top), "m1", "m3")
    vline("m3", x, GM_Y + NPN_COLLECTOR.bottom, LINE_Y[net] + LINE / 2, BUS)
    bus_x[net].append(x)

# collection lines on Metal4
for net, xs in bus_x.items():
    hline("m4", min(xs) - BUS / 2, max(xs) + BUS / 2, LINE_Y[net], LINE)
    for x in xs:
        stack(box_at(x - BUS / 2, LINE_Y[net] - LINE / 2, x + BUS / 2, LINE_Y[net] + LINE / 2), "m3", "m4")
for net in ("lo_p", "lo_n", "if_p", "if_n"):
    label("m4", net, min(bus_x[net]), LINE_Y[net])

print("drawing the transconductor, tail and front ends")

# Bottom tie row, the vss rail
bottom_tie = tie(1.0, 1.0, 2 * XC - 1.0, 2.0)
label("m1", "vss", 3.0, 1.5)

# Transconductor pair, mirrored about the centre line
for sign in (-1, 1):
    side_place(npn, sign, gm_origin, GM_Y)
    inner = gm_origin - NPN_EMITTER.right

    # emitter to the top of its resistor
    side_rect("m2", sign, 1.5, GM_Y + NPN_EMITTER.bottom, inner + 0.2, GM_Y + NPN_EMITTER.top)
    side_rect("m2", sign, 1.5, RE_Y + RE_LENGTH + 0.07, 2.5, GM_Y)
    stack(box_at(X(sign, 1.5), RE_Y + RE_LENGTH + 0.07, X(sign, 2.5), RE_Y + RE_LENGTH + 0.33), "m1", "m2")

# emitter resistors, side by side in the same orientation
emitter_resistor = pcell("rsil", w=RE_WIDTH * 1e-6, l=RE_LENGTH * 1e-6)
for x in (XC - 1.0 - RE_WIDTH, XC + 1.0):
    place(emitter_resistor, x, RE_Y)

# join the resistor feet and drop to the tail drain
rect("m1", XC - 1.0 - RE_WIDTH + 0.02, RE_Y - 0.33, XC + 1.0 + RE_WIDTH - 0.02, RE_Y - 0.07)
stack(box_at(XC - 1.0, RE_Y - 0.33, XC + 1.0, RE_Y - 0.07), "m1", "m2")
tail_finger = TAIL_WIDTH / TAIL_FINGERS
rect("m2", XC - 1.0, TAIL_Y + tail_finger / 2 - 0.3, XC + 1.0, RE_Y - 0.07)

# Tail
tail_cell, tail_pins = mos("nmosHV", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS)
tail_x = XC - (tail_pins["box"].width() - 0.27 - 0.27) / 2
trans = place(tail_cell, tail_x, TAIL_Y)
tail = {name: box.transformed(trans) for name, box in tail_pins.items()}

# tie the sources to the bottom row, run the gate out for its label
for x in range(int(tail["s"].left) + 1, int(tail["s"].right), 4):
    rect("m1", x, bottom_tie.top - 0.1, x + 0.5, tail["s"].top)
rect("m1", XC - 20.0, tail["g"].bottom, tail["g"].left + 0.5, tail["g"].top)
label("m1", "vb_tail", XC - 19.5, tail["g"].center().y)

# Shunt mute switch, left of the emitter resistors
shunt_x = XC - 10.0
shunt = place_mos("nmosHV", (SHUNT_WIDTH, SHUNT_LENGTH), shunt_x, SHUNT_Y, SHUNT_FINGERS)
tie(XC - 14.0, SHUNT_Y, XC - 13.0, SHUNT_Y + SHUNT_WIDTH / SHUNT_FINGERS)

# Front ends, mirrored: series switch, pin-side return, coupling cap, base bias resistor
switch_cell, switch_pins = mos("nmosHV", SERIES_WIDTH, SERIES_LENGTH, SERIES_FINGERS)
return_resistor = pcell("rppd", w=RPPD_WIDTH * 1e-6, l=RETURN_LENGTH * 1e-6)
bias_resistor = pcell("rppd", w=RPPD_WIDTH * 1e-6, l=BIAS_LENGTH * 1e-6)
cap = pcell("cmim", w=CAP_SIDE * 1e-6, l=CAP_SIDE * 1e-6)
cap_inner = 33.5
switch_origin = XC - 2.5
base_pad = (30.4, 32.3)
base_line = 31.35
for sign, suffix in ((-1, "p"), (1, "n")):
    trans = side_place(switch_cell, sign, switch_origin, SWITCH_Y)
    switch = {name: box.transformed(trans) for name, box in switch_pins.items()}

    # pin on the drain strap
    edge = X(sign, XC - 0.3)
    rect("m2", edge, switch["d"].bottom, switch["d"].center().x, switch["d"].top)
    label("m2", f"rf_{suffix}", edge - sign * 0.3, switch["d"].center().y)

    # source to the cap top plate through a TopMetal1 strap
    pad_near, pad_far = switch_origin - 5.8, switch_origin - 7.6
    side_rect("m1", sign, switch_origin - 5.2, switch["s"].bottom, pad_near, switch["s"].top)
    pad = box_at(X(sign, pad_near), SWITCH_Y - 1.4, X(sign, pad_far), SWITCH_Y + 0.4)
    stack(pad, "m1", "tm1")
    side_rect("tm1", sign, pad_near, SWITCH_Y - 1.4, XC - cap_inner - CAP_SIDE + 1.0, SWITCH_Y + 0.4)
    tie(min(X(sign, pad_near - 0.3), X(sign, pad_near - 1.3)), SWITCH_Y + 1.0,
        max(X(sign, pad_near - 0.3), X(sign, pad_near - 1.3)), SWITCH_Y + 9.0)

    # pin-side return below the switch
    return_top = SWITCH_Y - 1.2
    return_y = return_top - RETURN_LENGTH - 0.43
    return_x = switch_origin - 0.5
    side_place(return_resistor, sign, return_x, return_y)
    side_rect("m1", sign, return_x - 0.02, return_top - 0.3, return_x - 0.48, switch["s"].top)
    side_rect("m1", sign, return_x - 0.02, return_y - 0.43, return_x - 0.48, return_y - 2.6)
    tie(min(X(sign, return_x + 1.0), X(sign, return_x - 1.5)), return_y - 3.2,
        max(X(sign, return_x + 1.0), X(sign, return_x - 1.5)), return_y - 2.2)
    side_rect("m1", sign, return_x + 0.6, bottom_tie.top - 0.1, return_x, return_y - 2.6)

    # coupling cap, bottom plate on the base
    side_place(cap, sign, cap_inner + CAP_SIDE, CAP_Y)
    base_y0, base_y1 = GM_Y - 1.6, GM_Y - 0.7
    base_outer = gm_origin - NPN_BASE.left
    side_rect("m1", sign, base_outer - 0.2, GM_Y + NPN_BASE.bottom, base_pad[0], GM_Y + NPN_BASE.top)
    stack(box_at(X(sign, base_pad[0]), base_y0, X(sign, base_pad[1]), base_y1), "m1", "m5")
    side_rect("m5", sign, base_pad[0], GM_Y - 3.0, cap_inner + 0.3, base_y1)

    # base bias resistor from vb_rf
    bias_top = GM_Y - 2.5
    bias_y = bias_top - BIAS_LENGTH - 0.43
    bias_x = 32.6
    side_place(bias_resistor, sign, bias_x, bias_y)
    side_rect("m1", sign, bias_x - 0.02, bias_top - 0.3, bias_x - 0.48, base_y0 + 0.1)
    foot = box_at(X(sign, bias_x + 0.05), bias_y - 0.6, X(sign, bias_x - 0.55), bias_y)
    rect("m1", foot.left, foot.top - 0.45, foot.right, foot.top)
    rect("m1", foot.left, foot.bottom, foot.right, foot.top)
    stack(foot, "m1", "m3")
    if sign < 0:
        vb_rf_left = foot.left
    else:
        hline("m3", vb_rf_left, foot.right, foot.center().y, 0.6)
        label("m3", "vb_rf", XC, foot.center().y)

    # base line down to the shunt switch: drain on the p side, sources on the n side
    if sign < 0:
        target = box_at(shunt["d"].left, shunt["d"].bottom, shunt["d"].right, shunt["d"].top)
        stack(target, "m2", "m4")
    else:
        target = box_at(shunt["s"].left + 0.1, shunt["s"].bottom, shunt["s"].right - 0.1, shunt["s"].top)
        stack(target, "m1", "m4")
    side_rect("m4", sign, base_line - 0.5, target.bottom - 0.15, base_line + 0.5, base_y1)
    rect("m4", X(sign, base_line), target.bottom - 0.15, target.right if sign > 0 else target.left,
         target.top + 0.15)
    if sign > 0:
        rect("m4", target.left, target.bottom - 0.15, target.right, target.top + 0.15)


def gate_pad(gate):
    """A Metal1 landing above the gate bar, large enough for a via stack."""
    x = gate.center().x
    return rect("m1", x - 0.4, gate.bottom, x + 0.4, gate.bottom + 0.6)


def riser(box, x, y, track_net):
    """Metal2 from a pad up to a Metal3 track."""
    vline("m2", x, box.bottom, y + 0.3, 0.4)
    stack(box_at(x - 0.2, y - 0.3, x + 0.2, y + 0.3), "m2", "m3")
    tracks[track_net].append(x)


print("drawing the mute level shifter")

# Mute level shifter, bottom left
tracks = {"mute": [], "mute_b": [], "mute_hv": [], "on_hv": []}
track_y = {"mute": SHIFTER_Y + 6.0, "mute_b": SHIFTER_Y + 7.2, "mute_hv": SHIFTER_Y + 8.4,
           "on_hv": SHIFTER_Y + 9.6}
shifter = {
    "inv_n": place_mos("nmos", INVERTER_NMOS, 5.0, SHIFTER_Y),
    "inv_p": place_mos("pmos", INVERTER_PMOS, 9.0, SHIFTER_Y),
    "ls_n1": place_mos("nmosHV", SHIFTER_NMOS, 16.0, SHIFTER_Y),
    "ls_n2": place_mos("nmosHV", SHIFTER_NMOS, 20.0, SHIFTER_Y),
    "ls_p1": place_mos("pmosHV", SHIFTER_PMOS, 25.0, SHIFTER_Y),
    "ls_p2": place_mos("pmosHV", SHIFTER_PMOS, 29.0, SHIFTER_Y),
}
connections = [("inv_n", "mute", "mute_b"), ("inv_p", "mute", "mute_b"), ("ls_n1", "mute", "on_hv"),
               ("ls_n2", "mute_b", "mute_hv"), ("ls_p1", "mute_hv", "on_hv"), ("ls_p2", "on_hv", "mute_hv")]
for name, gate_net, drain_net in connections:
    pins = shifter[name]
    pad = gate_pad(pins["g"])
    stack(pad, "m1", "m2")
    riser(pad, pad.center().x, track_y[gate_net], gate_net)
    drain_x = pins["d"].right + 0.45
    rect("m2", pins["d"].left, pins["d"].bottom, drain_x + 0.2, pins["d"].top)
    riser(pins["d"], drain_x, track_y[drain_net], drain_net)

# nmos sources to the bottom tie
for name in ("inv_n", "ls_n1", "ls_n2"):
    source = shifter[name]["s"]
    rect("m1", source.left, bottom_tie.top - 0.1, source.left + 0.3, source.top)

# wells: the inverter pmos on vdd_logic, the high-voltage pmos on vcc
source = shifter["inv_p"]["s"]
rect("nwell", 8.4, SHIFTER_Y - 0.9, 12.8, SHIFTER_Y + 2.0)
well_tie(11.2, SHIFTER_Y, 12.2, SHIFTER_Y + 1.0)
rect("m1", source.left, source.bottom, 11.7, source.top)
rect("m1", 11.4, source.bottom, 12.0, SHIFTER_Y + 0.5)
label("m1", "vdd_logic", 11.7, source.center().y)

rect("nwell", 24.2, SHIFTER_Y - 0.9, 34.6, SHIFTER_Y + 1.6)
well_tie(32.6, SHIFTER_Y, 33.6, SHIFTER_Y + 1.0)
source = shifter["ls_p1"]["s"]
rect("m1", source.left, source.bottom, 33.1, source.top)
rect("m1", 32.8, source.bottom, 33.4, SHIFTER_Y + 0.5)
vcc_y = SHIFTER_Y - 1.5
stack(box_at(32.6, vcc_y - 0.3, 33.6, vcc_y + 0.3), "m1", "m3")
rect("m1", 32.8, vcc_y - 0.3, 33.4, source.top)
hline("m3", 0.5, 33.6, vcc_y, 0.6)

# tracks between the devices
for net, xs in tracks.items():
    hline("m3", min(xs) - 0.3, max(xs) + 0.3, track_y[net], 0.6)
label("m3", "mute", min(tracks["mute"]), track_y["mute"])

# on_hv out to both series switches on Metal4
x = max(tracks["on_hv"]) + 1.5
hline("m3", max(tracks["on_hv"]), x + 0.3, track_y["on_hv"], 0.6)
vline("m3", x, track_y["on_hv"], ON_HV_Y + 0.3, 0.6)
stack(box_at(x - 0.3, ON_HV_Y - 0.3, x + 0.3, ON_HV_Y + 0.3), "m3", "m4")
hline("m4", 0.6, 2 * XC - 0.6, ON_HV_Y, 0.6)
for sign in (-1, 1):
    gate = switch_pins["g"].transformed(db.DTrans(2 if sign > 0 else 0, sign > 0,
                                                  db.DVector(X(sign, switch_origin), SWITCH_Y)))
    pad = gate_pad(gate)
    stack(pad, "m1", "m4")
    edge = X(sign, XC - 1.0)
    rect("m4", edge - 0.4, ON_HV_Y - 0.3, edge + 0.4, pad.top)
    rect("m4", edge - 0.4 * sign, pad.bottom, pad.center().x, pad.top)

# mute_hv across to the shunt gate
x = XC - 11.0
hline("m3", max(tracks["mute_hv"]), x + 0.3, track_y["mute_hv"], 0.6)
pad = gate_pad(shunt["g"])
stack(pad, "m1", "m3")
vline("m3", x, track_y["mute_hv"] - 0.3, pad.top, 0.6)
rect("m3", x, pad.bottom, pad.right, pad.top)

print(f"drawing the loads: {LOAD_SEGMENTS} segments of {snap(LOAD_LENGTH / LOAD_SEGMENTS):.3f} um each")

# Loads, interdigitated ABBA with a dummy at each end, in series segments
segment = snap(LOAD_LENGTH / LOAD_SEGMENTS)
load = pcell("rsil", w=LOAD_WIDTH * 1e-6, l=segment * 1e-6)
pitch = LOAD_WIDTH + 1.0
positions = 2 * LOAD_SEGMENTS
chains = {"A": [], "B": []}
for position in range(-1, positions + 1):
    x = XC - positions * pitch / 2 + position * pitch + (pitch - LOAD_WIDTH) / 2
    place(load, x, LOAD_Y)
    if 0 <= position < positions:
        chains["A" if position % 4 in (0, 3) else "B"].append(x + LOAD_WIDTH / 2)
    else:
        # dummy: both heads to a tie beside it
        outer = x - 1.6 if position < 0 else x + LOAD_WIDTH + 0.6
        tie(outer, LOAD_Y - 0.33, outer + 1.0, LOAD_Y + segment + 0.33)
        for y0, y1 in ((LOAD_Y - 0.33, LOAD_Y - 0.07), (LOAD_Y + segment + 0.07, LOAD_Y + segment + 0.33)):
            rect("m1", min(x + 0.5, outer + 0.5), y0, max(x + 0.5, outer + 0.5), y1)

bottom_head = (LOAD_Y - 0.33, LOAD_Y - 0.07)
top_head = (LOAD_Y + segment + 0.07, LOAD_Y + segment + 0.33)
track = {("A", "bottom"): LOAD_Y - 2.0, ("B", "bottom"): LOAD_Y - 1.0,
         ("A", "top"): LOAD_Y + segment + 2.2, ("B", "top"): LOAD_Y + segment + 1.2}
rail_y = LOAD_Y + segment + 3.4
for name, net in (("A", "if_p"), ("B", "if_n")):
    chain = chains[name]

    # straps alternate between the bottom and top ends
    for index in range(len(chain) - 1):
        end = "bottom" if index % 2 == 0 else "top"
        head = bottom_head if end == "bottom" else top_head
        y = track[(name, end)]
        for x in (chain[index], chain[index + 1]):
            rect("m1", x - 0.3, min(y - 0.2, head[0]), x + 0.3, max(y + 0.2, head[1]))
            stack(box_at(x - 0.3, y - 0.2, x + 0.3, y + 0.2), "m1", "m2")
        rect("m2", chain[index] - 0.3, y - 0.2, chain[index + 1] + 0.3, y + 0.2)

    # first segment from the vcc rail
    x = chain[0]
    rect("m1", x - 0.3, top_head[0], x + 0.3, rail_y + 0.4)

    # last segment to its IF line
    x = chain[-1]
    head = bottom_head if len(chain) % 2 == 1 else top_head
    stack(box_at(x - 0.48, head[0], x + 0.48, head[1]), "m1", "m3")
    vline("m3", x, LINE_Y[net] - LINE / 2, head[1], BUS)
    stack(box_at(x - BUS / 2, LINE_Y[net] - LINE / 2, x + BUS / 2, LINE_Y[net] + LINE / 2), "m3", "m4")

# vcc rail over the loads and down the left edge to the level shifter
rail_left = min(chains["A"][0], chains["B"][0]) - 0.3
rail_right = max(chains["A"][0], chains["B"][0]) + 0.3
rect("m1", rail_left, rail_y - 0.4, rail_right, rail_y + 0.4)
stack(box_at(rail_left, rail_y - 0.4, rail_right, rail_y + 0.4), "m1", "m3")
hline("m3", 0.5, rail_right, rail_y, 0.8)
vline("m3", 1.0, vcc_y - 0.3, rail_y + 0.4, 1.0)
label("m3", "vcc", 1.0, rail_y)

# write
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
