# Mixer core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import Drawing, box_at  # noqa: E402

# Sizes, as in the core's netlists
QUAD_COUNT = 6
NPN_NX = 10
SEGMENT = 39.06
SEGMENT_WIDTH = 1.0
LOAD_SEGMENTS = 5
RE_UNIT_WIDTH = 1.0
RE_UNIT_LENGTH = 37.8
TAIL_WIDTH = 240.0
TAIL_LENGTH = 1.0
TAIL_FINGERS = 24
SERIES_WIDTH = 60.0
SERIES_LENGTH = 0.45
SERIES_FINGERS = 6
SHUNT_WIDTH = 80.0
SHUNT_LENGTH = 0.45
SHUNT_FINGERS = 8
RETURN_LENGTH = 5.7
BIAS_LENGTH = 10.0
RPPD_WIDTH = 0.5
CAP_SIDE = 36.5
SHIFTER_NMOS = (4.0, 0.45)
SHIFTER_PMOS = (0.5, 1.0)
INVERTER_NMOS = (0.74, 0.13)
INVERTER_PMOS = (1.12, 0.13)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

d = Drawing("core")
layout = d.layout

# npn13G2 geometry of the PCell at Nx=10, relative to its origin
npn = d.pcell("npn13G2", Nx=NPN_NX)
NPN_BOX = npn.dbbox()
NPN_PITCH_X = NPN_BOX.width()
NPN_PITCH_Y = NPN_BOX.height()
NPN_EMITTER = npn.dbbox_per_layer(layout.layer(10, 0))
NPN_BASE, NPN_COLLECTOR = sorted((shape.dbbox() for shape in npn.shapes(layout.layer(8, 2)).each()),
                                 key=lambda box: box.bottom)
shunt_cell, shunt_pins = d.mos("nmosHV", SHUNT_WIDTH, SHUNT_LENGTH, SHUNT_FINGERS)
tail_cell, tail_pins = d.mos("nmosHV", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS)

# Floorplan, x from the left edge and y from the bottom tie row
# From the bottom: tail, emitter resistors, shunt switch, transconductor pair, the LO and
# emitter lines, the quad array, the IF lines and the loads. The RF and LO pins are on the
# bottom edge and the IF pins on the top edge, each pair symmetric about the centre line.
ARRAY_COLUMNS = 6
ARRAY_X = 12.0
XC = ARRAY_X + ARRAY_COLUMNS * NPN_PITCH_X / 2
LINE = 1.0
BUS = 0.9
LINE_PITCH = 2.0
TAIL_Y = 4.0
RE_Y = TAIL_Y + TAIL_WIDTH / TAIL_FINGERS + 3.0
SHUNT_Y = RE_Y + RE_UNIT_LENGTH + 3.0
GM_Y = SHUNT_Y + shunt_pins["box"].top + 2.0 - NPN_BOX.bottom
SHIELD_LOW_Y = GM_Y + NPN_BOX.top + 1.7
LO_P_Y = SHIELD_LOW_Y + LINE_PITCH
LO_N_Y = LO_P_Y + LINE_PITCH
SHIELD_HIGH_Y = LO_N_Y + LINE_PITCH
IN_P_Y = SHIELD_HIGH_Y + LINE_PITCH
IN_N_Y = IN_P_Y + LINE_PITCH
SHIELD_TOP_Y = IN_N_Y + LINE_PITCH
ARRAY_Y = SHIELD_TOP_Y + 2.6
TIE_GAP = 2.6
ARRAY_TOP = ARRAY_Y + QUAD_COUNT * NPN_PITCH_Y + TIE_GAP
IF_P_Y = ARRAY_TOP + 3.5
IF_N_Y = IF_P_Y + 2.0
LOAD_Y = IF_N_Y + 4.5
CAP_Y = GM_Y - 0.7 - CAP_SIDE - 0.6
SWITCH_Y = CAP_Y + 5.0
SHIFTER_Y = 5.5
ON_HV_Y = 17.5
LO_PIN_X = 8.0
IF_PIN_X = 20.0
VB_TAIL_Y = 15.0
VB_RF_Y = 16.0
VDD_LOGIC_Y = 3.0
FEED_X = 32.85


def X(sign, distance):
    """x at a distance from the centre line, on the p side (sign -1) or the n side (sign +1)."""
    return XC + sign * distance


def side_rect(name, sign, d0, y0, d1, y1):
    return d.rect(name, X(sign, d0), y0, X(sign, d1), y1)


