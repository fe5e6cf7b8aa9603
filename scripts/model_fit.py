"""Mixer model parameter fits"""

import math
import re

import numpy as np
from scipy import optimize

from scripts.measure import MeasureError

DAC_FULL_SCALE = 63
TWO_TONE_GRID = 64
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# Largest rms misfit of a fitted curve, relative to its largest point
SWITCHING_MISFIT = 0.03
LOAD_MISFIT = 0.03
INTERCEPT_MISFIT = 0.05


def read_figures(text, expected):
    """Figures printed as `name = number`, failing on a missing, garbled or non-finite one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)} is {value}")
        figures[match.group(1)] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return figures


def _finite(values, what):
    array = np.asarray(values, dtype=float if not np.iscomplexobj(values) else complex)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds nan or inf")
    return array


def shunt_element(voltage, current, freq):
    """Resistance and capacitance to ground of each pin from a differential phasor pair.

    voltage is the pin-to-pin phasor and current the phasor into the positive pin. A
    negative capacitance or resistance means that the port is not a shunt R and C.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq:g} Hz must be positive")
    if not (np.isfinite(voltage) and np.isfinite(current)) or voltage == 0:
        raise MeasureError(f"cannot form an admittance from {voltage} and {current}")
    admittance = 2 * current / voltage
    if admittance.real <= 0:
        raise MeasureError(f"input conductance of {admittance.real:g} S is not positive")
    if admittance.imag < 0:
        raise MeasureError(f"input susceptance of {admittance.imag:g} S is inductive")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * freq)


def signed_responses(responses):
    """Real responses with the sign of each complex one, against the phase of the largest."""
    responses = _finite(responses, "responses").astype(complex)
    reference = responses[np.argmax(np.abs(responses))]
    if reference == 0:
        raise MeasureError("every response is zero")
    return np.real(responses * np.conj(reference)) / abs(reference)


