# Bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import Drawing, box_at  # noqa: E402

# Sizes, as in the bias netlist
UNIT = (10.0, 1.0)
REPLICA_UNIT = (10.4, 1.0)
PMOS_UNIT = (0.58, 2.0)
PMOS_DIODE = (10.0, 2.0)
CMP_SOURCE = (2.0, 2.0)
DAC_DIODE = (4.0, 10.0)
DAC_DIODE_FINGERS = 4
DAC_DIODE_COUNT = 8
DACC_DIODE = (4.0, 1.0)
DACC_FINGERS = 4
CMP_DIODE = (1.0, 2.0)
FOLD_DIODE = (30.0, 0.4)
FOLD_FINGERS = 6
NPN_NX = 10
QUAD_COUNT = 6
SEGMENT = 39.06
SEGMENT_WIDTH = 1.0
LOAD_SEGMENTS = 10
STRING_SEGMENT = 181.0
STRING_SEGMENTS = 16
RPPD_WIDTH = 0.5
TAIL_FILTER = 9.46
EF_FILTER = 9.65
ALLOWANCE = 38.6
DIVIDER_TOP = 11.4
DIVIDER_BOTTOM = 6.05
CAP_FILTER = 36.5
CAP_RF = 44.7
CAP_SMALL = 25.8

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"

d = Drawing("bias")
layout = d.layout
TGO = layout.layer(44, 0)

# Floorplan
# The devices stand in a left column, from the bottom: the load and quad replicas, the reference
# array with its filters and the base divider, the pmos mirror, the DAC gate diodes and the fold
# gate's string. The decoupling caps stand in a right column beside the output pins, which are
# on the right edge in the order of the blocks that they feed, from vb_ef at the bottom to
# vb_cmpc at the top. Vertical runs between the columns are on Metal4 and horizontal runs on
# Metal3, and each output reaches its pin under its cap.
WIDTH = 104.0
HEIGHT = 356.0
BUS = 0.9
PIN_X = 99.4
CAP_RIGHT = 98.0
VCC_X = 3.1
LOAD_X = 6.0
LOAD_Y = 6.0
ALLOWANCE_X = 31.4
QUAD_X = 35.0
ARRAY_Y = 4.0
VB_LO_Y = 53.0
ARRAY_X = 8.0
PITCH = 3.0
MIRROR_TOP = 72.0
CASCODE_TOP = 86.0
REP_S_Y = 73.05
REF_MID_Y = 74.1
IREF_Y = 83.0
REP_E_Y = 88.0
PREF_Y = 90.0
CMPC_Y = 92.0
PMOS_X = 7.0
PMOS_PITCH = 4.0
PMOS_TOP = 110.0
VCC_LINK_Y = 116.75
DAC_X = 6.0
DAC_Y = 121.0
DAC_PITCH = 4.5
DIODE_Y = DAC_Y + DAC_DIODE_COUNT * DAC_PITCH
STRING_Y = DIODE_Y + 6.0
EF_FILTER_X = 44.0
TAIL_FILTER_X = 46.5
DIVIDER_X = (55.3, 58.3)
CAP_Y = {"vb_ef": 3.5, "vb_lo": 42.5, "vb_tail": 81.5, "vb_rf": 120.5, "vb_dac": 267.0, "vb_cmp": 306.5}
PIN_Y = {"vb_ef": 22.0, "vb_lo": VB_LO_Y, "vb_tail": 100.0, "vb_rf": 143.0, "vb_dac": 279.9,
         "vb_dacc": 299.5, "vb_cmp": 319.4}
RISER_X = {"vb_ef": 44.25, "vb_tail": 65.0, "vb_rf": 57.0, "vb_dac": 53.5, "vb_dacc": 51.5,
           "vb_cmp": 49.5, "rep_e": 53.925}


def via(lower, upper, x, y, width=BUS, height=0.6):
    return d.stack(box_at(x - width / 2, y - height / 2, x + width / 2, y + height / 2), lower, upper)


def wire(layer, points, width):
    """A Manhattan path through the points, one rectangle a segment with square ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment {x0, y0} to {x1, y1} is not Manhattan")
        half = width / 2
        d.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def thick_oxide(x0, y0, x1, y1):
    """One ThickGateOx area over an array, so that the units' own areas leave no narrow gaps."""
    d.top.shapes(TGO).insert(box_at(x0, y0, x1, y1))


def top_aligned(kind, size, x, top, fingers=1):
    """A strapped MOS whose active area ends at top, so that every gate bar of a row lines up."""
    return d.place_mos(kind, size, x, top - size[0] / fingers, fingers)


def drain_x(pins):
    return pins["d"].center().x


