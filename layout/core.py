# Mixer core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import Drawing, box_at, snap  # noqa: E402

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

d = Drawing("core")
layout = d.layout
top = d.top


# npn13G2 geometry of the PCell at Nx=10, relative to its origin
npn = d.pcell("npn13G2", Nx=NPN_NX)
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
    return d.rect(name, X(sign, d0), y0, X(sign, d1), y1)


def side_place(cell, sign, distance, y):
    return d.place(cell, X(sign, distance), y, mirror=sign > 0, rotation=2 if sign > 0 else 0)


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
    d.tie(ARRAY_X, y, array_right, y + 1.0)
d.tie(ARRAY_X - 2.0, ARRAY_Y - 1.6, ARRAY_X - 1.0, ARRAY_TOP + 1.8)
d.tie(array_right + 1.0, ARRAY_Y - 1.6, array_right + 2.0, ARRAY_TOP + 1.8)

for column in range(ARRAY_COLUMNS):
    origin_x = ARRAY_X - NPN_BOX.left + column * NPN_PITCH_X
    bus = {name: origin_x + NPN_EMITTER.left + offset for name, offset in BUS_OFFSET.items()}
    dummy = column in (0, ARRAY_COLUMNS - 1)
    for row, y in enumerate(row_y):
        d.place(npn, origin_x, y)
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
        d.stack(box_at(x - BUS / 2, y + NPN_COLLECTOR.bottom, x + BUS / 2, y + NPN_COLLECTOR.top), "m1", "m3")
        x = bus[nets[1]]
        d.stack(box_at(x - BUS / 2, y + NPN_BASE.bottom, x + BUS / 2, y + NPN_BASE.top), "m1", "m3")
        x = bus[nets[2]]
        d.stack(box_at(x - BUS / 2, y + NPN_EMITTER.bottom, x + BUS / 2, y + NPN_EMITTER.top), "m2", "m3")

    # dummies: every terminal on one bus down to the ties
    if dummy:
        x = bus["lo"]
        d.vline("m3", x, tie_rows[0], tie_rows[-1] + 1.0, BUS)
        for y in tie_rows:
            d.stack(box_at(x - BUS / 2, y + 0.1, x + BUS / 2, y + 0.9), "m1", "m3")
        continue

    # run the buses out to the collection lines
    for name in ("if_p", "if_n"):
        d.vline("m3", bus[name], ARRAY_Y + 1.0, LINE_Y[name] + LINE / 2, BUS)
        bus_x[name].append(bus[name])
    d.vline("m3", bus["lo"], ARRAY_Y + 1.0, LINE_Y[lo_net] + LINE / 2, BUS)
    bus_x[lo_net].append(bus["lo"])
    for name in ("in_p", "in_n"):
        d.vline("m3", bus[name], LINE_Y[name] - LINE / 2, ARRAY_TOP - 1.0, BUS)
        bus_x[name].append(bus[name])

# gm collectors rise to the emitter lines of the quad
gm_origin = 27.0
for sign, net in ((-1, "in_p"), (1, "in_n")):
    x = X(sign, gm_origin - NPN_EMITTER.center().x)
    d.stack(box_at(x - BUS / 2, GM_Y + NPN_COLLECTOR.bottom, x + BUS / 2, GM_Y + NPN_COLLECTOR.top), "m1", "m3")
    d.vline("m3", x, GM_Y + NPN_COLLECTOR.bottom, LINE_Y[net] + LINE / 2, BUS)
    bus_x[net].append(x)

# collection lines on Metal4
for net, xs in bus_x.items():
    d.hline("m4", min(xs) - BUS / 2, max(xs) + BUS / 2, LINE_Y[net], LINE)
    for x in xs:
        d.stack(box_at(x - BUS / 2, LINE_Y[net] - LINE / 2, x + BUS / 2, LINE_Y[net] + LINE / 2), "m3", "m4")
for net in ("lo_p", "lo_n", "if_p", "if_n"):
    d.label("m4", net, min(bus_x[net]), LINE_Y[net])

print("drawing the transconductor, tail and front ends")

# Bottom tie row, the vss rail
bottom_tie = d.tie(1.0, 1.0, 2 * XC - 1.0, 2.0)
d.label("m1", "vss", 3.0, 1.5)