def fit_switching(v_lo, response):
    """gm and v_switch of response = gm*tanh(v_lo/v_switch), from a sweep of the quad's LO voltage."""
    v_lo = _finite(v_lo, "LO voltages")
    response = _finite(response, "responses")
    if v_lo.shape != response.shape or v_lo.size < 3:
        raise MeasureError("the switching fit needs three or more LO points, each with a response")
    if np.max(np.abs(v_lo)) <= 0:
        raise MeasureError("the LO sweep holds no nonzero voltage")

    # Start from the largest response and the slope at the smallest voltage
    largest = np.argmax(np.abs(v_lo))
    gm_start = abs(response[largest])
    smallest = np.argmin(np.where(v_lo == 0, np.inf, np.abs(v_lo)))
    slope = response[smallest] / v_lo[smallest]
    if gm_start == 0 or slope <= 0:
        raise MeasureError("the response does not rise with the LO voltage")
    v_start = gm_start / slope

    def residual(parameters):
        gm, v_switch = parameters
        return (gm * np.tanh(v_lo / v_switch) - response) / gm_start

    result = optimize.least_squares(residual, (gm_start, v_start), bounds=((0, 1e-4), (np.inf, 10)),
                                    x_scale=(gm_start, v_start), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasureError(f"switching fit did not converge: {result.message}")
    gm, v_switch = result.x
    misfit = math.sqrt(np.mean(result.fun**2)) * gm_start / np.max(np.abs(response))
    if misfit > SWITCHING_MISFIT:
        raise MeasureError(f"switching fit misses the data by {100 * misfit:.2g}% rms")
    return float(gm), float(v_switch), misfit


def two_tone_products(a1, a2, v_limit):
    """Peak fundamental at f1 and IM3 at 2*f1-f2 of tanh((a1 cos + a2 cos)/v_limit), for a unit limit."""
    phase = 2 * math.pi * np.arange(TWO_TONE_GRID) / TWO_TONE_GRID
    first, second = np.meshgrid(phase, phase, indexing="ij")
    output = np.tanh((a1 * np.cos(first) + a2 * np.cos(second)) / v_limit)
    spectrum = np.fft.fft2(output) / TWO_TONE_GRID**2
    return 2 * abs(spectrum[1, 0]), 2 * abs(spectrum[2, -1])


def fit_intercept(a1, a2, fundamental, im3):
    """Limit voltage v_limit of a tanh transconductor from its two-tone IM3 against its fundamental.

    a1 and a2 are the peak input amplitudes of the two tones, fundamental and im3 the output
    amplitudes at f1 and 2*f1-f2. With gm the small-signal transconductance, the current limit
    is gm*v_limit and k3 = gm/(3*v_limit^2).
    """
    a1 = _finite(a1, "first tone amplitudes")
    a2 = _finite(a2, "second tone amplitudes")
    fundamental = _finite(fundamental, "fundamentals")
    im3 = _finite(im3, "IM3 amplitudes")
    if not a1.shape == a2.shape == fundamental.shape == im3.shape:
        raise MeasureError("every two-tone point needs both amplitudes, a fundamental and an IM3")
    if np.any(a1 <= 0) or np.any(a2 <= 0) or np.any(fundamental <= 0) or np.any(im3 <= 0):
        raise MeasureError("two-tone amplitudes must be positive")
    ratio = im3 / fundamental

    # Start from the third-order estimate, ratio = a1*a2/(4*v_limit^2)
    start = float(np.mean(np.sqrt(a1 * a2 / (4 * ratio))))

    def residual(parameters):
        model = np.array([np.divide(*two_tone_products(x, y, parameters[0])[::-1])
                          for x, y in zip(a1, a2)])
        return np.log(model / ratio)

    result = optimize.least_squares(residual, (start,), bounds=((start / 10,), (start * 10,)),
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasureError(f"intercept fit did not converge: {result.message}")
    misfit = math.sqrt(np.mean(result.fun**2))
    if misfit > INTERCEPT_MISFIT:
        raise MeasureError(f"IM3 of the tanh fit misses the data by {100 * misfit:.2g}% rms")
    return float(result.x[0]), misfit


def fit_load(freq, impedance):
    """Resistance and capacitance of each IF node from the differential impedance of both."""
    freq = _finite(freq, "frequencies")
    impedance = _finite(impedance, "impedances").astype(complex)
    if freq.shape != impedance.shape or freq.size < 3:
        raise MeasureError("the load fit needs three or more frequencies, each with an impedance")
    if np.any(freq <= 0) or np.any(impedance == 0):
        raise MeasureError("frequencies and impedances must be nonzero")
    admittance = 2 / impedance
    omega = 2 * math.pi * freq

    # Fit both parts in proportion to the admittance
    scale = np.abs(admittance)

    def residual(parameters):
        conductance, capacitance = parameters
        error = (conductance + 1j * omega * capacitance - admittance) / scale
        return np.concatenate((error.real, error.imag))

    start = (float(np.mean(admittance.real)), float(np.mean(admittance.imag / omega)))
    result = optimize.least_squares(residual, start, x_scale=(abs(start[0]), abs(start[1]) or 1e-12),
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasureError(f"load fit did not converge: {result.message}")
    conductance, capacitance = result.x
    if conductance <= 0 or capacitance < 0:
        raise MeasureError(f"load fit gave {conductance:g} S and {capacitance:g} F")
    misfit = math.sqrt(np.mean(result.fun**2))
    if misfit > LOAD_MISFIT:
        raise MeasureError(f"load fit misses the data by {100 * misfit:.2g}% rms")
    return float(1 / conductance), float(capacitance), misfit


def fit_dac(codes, sink_p, sink_n):
    """Offset, DAC unit and quad share from the IF sink currents at several codes, unmuted.

    At code c the DAC sinks c + 1/2 units at if_p and 63 - c at if_n, so the difference is
    i_offset + i_unit*(2c - 62.5) and the mean i_quad + 31.75*i_unit.
    """
    codes = _finite(codes, "codes")
    sink_p = _finite(sink_p, "if_p sink currents")
    sink_n = _finite(sink_n, "if_n sink currents")
    if not codes.shape == sink_p.shape == sink_n.shape or len(set(codes)) < 2:
        raise MeasureError("the DAC fit needs two or more codes, each with both sink currents")
    if np.any((codes < 0) | (codes > DAC_FULL_SCALE) | (codes != np.round(codes))):
        raise MeasureError(f"codes must be whole numbers from 0 to {DAC_FULL_SCALE}")

    design = np.column_stack((np.ones_like(codes), 2 * codes - DAC_FULL_SCALE + 0.5))
    (i_offset, i_unit), *_ = np.linalg.lstsq(design, sink_p - sink_n, rcond=None)
    if i_unit <= 0:
        raise MeasureError(f"DAC unit of {i_unit:g} A does not steer toward if_p")
    i_quad = float(np.mean((sink_p + sink_n) / 2) - i_unit * (DAC_FULL_SCALE + 0.5) / 2)
    return float(i_offset), float(i_unit), i_quad


def conversion_factor(v_lo, v_switch):
    """IF amplitude over gm*RF amplitude for a sinusoidal LO of peak v_lo through tanh(v/v_switch)."""
    if not (v_lo > 0 and v_switch > 0):
        raise MeasureError("LO amplitude and switching voltage must be positive")
    phase = 2 * math.pi * (np.arange(4096) + 0.5) / 4096
    return float(np.mean(np.tanh(v_lo * np.sin(phase) / v_switch) * np.sin(phase)))