def side_place(cell, sign, distance, y):
    return d.place(cell, X(sign, distance), y, mirror=sign > 0, rotation=2 if sign > 0 else 0)


def vstack(name_low, name_high, x, y, width=BUS, height=LINE):
    d.stack(box_at(x - width / 2, y - height / 2, x + width / 2, y + height / 2), name_low, name_high)


# Switching quad, common centroid in both directions
# Every row holds each transistor once, and row r is the mirror image in x of row 5 - r, so the
# array maps onto itself turned by 180 degrees and each transistor's six instances centre on the
# array's centre. Rows 0, 2, 3, 5 put transistors 1 and 4 in the outer columns and rows 1, 4 put
# them in the inner columns, so each transistor has instances in both.
TRANSISTORS = {1: ("if_p", "lo_p", "in_p"), 2: ("if_n", "lo_n", "in_p"),
               3: ("if_n", "lo_p", "in_n"), 4: ("if_p", "lo_n", "in_n")}
ROWS = [(1, 2, 3, 4), (2, 1, 4, 3), (4, 3, 2, 1), (1, 2, 3, 4), (3, 4, 1, 2), (4, 3, 2, 1)]

# Six buses a column. The LO buses sit in the middle, and the right-hand columns swap the
# emitter and collector buses, so each LO bus runs beside in_p in two columns and in_n in two.
BUS_LEFT = {"if_p": 1.5, "in_p": 4.6, "lo_p": 7.7, "lo_n": 10.8, "in_n": 13.9, "if_n": 17.0}
BUS_RIGHT = {"if_n": 1.5, "in_n": 4.6, "lo_p": 7.7, "lo_n": 10.8, "in_p": 13.9, "if_p": 17.0}
DUMMY_BUS = 9.25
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
    d.tie(ARRAY_X, y, array_right, y + 1.0)
side_ties = [d.tie(ARRAY_X - 2.0, SHIELD_LOW_Y - 0.8, ARRAY_X - 1.0, ARRAY_TOP + 1.8),
             d.tie(array_right + 1.0, SHIELD_LOW_Y - 0.8, array_right + 2.0, ARRAY_TOP + 1.8)]

for column in range(ARRAY_COLUMNS):
    origin_x = ARRAY_X - NPN_BOX.left + column * NPN_PITCH_X
    dummy = column in (0, ARRAY_COLUMNS - 1)
    offsets = BUS_LEFT if column <= ARRAY_COLUMNS // 2 else BUS_RIGHT
    bus = {name: origin_x + NPN_EMITTER.left + offset for name, offset in offsets.items()}
    reach = {net: [] for net in bus}
    for row, y in enumerate(row_y):
        d.place(npn, origin_x, y)
        if dummy:
            continue
        collector, base, emitter = TRANSISTORS[ROWS[row][column - 1]]

        # connect collector, base and emitter to their buses
        x = bus[collector]
        d.stack(box_at(x - BUS / 2, y + NPN_COLLECTOR.bottom, x + BUS / 2, y + NPN_COLLECTOR.top), "m1", "m3")
        x = bus[base]
        d.stack(box_at(x - BUS / 2, y + NPN_BASE.bottom, x + BUS / 2, y + NPN_BASE.top), "m1", "m3")
        x = bus[emitter]
        d.stack(box_at(x - BUS / 2, y + NPN_EMITTER.bottom, x + BUS / 2, y + NPN_EMITTER.top), "m2", "m3")
        for net in (collector, base, emitter):
            reach[net].append(y)

    # dummies: every terminal on one bus down to the ties
    if dummy:
        x = origin_x + NPN_EMITTER.left + DUMMY_BUS
        for y in row_y:
            d.stack(box_at(x - BUS / 2, y + NPN_COLLECTOR.bottom, x + BUS / 2, y + NPN_COLLECTOR.top), "m1", "m3")
            d.stack(box_at(x - BUS / 2, y + NPN_BASE.bottom, x + BUS / 2, y + NPN_BASE.top), "m1", "m3")
            d.stack(box_at(x - BUS / 2, y + NPN_EMITTER.bottom, x + BUS / 2, y + NPN_EMITTER.top), "m2", "m3")
        d.vline("m3", x, tie_rows[0], tie_rows[-1] + 1.0, BUS)
        for y in tie_rows:
            d.stack(box_at(x - BUS / 2, y + 0.1, x + BUS / 2, y + 0.9), "m1", "m3")
        continue

    # run the IF buses up, and the emitter and LO buses down, to their lines
    for net, x in bus.items():
        top = max(reach[net]) + 1.5
        bottom = min(reach[net]) - 1.5
        if net.startswith("if"):
            d.vline("m3", x, bottom, LINE_Y[net] + LINE / 2, BUS)
        else:
            d.vline("m3", x, LINE_Y[net] - LINE / 2, top, BUS)
        bus_x[net].append(x)