# Transconductor pair, mirrored about the centre line
for sign in (-1, 1):
    side_place(npn, sign, gm_origin, GM_Y)
    inner = gm_origin - NPN_EMITTER.right

    # emitter to the top of its resistor
    side_rect("m2", sign, 1.5, GM_Y + NPN_EMITTER.bottom, inner + 0.2, GM_Y + NPN_EMITTER.top)
    side_rect("m2", sign, 1.5, RE_Y + RE_LENGTH + 0.07, 2.5, GM_Y)
    d.stack(box_at(X(sign, 1.5), RE_Y + RE_LENGTH + 0.07, X(sign, 2.5), RE_Y + RE_LENGTH + 0.33), "m1", "m2")

# emitter resistors, side by side in the same orientation
emitter_resistor = d.pcell("rsil", w=RE_WIDTH * 1e-6, l=RE_LENGTH * 1e-6)
for x in (XC - 1.0 - RE_WIDTH, XC + 1.0):
    d.place(emitter_resistor, x, RE_Y)

# join the resistor feet and drop to the tail drain
d.rect("m1", XC - 1.0 - RE_WIDTH + 0.02, RE_Y - 0.33, XC + 1.0 + RE_WIDTH - 0.02, RE_Y - 0.07)
d.stack(box_at(XC - 1.0, RE_Y - 0.33, XC + 1.0, RE_Y - 0.07), "m1", "m2")
tail_finger = TAIL_WIDTH / TAIL_FINGERS
d.rect("m2", XC - 1.0, TAIL_Y + tail_finger / 2 - 0.3, XC + 1.0, RE_Y - 0.07)

# Tail
tail_cell, tail_pins = d.mos("nmosHV", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS)
tail_x = XC - (tail_pins["box"].width() - 0.27 - 0.27) / 2
trans = d.place(tail_cell, tail_x, TAIL_Y)
tail = {name: box.transformed(trans) for name, box in tail_pins.items()}

# tie the sources to the bottom row, run the gate out for its label
for x in range(int(tail["s"].left) + 1, int(tail["s"].right), 4):
    d.rect("m1", x, bottom_tie.top - 0.1, x + 0.5, tail["s"].top)
d.rect("m1", XC - 20.0, tail["g"].bottom, tail["g"].left + 0.5, tail["g"].top)
d.label("m1", "vb_tail", XC - 19.5, tail["g"].center().y)

# Shunt mute switch, left of the emitter resistors
shunt_x = XC - 10.0
shunt = d.place_mos("nmosHV", (SHUNT_WIDTH, SHUNT_LENGTH), shunt_x, SHUNT_Y, SHUNT_FINGERS)
d.tie(XC - 14.0, SHUNT_Y, XC - 13.0, SHUNT_Y + SHUNT_WIDTH / SHUNT_FINGERS)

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

    # pin on the drain strap
    edge = X(sign, XC - 0.3)
    d.rect("m2", edge, switch["d"].bottom, switch["d"].center().x, switch["d"].top)
    d.label("m2", f"rf_{suffix}", edge - sign * 0.3, switch["d"].center().y)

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
    if sign < 0:
        vb_rf_left = foot.left
    else:
        d.hline("m3", vb_rf_left, foot.right, foot.center().y, 0.6)
        d.label("m3", "vb_rf", XC, foot.center().y)

    # base line down to the shunt switch: drain on the p side, sources on the n side
    if sign < 0:
        target = box_at(shunt["d"].left, shunt["d"].bottom, shunt["d"].right, shunt["d"].top)
        d.stack(target, "m2", "m4")
    else:
        target = box_at(shunt["s"].left + 0.1, shunt["s"].bottom, shunt["s"].right - 0.1, shunt["s"].top)
        d.stack(target, "m1", "m4")
    side_rect("m4", sign, base_line - 0.5, target.bottom - 0.15, base_line + 0.5, base_y1)
    d.rect("m4", X(sign, base_line), target.bottom - 0.15, target.right if sign > 0 else target.left,
         target.top + 0.15)
    if sign > 0:
        d.rect("m4", target.left, target.bottom - 0.15, target.right, target.top + 0.15)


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
d.label("m1", "vdd_logic", 11.7, source.center().y)

d.rect("nwell", 24.2, SHIFTER_Y - 0.9, 34.6, SHIFTER_Y + 1.6)
d.well_tie(32.6, SHIFTER_Y, 33.6, SHIFTER_Y + 1.0)
source = shifter["ls_p1"]["s"]
d.rect("m1", source.left, source.bottom, 33.1, source.top)
d.rect("m1", 32.8, source.bottom, 33.4, SHIFTER_Y + 0.5)
vcc_y = SHIFTER_Y - 1.5
d.stack(box_at(32.6, vcc_y - 0.3, 33.6, vcc_y + 0.3), "m1", "m3")
d.rect("m1", 32.8, vcc_y - 0.3, 33.4, source.top)
d.hline("m3", 0.5, 33.6, vcc_y, 0.6)

