# LO buffer layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import Drawing, box_at  # noqa: E402

# Sizes, as in the LO buffer's netlist
NPN_NX = 10
SINK_WIDTH = 520.0
SINK_LENGTH = 1.0
SINK_FINGERS = 52
INPUT_CAP_SIDE = 25.8
OUTPUT_CAP_SIDE = 44.7
RPPD_WIDTH = 0.5
BASE_LENGTH = 5.57
RETURN_WIDTH = 2.0
RETURN_LENGTH = 14.48

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lo_buffer.gds"

d = Drawing("lo_buffer")
layout = d.layout

# Floorplan of the p side, which the n side mirrors about the axis at XC
XC = 64.0
WIDTH = 2 * XC
TIE_X = 0.5
SINK_X = 3.1
SINK_BOTTOM = 4.3
NPN_X = 18.97
NPN_Y = (36.0, 43.11)
VB_EF_Y = 2.7
FB_Y = 31.5
FOLLOWER_TIE_Y = 31.0
VCC_Y = 49.6
VB_LO_Y = 51.3
EF_Y = 53.7
INPUT_CAP_X = XC - 2.0 - INPUT_CAP_SIDE
INPUT_CAP_Y = 3.7
OUTPUT_CAP_X = XC - 1.5 - OUTPUT_CAP_SIDE
OUTPUT_CAP_Y = 57.8
BASE_RES_X = 41.0
BASE_RES_Y = 33.8
RETURN_X = 45.0
RETURN_Y = 54.8
LO_X = XC - 2.5
TOP = OUTPUT_CAP_Y + OUTPUT_CAP_SIDE + 1.5
BUS = 0.9

# bus positions along each follower, from its emitter strip's left end
# The stacks on the pins stay under 1 um wide, because their Metal2 lies 0.25 um from the wide
# emitter strip and a longer run would come under the 0.24 um wide-line space.
COLLECTOR_OFFSETS = (1.5, 6.5, 9.0, 11.5, 16.5)
BASE_OFFSETS = (4.0, 14.0)


def mirror_x(x, sign):
    return x if sign < 0 else 2 * XC - x


def side_rect(name, sign, x0, y0, x1, y1):
    return d.rect(name, mirror_x(x0, sign), y0, mirror_x(x1, sign), y1)


def side_stack(sign, x0, y0, x1, y1, lower, upper):
    box = box_at(mirror_x(x0, sign), y0, mirror_x(x1, sign), y1)
    d.stack(box, lower, upper)
    return box


def side_trans(sign, x, y, rotation=0):
    """Placement at a p-side origin, or at its mirror image about the axis for the n side."""
    if sign < 0:
        return db.DTrans(rotation, False, db.DVector(x, y))
    return db.DTrans(db.DVector(2 * XC - x, y)) * db.DTrans.M90 * db.DTrans(rotation, False, db.DVector())


def side_place(cell, sign, x, y, rotation=0):
    trans = side_trans(sign, x, y, rotation)
    d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def p_side(box, sign):
    """A box of the n side read back in p-side coordinates."""
    if sign < 0:
        return box
    return box_at(2 * XC - box.right, box.bottom, 2 * XC - box.left, box.top)


npn = d.pcell("npn13G2", Nx=NPN_NX)
NPN_BASE, NPN_COLLECTOR = sorted((shape.dbbox() for shape in npn.shapes(layout.layer(8, 2)).each()),
                                 key=lambda box: box.bottom)
NPN_EMITTER = npn.dbbox_per_layer(layout.layer(10, 0))
NPN_BOX = npn.dbbox()
sink_cell, sink_pins = d.mos("nmosHV", SINK_WIDTH, SINK_LENGTH, SINK_FINGERS)
input_cap = d.pcell("cmim", w=INPUT_CAP_SIDE * 1e-6, l=INPUT_CAP_SIDE * 1e-6)
output_cap = d.pcell("cmim", w=OUTPUT_CAP_SIDE * 1e-6, l=OUTPUT_CAP_SIDE * 1e-6)
base_resistor = d.pcell("rppd", w=RPPD_WIDTH * 1e-6, l=BASE_LENGTH * 1e-6)
return_resistor = d.pcell("rppd", w=RETURN_WIDTH * 1e-6, l=RETURN_LENGTH * 1e-6)

print(f"drawing the LO buffer: {WIDTH:.1f} um wide, p side left of the axis at {XC:.1f} um")