# gm collectors rise to the emitter lines of the quad, across both LO lines
gm_origin = 27.0
for sign, net in ((-1, "in_p"), (1, "in_n")):
    x = X(sign, gm_origin - NPN_EMITTER.center().x)
    d.stack(box_at(x - BUS / 2, GM_Y + NPN_COLLECTOR.bottom, x + BUS / 2, GM_Y + NPN_COLLECTOR.top), "m1", "m3")
    d.vline("m3", x, GM_Y + NPN_COLLECTOR.bottom, LINE_Y[net] + LINE / 2, BUS)
    bus_x[net].append(x)

# Lines on Metal4, each pair drawn over the same span
# The LO lines lie between two grounded shields, below the emitter lines and far from the IF
# lines, so each LO line has the same neighbours and every line that crosses it crosses both.
# A third shield above in_n gives the emitter lines the same neighbours too.
spans = {}
for pair in (("lo_p", "lo_n"), ("in_p", "in_n"), ("if_p", "if_n")):
    xs = bus_x[pair[0]] + bus_x[pair[1]]
    for net in pair:
        spans[net] = (min(xs) - BUS / 2, max(xs) + BUS / 2)
        d.hline("m4", *spans[net], LINE_Y[net], LINE)
        for x in bus_x[net]:
            vstack("m3", "m4", x, LINE_Y[net])
for y in (SHIELD_LOW_Y, SHIELD_HIGH_Y, SHIELD_TOP_Y):
    d.hline("m4", ARRAY_X - 2.0, array_right + 2.0, y, LINE)
    for tie in side_ties:
        d.stack(box_at(tie.left, y - LINE / 2, tie.right, y + LINE / 2), "m1", "m4")

print("drawing the transconductor, tail and front ends")

# Bottom tie row, the vss rail
bottom_tie = d.tie(1.0, 1.0, 2 * XC - 1.0, 2.0)
d.label("m1", "vss", 3.0, 1.5)

# Transconductor pair, mirrored about the centre line
gm_inner = gm_origin - NPN_EMITTER.right
for sign in (-1, 1):
    side_place(npn, sign, gm_origin, GM_Y)

# Emitter resistors, each side two 1 um strips in parallel
# The strips have the loads' width and one pair of heads each, so R_L / R_E holds at 10.32 over
# rsil's sheet and head spreads. They are interdigitated p n n p between two dummies, so the two
# sides share a centroid.
unit = d.pcell("rsil", w=SEGMENT_WIDTH * 1e-6, l=SEGMENT * 1e-6)
re_unit = d.pcell("rsil", w=RE_UNIT_WIDTH * 1e-6, l=RE_UNIT_LENGTH * 1e-6)
re_roles = ["dummy", "e_p", "e_n", "e_n", "e_p", "dummy"]
re_x = [XC + (index - 2.5) * 2.0 for index in range(len(re_roles))]
head_low = (RE_Y - 0.33, RE_Y - 0.07)
head_high = (RE_Y + RE_UNIT_LENGTH + 0.07, RE_Y + RE_UNIT_LENGTH + 0.33)
for role, x in zip(re_roles, re_x):
    d.place(re_unit, x - RE_UNIT_WIDTH / 2, RE_Y)
    if role == "dummy":
        continue

    # every foot to the tail bar below
    d.rect("m1", x - 0.3, RE_Y - 1.6, x + 0.3, head_low[1])

# dummies: both heads to a tie beside the group
for sign in (-1, 1):
    x = re_x[0] if sign < 0 else re_x[-1]
    tie_x = x + sign * 1.6
    d.tie(min(tie_x - 0.5, tie_x + 0.5), RE_Y - 0.33, max(tie_x - 0.5, tie_x + 0.5), RE_Y + RE_UNIT_LENGTH + 0.33)
    for head in (head_low, head_high):
        d.rect("m1", min(x, tie_x), head[0], max(x, tie_x), head[1])

