# Comparator layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import LAYERS, Drawing, box_at  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"

# Sizes, as in the comparator's netlist
PAIR_COLUMNS = 16
PAIR_ROWS = 8
LOAD_SEGMENTS = 8
LOAD_SEGMENT_LENGTH = 90.5
LOAD_WIDTH = 1.0
FOLD_LOAD_LENGTH = 50.0
FOLD_LOAD_WIDTH = 2.0
FOLD_CAP_SIDE = 18.3
GATE_CAP_SIDE = 12.9
TAIL = (20.0, 2.0, 4)
TAIL_SWITCH = (8.0, 0.45, 2)
EMIT_HOLD = (16.0, 0.45, 4)
FOLD = (60.0, 0.4, 12)
FOLD_SWITCH = (4.0, 0.45, 1)
FOLD_ON_NMOS = (1.0, 4.0, 1)
FOLD_ON_PMOS = (2.0, 0.45, 1)
SHIFTER_NMOS = (4.0, 0.45, 1)
SHIFTER_PMOS = (0.5, 1.0, 1)
INVERTER_NMOS = (0.74, 0.13, 1)
INVERTER_PMOS = (1.12, 0.13, 1)
LATCH_TAIL = (4.0, 0.13, 1)
LATCH_INPUT = (16.0, 0.5, 2)
LATCH_CROSS = (4.0, 0.3, 1)
LATCH_RESET = (1.0, 0.13, 1)

d = Drawing("comparator")
layout = d.layout
LAYERS["tgo"] = (44, 0)

# Floorplan, x from the left edge and y from the bottom edge
WIDTH = 140.0
XC = WIDTH / 2
LINE = 1.0
BUS = 0.9
RISER = 0.6

npn = d.pcell("npn13G2", Nx=1)
NPN_BOX = npn.dbbox()
PITCH_X = NPN_BOX.width()
PITCH_Y = NPN_BOX.height()
TIE_GAP = 2.6
COLUMNS = PAIR_COLUMNS + 2
ARRAY_LEFT = XC - COLUMNS * PITCH_X / 2
ARRAY_RIGHT = XC + COLUMNS * PITCH_X / 2
ARRAY_Y = 26.0
ARRAY_TOP = ARRAY_Y + PAIR_ROWS * PITCH_Y + TIE_GAP
IN_N_Y = ARRAY_Y - 3.5
EMIT_Y = IN_N_Y - 2.0
IN_P_Y = EMIT_Y - 2.0
COL_N_Y = ARRAY_TOP + 3.5
COL_P_Y = COL_N_Y + 2.0

# npn13G2 terminals at Nx=1, relative to the PCell origin
COLLECTOR = db.DBox(-0.925, 1.01, 0.925, 1.25)
BASE = db.DBox(-0.975, -1.26, 0.975, -1.02)
EMITTER = db.DBox(-0.925, -0.785, 0.925, 0.77)
BUS_OFFSET = 2.2


def mirror_x(x):
    return 2 * XC - x


def line_stack(x, y, lower="m3", upper="m4", width=BUS):
    """Via stack where a vertical bus meets a horizontal line."""
    d.stack(box_at(x - width / 2, y - LINE / 2, x + width / 2, y + LINE / 2), lower, upper)


