#!/usr/bin/env python3
"""Whole-circuit post script"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402


def whole_figures(columns, untrimmed, trimmed, f_if, f_rf):
    """Offsets, calibration time, gain and supply current of one whole-circuit run."""
    time = columns["time"]
    level = 0.5 * float(np.max(columns["en"]))
    if level <= 0:
        raise measure.MeasureError("en never rises")

    # Time the calibration from en to done
    en_time = measure.crossing_time(time, columns["en"], level, after=time[0])
    done_time = measure.crossing_time(time, columns["done"], level, after=en_time)
    if done_time > trimmed[0]:
        raise measure.MeasureError(f"done rises at {done_time * 1e9:.1f} ns, after the trimmed window starts")
    if untrimmed[1] > en_time:
        raise measure.MeasureError("the untrimmed window runs past the rise of en")

    # Offsets before and after trim, over whole IF periods
    before = measure.mean_in_window(time, columns["vif"], *untrimmed)
    after = measure.mean_in_window(time, columns["vif"], *trimmed)

    # Gain and supply current after calibration
    if_amplitude = measure.tone_amplitude(time, columns["vif"], f_if, *trimmed)
    rf_amplitude = measure.tone_amplitude(time, columns["vrf"], f_rf, *trimmed)
    supply = measure.mean_in_window(time, columns["isupply"], *trimmed)

    return {
        "gain_db": measure.gain_db(if_amplitude, rf_amplitude),
        "offset_untrimmed_mv": 1e3 * abs(before),
        "offset_untrimmed_signed_mv": 1e3 * before,
        "offset_trimmed_mv": 1e3 * abs(after),
        "offset_trimmed_signed_mv": 1e3 * after,
        "cal_time_us": 1e6 * (done_time - en_time),
        "supply_current_ma": 1e3 * supply,
    }


def main():
    parser = argparse.ArgumentParser(description="Figures of the whole-circuit run.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--untrimmed", required=True, nargs=2, type=measure.si_argument,
                        metavar=("T0", "T1"), help="window before en, s")
    parser.add_argument("--trimmed", required=True, nargs=2, type=measure.si_argument,
                        metavar=("T0", "T1"), help="window after done, s")
    parser.add_argument("--f-if", required=True, type=measure.si_argument, help="IF, Hz")
    parser.add_argument("--f-rf", required=True, type=measure.si_argument, help="RF, Hz")
    args = parser.parse_args()

    # Read the waveforms
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", "vif", "vrf", "en", "done", "isupply"))

    measure.print_figures(whole_figures(columns, args.untrimmed, args.trimmed, args.f_if, args.f_rf))


if __name__ == "__main__":
    measure.run_front_end(main)