def short_dummy(pins, top):
    """Gate, source and drain of a dummy joined on Metal1 over the top of its fingers."""
    d.rect("m1", pins["s"].left, top - 0.1, drain_x(pins) + 0.08, pins["g"].top)


npn = d.pcell("npn13G2", Nx=NPN_NX)
NPN_BOX = npn.dbbox()
NPN_PITCH_Y = NPN_BOX.height()
NPN_EMITTER = npn.dbbox_per_layer(layout.layer(10, 0))
NPN_BASE, NPN_COLLECTOR = sorted((shape.dbbox() for shape in npn.shapes(layout.layer(8, 2)).each()),
                                 key=lambda box: box.bottom)

print(f"drawing the bias: {WIDTH:.1f} by {HEIGHT:.1f} um")

# Rails: vss as the bottom tie row and a tie strip up the left edge, vcc along the top edge and
# down a Metal4 spine beside the strip
d.tie(0.5, 0.5, WIDTH - 0.5, 1.5)
d.label("m1", "vss", 2.0, 1.0)
d.tie(0.5, 2.0, 1.5, HEIGHT - 0.5)
d.rect("m1", 0.6, 1.0, 1.4, 2.8)
d.hline("m4", 0.5, WIDTH - 0.5, HEIGHT - 1.2, 1.0)
d.label("m4", "vcc", 1.0, HEIGHT - 1.2)
d.vline("m4", VCC_X, 46.6, HEIGHT - 0.7, 1.0)

print(f"drawing the load replica: {LOAD_SEGMENTS} segments of {SEGMENT:.2f} um in series")

# Load replica: the ten segments in a row between two dummies, as the core's loads are drawn
# Adjacent heads are strapped on Metal1, alternately at the bottom and the top, so the chain runs
# vcc, rep_1 to rep_4, rep_mid (the bottom strap of segments 5 and 6), rep_6 to rep_9, vb_lo.
unit = d.pcell("rsil", w=SEGMENT_WIDTH * 1e-6, l=SEGMENT * 1e-6)
load_x = [LOAD_X + 2.0 * index for index in range(LOAD_SEGMENTS + 2)]
load_low = (LOAD_Y - 0.33, LOAD_Y - 0.07)
load_high = (LOAD_Y + SEGMENT + 0.07, LOAD_Y + SEGMENT + 0.33)
for x in load_x:
    d.place(unit, x, LOAD_Y)
for index in range(1, LOAD_SEGMENTS):
    head = load_low if index % 2 == 1 else load_high
    d.rect("m1", load_x[index] + 0.02, head[0], load_x[index + 1] + 0.98, head[1])
# Label rep_mid, which extraction would otherwise merge away with the series chain, because the
# trim search sets a nodeset on it.
d.label("m1", "rep_mid", load_x[5] + 1.5, load_low[0] + 0.13)

# dummies: both heads to a tie beside each
for x, tie_x in ((load_x[0], load_x[0] - 1.6), (load_x[-1], load_x[-1] + 1.6)):
    d.tie(tie_x, load_low[0], tie_x + 1.0, load_high[1])
    for head in (load_low, load_high):
        d.rect("m1", min(x, tie_x) + 0.3, head[0], max(x, tie_x) + 0.7, head[1])
d.rect("m1", 1.0, load_low[0] + 0.3, load_x[0] - 1.1, load_low[0] + 0.9)
d.rect("m1", load_x[-1] + 1.85, 1.0, load_x[-1] + 2.35, load_low[0] + 0.6)

# first segment from the vcc spine, last segment up to the vb_lo line
x = load_x[1]
d.rect("m1", x + 0.02, load_high[0], x + 0.98, load_high[1] + 1.8)
d.rect("m1", VCC_X - 0.5, load_high[1] + 1.2, x + 0.98, load_high[1] + 1.8)
d.stack(box_at(VCC_X - 0.5, load_high[1] + 1.2, VCC_X + 0.5, load_high[1] + 1.8), "m1", "m4")
x = load_x[LOAD_SEGMENTS]
d.rect("m1", x + 0.02, load_high[0], x + 0.98, VB_LO_Y + 0.3)
via("m1", "m3", x + 0.5, VB_LO_Y)

# user-load allowance from vb_lo to the bottom tie row
allowance = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=ALLOWANCE * 1e-6)
allowance_y = LOAD_Y + 0.5
d.place(allowance, ALLOWANCE_X, allowance_y)
d.rect("m1", ALLOWANCE_X + 0.02, 1.0, ALLOWANCE_X + 0.48, allowance_y - 0.13)
d.rect("m1", ALLOWANCE_X + 0.02, allowance_y + ALLOWANCE + 0.13, ALLOWANCE_X + 0.48, VB_LO_Y + 0.3)
via("m1", "m3", ALLOWANCE_X + 0.25, VB_LO_Y)

