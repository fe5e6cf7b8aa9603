#!/usr/bin/env python3
"""Bias settling post script"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

NETS = ("vb_tail", "vb_ef", "vb_dac", "vb_lo")
SETTLING_BAND = 0.01

# The two halves of the final stretch must agree to a tenth of the band, or the final value
# would be read on a net that is still moving.
DRIFT_LIMIT = SETTLING_BAND / 10

# The supply must have reached its final value to this fraction at the end of the ramp
SUPPLY_TOLERANCE = 1e-3


def final_value(time, signal, window, name):
    """Mean of the signal over the final window, after checking that it has stopped moving."""
    start, end = window
    middle = (start + end) / 2
    earlier = measure.mean_in_window(time, signal, start, middle)
    later = measure.mean_in_window(time, signal, middle, end)
    final = measure.mean_in_window(time, signal, start, end)
    if not abs(final) > 0:
        raise measure.MeasureError(f"{name} ends at {final:g} V")
    drift = (later - earlier) / abs(final)
    if abs(drift) > DRIFT_LIMIT:
        raise measure.MeasureError(f"{name} moves by {100 * drift:.3g}% from the first half of the "
                                   f"final window to the second, so it has not settled")
    return final


def settling_time(time, signal, final, ramp_end, window_start, name):
    """Time from the end of the ramp until the signal stays within the band of its final value.

    The last sample outside the band is found, and the time at which the signal crosses back into
    the band after it is interpolated. A signal that never leaves the band after the ramp has
    settled by the end of the ramp.
    """
    band = SETTLING_BAND * abs(final)
    judged = time >= ramp_end
    error = np.abs(signal - final) - band
    outside = np.nonzero(judged & (error > 0))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last] >= window_start:
        raise measure.MeasureError(f"{name} is outside {100 * SETTLING_BAND:g}% of its final value at "
                                   f"{time[last]:g} s, inside the window that sets it")
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(float(crossing) - ramp_end, 0.0)


def settling_figures(columns, ramp_end, window):
    """Settling time of each net in us, and the worst of them."""
    time = columns["time"]
    start, end = window
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time axis goes backwards")
    if not time[0] <= ramp_end < start < end <= time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the ramp end at {ramp_end:g} s and the final window from {start:g} "
                                   f"to {end:g} s do not lie in that order within the run "
                                   f"({time[0]:g} to {time[-1]:g} s)")

    # Check that the supply had finished its ramp
    supply = measure.mean_in_window(time, columns["vsupply"], start, end)
    at_ramp_end = float(np.interp(ramp_end, time, columns["vsupply"]))
    if not supply > 0 or abs(at_ramp_end - supply) > SUPPLY_TOLERANCE * supply:
        raise measure.MeasureError(f"the supply is at {at_ramp_end:g} V at the end of the ramp and "
                                   f"{supply:g} V at the end of the run")

    figures = {}
    for name in NETS:
        final = final_value(time, columns[name], window, name)
        settling = settling_time(time, columns[name], final, ramp_end, start, name)
        print(f"{name}: final {final:.4f} V, settled {1e9 * settling:.1f} ns after the ramp",
              file=sys.stderr)
        figures[f"{name}_final_v"] = final
        figures[f"{name}_settling_us"] = 1e6 * settling
    figures["settling_us"] = measure.worst([figures[f"{name}_settling_us"] for name in NETS], "max")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Power-up settling of the bias nets.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--ramp-end", required=True, type=measure.si_argument,
                        help="end of the supply ramp, s")
    parser.add_argument("--final", required=True, nargs=2, type=measure.si_argument,
                        metavar=("T0", "T1"), help="window that sets each final value, s")
    args = parser.parse_args()

    # Read the waveforms
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", *NETS, "vsupply"))

    measure.print_figures(settling_figures(columns, args.ramp_end, tuple(args.final)))


if __name__ == "__main__":
    measure.run_front_end(main)
