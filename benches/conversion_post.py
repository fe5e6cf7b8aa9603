#!/usr/bin/env python3
"""Conversion gain post script"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402


def quad_ratio(f_lo, cje, v_lo, i_q):
    """omega * Cje * V_LO / I_Q, which the quad is sized to hold near one."""
    if cje <= 0 or i_q <= 0:
        raise measure.MeasureError(f"Cje ({cje}) and I_Q ({i_q}) must be positive")
    return 2 * math.pi * f_lo * cje * v_lo / i_q


def main():
    parser = argparse.ArgumentParser(description="Conversion gain from a transient of the mixer.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--t0", required=True, type=measure.si_argument, help="window start, s")
    parser.add_argument("--t1", required=True, type=measure.si_argument, help="window end, s")
    parser.add_argument("--f-if", required=True, type=measure.si_argument, help="IF, Hz")
    parser.add_argument("--f-rf", required=True, type=measure.si_argument, help="RF, Hz")
    parser.add_argument("--f-lo", type=measure.si_argument, help="LO, Hz, for the LO left at the IF")
    parser.add_argument("--op-file", help="file with cje and i_q, for the quad sizing ratio")
    args = parser.parse_args()

    # Read the waveforms
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", "vif", "vrf"))

    # Measure both tones
    if_amplitude = measure.tone_amplitude(columns["time"], columns["vif"], args.f_if, args.t0, args.t1)
    rf_amplitude = measure.tone_amplitude(columns["time"], columns["vrf"], args.f_rf, args.t0, args.t1)

    figures = {
        "gain_db": measure.gain_db(if_amplitude, rf_amplitude),
        "if_amplitude_mv": 1e3 * if_amplitude,
        "rf_amplitude_mv": 1e3 * rf_amplitude,
    }

    # Measure the LO left at the IF pins
    if args.f_lo is not None:
        lo_at_if = measure.tone_amplitude(columns["time"], columns["vif"], args.f_lo, args.t0, args.t1)
        figures["lo_at_if_uv"] = 1e6 * lo_at_if

    # Compute the quad sizing ratio from the LO at the quad bases
    if args.op_file is not None:
        if args.f_lo is None:
            raise measure.MeasureError("--op-file needs --f-lo")
        lo = measure.read_columns(path, ("time", "vlo"))
        v_lo = measure.tone_amplitude(lo["time"], lo["vlo"], args.f_lo, args.t0, args.t1)
        operating = measure.read_columns(measure.signoff_file(args.op_file), ("cje", "i_q"))
        if len(operating["cje"]) != 1:
            raise measure.MeasureError(f"{args.op_file}: expected one row")
        figures["v_lo_mv"] = 1e3 * v_lo
        figures["cje_ff"] = 1e15 * operating["cje"][0]
        figures["i_q_ma"] = 1e3 * operating["i_q"][0]
        figures["ratio"] = quad_ratio(args.f_lo, operating["cje"][0], v_lo, operating["i_q"][0])

    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_front_end(main)
