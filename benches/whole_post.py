#!/usr/bin/env python3
"""Whole-circuit post script"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

SETTLING_BAND = 0.01
AVERAGED_LO_PERIODS = 10
CODE_COUNT = 64

# The supply current is read over the IF period that ends 10 ns before done falls at the second
# reset. Its two halves must differ by less than a twentieth of the settling band, which is the
# same rate as a tenth of the band from one IF period to the next.
SUPPLY_GAP = 10e-9
SUPPLY_DRIFT_LIMIT = SETTLING_BAND / 20


def running_mean(time, signal, width):
    """Mean of the piecewise-linear signal over the width centred on each time point."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[:-1] + signal[1:]) / 2)))
    start = np.maximum(time - width / 2, time[0])
    stop = np.minimum(time + width / 2, time[-1])
    return (np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start)


def ramp_end_time(time, supply_voltage):
    """First time at which the supply reaches its final value to within 0.1%."""
    final = float(supply_voltage[-1])
    if not final > 0:
        raise measure.MeasureError(f"the supply ends at {final:g} V")
    reached = np.nonzero(supply_voltage >= final * (1 - 1e-3))[0]
    return float(time[reached[0]])


def settling_time(time, current, supply_voltage, final, calibration_end, resume, window, f_lo):
    """Time from the end of the supply ramp until the supply current stays within the band of final.

    final is the mean current over window, which must start after the current has settled. The
    current is averaged over whole LO periods, because the followers swing it by milliamperes at
    the LO. The stretch from calibration_end to resume is left out, because releasing the mute
    steps the current by up to 1% for about 20 ns. A current still outside the band when that
    stretch begins settled somewhere inside it, and the end of the stretch is returned.
    """
    start, end = window
    if not final > 0:
        raise measure.MeasureError(f"final supply current of {final:g} A is not positive")
    ramp_end = ramp_end_time(time, supply_voltage)
    if not ramp_end < calibration_end <= resume < start < end:
        raise measure.MeasureError(f"the supply ramp ends at {ramp_end:g} s, calibration at "
                                   f"{calibration_end:g} s, the trimmed window starts at {resume:g} s "
                                   f"and the supply window at {start:g} s, which is not in that order")

    # Average the ripple away, then find the last point outside the band
    width = AVERAGED_LO_PERIODS / f_lo
    averaged = running_mean(time, current, width)
    judged = (((time >= ramp_end) & (time < calibration_end - width / 2))
              | ((time >= resume + width / 2) & (time <= end)))
    outside = judged & (np.abs(averaged - final) > SETTLING_BAND * final)
    if not np.any(outside):
        return 0.0
    last_index = np.nonzero(outside)[0][-1]
    last = float(time[last_index])
    if last >= start:
        raise measure.MeasureError(f"the supply current is outside {100 * SETTLING_BAND:g}% of its "
                                   f"final value at {last:g} s, inside the window that sets it")

    # Take the end of the left-out stretch if the current was still outside as it began
    before_stretch = judged & (time < calibration_end)
    if before_stretch[last_index] and not np.any(before_stretch[last_index + 1:]):
        last = float(time[np.nonzero(judged & (time >= resume))[0][0]])
    return last - ramp_end


def supply_drift(time, current, window):
    """Change of the mean supply current from the first half of the window to the second, relative."""
    start, end = window
    middle = (start + end) / 2
    earlier = measure.mean_in_window(time, current, start, middle)
    later = measure.mean_in_window(time, current, middle, end)
    return (later - earlier) / later