print(f"drawing the quad replica: {QUAD_COUNT} npn13G2 of Nx={NPN_NX}, ties as in the core's array")

# Quad replica: one column of the core's quad array, with its tie rows below, through the middle
# and above, and a tie strip on each side
quad_origin_x = QUAD_X - NPN_BOX.left
quad_right = QUAD_X + NPN_BOX.width()
quad_top = ARRAY_Y + QUAD_COUNT * NPN_PITCH_Y + 2.6
quad_rows = [ARRAY_Y - NPN_BOX.bottom + row * NPN_PITCH_Y + (2.6 if row >= QUAD_COUNT // 2 else 0)
             for row in range(QUAD_COUNT)]
quad_ties = [ARRAY_Y - 1.6, ARRAY_Y + (QUAD_COUNT // 2) * NPN_PITCH_Y + 0.8, quad_top + 0.8]
for y in quad_ties:
    d.tie(QUAD_X, y, quad_right, y + 1.0)
    d.rect("m1", QUAD_X - 1.7, y + 0.25, QUAD_X + 0.5, y + 0.75)
    d.rect("m1", quad_right - 0.5, y + 0.25, quad_right + 1.7, y + 0.75)
for x in (QUAD_X - 2.0, quad_right + 1.0):
    d.tie(x, quad_ties[0], x + 1.0, quad_ties[-1] + 1.0)
d.rect("m1", QUAD_X - 1.75, 1.0, QUAD_X - 1.25, quad_ties[0] + 0.5)

# collector and base buses on vb_lo, the emitter bus on rep_e
emitter_left = quad_origin_x + NPN_EMITTER.left
collector_x, base_x, emitter_x = emitter_left + 1.5, emitter_left + 4.6, emitter_left + 16.5
for y in quad_rows:
    d.place(npn, quad_origin_x, y)
    d.stack(box_at(collector_x - BUS / 2, y + NPN_COLLECTOR.bottom, collector_x + BUS / 2,
                   y + NPN_COLLECTOR.top), "m1", "m3")
    d.stack(box_at(base_x - BUS / 2, y + NPN_BASE.bottom, base_x + BUS / 2, y + NPN_BASE.top), "m1", "m3")
    d.stack(box_at(emitter_x - BUS / 2, y + NPN_EMITTER.bottom, emitter_x + BUS / 2, y + NPN_EMITTER.top),
            "m2", "m3")
for x in (collector_x, base_x):
    d.vline("m3", x, quad_rows[0] + NPN_BASE.bottom, VB_LO_Y, BUS)
d.vline("m3", emitter_x, quad_rows[0] + NPN_EMITTER.bottom, quad_top + 2.5, BUS)
via("m3", "m4", emitter_x, quad_top + 2.2)

# vb_lo line out to its pin
d.hline("m3", load_x[LOAD_SEGMENTS] + 0.05, PIN_X + 2.0, VB_LO_Y, 0.8)

print("drawing the reference array")

# Reference array: the mirror row and its cascode row above, dummies at both ends
# The reference diode stands in the middle, the pmos mirror's and the fold gate's copies either
# side of it, and the replica sink's six units three on each side, so each copy shares the
# diode's centroid. The replica units are 10.4 um wide; every unit's top is level, so the gate
# bars line up.
ROLES = ["dummy", "rep", "rep", "rep", "pref", "ref", "cmpc", "rep", "rep", "rep", "dummy"]
array_left = ARRAY_X - 0.27
array_right = ARRAY_X + (len(ROLES) - 1) * PITCH + 1.95
tie_low = MIRROR_TOP - REPLICA_UNIT[0] - 2.8
d.tie(2.0, tie_low, array_right + 2.0, tie_low + 1.0)
d.rect("m1", 1.0, tie_low + 0.2, 2.6, tie_low + 0.8)
for x in (ARRAY_X - 2.5, array_right + 1.0):
    d.tie(x, tie_low + 1.4, x + 1.0, CASCODE_TOP + 1.0)
    d.rect("m1", x + 0.25, tie_low + 0.5, x + 0.75, tie_low + 1.9)
thick_oxide(array_left - 0.6, MIRROR_TOP - REPLICA_UNIT[0] - 1.0, array_right + 0.6, CASCODE_TOP + 0.9)

# a tie row between the two rows too, joined to vss through the dummy columns
d.tie(ARRAY_X, MIRROR_TOP + 1.0, array_right - 0.3, MIRROR_TOP + 1.8)

columns = []
for index, role in enumerate(ROLES):
    x = ARRAY_X + index * PITCH
    size = REPLICA_UNIT if role in ("rep", "dummy") else UNIT
    mirror = top_aligned("nmosHV", size, x, MIRROR_TOP)
    cascode = top_aligned("nmosHV", size, x, CASCODE_TOP)
    columns.append((role, mirror, cascode))

    # mirror source down to the tie row
    source = mirror["s"]
    d.rect("m1", source.left, tie_low + 0.5, source.left + 0.4, source.top)

    if role == "dummy":
        # every terminal to vss: the cascode dummy through the mirror dummy below it
        short_dummy(mirror, MIRROR_TOP)
        short_dummy(cascode, CASCODE_TOP)
        d.rect("m1", cascode["s"].left, MIRROR_TOP, cascode["s"].left + 0.4, cascode["s"].top)
        continue

    # mirror drain up to the cascode source
    x_drain = drain_x(mirror)
    source = cascode["s"]
    d.rect("m1", source.left, source.bottom, x_drain + 0.32, source.top)
    d.stack(box_at(x_drain - 0.25, source.bottom, x_drain + 0.25, source.top), "m1", "m2")
    d.rect("m2", x_drain - 0.2, mirror["d"].bottom, x_drain + 0.2, source.top)
    if role == "rep":
        via("m2", "m3", x_drain, REP_S_Y, 0.4, 0.6)

# rep_s joins the six replica columns between the rows
rep_drains = [drain_x(column[1]) for column in columns if column[0] == "rep"]
d.hline("m3", rep_drains[0] - 0.2, rep_drains[-1] + 0.2, REP_S_Y, 0.5)

# gate lines: ref_mid across the mirror row, iref across the cascode row
for row in (1, 2):
    gates = [column[row]["g"] for column in columns[1:-1]]
    d.rect("m1", gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)

# The reference diode's drain meets its gate line, the ref_mid line and its cascode's source.
# The cascode diode's drain meets the iref line and the iref pin line.
ref_index = ROLES.index("ref")
_, mirror, cascode = columns[ref_index]
x = drain_x(mirror)
gate = mirror["g"]
d.stack(box_at(x - 0.25, gate.bottom, x + 0.25, gate.top), "m1", "m2")
via("m2", "m3", x, REF_MID_Y, 0.4, 0.6)
x = drain_x(cascode)
gate = cascode["g"]
d.rect("m2", x - 0.2, cascode["d"].bottom, x + 0.2, gate.top)
d.stack(box_at(x - 0.25, gate.bottom, x + 0.25, gate.top), "m1", "m2")
via("m2", "m3", x, IREF_Y, 0.4, 0.6)
d.hline("m3", 0.0, x + 0.2, IREF_Y, 0.6)
d.label("m3", "iref", 0.3, IREF_Y)
ref_mid_x = drain_x(mirror)

# cascode drains up to their lines
line_y = {"rep": REP_E_Y, "pref": PREF_Y, "cmpc": CMPC_Y}
rep_xs = []
for role, _, cascode in columns[1:-1]:
    if role == "ref":
        continue
    x = drain_x(cascode)
    y = line_y[role]
    d.rect("m2", x - 0.2, cascode["d"].bottom, x + 0.2, y + 0.3)
    via("m2", "m3", x, y, 0.4, 0.6)
    if role == "rep":
        rep_xs.append(x)
    elif role == "pref":
        pref_x = x
    else:
        cmpc_x = x
d.hline("m3", rep_xs[0] - 0.2, RISER_X["rep_e"] + 0.45, REP_E_Y, 0.6)
via("m3", "m4", RISER_X["rep_e"], REP_E_Y)
d.vline("m4", RISER_X["rep_e"], quad_top + 1.9, REP_E_Y + 0.3, BUS)

print("drawing the filters and the base divider")

# ref_mid line to both filters
d.hline("m3", ref_mid_x - 0.2, TAIL_FILTER_X + 0.7, REF_MID_Y, 0.6)
filter_ef = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=EF_FILTER * 1e-6)
filter_tail = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=TAIL_FILTER * 1e-6)

# vb_ef filter hangs below the line, its foot down to vb_ef's Metal4 riser
y = REF_MID_Y - 1.5 - EF_FILTER
x = EF_FILTER_X
d.place(filter_ef, x, y)
d.rect("m1", x + 0.02, y + EF_FILTER + 0.13, x + 0.48, REF_MID_Y + 0.3)
via("m1", "m3", x + 0.25, REF_MID_Y)
d.rect("m1", x + 0.02, y - 1.2, x + 0.48, y - 0.13)
via("m1", "m4", x + 0.25, y - 0.9)
d.vline("m4", RISER_X["vb_ef"], PIN_Y["vb_ef"] - 0.3, y - 0.6, 0.6)
d.hline("m4", RISER_X["vb_ef"] - 0.3, PIN_X + 2.0, PIN_Y["vb_ef"], 0.6)

# vb_tail filter stands above the line, its head out on Metal3 to vb_tail's riser
y = REF_MID_Y + 1.5
x = TAIL_FILTER_X
d.place(filter_tail, x, y)
d.rect("m1", x + 0.02, REF_MID_Y - 0.3, x + 0.48, y - 0.13)
via("m1", "m3", x + 0.25, REF_MID_Y)
head = y + TAIL_FILTER + 0.13
d.rect("m1", x + 0.02, head, x + 0.48, head + 0.6)
via("m1", "m3", x + 0.25, head + 0.3)
d.hline("m3", x - 0.2, RISER_X["vb_tail"] + 0.3, head + 0.3, 0.6)
via("m3", "m4", RISER_X["vb_tail"], head + 0.3, 0.6)
d.vline("m4", RISER_X["vb_tail"], head, PIN_Y["vb_tail"] + 0.3, 0.6)
d.hline("m4", RISER_X["vb_tail"] - 0.3, PIN_X + 2.0, PIN_Y["vb_tail"], 0.6)

# Base divider: the upper leg from vb_lo, the lower leg to rep_e, heads joined on vb_rf
divider_top = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=DIVIDER_TOP * 1e-6)
divider_bottom = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=DIVIDER_BOTTOM * 1e-6)
head = VB_LO_Y + 3.5 + DIVIDER_TOP
x = DIVIDER_X[0]
d.place(divider_top, x, head - DIVIDER_TOP)
d.rect("m1", x + 0.02, VB_LO_Y - 0.3, x + 0.48, head - DIVIDER_TOP - 0.13)
via("m1", "m3", x + 0.25, VB_LO_Y)
x = DIVIDER_X[1]
d.place(divider_bottom, x, head - DIVIDER_BOTTOM)
foot = head - DIVIDER_BOTTOM - 0.13
d.rect("m1", x + 0.02, foot - 0.9, x + 0.48, foot)
via("m1", "m4", x + 0.25, foot - 0.6)
d.hline("m4", RISER_X["rep_e"] - 0.45, x + 0.7, foot - 0.6, 0.6)
d.rect("m1", DIVIDER_X[0] + 0.02, head + 0.13, DIVIDER_X[1] + 0.48, head + 0.43)
via("m1", "m4", RISER_X["vb_rf"], head + 0.28, 0.8, 0.3)
d.vline("m4", RISER_X["vb_rf"], head + 0.13, PIN_Y["vb_rf"] + 0.3, 0.6)
d.hline("m4", RISER_X["vb_rf"] - 0.3, PIN_X + 2.0, PIN_Y["vb_rf"], 0.6)