# Preamplifier array, common centroid
# Columns alternate ABBA between the in_p side (A) and the in_n side (B), eight rows each, so
# that both sides' centroids sit on the array centre in x and y. The right half is the mirror
# image of the left, buses included. A dummy column of wiring on vss stands at each end.
print(f"drawing the preamplifier: {PAIR_COLUMNS} columns of {PAIR_ROWS}, two dummy columns")
row_y = [ARRAY_Y - NPN_BOX.bottom + row * PITCH_Y + (TIE_GAP if row >= PAIR_ROWS // 2 else 0)
         for row in range(PAIR_ROWS)]
tie_rows = [ARRAY_Y - 1.6, ARRAY_Y + (PAIR_ROWS // 2) * PITCH_Y + 0.8, ARRAY_TOP + 0.8]
for y in tie_rows:
    d.tie(ARRAY_LEFT, y, ARRAY_RIGHT, y + 1.0)
d.tie(ARRAY_LEFT - 2.0, tie_rows[0], ARRAY_LEFT - 1.0, tie_rows[-1] + 1.0)
d.tie(ARRAY_RIGHT + 1.0, tie_rows[0], ARRAY_RIGHT + 2.0, tie_rows[-1] + 1.0)

line_x = {"col_p": [], "col_n": [], "in_p": [], "in_n": [], "emit": []}
for column in range(COLUMNS):
    cx = ARRAY_LEFT + (column + 0.5) * PITCH_X
    left = cx < XC
    side = 1 if left else -1
    col_x, base_x = cx - side * BUS_OFFSET, cx + side * BUS_OFFSET
    dummy = column in (0, COLUMNS - 1)
    position = column - 1
    suffix = "p" if position % 4 in (0, 3) else "n"

    for y in row_y:
        # The dummy columns keep the wiring but hold no transistor: an extracted npn13G2 at zero
        # current self-heats, and shorted on vss it stalled operating points.
        if not dummy:
            d.place(npn, cx, y, mirror=not left, rotation=0 if left else 2)

        # collector out to its bus on the outer side, base to the inner side, emitter straight up
        c = COLLECTOR.moved(db.DVector(cx, y))
        d.rect("m1", min(c.left, col_x - BUS / 2), c.bottom, max(c.right, col_x + BUS / 2), c.top)
        d.stack(box_at(col_x - BUS / 2, c.center().y - 0.25, col_x + BUS / 2, c.center().y + 0.25), "m1", "m3")
        b = BASE.moved(db.DVector(cx, y))
        d.rect("m1", min(b.left, base_x - BUS / 2), b.bottom, max(b.right, base_x + BUS / 2), b.top)
        d.stack(box_at(base_x - BUS / 2, b.center().y - 0.25, base_x + BUS / 2, b.center().y + 0.25), "m1", "m3")
        e = EMITTER.moved(db.DVector(cx, y))
        d.stack(box_at(cx - BUS / 2, e.bottom, cx + BUS / 2, e.top), "m2", "m3")

    top_pad = row_y[-1] + COLLECTOR.top + 0.25
    bottom_pad = row_y[0] + BASE.bottom - 0.25
    if dummy:
        # a dummy's three buses meet at every tie row, on vss
        for x in (col_x, cx, base_x):
            d.vline("m3", x, tie_rows[0], tie_rows[-1] + 1.0, BUS)
            for y in tie_rows:
                d.stack(box_at(x - BUS / 2, y + 0.1, x + BUS / 2, y + 0.9), "m1", "m3")
        continue

    # buses out to the collection lines, collectors up and bases and emitters down
    col_y = COL_P_Y if suffix == "p" else COL_N_Y
    base_y = IN_P_Y if suffix == "p" else IN_N_Y
    d.vline("m3", col_x, bottom_pad, col_y + LINE / 2, BUS)
    d.vline("m3", base_x, base_y - LINE / 2, top_pad, BUS)
    d.vline("m3", cx, EMIT_Y - LINE / 2, top_pad, BUS)
    line_x[f"col_{suffix}"].append(col_x)
    line_x[f"in_{suffix}"].append(base_x)
    line_x["emit"].append(cx)

line_y = {"col_p": COL_P_Y, "col_n": COL_N_Y, "in_p": IN_P_Y, "in_n": IN_N_Y, "emit": EMIT_Y}
for net, xs in line_x.items():
    d.hline("m4", min(xs) - BUS / 2, max(xs) + BUS / 2, line_y[net], LINE)
    for x in xs:
        line_stack(x, line_y[net])

# Substrate: tie stripes down both edges and along the bottom, the vss rail
# The array's tie rows run out to the stripes, so every tie joins vss on Metal1.
EDGE_TIE = 1.0
d.tie(0.5, 0.5, WIDTH - 0.5, 0.5 + EDGE_TIE)
d.label("m1", "vss", 1.0, 1.0)
d.label("m1", "vss", WIDTH - 1.0, 1.0)
# Ties that abut would put their contacts too close, so pieces keep a gap bridged on Metal1.
for y in tie_rows:
    d.tie(0.5, y, ARRAY_LEFT - 2.4, y + 1.0)
    d.tie(ARRAY_RIGHT + 2.4, y, WIDTH - 0.5, y + 1.0)
    d.rect("m1", ARRAY_LEFT - 2.6, y + 0.1, ARRAY_LEFT - 1.8, y + 0.9)
    d.rect("m1", ARRAY_RIGHT + 1.8, y + 0.1, ARRAY_RIGHT + 2.6, y + 0.9)


def gate_pad(gate, width=0.8):
    """A Metal1 landing above the gate bar, large enough for a via stack."""
    x = gate.center().x
    return d.rect("m1", x - width / 2, gate.bottom, x + width / 2, gate.bottom + 0.6)


def source_pad(source, x):
    """A Metal1 landing under the source bar at x, for a via stack."""
    return d.rect("m1", x - 0.4, source.bottom - 0.3, x + 0.4, source.top)


print("drawing the tail, its switch and the emitter hold")

# Tail, centred under the array, sources on the bottom tie row
TAIL_Y = 3.5
tail_cell, tail_pins = d.mos("nmosHV", *TAIL)
tail_x = XC - (tail_pins["s"].left + tail_pins["s"].right) / 2
tail = d.place_mos("nmosHV", TAIL[:2], tail_x, TAIL_Y, TAIL[2])
for x in (tail["s"].left + 0.5, XC - 1.0, XC + 1.0, tail["s"].right - 0.5):
    d.rect("m1", x - 0.25, 1.4, x + 0.25, tail["s"].top)

# vb_cmp in from the left edge on Metal2
gate = tail["g"]
d.stack(box_at(gate.left, gate.bottom, gate.left + 1.0, gate.top), "m1", "m2")
d.hline("m2", 0.0, gate.left + 1.0, gate.center().y, 0.5)
d.label("m2", "vb_cmp", 0.3, gate.center().y)

# Tail switch above the tail, its source on the tail drain
SWITCH_Y = 10.3
switch_cell, switch_pins = d.mos("nmosHV", *TAIL_SWITCH)
switch_x = XC - switch_pins["d"].center().x
switch = d.place_mos("nmosHV", TAIL_SWITCH[:2], switch_x, SWITCH_Y, TAIL_SWITCH[2])
d.rect("tgo", tail["box"].left, tail["box"].top - 0.1, tail["box"].right, switch["box"].bottom + 0.1)
d.vline("m2", XC, tail["d"].bottom, switch["s"].top, 0.4)
d.stack(box_at(XC - 0.3, switch["s"].bottom, XC + 0.3, switch["s"].top), "m1", "m2")

# emit from the switch drain up to its line
d.stack(box_at(XC - 0.2, switch["d"].bottom, XC + 0.2, switch["d"].top), "m2", "m3")
d.vline("m3", XC, switch["d"].bottom, EMIT_Y + LINE / 2, RISER)
line_stack(XC, EMIT_Y, width=RISER)

# Input pins on the bottom edge, mirrored about the axis
PIN_OFFSET = 2 * PITCH_X
for net, x in (("in_p", XC - PIN_OFFSET), ("in_n", XC + PIN_OFFSET)):
    d.vline("m3", x, 0.0, line_y[net] + LINE / 2, RISER)
    line_stack(x, line_y[net], width=RISER)
    d.label("m3", net, x, 0.3)

# Tracks down the right edge from the level shifter: en_hv, en_hv_b and vcc
EN_HV_X = WIDTH - 6.0
EN_HV_B_X = WIDTH - 4.4
VCC_X = WIDTH - 2.4
TRACK_BOTTOM = 5.0


def to_track(pad, track_x, y, lower="m1"):
    """A Metal2 run from a pad at y to a vertical Metal3 track."""
    d.stack(box_at(pad.center().x - 0.3, y - 0.3, pad.center().x + 0.3, y + 0.3), lower, "m2")
    d.hline("m2", pad.center().x - 0.3, track_x + 0.3, y, 0.6)
    d.stack(box_at(track_x - 0.3, y - 0.3, track_x + 0.3, y + 0.3), "m2", "m3")


# en_hv to the tail switch gate
pad = gate_pad(switch["g"])
to_track(pad, EN_HV_X, pad.top - 0.3)

# Emitter hold, at the right end of the emit line
HOLD_X, HOLD_Y = 123.5, 3.5
hold = d.place_mos("nmosHV", EMIT_HOLD[:2], HOLD_X, HOLD_Y, EMIT_HOLD[2])
pad = source_pad(hold["s"], hold["s"].center().x - 0.2)
d.stack(pad, "m1", "m3")
d.vline("m3", pad.center().x, pad.bottom, EMIT_Y + LINE / 2, RISER)
d.hline("m4", XC, pad.center().x + RISER / 2, EMIT_Y, LINE)
line_stack(pad.center().x, EMIT_Y, width=RISER)
d.rect("m2", hold["d"].left, hold["d"].bottom, VCC_X, hold["d"].top)
d.stack(box_at(VCC_X - 0.3, hold["d"].bottom, VCC_X + 0.3, hold["d"].top), "m2", "m3")
pad = gate_pad(hold["g"])
to_track(pad, EN_HV_B_X, pad.top - 0.3)

print("drawing the fold devices and their switches")

# Fold pmos, mirrored about the axis, each in its own well on its collector
# The well tie sits on the inner side and the switch on the outer side of each device.
FOLD_Y = COL_P_Y + 3.0
fold_cell, fold_pins = d.mos("pmosHV", *FOLD)
switch_cell, switch_pins = d.mos("nmosHV", *FOLD_SWITCH)
FOLD_INNER = 2.1
fold_x = XC - FOLD_INNER - 0.62 - 2.0 - fold_pins["box"].right
FOLD_GATE_Y = FOLD_Y + fold_pins["g"].center().y
EN_LINE_Y = FOLD_Y + 8.0
COL_RISER = 8.0
fold_out = {}
for sign, suffix in ((-1, "p"), (1, "n")):
    def place(cell, x, y):
        if sign < 0:
            return d.place(cell, x, y)
        return d.place(cell, mirror_x(x), y, mirror=True, rotation=2)

    def pins(table, trans):
        return {name: box.transformed(trans) for name, box in table.items()}

    fold = pins(fold_pins, place(fold_cell, fold_x, FOLD_Y))
    well = box_at(fold["box"].left, fold["box"].bottom, fold["box"].right, fold["box"].top)
    tie_x = fold_x + fold_pins["box"].right + 0.6
    tie_x = tie_x if sign < 0 else mirror_x(tie_x) - 1.0
    d.rect("nwell", min(well.left, tie_x - 0.62), well.bottom, max(well.right, tie_x + 1.62), well.top)
    d.well_tie(tie_x, FOLD_Y + 0.3, tie_x + 1.0, FOLD_Y + 4.7)

    # sources and well tie on the collector, which rises from its line below
    source = fold["s"]
    inner = max(source.right, tie_x + 1.0) if sign < 0 else min(source.left, tie_x)
    d.rect("m1", min(source.left, inner), source.bottom, max(source.right, inner), source.top)
    d.rect("m1", tie_x, source.bottom, tie_x + 1.0, FOLD_Y + 4.7)
    x = XC + sign * COL_RISER
    d.stack(box_at(x - 0.4, source.bottom - 0.4, x + 0.4, source.top), "m1", "m3")
    d.rect("m1", x - 0.4, source.bottom - 0.4, x + 0.4, source.top)
    d.vline("m3", x, line_y[f"col_{suffix}"] - LINE / 2, source.top, RISER)
    line_stack(x, line_y[f"col_{suffix}"], width=RISER)

    # gates on vb_cmpc, which comes in from the left edge on Metal4
    gate = fold["g"]
    d.stack(box_at(gate.left, gate.bottom, gate.right, gate.top), "m1", "m4")

    # switch beside the device, drain to the fold drain strap
    switch_x = fold["box"].left - 2.6 - switch_pins["box"].right if sign < 0 else 0
    if sign < 0:
        left_switch_x = switch_x
    sw = pins(switch_pins, place(switch_cell, left_switch_x, FOLD_Y + 0.5))
    d.rect("m2", min(sw["d"].left, fold["d"].left), fold["d"].bottom,
           max(sw["d"].right, fold["d"].right), fold["d"].top)
    pad = gate_pad(sw["g"])
    d.stack(pad, "m1", "m2")
    d.vline("m2", pad.center().x, pad.bottom, EN_LINE_Y + 0.3, 0.4)
    d.stack(box_at(pad.center().x - 0.3, EN_LINE_Y - 0.3, pad.center().x + 0.3, EN_LINE_Y + 0.3), "m2", "m4")
    if sign < 0:
        en_left = pad.center().x - 0.3
    fold_out[suffix] = sw["s"]

# vb_cmpc across both gates, en_hv across both switches from its track
d.hline("m4", 0.0, XC + (XC - fold_x) - 0.3, FOLD_GATE_Y, 0.4)
d.label("m4", "vb_cmpc", 0.3, FOLD_GATE_Y)

# Fold switch driver: an inverter from en_hv_b beside the right-edge tracks, its output on the
# Metal4 line across both switches
INV_Y = FOLD_Y + 0.5
fold_on_n = d.place_mos("nmosHV", FOLD_ON_NMOS[:2], 123.0, INV_Y, FOLD_ON_NMOS[2])
INV_P_X = fold_on_n["box"].right + 2.2
fold_on_p = d.place_mos("pmosHV", FOLD_ON_PMOS[:2], INV_P_X, INV_Y, FOLD_ON_PMOS[2])
INV_TIE_X = fold_on_p["box"].right + 0.6
d.rect("nwell", INV_P_X - 0.8, INV_Y - 0.9, INV_TIE_X + 1.8, INV_Y + 2.8)
d.well_tie(INV_TIE_X, INV_Y + 0.5, INV_TIE_X + 1.0, INV_Y + 1.5)

# input: both gates on Metal2 from the en_hv_b track
INV_IN_Y = INV_Y + 3.5
for pins in (fold_on_n, fold_on_p):
    pad = gate_pad(pins["g"])
    d.stack(pad, "m1", "m2")
    d.vline("m2", pad.center().x, pad.bottom, INV_IN_Y + 0.3, 0.4)
d.hline("m2", fold_on_n["g"].center().x - 0.2, EN_HV_B_X + 0.3, INV_IN_Y, 0.6)
d.stack(box_at(EN_HV_B_X - 0.3, INV_IN_Y - 0.3, EN_HV_B_X + 0.3, INV_IN_Y + 0.3), "m2", "m3")

# output: the drain straps joined, up to the switch line
out_x = fold_on_p["d"].right + 0.4
d.rect("m2", fold_on_n["d"].left, fold_on_n["d"].bottom, out_x + 0.3, fold_on_n["d"].top)
d.rect("m2", fold_on_p["d"].left, fold_on_p["d"].bottom, out_x + 0.3, fold_on_p["d"].top)
d.rect("m2", out_x - 0.3, fold_on_n["d"].bottom, out_x + 0.3, fold_on_n["d"].top)
d.stack(box_at(out_x - 0.3, fold_on_n["d"].bottom, out_x + 0.3, fold_on_n["d"].top), "m2", "m4")
d.vline("m4", out_x, fold_on_n["d"].bottom, EN_LINE_Y + 0.3, 0.6)
d.hline("m4", en_left, out_x + 0.3, EN_LINE_Y, 0.6)

# supplies: the nmos source to a tie and the vss rail, the pmos source and well to vcc
source = fold_on_n["s"]
d.tie(123.0, INV_Y - 2.6, 126.0, INV_Y - 1.6)
d.rect("m1", source.left, INV_Y - 2.0, source.left + 0.3, source.top)
d.rect("m1", 123.0, INV_Y - 2.5, WIDTH - 0.5, INV_Y - 1.7)
source = fold_on_p["s"]
tie_centre = INV_TIE_X + 0.5
d.rect("m1", source.left, source.bottom, tie_centre, source.top)
d.rect("m1", tie_centre - 0.3, source.bottom, tie_centre + 0.3, INV_Y + 1.0)
d.stack(box_at(INV_TIE_X, INV_Y + 0.5, INV_TIE_X + 1.0, INV_Y + 1.5), "m1", "m2")
d.hline("m2", INV_TIE_X, VCC_X + 0.3, INV_Y + 1.0, 0.6)
d.stack(box_at(VCC_X - 0.3, INV_Y + 0.7, VCC_X + 0.3, INV_Y + 1.3), "m2", "m3")

# Fold outputs out to the channels beside the loads
CHANNEL = 52.0
channel_x = {"p": XC - CHANNEL, "n": XC + CHANNEL}
for suffix, source in fold_out.items():
    pad = source_pad(source, source.center().x)
    d.stack(pad, "m1", "m2")
    x = channel_x[suffix]
    d.hline("m2", min(x, pad.left) - 0.3, max(x, pad.right) + 0.3, pad.center().y, 0.6)
    d.stack(box_at(x - 0.3, pad.center().y - 0.3, x + 0.3, pad.center().y + 0.3), "m2", "m3")

print(f"drawing the loads: {LOAD_SEGMENTS} segments of {LOAD_SEGMENT_LENGTH} um a side")

# Loads, interdigitated ABBA in rows with a dummy row above and below
# Each load is two 181 um units of the netlist drawn as eight series segments, turned to run
# along x. Chain A is col_p and chain B col_n. Straps alternate between the two ends, so each
# chain's free ends (collector below, vcc above) come out on its own side: A left, B right.
LOAD_Y = EN_LINE_Y + 3.0
ROW_PITCH = LOAD_WIDTH + 1.0
LOAD_X = XC - LOAD_SEGMENT_LENGTH / 2
LOAD_END = LOAD_X + LOAD_SEGMENT_LENGTH
rows = 2 * LOAD_SEGMENTS
load = d.pcell("rsil", w=LOAD_WIDTH * 1e-6, l=LOAD_SEGMENT_LENGTH * 1e-6)
row_centre = {}
for row in range(-1, rows + 1):
    top = LOAD_Y + (row + 2) * ROW_PITCH
    d.place(load, LOAD_X, top, rotation=3)
    row_centre[row] = top - LOAD_WIDTH / 2
LOAD_TOP = LOAD_Y + (rows + 2) * ROW_PITCH
chains = {"A": [row for row in range(rows) if row % 4 in (0, 3)],
          "B": [row for row in range(rows) if row % 4 in (1, 2)]}
track_offset = {"A": 2.8, "B": 1.6}
head = {"left": (LOAD_X - 0.33, LOAD_X - 0.07), "right": (LOAD_END + 0.07, LOAD_END + 0.33)}


def stub(row, end, reach):
    """Metal1 from a head out to a distance beyond its end."""
    y = row_centre[row]
    if end == "left":
        return d.rect("m1", LOAD_X - reach, y - 0.25, head["left"][1], y + 0.25)
    return d.rect("m1", head["right"][0], y - 0.25, LOAD_END + reach, y + 0.25)


def end_x(end, reach):
    return LOAD_X - reach if end == "left" else LOAD_END + reach


for name, chain in chains.items():
    first = "right" if name == "A" else "left"
    for index in range(len(chain) - 1):
        end = first if index % 2 == 0 else ("left" if first == "right" else "right")
        x = end_x(end, track_offset[name])
        for row in chain[index:index + 2]:
            stub(row, end, track_offset[name] + 0.3)
            d.stack(box_at(x - 0.3, row_centre[row] - 0.25, x + 0.3, row_centre[row] + 0.25), "m1", "m2")
        d.vline("m2", x, row_centre[chain[index]] - 0.25, row_centre[chain[index + 1]] + 0.25, 0.6)

# dummies: both heads to tie strips outside the tracks
TIE_REACH = 4.6
for end in ("left", "right"):
    x = end_x(end, TIE_REACH)
    d.tie(min(x, x + (-1.0 if end == "left" else 1.0)), row_centre[-1] - 1.0,
          max(x, x + (-1.0 if end == "left" else 1.0)), row_centre[rows] + 1.0)
    for row in (-1, rows):
        stub(row, end, TIE_REACH + 0.2)

    # join the strip to the vss rail at the edge on Metal1
    edge = 1.0 if end == "left" else WIDTH - 1.0
    y = row_centre[-1] - 0.5
    d.rect("m1", min(edge, x), y - 0.4, max(edge, x), y + 0.4)

# collectors down to their lines, vcc up to the rail
VCC_Y = LOAD_TOP + 1.5
VCC_REACH = 4.0
for name, end, net in (("A", "left", "col_p"), ("B", "right", "col_n")):
    chain = chains[name]
    bottom, top = chain[0], chain[-1]
    x = LOAD_X - 0.5 if end == "left" else LOAD_END + 0.5
    y = row_centre[bottom]
    stub(bottom, end, 0.8)
    d.stack(box_at(x - 0.3, y - 0.25, x + 0.3, y + 0.25), "m1", "m3")
    d.vline("m3", x, line_y[net] - LINE / 2, y + 0.25, RISER)
    if all(abs(x - bus) > BUS for bus in line_x[net]):
        line_stack(x, line_y[net], width=RISER)
    x = end_x(end, VCC_REACH)
    y = row_centre[top]
    stub(top, end, VCC_REACH + 0.3)
    d.stack(box_at(x - 0.3, y - 0.25, x + 0.3, y + 0.25), "m1", "m3")
    d.vline("m3", x, y - 0.25, VCC_Y + 0.5, RISER)
    d.stack(box_at(x - 0.3, VCC_Y - 0.5, x + 0.3, VCC_Y + 0.5), "m3", "m4")

# vcc rail on Metal4 across the block, fed from the right-edge track
d.hline("m4", 0.0, WIDTH, VCC_Y, LINE)
d.stack(box_at(VCC_X - 0.5, VCC_Y - 0.5, VCC_X + 0.5, VCC_Y + 0.5), "m3", "m4")
d.label("m4", "vcc", 0.3, VCC_Y)
d.label("m4", "vcc", WIDTH - 0.3, VCC_Y)
d.vline("m3", VCC_X, TRACK_BOTTOM, VCC_Y + 0.5, 1.0)

# Fold gate capacitor in the free corner left of the loads, plate on the vcc rail
gate_cap = d.pcell("cmim", w=GATE_CAP_SIDE * 1e-6, l=GATE_CAP_SIDE * 1e-6)
GATE_CAP_X, GATE_CAP_Y = 2.6, VCC_Y - 2.5 - GATE_CAP_SIDE
d.place(gate_cap, GATE_CAP_X, GATE_CAP_Y)
d.rect("m5", GATE_CAP_X - 0.6, GATE_CAP_Y + GATE_CAP_SIDE, GATE_CAP_X + GATE_CAP_SIDE + 0.6, VCC_Y + 0.5)
d.stack(box_at(GATE_CAP_X, VCC_Y - 0.5, GATE_CAP_X + GATE_CAP_SIDE, VCC_Y + 0.5), "m4", "m5")
strap_x = GATE_CAP_X + GATE_CAP_SIDE / 2
d.rect("tm1", strap_x - 1.0, FOLD_GATE_Y - 1.0, strap_x + 1.0, GATE_CAP_Y + 2.0)
d.stack(box_at(strap_x - 1.0, FOLD_GATE_Y - 1.0, strap_x + 1.0, FOLD_GATE_Y + 1.0), "m4", "tm1")

# vss rails down both edges, joining every tie row on Metal1
TOP_TIE_Y = VCC_Y + 1.2
d.tie(0.5, TOP_TIE_Y, WIDTH - 0.5, TOP_TIE_Y + 1.0)
d.rect("m1", 0.5, 0.5, 1.5, TOP_TIE_Y + 1.0)
d.rect("m1", WIDTH - 1.5, 0.5, WIDTH - 0.5, TOP_TIE_Y + 1.0)

print("drawing the fold loads and their capacitors")

# Fold loads, each 50 um as two 25 um segments in series, and the capacitors, mirrored
# The segment on the channel takes the fold output at its foot; the other one ends on the tie row.
RPPD_Y = TOP_TIE_Y + 2.0
RPPD_SEGMENT = FOLD_LOAD_LENGTH / 2
CAP_Y = TOP_TIE_Y + 2.0
fold_segment = d.pcell("rppd", w=FOLD_LOAD_WIDTH * 1e-6, l=RPPD_SEGMENT * 1e-6)
fold_cap = d.pcell("cmim", w=FOLD_CAP_SIDE * 1e-6, l=FOLD_CAP_SIDE * 1e-6)
for sign, suffix in ((-1, "p"), (1, "n")):
    channel = channel_x[suffix]

    def at(distance, width=0.0):
        """Left edge of a shape of the given width at a distance inside the channel."""
        return channel - sign * distance - (width if sign > 0 else 0.0)

    outer, inner = at(1.5, FOLD_LOAD_WIDTH), at(5.0, FOLD_LOAD_WIDTH)
    for x in (outer, inner):
        d.place(fold_segment, x, RPPD_Y)
    foot = RPPD_Y - 0.25
    top_head = RPPD_Y + RPPD_SEGMENT + 0.25
    d.rect("m1", min(outer, inner) + 0.02, top_head - 0.18, max(outer, inner) + FOLD_LOAD_WIDTH - 0.02,
           top_head + 0.18)

    # foot of the outer segment to the channel, foot of the inner one to the tie row
    pad = box_at(channel - 0.4, foot - 0.18, outer + (FOLD_LOAD_WIDTH - 0.02 if sign < 0 else 0.02), foot + 0.18)
    d.rect("m1", pad.left, pad.bottom, pad.right, pad.top)
    d.stack(box_at(channel - 0.4, foot - 0.3, channel + 0.4, foot + 0.3), "m1", "m3")
    d.rect("m1", inner + 0.5, TOP_TIE_Y + 0.5, inner + FOLD_LOAD_WIDTH - 0.5, foot + 0.18)
    d.vline("m3", channel, FOLD_Y, foot + 0.3, RISER)

    # capacitor, bottom plate on the tie row, top plate back to the channel on TopMetal1
    cap_x = at(8.2, FOLD_CAP_SIDE)
    d.place(fold_cap, cap_x, CAP_Y)
    plate = cap_x + (FOLD_CAP_SIDE - 3.0 if sign < 0 else 1.0)
    d.rect("m5", plate, TOP_TIE_Y + 0.1, plate + 2.0, CAP_Y)
    d.stack(box_at(plate, TOP_TIE_Y + 0.1, plate + 2.0, TOP_TIE_Y + 0.9), "m1", "m5")
    strap_y = CAP_Y + FOLD_CAP_SIDE / 2
    near = cap_x + (1.0 if sign < 0 else FOLD_CAP_SIDE - 1.0)
    d.rect("tm1", min(channel, near), strap_y - 1.0, max(channel, near), strap_y + 1.0)
    d.stack(box_at(channel - 0.7, strap_y - 1.0, channel + 0.7, strap_y + 1.0), "m3", "tm1")
    d.vline("m3", channel, foot, strap_y + 1.0, RISER)

print("drawing the latch")

# StrongARM latch, mirrored about the axis: nmos row below, pmos row flipped above it
# Every gate, drain and inner source rises or drops on Metal2 to a Metal3 track of its net; the
# tracks below the nmos row carry the inner sources, sa_x_p and sa_x_n as mirror images on one
# line, and those between the rows the rest. clk_on runs between the two fold tracks, which
# both span it and so take equal kicks from it, and fold_p shields the latch nodes from it. The
# two latch nodes swap tracks at the axis, so that each sees the same neighbours: a clock that
# couples more into one of them than the other is an offset, and 1.5 fF of difference beat a
# 1 mV input.
LN_Y = TOP_TIE_Y + 6.5
G_Y = LN_Y + 15.6
LATCH_NEAR, LATCH_FAR = LN_Y + 13.1, LN_Y + 14.3
track_y = {"sa_x_p": TOP_TIE_Y + 2.0, "sa_tail": TOP_TIE_Y + 3.2, "sa_x_n": TOP_TIE_Y + 2.0,
           "fold_n": LN_Y + 9.5, "clk_on": LN_Y + 10.7, "fold_p": LN_Y + 11.9}
tracks = {net: [] for net in track_y}
tracks.update({"sa_p": [], "sa_n": []})


def track_at(net, x):
    """The track of a net at x: sa_p runs near on the left and far on the right, sa_n the reverse."""
    if net in ("sa_p", "sa_n"):
        return LATCH_NEAR if (net == "sa_p") == (x < XC) else LATCH_FAR
    return track_y[net]


def place_device(kind, size, x, y, right=False, flip=False):
    """A MOS at x, y; right mirrors it about the axis, flip turns it upside down about y."""
    cell, pins = d.mos(kind, *size)
    if right:
        trans = d.place(cell, mirror_x(x), y, mirror=not flip, rotation=2)
    else:
        trans = d.place(cell, x, y, mirror=flip)
    return {name: box.transformed(trans) for name, box in pins.items()}


def riser(x, y_from, net, width=0.4):
    """Metal2 from y_from to the net's track, with the via to the track."""
    y = track_at(net, x)
    d.vline("m2", x, min(y_from, y - 0.3), max(y_from, y + 0.3), width)
    d.stack(box_at(x - width / 2, y - 0.3, x + width / 2, y + 0.3), "m2", "m3")
    tracks[net].append(x)


def gate_riser(pins, net, below=False):
    gate = pins["g"]
    x = gate.center().x
    if below:
        pad = d.rect("m1", x - 0.4, gate.top - 0.6, x + 0.4, gate.top)
    else:
        pad = gate_pad(gate)
    d.stack(pad, "m1", "m2")
    riser(x, pad.center().y, net)


def drain_riser(pins, net, outward):
    """The drain strap run out by 0.65 um on one side, then Metal2 to the track."""
    drain = pins["d"]
    x = drain.right + 0.45 if outward > 0 else drain.left - 0.45
    d.rect("m2", min(drain.left, x - 0.2), drain.bottom, max(drain.right, x + 0.2), drain.top)
    riser(x, drain.center().y, net)


def source_riser(pins, net, x):
    pad = source_pad(pins["s"], x)
    d.stack(pad, "m1", "m2")
    riser(x, pad.center().y, net)


# nmos row: cross-coupled pair outside, input pair, tail on the axis
latch_tail = place_device("nmos", LATCH_TAIL, XC - 0.43, LN_Y)
gate_riser(latch_tail, "clk_on")
drain_riser(latch_tail, "sa_tail", 1)
source = latch_tail["s"]
d.rect("m1", source.left, TOP_TIE_Y + 0.5, source.left + 0.3, source.top)
for sign, suffix, other in ((-1, "p", "n"), (1, "n", "p")):
    right = sign > 0
    pair = place_device("nmos", LATCH_INPUT, XC - 5.06, LN_Y, right)
    gate_riser(pair, f"fold_{other}")
    drain_riser(pair, f"sa_x_{suffix}", sign)
    source_riser(pair, "sa_tail", pair["s"].center().x - sign * 0.75)
    cross = place_device("nmos", LATCH_CROSS, XC - 10.5, LN_Y, right)
    gate_riser(cross, f"sa_{other}")
    drain_riser(cross, f"sa_{suffix}", -sign)
    source_riser(cross, f"sa_x_{suffix}", cross["s"].center().x + sign * 0.1)

# pmos row, flipped so that the gates face the tracks and the sources the vdd_logic rail
RAIL_Y = G_Y + 5.7
pmos_devices = []
for sign, suffix, other in ((-1, "p", "n"), (1, "n", "p")):
    right = sign > 0
    load = place_device("pmos", LATCH_CROSS, XC - 4.29, G_Y + LATCH_CROSS[0] + 0.47, right, flip=True)
    gate_riser(load, f"sa_{other}", below=True)
    drain_riser(load, f"sa_{suffix}", -sign)
    reset = place_device("pmos", LATCH_RESET, XC - 8.2, G_Y + LATCH_RESET[0] + 0.47, right, flip=True)
    gate_riser(reset, "clk_on", below=True)
    drain_riser(reset, f"sa_{suffix}", -sign)
    inner_reset = place_device("pmos", LATCH_RESET, XC - 13.0, G_Y + LATCH_RESET[0] + 0.47, right, flip=True)
    gate_riser(inner_reset, "clk_on", below=True)
    drain_riser(inner_reset, f"sa_x_{suffix}", -sign)
    pmos_devices += [load, reset, inner_reset]

# sources up to the rail, the rail and its well ties in one well
for pins in pmos_devices:
    source = pins["s"]
    d.rect("m1", source.left, source.bottom, source.right, RAIL_Y)
d.rect("m1", XC - 15.0, RAIL_Y - 0.3, XC + 15.0, RAIL_Y + 0.3)
for x in (XC - 15.0, XC + 14.0):
    d.well_tie(x, RAIL_Y - 0.5, x + 1.0, RAIL_Y + 0.5)
d.rect("nwell", XC - 15.5, G_Y - 0.9, XC + 15.5, RAIL_Y + 1.0)

# fold outputs across to the input gates on their tracks, from the channels, and on past them
# as far as clk_on reaches
for suffix in ("p", "n"):
    x = channel_x[suffix]
    d.vline("m3", x, CAP_Y + FOLD_CAP_SIDE / 2, track_y[f"fold_{suffix}"] + 0.3, RISER)
    tracks[f"fold_{suffix}"].append(x)
    tracks[f"fold_{suffix}"].append(mirror_x(min(tracks["clk_on"])) if suffix == "p" else min(tracks["clk_on"]))

print("drawing the clock gate, the buffers, the hold latch and the level shifter")

# Kit standard cells in one row above the latch, the two buffers mirrored about the axis
STD_Y = G_Y + 8.0
stdcells = db.Layout()
stdcells.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))


def kit_cell(name):
    index = layout.cell_by_name(name) if layout.has_cell(name) else None
    if index is not None:
        return layout.cell(index)
    cell = layout.create_cell(name)
    cell.copy_tree(stdcells.cell(name))
    return cell


def std_place(name, x, mirrored=False):
    """A kit cell with its left edge at x; mirrored flips it about its own vertical centre."""
    cell = kit_cell(name)
    width = cell.bbox_per_layer(layout.layer(189, 4)).width() * layout.dbu
    if mirrored:
        trans = d.place(cell, x + width, STD_Y, mirror=True, rotation=2)
    else:
        trans = d.place(cell, x, STD_Y)
    return trans, width


def pin(trans, box):
    return box_at(box[0], box[1], box[2], box[3]).transformed(trans)


and2, width = std_place("sg13g2_and2_1", XC - 6.24)
nand2, _ = std_place("sg13g2_nand2_1", XC - 3.84)
buf_p, _ = std_place("sg13g2_buf_1", XC - 1.92)
buf_n, _ = std_place("sg13g2_buf_1", XC, mirrored=True)
nand3, _ = std_place("sg13g2_nand3_1", XC + 1.92)
ROW_LEFT, ROW_RIGHT = XC - 6.24, XC + 4.32

# pins of the cells, from the kit's abstracts
AND2 = {"A": (0.105, 0.405, 0.78, 0.96), "B": (0.78, 1.435, 1.17, 1.87), "X": (1.775, 2.14, 2.275, 3.16)}
NAND2 = {"A": (1.27, 1.47, 1.6, 1.9), "B": (0.33, 1.47, 0.62, 1.9), "Y": (0.83, 1.365, 1.09, 3.16)}
BUF = {"A": (0.285, 1.93, 0.68, 2.26), "X": (1.315, 2.07, 1.58, 2.945)}
NAND3 = {"A": (1.745, 1.505, 2.155, 1.89), "B": (0.84, 1.505, 1.22, 1.89), "C": (0.3, 1.505, 0.65, 1.89),
         "Y": (1.78, 2.29, 2.07, 3.23)}

track_y.update({"clk": STD_Y + 5.0, "out": STD_Y + 6.2, "out_b": STD_Y + 7.4, "en": STD_Y + 8.6,
                "en_b": STD_Y + 9.8, "en_hv": STD_Y + 11.0, "en_hv_b": STD_Y + 12.2})
tracks.update({net: [] for net in ("clk", "out", "out_b", "en", "en_b", "en_hv", "en_hv_b")})
TOP = STD_Y + 13.6


def cell_riser(box, net, y0, y1, width=0.26):
    """Via from a cell pin to Metal2 over the y range, then up or down to the net's track."""
    x = box.center().x
    d.stack(box_at(x - width / 2, y0, x + width / 2, y1), "m1", "m2")
    riser(x, (y0 + y1) / 2, net, width)


def pin_y(box):
    return box.bottom, box.top


# inputs from above: clk and en on the clock gate, en on the hold latch's clear
box = pin(and2, AND2["A"])
cell_riser(box, "clk", box.bottom, box.top)
box = pin(and2, AND2["B"])
cell_riser(box, "en", box.bottom, box.top)
box = pin(nand3, NAND3["C"])
cell_riser(box, "en", box.bottom, box.top)

# hold latch: out and out_b cross on tracks above the row
box = pin(nand2, NAND2["Y"])
cell_riser(box, "out", box.top - 0.6, box.top)
box = pin(nand3, NAND3["B"])
cell_riser(box, "out", box.bottom, box.top)
box = pin(nand3, NAND3["Y"])
cell_riser(box, "out_b", box.top - 0.6, box.top)
box = pin(nand2, NAND2["B"])
cell_riser(box, "out_b", box.bottom, box.top)

# buffer outputs to the hold latch on Metal3 inside the row, which no riser uses
BUFFER_Y = STD_Y + 2.6
for buffer, gate, table in ((buf_p, nand2, NAND2), (buf_n, nand3, NAND3)):
    output = pin(buffer, BUF["X"])
    target = pin(gate, table["A"])
    x0, x1 = output.center().x, target.center().x
    d.stack(box_at(x0 - 0.13, BUFFER_Y - 0.3, x0 + 0.13, BUFFER_Y + 0.3), "m1", "m3")
    d.stack(box_at(x1 - 0.13, target.bottom, x1 + 0.13, target.top), "m1", "m3")
    d.rect("m2", x1 - 0.13, target.bottom - 0.1, x1 + 0.13, target.top + 0.1)
    d.rect("m3", x1 - 0.15, target.bottom, x1 + 0.15, BUFFER_Y + 0.15)
    d.rect("m3", min(x0, x1) - 0.15, BUFFER_Y - 0.15, max(x0, x1) + 0.15, BUFFER_Y + 0.15)

# latch nodes up into the buffers, clk_on down from the clock gate to the latch
for buffer, net in ((buf_p, "sa_p"), (buf_n, "sa_n")):
    box = pin(buffer, BUF["A"])
    cell_riser(box, net, box.bottom, box.top)
box = pin(and2, AND2["X"])
JOG_Y = RAIL_Y + 1.2
x_cell, x_down = box.center().x, XC - 5.3
d.stack(box_at(x_cell - 0.13, box.bottom, x_cell + 0.13, box.bottom + 0.6), "m1", "m2")
d.rect("m2", x_cell - 0.13, JOG_Y - 0.2, x_cell + 0.13, box.bottom + 0.6)
d.rect("m2", x_down - 0.2, JOG_Y - 0.2, x_cell + 0.13, JOG_Y + 0.2)
riser(x_down, JOG_Y, "clk_on")

# a spur of clk_on mirrors that drop on the right, so that it passes both latch nodes alike
d.rect("m2", mirror_x(x_cell) - 0.13, JOG_Y - 0.2, mirror_x(x_down) + 0.2, JOG_Y + 0.2)
riser(mirror_x(x_down), JOG_Y, "clk_on")

# rails: vss out to the left edge, vdd_logic joined to the latch rail
d.rect("m1", 0.5, STD_Y - 0.22, ROW_LEFT, STD_Y + 0.22)
d.rect("m1", 0.5, TOP_TIE_Y, 1.5, STD_Y + 0.22)
for x in (XC - 8.0, XC + 8.0):
    d.rect("m1", x - 0.5, STD_Y + 3.56, x + 0.5, STD_Y + 4.0)
    d.stack(box_at(x - 0.3, RAIL_Y - 0.3, x + 0.3, RAIL_Y + 0.3), "m1", "m2")
    d.stack(box_at(x - 0.3, STD_Y + 3.56, x + 0.3, STD_Y + 4.0), "m1", "m2")
    d.vline("m2", x, RAIL_Y - 0.3, STD_Y + 4.0, 0.6)
d.rect("m1", XC - 8.5, STD_Y + 3.56, XC + 8.5, STD_Y + 4.0)
d.rect("m1", XC - 8.5, RAIL_Y - 0.3, XC + 8.5, RAIL_Y + 0.3)

# Level shifter to the right of the row, as the mute level shifter of the core is drawn
LS_Y = STD_Y + 1.0
shifter = {
    "inv_n": place_device("nmos", INVERTER_NMOS, 100.0, LS_Y),
    "inv_p": place_device("pmos", INVERTER_PMOS, 103.0, LS_Y),
    "ls_n1": place_device("nmosHV", SHIFTER_NMOS, 109.0, LS_Y),
    "ls_n2": place_device("nmosHV", SHIFTER_NMOS, 112.0, LS_Y),
    "ls_p1": place_device("pmosHV", SHIFTER_PMOS, 117.0, LS_Y),
    "ls_p2": place_device("pmosHV", SHIFTER_PMOS, 121.0, LS_Y),
}
connections = [("inv_n", "en", "en_b"), ("inv_p", "en", "en_b"), ("ls_n1", "en", "en_hv_b"),
               ("ls_n2", "en_b", "en_hv"), ("ls_p1", "en_hv", "en_hv_b"), ("ls_p2", "en_hv_b", "en_hv")]
for name, gate_net, drain_net in connections:
    pins = shifter[name]
    gate_riser(pins, gate_net)
    drain_riser(pins, drain_net, 1)

# nmos sources to the vss rail, which runs on to the right edge over a tie of its own
d.rect("m1", ROW_RIGHT, STD_Y - 0.22, WIDTH - 0.5, STD_Y + 0.22)
d.tie(98.0, STD_Y - 1.1, 115.0, STD_Y - 0.4)
d.rect("m1", 98.0, STD_Y - 0.5, 115.0, STD_Y)
d.rect("m1", WIDTH - 1.5, TOP_TIE_Y, WIDTH - 0.5, STD_Y + 0.22)
for name in ("inv_n", "ls_n1", "ls_n2"):
    source = shifter[name]["s"]
    d.rect("m1", source.left, STD_Y, source.left + 0.3, source.top)

# wells: the inverter pmos on vdd_logic, the hv pmos on vcc
source = shifter["inv_p"]["s"]
d.rect("nwell", 102.4, LS_Y - 0.9, 106.8, LS_Y + 2.0)
d.well_tie(105.2, LS_Y, 106.2, LS_Y + 1.0)
d.rect("m1", source.left, source.bottom, 105.7, source.top)
d.rect("m1", 105.4, source.bottom, 106.0, LS_Y + 0.5)
d.stack(box_at(105.2, LS_Y, 106.2, LS_Y + 1.0), "m1", "m4")
LOGIC_X = 105.7
d.rect("nwell", 116.2, LS_Y - 0.9, 126.6, LS_Y + 1.6)
d.well_tie(124.6, LS_Y, 125.6, LS_Y + 1.0)
source = shifter["ls_p1"]["s"]
d.rect("m1", source.left, source.bottom, 125.1, source.top)
d.rect("m1", 124.8, source.bottom, 125.4, LS_Y + 0.5)
LS_VCC_Y = STD_Y - 0.6
d.stack(box_at(124.6, LS_Y, 125.6, LS_Y + 1.0), "m1", "m4")
d.vline("m4", 125.1, LS_VCC_Y - 0.3, LS_Y + 1.0, 1.0)
d.hline("m4", 124.6, VCC_X + 0.5, LS_VCC_Y, 0.6)
d.stack(box_at(VCC_X - 0.5, LS_VCC_Y - 0.3, VCC_X + 0.5, LS_VCC_Y + 0.3), "m3", "m4")
d.vline("m3", VCC_X, VCC_Y, LS_VCC_Y + 0.3, 1.0)

# Pins on the top edge, each on Metal4 from its track
PINS_X = {"clk": XC - 8.0, "out": XC - 1.5, "en": XC + 5.0}
for net, x in PINS_X.items():
    y = track_y[net]
    tracks[net].append(x)
    d.stack(box_at(x - 0.3, y - 0.3, x + 0.3, y + 0.3), "m3", "m4")
    d.vline("m4", x, y - 0.3, TOP, 0.6)
    d.label("m4", net, x, TOP - 0.3)

# vdd_logic: the row rail up to the top edge, and across to the level shifter's inverter
LOGIC_PIN_X = XC + 8.0
d.stack(box_at(LOGIC_PIN_X - 0.3, STD_Y + 3.56, LOGIC_PIN_X + 0.3, STD_Y + 4.0), "m1", "m4")
d.vline("m4", LOGIC_PIN_X, STD_Y + 3.56, TOP, 0.6)
d.label("m4", "vdd_logic", LOGIC_PIN_X, TOP - 0.3)
d.hline("m4", LOGIC_PIN_X - 0.3, LOGIC_X + 0.5, TOP - 0.8, 0.6)
d.vline("m4", LOGIC_X, LS_Y, TOP - 0.5, 1.0)

# level shifter outputs to the tracks down the right edge
tracks["en_hv"].append(EN_HV_X)
tracks["en_hv_b"].append(EN_HV_B_X)
d.vline("m3", EN_HV_X, TRACK_BOTTOM, track_y["en_hv"] + 0.3, 0.6)
d.vline("m3", EN_HV_B_X, TRACK_BOTTOM, track_y["en_hv_b"] + 0.3, 0.6)

# every track, from its first riser to its last
for net, xs in tracks.items():
    if xs and net not in ("sa_p", "sa_n"):
        d.hline("m3", min(xs) - 0.3, max(xs) + 0.3, track_y[net], 0.6)

# latch nodes: each half on its own track, sa_p crossing over on Metal4 and sa_n on Metal3
CROSS = 1.0
left = min(tracks["sa_p"])
d.hline("m3", left - 0.3, XC - CROSS + 0.3, LATCH_NEAR, 0.6)
d.stack(box_at(XC - CROSS - 0.3, LATCH_NEAR - 0.3, XC - CROSS + 0.3, LATCH_NEAR + 0.3), "m3", "m4")
d.vline("m4", XC - CROSS, LATCH_NEAR - 0.3, LATCH_FAR + 0.3, 0.6)
d.hline("m4", XC - CROSS - 0.3, XC + CROSS + 0.3, LATCH_FAR, 0.6)
d.stack(box_at(XC + CROSS - 0.3, LATCH_FAR - 0.3, XC + CROSS + 0.3, LATCH_FAR + 0.3), "m3", "m4")
d.hline("m3", XC + CROSS - 0.3, max(tracks["sa_p"]) + 0.3, LATCH_FAR, 0.6)
d.hline("m3", min(tracks["sa_n"]) - 0.3, XC + 0.3, LATCH_FAR, 0.6)
d.vline("m3", XC, LATCH_NEAR - 0.3, LATCH_FAR + 0.3, 0.6)
d.hline("m3", XC - 0.3, max(tracks["sa_n"]) + 0.3, LATCH_NEAR, 0.6)

# write
d.write(OUTPUT)