# tail bar under the feet, down to the tail drain
d.rect("m1", re_x[1] - 0.48, RE_Y - 1.6, re_x[-2] + 0.48, RE_Y - 1.2)
d.stack(box_at(XC - 1.0, RE_Y - 1.6, XC + 1.0, RE_Y - 1.2), "m1", "m2")
tail_finger = TAIL_WIDTH / TAIL_FINGERS
d.rect("m2", XC - 1.0, TAIL_Y + tail_finger / 2 - 0.3, XC + 1.0, RE_Y - 1.2)

# e_n joins the inner heads on Metal1 and leaves on Metal2 above the e_p bar
d.rect("m1", re_x[2] - 0.48, head_high[0], re_x[3] + 0.48, head_high[1])
d.rect("m1", XC - 0.15, head_high[0], XC + 0.15, head_high[1] + 1.3)
vstack("m1", "m2", XC, head_high[1] + 1.3, 0.4, 0.5)
d.rect("m2", XC - 0.2, head_high[1] + 1.05, X(1, 4.5) + 0.45, head_high[1] + 1.55)
vstack("m2", "m3", X(1, 4.5), head_high[1] + 1.3, BUS, 0.5)

# e_p joins the outer heads on Metal2
for x in (re_x[1], re_x[4]):
    vstack("m1", "m2", x, (head_high[0] + head_high[1]) / 2, 0.6, 0.26)
d.rect("m2", X(-1, 4.5) - 0.45, head_high[0], re_x[4] + 0.3, head_high[1])
vstack("m2", "m3", X(-1, 4.5), (head_high[0] + head_high[1]) / 2, BUS, 0.26)

# both rise on Metal3 outside the shunt switch and turn out to their emitters at the pair
for sign in (-1, 1):
    y0 = head_high[1] + 1.05 if sign > 0 else head_high[0]
    side_rect("m3", sign, 4.5 - BUS / 2, y0, 4.5 + BUS / 2, GM_Y + 0.45)
    side_rect("m3", sign, 4.5 - BUS / 2, GM_Y - 0.45, gm_inner + 1.2, GM_Y + 0.45)
    x = X(sign, gm_inner + 0.7)
    d.stack(box_at(x - 0.45, GM_Y + NPN_EMITTER.bottom, x + 0.45, GM_Y + NPN_EMITTER.top), "m2", "m3")

# Tail
tail_x = XC - (tail_pins["box"].width() - 0.27 - 0.27) / 2
trans = d.place(tail_cell, tail_x, TAIL_Y)
tail = {name: box.transformed(trans) for name, box in tail_pins.items()}

# tie the sources to the bottom row, run the gate out to the left edge on Metal4
for x in range(int(tail["s"].left) + 1, int(tail["s"].right), 4):
    d.rect("m1", x, bottom_tie.top - 0.1, x + 0.5, tail["s"].top)
# The level shifter's tracks pass under the gate bar's left end, so the stack sits above them.
stack_x = XC - 20.0
d.rect("m1", stack_x - 0.45, tail["g"].bottom, tail["g"].left + 0.5, tail["g"].top)
vstack("m1", "m4", stack_x, VB_TAIL_Y, 0.9, 0.6)
d.rect("m1", stack_x - 0.45, tail["g"].bottom, stack_x + 0.45, VB_TAIL_Y)
d.label("m4", "vb_tail", 0.3, VB_TAIL_Y)

# Shunt mute switch: two series halves mirrored about the centre line
# Each base meets the drain of its own half from the outside, and the sources join in the middle.
shunt = {}
for sign in (-1, 1):
    trans = d.place(shunt_cell, X(sign, 0.5 + shunt_pins["box"].right), SHUNT_Y,
                    mirror=sign > 0, rotation=2 if sign > 0 else 0)
    shunt[sign] = {name: box.transformed(trans) for name, box in shunt_pins.items()}
    tie_x = X(sign, 9.0)
    d.tie(tie_x - 0.5, SHUNT_Y, tie_x + 0.5, SHUNT_Y + SHUNT_WIDTH / SHUNT_FINGERS)

# sources and gates joined across the middle
d.rect("m1", shunt[-1]["s"].right - 0.3, shunt[-1]["s"].bottom, shunt[1]["s"].left + 0.3, shunt[-1]["s"].top)
d.rect("m1", shunt[-1]["g"].right - 0.3, shunt[-1]["g"].bottom, shunt[1]["g"].left + 0.3, shunt[-1]["g"].top)