print("drawing the pmos mirror")

# Pmos mirror: one row in one well, every device's top level with the gate line
# The diode (10/2 um) stands in the middle with four DAC source units either side, the DAC
# cascode source unit and the comparator tail source at the ends, and a dummy unit beyond each.
PMOS_ROLES = ["dummy", "dacc", "dac", "dac", "dac", "dac", "diode", "dac", "dac", "dac", "dac", "cmp",
              "dummy"]
PMOS_SIZES = {"dummy": PMOS_UNIT, "dacc": PMOS_UNIT, "dac": PMOS_UNIT, "diode": PMOS_DIODE,
              "cmp": CMP_SOURCE}
ntap_y = PMOS_TOP - PMOS_DIODE[0] - 2.0
pmos_right = PMOS_X + (len(PMOS_ROLES) - 1) * PMOS_PITCH + 3.3
d.rect("nwell", PMOS_X - 1.4, ntap_y - 0.8, pmos_right + 0.8, PMOS_TOP + 1.0)
thick_oxide(PMOS_X - 1.4, ntap_y - 0.8, pmos_right + 0.8, PMOS_TOP + 1.0)
d.well_tie(PMOS_X - 0.5, ntap_y, pmos_right, ntap_y + 1.0)
d.rect("m1", VCC_X - 0.5, ntap_y + 0.1, PMOS_X, ntap_y + 0.9)
via("m1", "m4", VCC_X, ntap_y + 0.5, 1.0, 0.8)

