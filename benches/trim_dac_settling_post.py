#!/usr/bin/env python3
"""Trim DAC settling post script"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

# A final value is the mean over the last part of its window, which must be flat to this share of a step
FLAT_SHARE = 0.02

# Least ordinary step, V: the LSB is 1.7 to 2 mV at every corner, so less means a dead DAC or bench
MIN_STEP = 0.1e-3


def final_value(t, v, t0, t1, step=None):
    """Mean of v over [t0, t1], refused where v still moves there by more than FLAT_SHARE of step."""
    mean = measure.mean_in_window(t, v, t0, t1)
    if step is not None:
        inside = (t >= t0) & (t <= t1)
        spread = float(np.ptp(v[inside])) if np.any(inside) else 0.0
        if spread > FLAT_SHARE * abs(step):
            raise measure.MeasureError(f"the IF still moves by {1e3 * spread:.3g} mV between {t0:g} and {t1:g} s, "
                                       f"more than {FLAT_SHARE:g} of the {1e3 * abs(step):.3g} mV step")
    return mean


def settling_time(t, v, t_change, t_stop, final, band):
    """Time from t_change until v last leaves final +- band before t_stop, in seconds."""
    if not band > 0:
        raise measure.MeasureError(f"the settling band {band:g} V must be positive")
    if not (t[0] <= t_change and t[-1] >= t_stop):
        raise measure.MeasureError(f"the data cover {t[0]:g} to {t[-1]:g} s, not {t_change:g} to {t_stop:g} s")
    inside = (t > t_change) & (t < t_stop)
    window_t = np.concatenate(([t_change], t[inside], [t_stop]))
    window_v = np.concatenate(([np.interp(t_change, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    error = window_v - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise measure.MeasureError(f"the IF is still outside {1e3 * band:.3g} mV of its final value at {t_stop:g} s")

    # interpolate the crossing of the band edge on the side where it left
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(window_t[last] + fraction * (window_t[last + 1] - window_t[last]) - t_change)


def main():
    parser = argparse.ArgumentParser(description="Settling of the trim DAC after a code change.")
    parser.add_argument("--file", required=True, help="wrdata file of time and vdiff in $SIGNOFF_DIR")
    parser.add_argument("--change", type=measure.si_argument, default=5e-9,
                        help="start of the major-carry edge, s")
    parser.add_argument("--next", type=measure.si_argument, default=60e-9,
                        help="start of the second edge, one ordinary code further, s")
    parser.add_argument("--stop", type=measure.si_argument, default=120e-9, help="end of the run, s")
    parser.add_argument("--final", type=measure.si_argument, default=5e-9,
                        help="length of the window that ends each code and gives its final value, s")
    args = parser.parse_args()
    if not args.final <= args.change < args.next - args.final < args.next < args.stop - args.final:
        raise measure.MeasureError("the times must follow final <= change < next - final < next < stop - final")

    # Read the differential IF
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", "vdiff"))
    t, v = columns["time"], columns["vdiff"]

    # Final values of the three codes, and the ordinary step between the last two
    before = final_value(t, v, args.change - args.final, args.change)
    carry = final_value(t, v, args.next - args.final, args.next)
    after = final_value(t, v, args.stop - args.final, args.stop)
    step = after - carry
    if abs(step) < MIN_STEP:
        raise measure.MeasureError(f"the second code change did not move the IF ({1e3 * step:.3g} mV)")
    final_value(t, v, args.change - args.final, args.change, step)
    final_value(t, v, args.next - args.final, args.next, step)
    final_value(t, v, args.stop - args.final, args.stop, step)

    # Settling of the major carry to within half a step
    settling = settling_time(t, v, args.change, args.next, carry, abs(step) / 2)

    measure.print_figures({
        "settling_ns": 1e9 * settling,
        "step_mv": 1e3 * abs(step),
        "carry_step_mv": 1e3 * (carry - before) * np.sign(step),
    })


if __name__ == "__main__":
    measure.run_front_end(main)