# base ends on the outer ends of the drain straps
base_y = shunt[-1]["d"].center().y
shunt_ends = {-1: box_at(shunt[-1]["d"].left, base_y - 0.3, shunt[-1]["d"].left + 0.9, base_y + 0.3),
              1: box_at(shunt[1]["d"].right - 0.9, base_y - 0.3, shunt[1]["d"].right, base_y + 0.3)}
for end in shunt_ends.values():
    d.stack(end, "m2", "m4")

# Front ends, mirrored: series switch, pin-side return, coupling cap, base bias resistor
switch_cell, switch_pins = d.mos("nmosHV", SERIES_WIDTH, SERIES_LENGTH, SERIES_FINGERS)
return_resistor = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=RETURN_LENGTH * 1e-6)
bias_resistor = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=BIAS_LENGTH * 1e-6)
cap = d.pcell("cmim", w=CAP_SIDE * 1e-6, l=CAP_SIDE * 1e-6)
cap_inner = 33.5
switch_origin = XC - 2.5
base_pad = (30.4, 32.3)
base_line = 31.35
for sign, suffix in ((-1, "p"), (1, "n")):
    trans = side_place(switch_cell, sign, switch_origin, SWITCH_Y)
    switch = {name: box.transformed(trans) for name, box in switch_pins.items()}

    # pin on the bottom edge, down from the drain strap
    edge = X(sign, XC - 0.5)
    d.rect("m2", edge, switch["d"].bottom, switch["d"].center().x, switch["d"].top)
    side_rect("m2", sign, XC - 0.1, 0.0, XC - 0.9, switch["d"].top)
    d.label("m2", f"rf_{suffix}", X(sign, XC - 0.5), 0.3)

    # source to the cap top plate through a TopMetal1 strap
    pad_near, pad_far = switch_origin - 5.8, switch_origin - 7.6
    side_rect("m1", sign, switch_origin - 5.2, switch["s"].bottom, pad_near, switch["s"].top)
    pad = box_at(X(sign, pad_near), SWITCH_Y - 1.4, X(sign, pad_far), SWITCH_Y + 0.4)
    d.stack(pad, "m1", "tm1")
    side_rect("tm1", sign, pad_near, SWITCH_Y - 1.4, XC - cap_inner - CAP_SIDE + 1.0, SWITCH_Y + 0.4)
    d.tie(min(X(sign, pad_near - 0.3), X(sign, pad_near - 1.3)), SWITCH_Y + 1.0,
          max(X(sign, pad_near - 0.3), X(sign, pad_near - 1.3)), SWITCH_Y + 9.0)

    # pin-side return below the switch
    return_top = SWITCH_Y - 1.2
    return_y = return_top - RETURN_LENGTH - 0.43
    return_x = switch_origin - 0.5
    side_place(return_resistor, sign, return_x, return_y)
    side_rect("m1", sign, return_x - 0.02, return_top - 0.3, return_x - 0.48, switch["s"].top)
    side_rect("m1", sign, return_x - 0.02, return_y - 0.43, return_x - 0.48, return_y - 2.6)
    d.tie(min(X(sign, return_x + 1.0), X(sign, return_x - 1.5)), return_y - 3.2,
          max(X(sign, return_x + 1.0), X(sign, return_x - 1.5)), return_y - 2.2)
    side_rect("m1", sign, return_x + 0.6, bottom_tie.top - 0.1, return_x, return_y - 2.6)

    # coupling cap, bottom plate on the base
    side_place(cap, sign, cap_inner + CAP_SIDE, CAP_Y)
    base_y0, base_y1 = GM_Y - 1.6, GM_Y - 0.7
    base_outer = gm_origin - NPN_BASE.left
    side_rect("m1", sign, base_outer - 0.2, GM_Y + NPN_BASE.bottom, base_pad[0], GM_Y + NPN_BASE.top)
    d.stack(box_at(X(sign, base_pad[0]), base_y0, X(sign, base_pad[1]), base_y1), "m1", "m5")
    side_rect("m5", sign, base_pad[0], GM_Y - 3.0, cap_inner + 0.3, base_y1)

    # base bias resistor from vb_rf
    bias_top = GM_Y - 2.5
    bias_y = bias_top - BIAS_LENGTH - 0.43
    bias_x = 32.6
    side_place(bias_resistor, sign, bias_x, bias_y)
    side_rect("m1", sign, bias_x - 0.02, bias_top - 0.3, bias_x - 0.48, base_y0 + 0.1)
    foot = box_at(X(sign, bias_x + 0.05), bias_y - 0.6, X(sign, bias_x - 0.55), bias_y)
    d.rect("m1", foot.left, foot.top - 0.45, foot.right, foot.top)
    d.rect("m1", foot.left, foot.bottom, foot.right, foot.top)
    d.stack(foot, "m1", "m3")
    side_rect("m3", sign, FEED_X - 0.3, VB_RF_Y - 0.3, FEED_X + 0.3, foot.top)
    vstack("m3", "m4", X(sign, FEED_X), VB_RF_Y, 0.6, 0.6)

    # base line down to its end of the shunt switch, mirrored
    end = shunt_ends[sign]
    side_rect("m4", sign, base_line - 0.5, base_y - 0.3, base_line + 0.5, base_y1)
    d.rect("m4", X(sign, base_line), base_y - 0.3, end.center().x, base_y + 0.3)