pmos = []
for index, role in enumerate(PMOS_ROLES):
    pins = top_aligned("pmosHV", PMOS_SIZES[role], PMOS_X + index * PMOS_PITCH, PMOS_TOP)
    pmos.append((role, pins))
    d.rect("m1", pins["s"].left, ntap_y + 0.5, pins["s"].left + 0.4, pins["s"].top)
    if role == "dummy":
        short_dummy(pins, PMOS_TOP)
gates = [pins["g"] for _, pins in pmos[1:-1]]
pmos_gate = d.rect("m1", gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)

# drains: the diode to the gate line, the others up to their Metal3 lines
drain_line = {"dac": PMOS_TOP + 2.0, "dacc": PMOS_TOP + 3.2, "cmp": PMOS_TOP + 4.4}
dac_xs = []
for role, pins in pmos[1:-1]:
    x = drain_x(pins)
    if role == "diode":
        d.rect("m2", x - 0.2, pins["d"].bottom, x + 0.2, pmos_gate.top)
        d.stack(box_at(x - 0.25, pmos_gate.bottom, x + 0.25, pmos_gate.top), "m1", "m2")
        continue
    y = drain_line[role]
    d.rect("m2", x - 0.2, pins["d"].bottom, x + 0.2, y + 0.3)
    via("m2", "m3", x, y, 0.4, 0.6)
    if role == "dac":
        dac_xs.append(x)
    elif role == "dacc":
        dacc_x = x
    else:
        cmp_x = x
