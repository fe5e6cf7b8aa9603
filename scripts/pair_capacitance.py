#!/usr/bin/env python3
"""Extracted capacitance of differential pairs"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

# Pairs of the core, by their names at the core's own level
CORE_PAIRS = (("if", "if_p", "if_n"), ("lo", "lo_p", "lo_n"), ("quad_in", "quad_in_p", "quad_in_n"),
              ("base", "base_p", "base_n"), ("rf", "rf_p", "rf_n"), ("emitter", "e_p", "e_n"))


def read_capacitors(path):
    """Capacitors of an extracted netlist as (net, net, farads), continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    capacitors = []
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}, line {number}: a capacitor needs two nets and a value: {line!r}")
        value = measure.parse_si(words[3])
        if value < 0:
            raise MeasureError(f"{path}, line {number}: negative capacitance {words[3]}")
        capacitors.append((words[1], words[2], value))
    if not capacitors:
        raise MeasureError(f"{path} holds no capacitors")
    return capacitors


def net_totals(capacitors):
    totals = defaultdict(float)
    for first, second, value in capacitors:
        totals[first] += value
        totals[second] += value
    return totals


def coupling(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def pair_figures(capacitors, pairs=CORE_PAIRS):
    """Each pair's total capacitance in fF and its mismatch in percent of their mean."""
    totals = net_totals(capacitors)
    figures = {}
    for name, positive, negative in pairs:
        for net in (positive, negative):
            if net not in totals:
                raise MeasureError(f"net {net} has no capacitance in the netlist")
        c_p, c_n = 1e15 * totals[positive], 1e15 * totals[negative]
        figures[f"{name}_p_ff"] = c_p
        figures[f"{name}_n_ff"] = c_n
        figures[f"{name}_mismatch_pct"] = 100 * abs(c_p - c_n) / ((c_p + c_n) / 2)
    return figures


def lo_to_if(capacitors):
    """Coupling from the LO pair to the IF pair that is differential at both ends, in fF.

    A differential LO of +v and -v puts (C(lo_p, if_p) - C(lo_n, if_p)) v on if_p and
    (C(lo_p, if_n) - C(lo_n, if_n)) v on if_n; their difference reaches the IF output.
    """
    c = {(lo, if_): coupling(capacitors, lo, if_) for lo in ("lo_p", "lo_n") for if_ in ("if_p", "if_n")}
    unbalance = (c[("lo_p", "if_p")] - c[("lo_n", "if_p")]) - (c[("lo_p", "if_n")] - c[("lo_n", "if_n")])
    return 1e15 * abs(unbalance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist of the core")
    args = parser.parse_args(argv)

    print(f"pair_capacitance: reading {args.netlist}", file=sys.stderr)
    try:
        capacitors = read_capacitors(args.netlist)
        figures = pair_figures(capacitors)
        figures["lo_if_unbalance_ff"] = lo_to_if(capacitors)
        measure.print_figures(figures)
    except MeasureError as error:
        print(f"pair_capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