def gate_pad(gate):
    """A Metal1 landing above the gate bar, large enough for a via stack."""
    x = gate.center().x
    return d.rect("m1", x - 0.4, gate.bottom, x + 0.4, gate.bottom + 0.6)


def riser(box, x, y, track_net):
    """Metal2 from a pad up to a Metal3 track."""
    d.vline("m2", x, box.bottom, y + 0.3, 0.4)
    d.stack(box_at(x - 0.2, y - 0.3, x + 0.2, y + 0.3), "m2", "m3")
    tracks[track_net].append(x)


print("drawing the mute level shifter")

# Mute level shifter, bottom left
tracks = {"mute": [], "mute_b": [], "mute_hv": [], "on_hv": []}
track_y = {"mute": SHIFTER_Y + 6.0, "mute_b": SHIFTER_Y + 7.2, "mute_hv": SHIFTER_Y + 8.4,
           "on_hv": SHIFTER_Y + 9.6}
shifter = {
    "inv_n": d.place_mos("nmos", INVERTER_NMOS, 5.0, SHIFTER_Y),
    "inv_p": d.place_mos("pmos", INVERTER_PMOS, 9.0, SHIFTER_Y),
    "ls_n1": d.place_mos("nmosHV", SHIFTER_NMOS, 16.0, SHIFTER_Y),
    "ls_n2": d.place_mos("nmosHV", SHIFTER_NMOS, 20.0, SHIFTER_Y),
    "ls_p1": d.place_mos("pmosHV", SHIFTER_PMOS, 25.0, SHIFTER_Y),
    "ls_p2": d.place_mos("pmosHV", SHIFTER_PMOS, 29.0, SHIFTER_Y),
}
connections = [("inv_n", "mute", "mute_b"), ("inv_p", "mute", "mute_b"), ("ls_n1", "mute", "on_hv"),
               ("ls_n2", "mute_b", "mute_hv"), ("ls_p1", "mute_hv", "on_hv"), ("ls_p2", "on_hv", "mute_hv")]
for name, gate_net, drain_net in connections:
    pins = shifter[name]
    pad = gate_pad(pins["g"])
    d.stack(pad, "m1", "m2")
    riser(pad, pad.center().x, track_y[gate_net], gate_net)
    drain_x = pins["d"].right + 0.45
    d.rect("m2", pins["d"].left, pins["d"].bottom, drain_x + 0.2, pins["d"].top)
    riser(pins["d"], drain_x, track_y[drain_net], drain_net)

# nmos sources to the bottom tie
for name in ("inv_n", "ls_n1", "ls_n2"):
    source = shifter[name]["s"]
    d.rect("m1", source.left, bottom_tie.top - 0.1, source.left + 0.3, source.top)

# wells: the inverter pmos on vdd_logic, the high-voltage pmos on vcc
source = shifter["inv_p"]["s"]
d.rect("nwell", 8.4, SHIFTER_Y - 0.9, 12.8, SHIFTER_Y + 2.0)
d.well_tie(11.2, SHIFTER_Y, 12.2, SHIFTER_Y + 1.0)
d.rect("m1", source.left, source.bottom, 11.7, source.top)
d.rect("m1", 11.4, source.bottom, 12.0, SHIFTER_Y + 0.5)
vstack("m1", "m4", 11.7, SHIFTER_Y + 0.2, 0.6, 0.6)
d.rect("m4", 11.4, VDD_LOGIC_Y - 0.3, 12.0, SHIFTER_Y + 0.5)
d.label("m4", "vdd_logic", 0.3, VDD_LOGIC_Y)

