#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
TRANS = (26, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# LU.b of the specification: N+ active outside a well, within this of a substrate tie
TIE_LIMIT_UM = 20.0

# Wide-metal spacing rules: layers, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("m1_wide", ["metal1"], 0.3, 1.0, 0.22),
    ("m1_huge", ["metal1"], 10.0, 10.0, 0.6),
    ("mx_wide", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("mx_huge", ["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["topmetal2"], 5.0, 50.0, 5.0),
]

# Spaces are searched out to this many times the rule; a larger space reads as the window
WINDOW_FACTOR = 4.0

DISC_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    top = layout.cell(top_name) if top_name else layout.top_cell()
    if top is None:
        raise LayoutError(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def covered(target, ties, radius_dbu):
    if radius_dbu <= 0:
        return target.is_empty() or (target - ties).is_empty()
    grown = ties.minkowski_sum(disc(radius_dbu / math.cos(math.pi / DISC_POINTS)))
    return (target - grown).is_empty()


def tie_distance(layout, top, resolution_um=0.01):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    well_free = activ - nwell - region(layout, top, PWELL_BLOCK)
    n_active = well_free - psd - region(layout, top, NSD_BLOCK)
    # A tie is contacted P+ outside a well; an npn13G2's own P+ sits under its TRANS marker
    ties = ((well_free & psd) - region(layout, top, TRANS)).interacting(region(layout, top, CONT))
    if n_active.is_empty():
        raise LayoutError("no N+ active outside a well: wrong layer map or an empty cell")
    if ties.is_empty():
        raise LayoutError("no substrate tie in the layout")

    # bisect on the radius of a disc grown around every tie
    low, high = 0.0, 1.0
    while not covered(n_active, ties, high / dbu):
        low, high = high, 2 * high
        if high > 1e4:
            raise LayoutError("N+ active lies over 10 mm from every tie")
    while high - low > resolution_um:
        middle = (low + high) / 2
        if covered(n_active, ties, middle / dbu):
            high = middle
        else:
            low = middle
    return high


def wide_space(layout, top, layers, width_um, run_um, window_um):
    dbu = layout.dbu
    smallest = None
    for name in layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = round(width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Measure without shielding, because the wide part lies inside the metal that would shield it
        pairs = metal.separation_check(wide, round(window_um / dbu), False, db.Region.Euclidian,
                                       None, round(run_um / dbu) + 1, None, False)
        for pair in pairs.each():
            space = pair.distance() * dbu
            if space > 0 and (smallest is None or space < smallest):
                smallest = space
    return smallest


def subckt_ports(netlist_path, name):
    """Ports of the named subcircuit in a SPICE netlist."""
    try:
        text = open(netlist_path).read()
    except OSError as error:
        raise LayoutError(f"cannot read {netlist_path}: {error}")

    # Join continuation lines, then find the definition
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{netlist_path} defines no subcircuit {name}")


def unlabelled_ports(path, top_name, ports):
    """Ports that no text in the top cell names."""
    layout, top = load(path, top_name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    return [port for port in ports if port not in labels]


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    figures = {"tie_distance_um": tie_distance(layout, top)}
    notes = []
    margins = []
    for key, layers, width, run, limit in WIDE_RULES:
        window = WINDOW_FACTOR * limit
        space = wide_space(layout, top, layers, width, run, window)
        if space is None:
            notes.append(f"{key}: no space under {window:g} um beside a line wider than {width:g} um")
            space = window
        figures[f"{key}_space_um"] = space
        margins.append(space - limit)
    figures["wide_space_margin_um"] = min(margins)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--netlist", default=None,
                        help="extracted netlist whose subcircuit --top must match the drawn ports")
    args = parser.parse_args(argv)

    print(f"layout_rules: reading {args.gds}", file=sys.stderr)
    try:
        # Check that the drawing is the extracted cell, by its ports
        if args.netlist:
            if not args.top:
                raise LayoutError("--netlist needs --top")
            print(f"layout_rules: reading the ports of {args.top} in {args.netlist}", file=sys.stderr)
            missing = unlabelled_ports(args.gds, args.top, subckt_ports(args.netlist, args.top))
            if missing:
                raise LayoutError(f"ports of the netlist not labelled in {args.top}: {' '.join(missing)}")
        figures, notes = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    # Print a broken rule as a figure and exit cleanly, because the rows judge it
    if figures["tie_distance_um"] > TIE_LIMIT_UM or figures["wide_space_margin_um"] < 0:
        print("layout_rules: a rule is broken", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
