"""Waveform measurements"""

import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


SI_SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
BAD_CHARACTER = re.compile(r"[^0-9eE+\-.\s]")
NUMBER_WITH_SUFFIX = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")

# Limits of a tone measurement
COHERENCE_TOLERANCE = 1e-6
POINTS_PER_PERIOD = 16


def parse_si(text):
    """Read a number with an optional SPICE scale suffix (100n, 2.45g, 10meg)."""
    match = NUMBER_WITH_SUFFIX.fullmatch(text)
    if match is None:
        raise MeasureError(f"cannot read {text!r} as a number")
    mantissa, suffix = match.groups()

    # Refuse a bare capital M, which SPICE reads as milli but people mean as mega
    if suffix == "M":
        raise MeasureError(f"{text!r} is ambiguous: write m for milli or meg for mega")
    if suffix and suffix.lower() not in SI_SCALE:
        raise MeasureError(f"unknown scale suffix {suffix!r} in {text!r}")

    return float(mantissa) * SI_SCALE.get(suffix.lower(), 1.0)


def si_argument(text):
    try:
        return parse_si(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _find_bad_value(path, names, lines, first):
    for number, line in enumerate(lines[first:], first + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values "
                               f"for {len(names)} columns")
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}, column {names[column]}: "
                                   f"{field!r} is not a number")
    raise MeasureError(f"{path}: cannot read the data rows")