d.rect("nwell", 24.2, SHIFTER_Y - 0.9, 34.6, SHIFTER_Y + 1.6)
d.well_tie(32.6, SHIFTER_Y, 33.6, SHIFTER_Y + 1.0)
source = shifter["ls_p1"]["s"]
d.rect("m1", source.left, source.bottom, 33.1, source.top)
d.rect("m1", 32.8, source.bottom, 33.4, SHIFTER_Y + 0.5)
vcc_y = SHIFTER_Y - 1.5
d.stack(box_at(32.6, vcc_y - 0.3, 33.6, vcc_y + 0.3), "m1", "m3")
d.rect("m1", 32.8, vcc_y - 0.3, 33.4, source.top)
d.hline("m3", 1.5, 33.6, vcc_y, 0.6)

# tracks between the devices
for net, xs in tracks.items():
    d.hline("m3", min(xs) - 0.3, max(xs) + 0.3, track_y[net], 0.6)
d.label("m3", "mute", 0.3, track_y["mute"])

# on_hv out to both series switches on Metal4
x = max(tracks["on_hv"]) + 1.5
d.hline("m3", max(tracks["on_hv"]), x + 0.3, track_y["on_hv"], 0.6)
d.vline("m3", x, track_y["on_hv"], ON_HV_Y + 0.3, 0.6)
d.stack(box_at(x - 0.3, ON_HV_Y - 0.3, x + 0.3, ON_HV_Y + 0.3), "m3", "m4")
d.hline("m4", 1.8, 2 * XC - 1.8, ON_HV_Y, 0.6)
for sign in (-1, 1):
    gate = switch_pins["g"].transformed(db.DTrans(2 if sign > 0 else 0, sign > 0,
                                                  db.DVector(X(sign, switch_origin), SWITCH_Y)))
    pad = gate_pad(gate)
    d.stack(pad, "m1", "m4")
    edge = X(sign, XC - 2.2)
    d.rect("m4", edge - 0.4, ON_HV_Y - 0.3, edge + 0.4, pad.top)
    d.rect("m4", edge - 0.4 * sign, pad.bottom, pad.center().x, pad.top)

# mute_hv up to the shunt gate, which it reaches on Metal2 under the e_p riser
x = XC - 11.0
d.hline("m3", max(tracks["mute_hv"]), x + 0.3, track_y["mute_hv"], 0.6)
pad = gate_pad(shunt[-1]["g"])
d.stack(pad, "m1", "m2")
d.vline("m3", x, track_y["mute_hv"] - 0.3, pad.top, 0.6)
vstack("m2", "m3", x, pad.center().y, 0.6, 0.6)
d.rect("m2", x - 0.3, pad.bottom, pad.right, pad.top)

print(f"drawing the loads: {LOAD_SEGMENTS} segments of {SEGMENT:.3f} um each")

# Loads, interdigitated ABBA with a dummy at each end, in series segments
pitch = SEGMENT_WIDTH + 1.0
positions = 2 * LOAD_SEGMENTS
chains = {"A": [], "B": []}
for position in range(-1, positions + 1):
    x = XC - positions * pitch / 2 + position * pitch + (pitch - SEGMENT_WIDTH) / 2
    d.place(unit, x, LOAD_Y)
    if 0 <= position < positions:
        chains["A" if position % 4 in (0, 3) else "B"].append(x + SEGMENT_WIDTH / 2)
    else:
        # dummy: both heads to a tie beside it
        outer = x - 1.6 if position < 0 else x + SEGMENT_WIDTH + 0.6
        d.tie(outer, LOAD_Y - 0.33, outer + 1.0, LOAD_Y + SEGMENT + 0.33)
        for y0, y1 in ((LOAD_Y - 0.33, LOAD_Y - 0.07), (LOAD_Y + SEGMENT + 0.07, LOAD_Y + SEGMENT + 0.33)):
            d.rect("m1", min(x + 0.5, outer + 0.5), y0, max(x + 0.5, outer + 0.5), y1)

bottom_head = (LOAD_Y - 0.33, LOAD_Y - 0.07)
top_head = (LOAD_Y + SEGMENT + 0.07, LOAD_Y + SEGMENT + 0.33)
track = {("A", "bottom"): LOAD_Y - 2.0, ("B", "bottom"): LOAD_Y - 1.0,
         ("A", "top"): LOAD_Y + SEGMENT + 2.2, ("B", "top"): LOAD_Y + SEGMENT + 1.2}