d.hline("m3", dac_xs[0] - 0.2, RISER_X["vb_dac"] + 0.45, drain_line["dac"], 0.6)
d.hline("m3", dacc_x - 0.2, RISER_X["vb_dacc"] + 0.45, drain_line["dacc"], 0.6)
d.hline("m3", RISER_X["vb_cmp"] - 0.45, cmp_x + 0.2, drain_line["cmp"], 0.6)
for net in ("dac", "dacc", "cmp"):
    via("m3", "m4", RISER_X[f"vb_{net}"], drain_line[net])

# pref from the reference array up to the gate line, between two units
pref_link = PMOS_X + 3 * PMOS_PITCH + 3.3 + 0.3
d.hline("m3", pref_x - 0.2, pref_link + 0.45, PREF_Y, 0.6)
via("m3", "m4", pref_link, PREF_Y)
d.vline("m4", pref_link, PREF_Y - 0.3, pmos_gate.top, BUS)
d.stack(box_at(pref_link - BUS / 2, pmos_gate.bottom, pref_link + BUS / 2, pmos_gate.top), "m1", "m4")

# vcc on Metal3 from the spine to the rf cap's bottom plate
via("m3", "m4", VCC_X, VCC_LINK_Y, 1.0, 0.6)
d.hline("m3", VCC_X - 0.5, 56.0, VCC_LINK_Y, 0.6)

print(f"drawing the DAC gate diodes: {DAC_DIODE_COUNT} rows of {DAC_DIODE_FINGERS} fingers")

# DAC source gate diode: eight rows, each on its own tie row, drains strapped to the gates
dac_rows = []
for row in range(DAC_DIODE_COUNT):
    y = DAC_Y + row * DAC_PITCH
    pins = d.place_mos("nmosHV", DAC_DIODE, DAC_X, y, DAC_DIODE_FINGERS)
    dac_rows.append(pins)
    d.tie(DAC_X - 2.0, y - 1.9, pins["box"].right, y - 0.9)
    d.rect("m1", 1.0, y - 1.7, DAC_X - 1.0, y - 1.1)
    d.rect("m1", pins["s"].left, y - 1.3, pins["s"].right, pins["s"].top)
d.rect("m1", 1.0, DIODE_Y - 1.7, DAC_X - 1.0, DIODE_Y - 1.1)
thick_oxide(DAC_X - 2.4, DAC_Y - 2.3, dac_rows[0]["box"].right + 0.4, DIODE_Y + 1.9)


def diode_strap(pins, fingers):
    """Drain strap up to the gate bar at every drain finger, for a diode."""
    strap, gate = pins["d"], pins["g"]
    count = (fingers + 1) // 2
    for step in range(count):
        x = strap.left + 0.2 + step * (strap.width() - 0.4) / max(count - 1, 1)
        d.rect("m2", x - 0.2, strap.top - 0.1, x + 0.2, gate.top)
        d.stack(box_at(x - 0.25, gate.bottom, x + 0.25, gate.top), "m1", "m2")


for pins in dac_rows:
    diode_strap(pins, DAC_DIODE_FINGERS)
    strap = pins["d"]
    d.rect("m2", strap.right - 0.4, strap.bottom, RISER_X["vb_dac"] + 0.45, strap.top)
    d.stack(box_at(RISER_X["vb_dac"] - 0.45, strap.bottom, RISER_X["vb_dac"] + 0.45, strap.top), "m2", "m4")
d.vline("m4", RISER_X["vb_dac"], drain_line["dac"] - 0.3, PIN_Y["vb_dac"] + 0.3, BUS)
d.hline("m4", RISER_X["vb_dac"] - 0.45, PIN_X + 2.0, PIN_Y["vb_dac"], 0.6)

print("drawing the DAC cascode and comparator tail diodes")