def code_in_window(time, code, window, name):
    """Codes that the column holds in the window, after checking that each sample is a code."""
    start, end = window
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise measure.MeasureError(f"no sample of {name} from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    values = code[inside]
    rounded = np.round(values)
    bad = np.nonzero((np.abs(values - rounded) > 1e-6) | (rounded < 0) | (rounded >= CODE_COUNT))[0]
    if bad.size:
        raise measure.MeasureError(f"{name} reads {values[bad[0]]:g}, which is not a 6-bit code")
    return rounded.astype(int)


def readback_errors(time, dac_code, readback, windows):
    """Code read back after the first window, and the windows in which trim_code left the DAC code.

    A window counts once if the readback differs from the DAC code at any sample, or if either
    code changes inside it.
    """
    errors = 0
    first = None
    for window in windows:
        dac = code_in_window(time, dac_code, window, "dac_code")
        read = code_in_window(time, readback, window, "trim_code")
        if first is None:
            first = int(read[0])
        if np.any(read != dac) or np.any(dac != dac[0]) or np.any(read != read[0]):
            errors += 1
            print(f"trim_code reads {sorted(set(read.tolist()))} against the DAC code "
                  f"{sorted(set(dac.tolist()))} from {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns",
                  file=sys.stderr)
    return first, errors


def whole_figures(columns, trimmed, untrimmed, f_if, f_rf, f_lo):
    """Offsets, calibration time, gain, supply current and its settling from one whole-circuit run.

    trimmed is a window after done rises and untrimmed a window after it falls again, both in
    seconds from that edge. The supply current is read over the IF period before done falls. The
    code read back on trim_code must equal the DAC code in both windows.
    """
    time = columns["time"]
    level = 0.5 * float(np.max(columns["en"]))
    if level <= 0:
        raise measure.MeasureError("en never rises")

    # Time the calibration from en to done
    en_time = measure.crossing_time(time, columns["en"], level, after=time[0])
    done_time = measure.crossing_time(time, columns["done"], level, after=en_time)
    trimmed_window = (done_time + trimmed[0], done_time + trimmed[1])

    # Find the reset that puts the code back to mid-scale
    reset_time = measure.crossing_time(time, columns["done"], level, after=done_time, rising=False)
    if reset_time < trimmed_window[1]:
        raise measure.MeasureError(f"done falls at {reset_time * 1e9:.1f} ns, inside the trimmed window")
    untrimmed_window = (reset_time + untrimmed[0], reset_time + untrimmed[1])
    supply_window = (reset_time - SUPPLY_GAP - 1 / f_if, reset_time - SUPPLY_GAP)
    if supply_window[0] < trimmed_window[0]:
        raise measure.MeasureError(f"done falls at {reset_time * 1e9:.1f} ns, too soon after it "
                                   "rose to read the settled supply current")

    # Offsets after and before trim
    after = measure.mean_in_window(time, columns["vif"], *trimmed_window)
    before = measure.mean_in_window(time, columns["vif"], *untrimmed_window)

    # Gain after calibration
    if_amplitude = measure.tone_amplitude(time, columns["vif"], f_if, *trimmed_window)
    rf_amplitude = measure.tone_amplitude(time, columns["vrf"], f_rf, *trimmed_window)

    # Supply current once settled, and the time it took
    supply = measure.mean_in_window(time, columns["isupply"], *supply_window)
    drift = supply_drift(time, columns["isupply"], supply_window)
    if abs(drift) > SUPPLY_DRIFT_LIMIT:
        raise measure.MeasureError(f"the supply current moves by {100 * drift:.3g}% into the window "
                                   f"from {supply_window[0] * 1e9:.1f} to {supply_window[1] * 1e9:.1f} ns, "
                                   "so it has not settled")
    settling = settling_time(time, columns["isupply"], columns["vsupply"], supply, done_time,
                              trimmed_window[0], supply_window, f_lo)

    # Read the code back after calibration and after the reset
    code, errors = readback_errors(time, columns["dac_code"], columns["trim_code"],
                                   (trimmed_window, untrimmed_window))

    return {
        "gain_db": measure.gain_db(if_amplitude, rf_amplitude),
        "offset_untrimmed_mv": 1e3 * abs(before),
        "offset_untrimmed_signed_mv": 1e3 * before,
        "offset_trimmed_mv": 1e3 * abs(after),
        "offset_trimmed_signed_mv": 1e3 * after,
        "cal_time_us": 1e6 * (done_time - en_time),
        "supply_current_ma": 1e3 * supply,
        "supply_drift_pct": 100 * drift,
        "powerup_settling_us": 1e6 * settling,
        "trim_code": code,
        "readback_errors": errors,
    }


def main():
    parser = argparse.ArgumentParser(description="Figures of the whole-circuit run.")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--trimmed", required=True, nargs=2, type=measure.si_argument,
                        metavar=("T0", "T1"), help="window after done rises, s from the edge")
    parser.add_argument("--untrimmed", required=True, nargs=2, type=measure.si_argument,
                        metavar=("T0", "T1"), help="window after done falls at reset, s from the edge")
    parser.add_argument("--f-if", required=True, type=measure.si_argument, help="IF, Hz")
    parser.add_argument("--f-rf", required=True, type=measure.si_argument, help="RF, Hz")
    parser.add_argument("--f-lo", required=True, type=measure.si_argument, help="LO, Hz")
    args = parser.parse_args()

    # Read the waveforms
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, ("time", "vif", "vrf", "en", "done", "isupply", "vsupply",
                                          "dac_code", "trim_code"))

    figures = whole_figures(columns, args.trimmed, args.untrimmed, args.f_if, args.f_rf, args.f_lo)
    measure.print_figures(figures)

    # Fail the run on a wrong readback, which no row of the specification judges
    if figures["readback_errors"] > 0:
        raise measure.MeasureError(f"trim_code differs from the DAC code in {figures['readback_errors']} "
                                   "of the windows after calibration and after reset")


if __name__ == "__main__":
    measure.run_front_end(main)
