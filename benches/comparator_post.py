#!/usr/bin/env python3
"""Comparator decision-time post script"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

# An input smaller than this at a pulse start sets no expected decision, so the run is refused
SMALLEST_INPUT = 0.25e-3


def rising_crossings(time, signal, level):
    """Every rising crossing of level, interpolated between samples."""
    below, above = signal[:-1] < level, signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, output, level, start, stop, high):
    """Time from start until output last enters the right side of level before stop.

    Returns None when the output is on the wrong side at stop, which is a wrong or absent decision.
    """
    inside = (time > start) & (time < stop)
    window_t = np.concatenate(([start], time[inside], [stop]))
    window_y = np.concatenate(([np.interp(start, time, output)], output[inside],
                               [np.interp(stop, time, output)]))
    right = window_y > level if high else window_y < level
    if not right[-1]:
        return None
    wrong = np.nonzero(~right)[0]
    if wrong.size == 0:
        return 0.0

    # Interpolate the last entry into the right side
    last = wrong[-1]
    y0, y1 = window_y[last], window_y[last + 1]
    fraction = (level - y0) / (y1 - y0) if y1 != y0 else 1.0
    return float(window_t[last] + fraction * (window_t[last + 1] - window_t[last]) - start)


def decision_times(columns, period, decisions):
    """Decision time of each clock pulse while en is high, a wrong or absent one counting as period."""
    time = columns["time"]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the time axis is not increasing")
    level = 0.5 * float(np.max(columns["clock"]))
    if not level > 0:
        raise measure.MeasureError("the clock never rises")

    # Pulses that start while en is high
    starts = rising_crossings(time, columns["clock"], level)
    enabled = np.interp(starts, time, columns["enable"]) > level
    starts = starts[enabled]
    if starts.size != decisions:
        raise measure.MeasureError(f"{starts.size} clock pulses with en high, not {decisions}")
    if starts[-1] + period > time[-1]:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last "
                                   f"decision's period ends at {(starts[-1] + period) * 1e9:.1f} ns")

    # Judge each decision against the sign of the input at its pulse
    results = []
    for start in starts:
        vin = float(np.interp(start, time, columns["vin"]))
        if abs(vin) < SMALLEST_INPUT:
            raise measure.MeasureError(f"the input is {1e3 * vin:.3g} mV at the pulse at "
                                       f"{start * 1e9:.1f} ns, too small to set a decision")
        settled = settle_time(time, columns["output"], level, start, start + period, vin > 0)
        if settled is None:
            print(f"wrong or absent decision for {1e3 * vin:+.3g} mV at {start * 1e9:.1f} ns",
                  file=sys.stderr)
        results.append(period if settled is None else settled)
    return starts, results


def main():
    parser = argparse.ArgumentParser(description="Decision time of the comparator bench.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--period", required=True, type=measure.si_argument, help="clock period, s")
    parser.add_argument("--decisions", required=True, type=int, help="clock pulses with en high")
    args = parser.parse_args()
    if not args.period > 0 or args.decisions < 1:
        raise measure.MeasureError("the period and the decision count must be positive")

    path = measure.signoff_file(args.file)
    print(f"comparator_post: reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, required=("time", "clock", "enable", "output", "vin"))
    starts, results = decision_times(columns, args.period, args.decisions)
    for start, result in zip(starts, results):
        print(f"comparator_post: pulse at {start * 1e9:.2f} ns decided in {result * 1e9:.3f} ns",
              file=sys.stderr)

    measure.print_figures({
        "decision_time_ns": 1e9 * measure.worst(results, "max"),
        "first_decision_ns": 1e9 * results[0],
        "wrong_decisions": float(sum(result >= args.period for result in results)),
    })


if __name__ == "__main__":
    measure.run_front_end(main)