# DAC cascode gate: the lower diode's drain feeds the upper diode's source from below
lower = d.place_mos("nmosHV", DACC_DIODE, DAC_X, DIODE_Y, DACC_FINGERS)
upper = d.place_mos("nmosHV", DACC_DIODE, DAC_X + 9.0, DIODE_Y, DACC_FINGERS)
comparator = d.place_mos("nmosHV", CMP_DIODE, DAC_X + 30.0, DIODE_Y)
d.tie(DAC_X - 2.0, DIODE_Y - 1.9, comparator["box"].right + 0.5, DIODE_Y - 0.9)
for pins in (lower, comparator):
    d.rect("m1", pins["s"].left, DIODE_Y - 1.3, pins["s"].right, pins["s"].top)
for pins, fingers in ((lower, DACC_FINGERS), (upper, DACC_FINGERS), (comparator, 1)):
    diode_strap(pins, fingers)
source = upper["s"]
d.stack(box_at(source.left, source.bottom, source.left + 0.5, source.top), "m1", "m2")
d.rect("m2", lower["d"].right - 0.4, source.bottom, source.left + 0.5, source.top)
d.rect("m2", lower["d"].right - 0.4, source.bottom, lower["d"].right, lower["d"].top)

# vb_dacc up from the upper drain and across on Metal3, vb_cmp along its strap
strap = upper["d"]
x = strap.right - 0.2
d.rect("m2", x - 0.2, strap.bottom, x + 0.2, DIODE_Y + 2.5)
via("m2", "m3", x, DIODE_Y + 2.2, 0.4, 0.6)
d.hline("m3", x - 0.2, RISER_X["vb_dacc"] + 0.45, DIODE_Y + 2.2, 0.6)
via("m3", "m4", RISER_X["vb_dacc"], DIODE_Y + 2.2)
d.vline("m4", RISER_X["vb_dacc"], drain_line["dacc"] - 0.3, PIN_Y["vb_dacc"] + 0.3, BUS)
d.hline("m4", RISER_X["vb_dacc"] - 0.45, WIDTH, PIN_Y["vb_dacc"], 0.6)
d.label("m4", "vb_dacc", WIDTH - 0.3, PIN_Y["vb_dacc"])
strap = comparator["d"]
d.rect("m2", strap.left, strap.bottom, RISER_X["vb_cmp"] + 0.45, strap.top)
d.stack(box_at(RISER_X["vb_cmp"] - 0.45, strap.bottom, RISER_X["vb_cmp"] + 0.45, strap.top), "m2", "m4")
d.vline("m4", RISER_X["vb_cmp"], drain_line["cmp"] - 0.3, PIN_Y["vb_cmp"] + 0.3, BUS)
d.hline("m4", RISER_X["vb_cmp"] - 0.45, PIN_X + 2.0, PIN_Y["vb_cmp"], 0.6)
thick_oxide(DAC_X - 2.4, DIODE_Y - 2.3, comparator["box"].right + 0.9, DIODE_Y + 1.9)

print(f"drawing the fold gate string: {STRING_SEGMENTS} segments of {STRING_SEGMENT:.0f} um")

# Fold gate string: sixteen segments in a row between two dummies, strapped alternately at the
# bottom and the top, from vcc at the first segment's top to cmpc_src at the last one's top
segment = d.pcell("rsil", w=SEGMENT_WIDTH * 1e-6, l=STRING_SEGMENT * 1e-6)
string_x = [LOAD_X + 2.0 * index for index in range(STRING_SEGMENTS + 2)]
string_low = (STRING_Y - 0.33, STRING_Y - 0.07)
string_high = (STRING_Y + STRING_SEGMENT + 0.07, STRING_Y + STRING_SEGMENT + 0.33)
for x in string_x:
    d.place(segment, x, STRING_Y)
for index in range(1, STRING_SEGMENTS):
    head = string_low if index % 2 == 1 else string_high
    d.rect("m1", string_x[index] + 0.02, head[0], string_x[index + 1] + 0.98, head[1])
for x, tie_x in ((string_x[0], string_x[0] - 1.6), (string_x[-1], string_x[-1] + 1.6)):
    d.tie(tie_x, string_low[0], tie_x + 1.0, string_high[1])
    for head in (string_low, string_high):
        d.rect("m1", min(x, tie_x) + 0.3, head[0], max(x, tie_x) + 0.7, head[1])
d.rect("m1", 1.0, string_low[0] + 0.3, string_x[0] - 1.1, string_low[0] + 0.9)
x = string_x[1]
d.rect("m1", x + 0.02, string_high[0], x + 0.98, HEIGHT - 1.5)
d.stack(box_at(x, HEIGHT - 1.7, x + 1.0, HEIGHT - 0.7), "m1", "m4")