# tracks between the devices
for net, xs in tracks.items():
    d.hline("m3", min(xs) - 0.3, max(xs) + 0.3, track_y[net], 0.6)
d.label("m3", "mute", min(tracks["mute"]), track_y["mute"])

# on_hv out to both series switches on Metal4
x = max(tracks["on_hv"]) + 1.5
d.hline("m3", max(tracks["on_hv"]), x + 0.3, track_y["on_hv"], 0.6)
d.vline("m3", x, track_y["on_hv"], ON_HV_Y + 0.3, 0.6)
d.stack(box_at(x - 0.3, ON_HV_Y - 0.3, x + 0.3, ON_HV_Y + 0.3), "m3", "m4")
d.hline("m4", 0.6, 2 * XC - 0.6, ON_HV_Y, 0.6)
for sign in (-1, 1):
    gate = switch_pins["g"].transformed(db.DTrans(2 if sign > 0 else 0, sign > 0,
                                                  db.DVector(X(sign, switch_origin), SWITCH_Y)))
    pad = gate_pad(gate)
    d.stack(pad, "m1", "m4")
    edge = X(sign, XC - 1.0)
    d.rect("m4", edge - 0.4, ON_HV_Y - 0.3, edge + 0.4, pad.top)
    d.rect("m4", edge - 0.4 * sign, pad.bottom, pad.center().x, pad.top)

# mute_hv across to the shunt gate
x = XC - 11.0
d.hline("m3", max(tracks["mute_hv"]), x + 0.3, track_y["mute_hv"], 0.6)
pad = gate_pad(shunt["g"])
d.stack(pad, "m1", "m3")
d.vline("m3", x, track_y["mute_hv"] - 0.3, pad.top, 0.6)
d.rect("m3", x, pad.bottom, pad.right, pad.top)

print(f"drawing the loads: {LOAD_SEGMENTS} segments of {snap(LOAD_LENGTH / LOAD_SEGMENTS):.3f} um each")

# Loads, interdigitated ABBA with a dummy at each end, in series segments
segment = snap(LOAD_LENGTH / LOAD_SEGMENTS)
load = d.pcell("rsil", w=LOAD_WIDTH * 1e-6, l=segment * 1e-6)
pitch = LOAD_WIDTH + 1.0
positions = 2 * LOAD_SEGMENTS
chains = {"A": [], "B": []}
for position in range(-1, positions + 1):
    x = XC - positions * pitch / 2 + position * pitch + (pitch - LOAD_WIDTH) / 2
    d.place(load, x, LOAD_Y)
    if 0 <= position < positions:
        chains["A" if position % 4 in (0, 3) else "B"].append(x + LOAD_WIDTH / 2)
    else:
        # dummy: both heads to a tie beside it
        outer = x - 1.6 if position < 0 else x + LOAD_WIDTH + 0.6
        d.tie(outer, LOAD_Y - 0.33, outer + 1.0, LOAD_Y + segment + 0.33)
        for y0, y1 in ((LOAD_Y - 0.33, LOAD_Y - 0.07), (LOAD_Y + segment + 0.07, LOAD_Y + segment + 0.33)):
            d.rect("m1", min(x + 0.5, outer + 0.5), y0, max(x + 0.5, outer + 0.5), y1)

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
    d.stack(box_at(x - BUS / 2, LINE_Y[net] - LINE / 2, x + BUS / 2, LINE_Y[net] + LINE / 2), "m3", "m4")

# vcc rail over the loads and down the left edge to the level shifter
rail_left = min(chains["A"][0], chains["B"][0]) - 0.3
rail_right = max(chains["A"][0], chains["B"][0]) + 0.3
d.rect("m1", rail_left, rail_y - 0.4, rail_right, rail_y + 0.4)
d.stack(box_at(rail_left, rail_y - 0.4, rail_right, rail_y + 0.4), "m1", "m3")
d.hline("m3", 0.5, rail_right, rail_y, 0.8)
d.vline("m3", 1.0, vcc_y - 0.3, rail_y + 0.4, 1.0)
d.label("m3", "vcc", 1.0, rail_y)

# write
d.write(OUTPUT)