rail_y = LOAD_Y + SEGMENT + 3.4
for name, net in (("A", "if_p"), ("B", "if_n")):
    chain = chains[name]

    # straps alternate between the bottom and top ends
    for index in range(len(chain) - 1):
        end = "bottom" if index % 2 == 0 else "top"
        head = bottom_head if end == "bottom" else top_head
        y = track[(name, end)]
        for x in (chain[index], chain[index + 1]):
            d.rect("m1", x - 0.3, min(y - 0.2, head[0]), x + 0.3, max(y + 0.2, head[1]))
            d.stack(box_at(x - 0.3, y - 0.2, x + 0.3, y + 0.2), "m1", "m2")
        d.rect("m2", chain[index] - 0.3, y - 0.2, chain[index + 1] + 0.3, y + 0.2)

    # first segment from the vcc rail
    x = chain[0]
    d.rect("m1", x - 0.3, top_head[0], x + 0.3, rail_y + 0.4)

    # last segment to its IF line
    x = chain[-1]
    head = bottom_head if len(chain) % 2 == 1 else top_head
    d.stack(box_at(x - 0.48, head[0], x + 0.48, head[1]), "m1", "m3")
    d.vline("m3", x, LINE_Y[net] - LINE / 2, head[1], BUS)
    vstack("m3", "m4", x, LINE_Y[net])

# vcc rail over the loads, across the core and down the left edge to the level shifter
rail_left = min(chains["A"][0], chains["B"][0]) - 0.3
rail_right = max(chains["A"][0], chains["B"][0]) + 0.3
d.rect("m1", rail_left, rail_y - 0.4, rail_right, rail_y + 0.4)
d.stack(box_at(rail_left, rail_y - 0.4, rail_right, rail_y + 0.4), "m1", "m3")
d.hline("m3", 0.5, 2 * XC - 0.5, rail_y, 0.8)
d.stack(box_at(1.5, rail_y - 0.4, 2.5, rail_y + 0.4), "m3", "m5")
d.stack(box_at(1.5, vcc_y - 0.3, 2.5, vcc_y + 0.3), "m3", "m5")
d.vline("m5", 2.0, vcc_y - 0.3, rail_y + 0.4, 1.0)
d.label("m3", "vcc", 1.0, rail_y)

# a vcc stub down the right edge, the mirror image of the left edge's feed
d.stack(box_at(2 * XC - 2.5, rail_y - 0.4, 2 * XC - 1.5, rail_y + 0.4), "m3", "m5")
d.vline("m5", 2 * XC - 2.0, vcc_y - 0.3, rail_y + 0.4, 1.0)

# Pins of the left edge, each run across the whole core
# Every one of them crosses both RF pin lines, so the two RF pins see the same crossings.
d.hline("m4", 0.0, 2 * XC, VDD_LOGIC_Y, 0.6)
d.hline("m3", 0.0, 2 * XC, track_y["mute"], 0.6)
d.hline("m4", 0.0, 2 * XC, VB_TAIL_Y, 0.6)
d.hline("m4", 0.0, 2 * XC, VB_RF_Y, 0.6)
d.label("m4", "vb_rf", 0.3, VB_RF_Y)

# IF pins on the top edge, risen on Metal5 beside the loads
top_edge = rail_y + 3.0
for sign, net in ((-1, "if_p"), (1, "if_n")):
    x = X(sign, IF_PIN_X)
    vstack("m4", "m5", x, LINE_Y[net], 1.0, LINE)
    d.vline("m5", x, LINE_Y[net] - LINE / 2, top_edge, 1.0)
    d.label("m5", net, x, top_edge - 0.3)

# LO pins on the bottom edge, risen on TopMetal1 over grounded Metal5 shields
# The shields keep the risers off the emitter, base and tail wiring that they cross.
for sign, net in ((-1, "lo_p"), (1, "lo_n")):
    x = X(sign, LO_PIN_X)
    d.vline("m5", x, 0.0, SHIELD_LOW_Y - 1.5, 3.2)
    d.stack(box_at(x - 1.6, 1.0, x + 1.6, 2.0), "m1", "m5")
    d.vline("tm1", x, 0.0, LINE_Y[net] + 1.0, 2.0)
    d.stack(box_at(x - 1.0, LINE_Y[net] - 1.0, x + 1.0, LINE_Y[net] + 1.0), "m5", "tm1")
    d.stack(box_at(x - 1.0, LINE_Y[net] - LINE / 2, x + 1.0, LINE_Y[net] + LINE / 2), "m4", "m5")
    d.label("tm1", net, x, 0.5)

# write
d.write(OUTPUT)