# Fold gate diode in a well of its own, tied to its source at the string's end
fold_x = string_x[STRING_SEGMENTS] - 9.0
fold_y = string_high[1] + 2.2
fold = d.place_mos("pmosHV", FOLD_DIODE, fold_x, fold_y, FOLD_FINGERS)
box = fold["box"]
well = d.rect("nwell", box.left - 0.4, string_high[1] + 0.8, box.right + 2.4, fold["g"].top + 0.8)
thick_oxide(well.left, well.bottom, well.right, well.top)
d.well_tie(box.right + 0.5, fold_y, box.right + 1.5, fold_y + 2.0)
d.rect("m1", fold["s"].left, fold["s"].bottom, max(box.right + 1.4, string_x[STRING_SEGMENTS] + 0.98),
       fold["s"].top)
d.rect("m1", box.right + 0.6, fold["s"].bottom, box.right + 1.4, fold_y + 1.0)
x = string_x[STRING_SEGMENTS]
d.rect("m1", x + 0.02, string_high[0], x + 0.98, fold["s"].top)
diode_strap(fold, FOLD_FINGERS)
gate = fold["g"]
d.rect("m1", cmpc_x - 0.45, gate.bottom, gate.right, gate.top)
d.stack(box_at(cmpc_x - 0.45, gate.bottom, cmpc_x + 0.45, gate.top), "m1", "m4")
via("m2", "m4", cmpc_x, CMPC_Y, 0.4, 0.6)
d.vline("m4", cmpc_x, CMPC_Y - 0.3, gate.top, BUS)
d.rect("m1", gate.right - 0.3, gate.bottom, gate.right + 1.6, gate.top)
d.stack(box_at(gate.right + 0.7, gate.bottom, gate.right + 1.6, gate.top), "m1", "m4")
d.rect("m4", gate.right + 0.7, gate.center().y - 0.3, WIDTH, gate.center().y + 0.3)
d.label("m4", "vb_cmpc", WIDTH - 0.3, gate.center().y)

print("drawing the decoupling caps")

# Decoupling caps in the right column, each top plate out to its pin on TopMetal1
# The DAC and comparator caps stand high, so that their pins face the blocks above the core. The
# bottom plates of the lower caps to vss run together on Metal5 down to the bottom tie row; the
# rf cap's bottom plate is vcc.
caps = [("vb_ef", CAP_FILTER), ("vb_lo", CAP_FILTER), ("vb_tail", CAP_FILTER), ("vb_rf", CAP_RF),
        ("vb_dac", CAP_SMALL), ("vb_cmp", CAP_SMALL)]
cells = {}
for net, side in caps:
    y = CAP_Y[net]
    if side not in cells:
        cells[side] = d.pcell("cmim", w=side * 1e-6, l=side * 1e-6)
    x = CAP_RIGHT - side
    d.place(cells[side], x, y)
    pin_y = PIN_Y[net]
    d.rect("tm1", CAP_RIGHT - 2.0, pin_y - 1.0, PIN_X + 2.0, pin_y + 1.0)
    lower = "m3" if net == "vb_lo" else "m4"
    d.stack(box_at(PIN_X, pin_y - 1.0, PIN_X + 2.0, pin_y + 1.0), lower, "tm1")
    d.rect("m4", PIN_X, pin_y - 0.3, WIDTH, pin_y + 0.3)
    d.label("m4", net, WIDTH - 0.3, pin_y)
    if net == "vb_rf":
        d.stack(box_at(54.5, VCC_LINK_Y - 0.75, 56.0, VCC_LINK_Y + 0.75), "m3", "m5")
        d.rect("m5", 54.5, VCC_LINK_Y - 0.75, 56.0, y)
    elif y < 120.0:
        d.rect("m5", 59.3, y - 0.6, x, y + side + 0.6)
    else:
        d.rect("m5", 58.0, y - 0.6, x, y + side + 0.6)
d.rect("m5", 59.3, 0.5, 60.3, 119.0)
d.stack(box_at(59.3, 0.5, 60.3, 1.5), "m1", "m5")

# The two small caps reach vss through a tie strip beside them, strapped to the string's tie.
# Its via stacks stop short of the pin lines that pass under the plates.
bottom, top = CAP_Y["vb_dac"] - 1.0, CAP_Y["vb_cmp"] + CAP_SMALL + 1.0
d.tie(58.0, bottom, 59.2, top)
edges = [bottom + 0.5] + [y for net in ("vb_dac", "vb_dacc", "vb_cmp") for y in
                          (PIN_Y[net] - 0.9, PIN_Y[net] + 0.9)] + [top - 0.5]
for y0, y1 in zip(edges[0::2], edges[1::2]):
    d.stack(box_at(58.08, y0, 59.12, y1), "m1", "m5")
d.rect("m1", string_x[-1] + 1.9, bottom + 0.3, 58.6, bottom + 0.9)

# write
d.write(OUTPUT)
