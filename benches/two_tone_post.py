#!/usr/bin/env python3
"""Two-tone intercept post script"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

# Smallest IM3 that the window can resolve, relative to the fundamental
IM3_FLOOR = 1e-4


def main():
    parser = argparse.ArgumentParser(description="IIP3 from a two-tone transient of the mixer.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--t0", required=True, type=measure.si_argument, help="window start, s")
    parser.add_argument("--t1", required=True, type=measure.si_argument, help="window end, s")
    parser.add_argument("--pin-dbm", required=True, type=measure.si_argument,
                        help="available power per tone, dBm")
    parser.add_argument("--f-fund", required=True, type=measure.si_argument,
                        help="IF of the fundamental, Hz")
    parser.add_argument("--f-im3", required=True, type=measure.si_argument, help="IF of IM3, Hz")
    args = parser.parse_args()

    # Read the waveforms
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", "vif"))

    # Measure the fundamental and IM3
    fund = measure.tone_amplitude(columns["time"], columns["vif"], args.f_fund, args.t0, args.t1)
    im3 = measure.tone_amplitude(columns["time"], columns["vif"], args.f_im3, args.t0, args.t1)
    if not fund > 0:
        raise measure.MeasureError(f"no fundamental at {args.f_fund:g} Hz")
    if im3 < IM3_FLOOR * fund:
        raise measure.MeasureError(f"IM3 at {args.f_im3:g} Hz is {im3 / fund:.3g} of the fundamental, "
                                   f"below the floor of {IM3_FLOOR:g}: raise the tone power")

    measure.print_figures({
        "iip3_dbm": measure.iip3_dbm(args.pin_dbm, fund, im3),
        "im3_dbc": 20 * math.log10(im3 / fund),
        "fund_mv": 1e3 * fund,
    })


if __name__ == "__main__":
    measure.run_front_end(main)