# Rails and bias lines across the whole width
d.tie(TIE_X, 0.5, WIDTH - TIE_X, 1.5)
d.label("m1", "vss", TIE_X + 0.5, 1.0)
d.hline("m2", 0.3, WIDTH - 0.3, VB_EF_Y, 0.6)
d.label("m2", "vb_ef", 0.5, VB_EF_Y)
d.hline("m4", 0.3, WIDTH - 0.3, VCC_Y, 1.6)
d.label("m4", "vcc", 0.5, VCC_Y)
d.hline("m4", 0.3, WIDTH - 0.3, VB_LO_Y, 0.6)
d.label("m4", "vb_lo", 0.5, VB_LO_Y)

for sign, side in ((-1, "p"), (1, "n")):
    print(f"drawing the {side} side")

    # Sink turned upright along the outer edge, its sources towards the edge
    trans = side_place(sink_cell, sign, SINK_X, SINK_BOTTOM + sink_pins["box"].right, rotation=3)
    sink = {name: p_side(box.transformed(trans), sign) for name, box in sink_pins.items()}
    column_bottom, column_top = sink["box"].bottom, sink["box"].top

    # tie strip beside the sources, strapped to them over the whole column
    tie_x0 = SINK_X - 2.6
    d.tie(mirror_x(tie_x0, sign) - (1.0 if sign > 0 else 0.0), 2.0,
          mirror_x(tie_x0, sign) + (0.0 if sign > 0 else 1.0), column_top)
    side_rect("m1", sign, tie_x0 + 0.08, 1.4, tie_x0 + 0.92, 2.1)
    side_rect("m1", sign, tie_x0 + 0.5, sink["s"].bottom, sink["s"].right, sink["s"].top)

    # drain strap doubled on Metal3 for the 2.6 mA
    side_stack(sign, sink["d"].left, sink["d"].bottom, sink["d"].right, sink["d"].top, "m2", "m3")
    drain_x = sink["d"].center().x
    side_rect("m3", sign, drain_x - 1.0, sink["d"].bottom, drain_x + 1.0, sink["d"].top)

    # gate bar down to the vb_ef line
    gate = sink["g"]
    side_rect("m1", sign, gate.left, VB_EF_Y - 0.3, gate.right, gate.top)
    side_stack(sign, gate.center().x - 0.4, VB_EF_Y - 0.3, gate.center().x + 0.4, VB_EF_Y + 0.3, "m1", "m2")

    # tie strip under the followers, within 12 um of their collector N+
    x0, x1 = mirror_x(NPN_X + NPN_BOX.left, sign), mirror_x(NPN_X + NPN_BOX.right, sign)
    d.tie(min(x0, x1), FOLLOWER_TIE_Y, max(x0, x1), FOLLOWER_TIE_Y + 0.9)

    # Followers: two rows, their emitter strips run out on Metal2 to the sink drain
    for y in NPN_Y:
        side_place(npn, sign, NPN_X, y)
        emitter = box_at(drain_x - 0.3, y + NPN_EMITTER.bottom, NPN_X + NPN_EMITTER.left + 0.2,
                         y + NPN_EMITTER.top)
        side_rect("m2", sign, emitter.left, emitter.bottom, emitter.right, emitter.top)

        # collector and base buses across both rows
        for offset in COLLECTOR_OFFSETS:
            x = NPN_X + NPN_EMITTER.left + offset
            side_stack(sign, x - BUS / 2, y + NPN_COLLECTOR.bottom, x + BUS / 2, y + NPN_COLLECTOR.top,
                       "m1", "m3")
        for offset in BASE_OFFSETS:
            x = NPN_X + NPN_EMITTER.left + offset
            side_stack(sign, x - BUS / 2, y + NPN_BASE.bottom, x + BUS / 2, y + NPN_BASE.top, "m1", "m3")

    for offset in COLLECTOR_OFFSETS:
        x = NPN_X + NPN_EMITTER.left + offset
        side_rect("m3", sign, x - BUS / 2, NPN_Y[0] + NPN_COLLECTOR.bottom, x + BUS / 2, VCC_Y + 0.8)
        side_stack(sign, x - BUS / 2, VCC_Y - 0.8, x + BUS / 2, VCC_Y + 0.8, "m3", "m4")
    base_xs = [NPN_X + NPN_EMITTER.left + offset for offset in BASE_OFFSETS]
    for x in base_xs:
        side_rect("m3", sign, x - BUS / 2, FB_Y - 0.3, x + BUS / 2, NPN_Y[1] + NPN_BASE.top)

    # Base line on Metal3 from the buses to the input cap and the base resistor
    resistor_x = BASE_RES_X + RPPD_WIDTH / 2
    side_rect("m3", sign, base_xs[0] - BUS / 2, FB_Y - 0.3, resistor_x + 0.45, FB_Y + 0.3)

    # base resistor from vcc, its foot on the base line
    side_place(base_resistor, sign, BASE_RES_X, BASE_RES_Y)
    side_rect("m1", sign, BASE_RES_X + 0.02, FB_Y - 0.3, BASE_RES_X + 0.48, BASE_RES_Y)
    side_stack(sign, resistor_x - 0.45, FB_Y - 0.3, resistor_x + 0.45, FB_Y + 0.3, "m1", "m3")
    head = BASE_RES_Y + BASE_LENGTH
    side_stack(sign, BASE_RES_X + 0.02, head + 0.07, BASE_RES_X + 0.48, head + 0.43, "m1", "m3")
    side_rect("m3", sign, BASE_RES_X + 0.02, head + 0.07, BASE_RES_X + 0.48, VCC_Y + 0.8)
    side_stack(sign, BASE_RES_X - 0.2, VCC_Y - 0.8, BASE_RES_X + 0.7, VCC_Y + 0.8, "m3", "m4")

    # Input cap: top plate to the pin on the bottom edge, bottom plate up to the base line
    side_place(input_cap, sign, INPUT_CAP_X, INPUT_CAP_Y)
    pin_x = INPUT_CAP_X + INPUT_CAP_SIDE / 2
    side_rect("tm1", sign, pin_x - 2.0, 0.0, pin_x + 2.0, INPUT_CAP_Y + 2.0)
    d.label("tm1", f"lo_in_{side}", mirror_x(pin_x, sign), 0.5)
    pad_x = INPUT_CAP_X - 0.6
    side_rect("m5", sign, pad_x, INPUT_CAP_Y + INPUT_CAP_SIDE, pad_x + 2.0, FB_Y + 0.4)
    side_stack(sign, pad_x, FB_Y - 0.4, pad_x + 2.0, FB_Y + 0.4, "m3", "m5")

    # Output cap: top plate down to the ef pad, bottom plate to the pin on the top edge
    # The pad sits under the cap's left edge, but keeps 1 um clear of the return resistor's Metal5
    # head: a cap narrower than about 7 um would otherwise short the pad's stack to the LO pin.
    side_place(output_cap, sign, OUTPUT_CAP_X, OUTPUT_CAP_Y)
    ef_x = min(OUTPUT_CAP_X + 0.5, RETURN_X + RETURN_LENGTH + 0.28 - 0.45 - 1.0 - 3.0)
    ef_pad = (ef_x, EF_Y - 1.3, ef_x + 3.0, EF_Y + 1.3)
    side_stack(sign, *ef_pad, "m3", "tm1")
    side_rect("tm1", sign, ef_pad[0], ef_pad[1], ef_pad[2], OUTPUT_CAP_Y + 2.0)
    side_rect("tm1", sign, ef_pad[0], OUTPUT_CAP_Y, OUTPUT_CAP_X + 2.0, OUTPUT_CAP_Y + 2.0)
    side_rect("m3", sign, drain_x - 1.0, EF_Y - 0.5, ef_pad[0] + 0.1, EF_Y + 0.5)
    side_rect("m5", sign, LO_X - 1.0, OUTPUT_CAP_Y + OUTPUT_CAP_SIDE, LO_X + 1.0, TOP)
    d.label("m5", f"lo_{side}", mirror_x(LO_X, sign), TOP - 0.3)

    # return resistor lying along x under the output cap's edge, from vb_lo to the bottom plate
    # It is 2 um wide, because the two sides' returns turn the supply's common mode on the LO
    # caps into a differential LO at the quad bases, and a wider resistor matches four times better.
    side_place(return_resistor, sign, RETURN_X, RETURN_Y, rotation=3)
    head_x = RETURN_X - 0.28
    side_rect("m1", sign, head_x - 0.15, VB_LO_Y - 0.3, head_x + 0.15, RETURN_Y - 0.02)
    side_stack(sign, head_x - 0.45, VB_LO_Y - 0.3, head_x + 0.45, VB_LO_Y + 0.3, "m1", "m4")
    head_x = RETURN_X + RETURN_LENGTH + 0.28
    side_stack(sign, head_x - 0.15, RETURN_Y - RETURN_WIDTH + 0.2, head_x + 0.15, RETURN_Y - 0.2,
               "m1", "m5")
    side_rect("m5", sign, head_x - 0.45, RETURN_Y - RETURN_WIDTH + 0.2, head_x + 0.45, OUTPUT_CAP_Y + 1.0)

# write
d.write(OUTPUT)