def read_columns(path, required=()):
    """Read a wrdata file (one header line of vector names, then rows of numbers)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    header = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path}: file is empty")

    # Check the header
    names = lines[header].split()
    if NUMBER.fullmatch(names[0]):
        raise MeasureError(f"{path}: line {header + 1} holds numbers, not vector names "
                           "(set wr_vecnames before wrdata)")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {names.count(name)} times "
                               "(a complex vector is written as two columns)")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(the file has {', '.join(names)})")
    row_count = sum(1 for line in lines[header + 1:] if line.strip())
    if row_count == 0:
        raise MeasureError(f"{path}: header but no data rows")

    # Parse in bulk, and go line by line only to name a fault
    body = "\n".join(lines[header + 1:])
    data = None
    if not BAD_CHARACTER.search(body):
        try:
            data = np.loadtxt(io.StringIO(body), ndmin=2)
        except ValueError:
            data = None
    if data is None or data.shape != (row_count, len(names)):
        _find_bad_value(path, names, lines, header + 1)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")

    return {name: data[:, column] for column, name in enumerate(names)}


def _window(t, y, t0, t1):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of equal length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("time or signal holds nan or inf")
    if not t1 > t0:
        raise MeasureError(f"window end {t1:g} s is not after its start {t0:g} s")
    steps = np.diff(t)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"time axis goes backwards at point {row} ({t[row]:g} s)")

    # Allow for the print precision of the end points
    slack = 1e-6 * (t1 - t0)
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise MeasureError(f"the data cover {t[0]:g} to {t[-1]:g} s, "
                           f"which does not hold the window {t0:g} to {t1:g} s")

    inside = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, y)
    window_t = np.concatenate(([t0], t[inside], [t1]))
    window_y = np.concatenate((ends[:1], y[inside], ends[1:]))
    return window_t, window_y


def _segment_weights(theta):
    # Weights of the start and end values of a linear segment in its Fourier integral
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, theta)
    rotation = np.exp(-1j * safe)
    whole = (1 - rotation) / (1j * safe)
    ramp = (rotation * (1 + 1j * safe) - 1) / safe**2

    # Use the series where the closed form cancels
    series_whole = np.zeros(theta.shape, dtype=complex)
    series_ramp = np.zeros(theta.shape, dtype=complex)
    power = np.ones(theta.shape, dtype=complex)
    for k in range(9):
        series_whole += power / math.factorial(k + 1)
        series_ramp += power / (math.factorial(k) * (k + 2))
        power = power * (-1j * theta)

    whole = np.where(small, series_whole, whole)
    ramp = np.where(small, series_ramp, ramp)
    return whole - ramp, ramp


def _fourier(t, y, freq):
    # Integrate y(t) exp(-j w t) exactly on the piecewise-linear data
    omega = 2 * math.pi * freq
    steps = np.diff(t)
    start_weight, end_weight = _segment_weights(omega * steps)
    phase = np.exp(-1j * omega * (t[:-1] - t[0]))
    return np.sum(steps * phase * (y[:-1] * start_weight + y[1:] * end_weight))


def tone_phasor(t, y, freq, t0, t1):
    """Complex amplitude p of the tone at freq, y = Re(p exp(j w (t - t0))), by a coherent DFT over [t0, t1]."""
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"tone frequency {freq:g} Hz must be positive")
    window_t, window_y = _window(t, y, t0, t1)

    # Check coherence
    periods = freq * (t1 - t0)
    if round(periods) < 1 or abs(periods - round(periods)) > COHERENCE_TOLERANCE:
        raise MeasureError(f"window {t0:g} to {t1:g} s holds {periods:.6g} periods of "
                           f"{freq:g} Hz, not a whole number")

    # Check resolution
    largest_step = float(np.max(np.diff(window_t)))
    if largest_step > 1 / (POINTS_PER_PERIOD * freq):
        raise MeasureError(f"time step of {largest_step:g} s in the window is too coarse for "
                           f"{freq:g} Hz (at most {1 / (POINTS_PER_PERIOD * freq):g} s)")

    return 2 * complex(_fourier(window_t, window_y, freq)) / (t1 - t0)


def tone_amplitude(t, y, freq, t0, t1):
    """Peak amplitude of the tone at freq, by a coherent DFT over [t0, t1]."""
    return abs(tone_phasor(t, y, freq, t0, t1))


def _decibels(ratio, what):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"{what} is {ratio:g}, so no figure in dB")
    return 20 * math.log10(ratio)


def gain_db(if_amplitude, rf_amplitude):
    """Voltage gain in dB from the RF amplitude to the IF amplitude."""
    if not (math.isfinite(rf_amplitude) and rf_amplitude > 0):
        raise MeasureError(f"RF amplitude is {rf_amplitude:g}, so no gain")
    return _decibels(if_amplitude / rf_amplitude, "IF over RF amplitude")


def iip3_dbm(p_in_dbm, a_fund, a_im3):
    """Input intercept from the power per tone and the output amplitudes of the fundamental and IM3."""
    if not (math.isfinite(a_im3) and a_im3 > 0):
        raise MeasureError(f"IM3 amplitude is {a_im3:g}, so no intercept")
    return p_in_dbm + _decibels(a_fund / a_im3, "fundamental over IM3") / 2


def available_power_dbm(v_emf_peak, r_source=100.0):
    """Available power of a source with peak EMF v_emf_peak and resistance r_source."""
    if not (r_source > 0 and v_emf_peak > 0):
        raise MeasureError("EMF and source resistance must be positive")
    return 10 * math.log10(v_emf_peak**2 / (8 * r_source) / 1e-3)


def emf_peak_for_power(p_dbm, r_source=100.0):
    """Peak EMF that makes p_dbm available from r_source."""
    if not r_source > 0:
        raise MeasureError("source resistance must be positive")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def mean_in_window(t, y, t0, t1):
    """Time-weighted mean of the piecewise-linear signal over [t0, t1]."""
    window_t, window_y = _window(t, y, t0, t1)
    area = np.sum(np.diff(window_t) * (window_y[:-1] + window_y[1:]) / 2)
    return float(area / (t1 - t0))


def crossing_time(t, y, level, after, rising=True):
    """First time after `after` at which y crosses level in the given direction."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of equal length, two points or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time axis goes backwards")
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"start time {after:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")

    # Start the search at `after` itself
    later = t > after
    search_t = np.concatenate(([after], t[later]))
    search_y = np.concatenate(([np.interp(after, t, y)], y[later]))

    before, next_value = search_y[:-1], search_y[1:]
    if rising:
        found = np.nonzero((before < level) & (next_value >= level))[0]
    else:
        found = np.nonzero((before > level) & (next_value <= level))[0]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")

    index = found[0]
    fraction = (level - search_y[index]) / (search_y[index + 1] - search_y[index])
    return float(search_t[index] + fraction * (search_t[index + 1] - search_t[index]))


def worst(values, sense):
    """Worst of several figures: the highest for a 'max' limit, the lowest for a 'min' limit."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"figures hold nan or inf: {values}")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")


def signoff_file(name):
    """Path of a file in the run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def print_figures(figures):
    """Print `name = number` lines, after checking that every figure is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run_front_end(main):
    """Run a post script's main, turning a measurement error into exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)
