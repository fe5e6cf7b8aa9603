"""Mixer model parameter fits"""

import math
import re

import numpy as np
from scipy import optimize

from scripts.measure import MeasureError, tone_amplitude

DAC_FULL_SCALE = 63
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# Largest rms misfit of a fitted curve, relative to its largest point
SWITCHING_MISFIT = 0.03
LOAD_MISFIT = 0.03
INTERCEPT_MISFIT = 0.05
LO_PATH_MISFIT = 0.03
RIPPLE_MISFIT = 0.10

# Search ranges of the emitter-node capacitance and of the LO limit
LARGEST_C_E = 5e-12
LARGEST_LO_LIMIT = 100.0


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


def pair_current(time, v_lo, feed, i_quad, v_switch, c_e):
    """Emitter voltage and collector current of one switching pair of the model.

    The pair's two collector currents are i_quad/2 exp((+-v_lo/2 - v_e)/(v_switch/2)), and the
    emitter node holds c_e and gives up the feed current. Integrated by the trapezoidal rule on
    the given time points, from the quasi-static point at the first.
    """
    time = _finite(time, "times")
    v_lo = np.broadcast_to(np.asarray(v_lo, dtype=float), time.shape)
    feed = np.broadcast_to(np.asarray(feed, dtype=float), time.shape)
    if not (np.all(np.isfinite(v_lo)) and np.all(np.isfinite(feed))):
        raise MeasureError("LO or feed current holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time points must rise")
    if not (i_quad > 0 and v_switch > 0 and c_e >= 0):
        raise MeasureError("pair current, switching voltage and emitter capacitance must be positive")
    if np.min(feed) <= 0:
        raise MeasureError(f"the pair's feed current falls to {np.min(feed):g} A")
    v_pair = v_switch / 2
    drive = i_quad * np.cosh(v_lo / v_switch)

    # Step the emitter node, Newton on each step (the residual rises with the voltage)
    v_e = np.empty(time.size)
    v_e[0] = v_pair * math.log(drive[0] / feed[0])
    if c_e == 0:
        v_e = v_pair * np.log(drive / feed)
        return v_e, drive * np.exp(-v_e / v_pair)
    for n in range(1, time.size):
        conductance = c_e / (time[n] - time[n - 1])
        previous = drive[n - 1] * math.exp(-v_e[n - 1] / v_pair) - feed[n - 1]
        voltage = v_e[n - 1]
        for _ in range(100):
            inflow = drive[n] * math.exp(-voltage / v_pair)
            residual = conductance * (voltage - v_e[n - 1]) - 0.5 * (inflow - feed[n] + previous)
            change = residual / (conductance + 0.5 * inflow / v_pair)
            voltage -= change
            if abs(change) < 1e-12:
                break
        else:
            raise MeasureError(f"the emitter node did not settle at {time[n]:g} s")
        v_e[n] = voltage
    return v_e, drive * np.exp(-v_e / v_pair)


def lo_fundamental(amplitude, lo_gain, lo_limit):
    """Fundamental at the quad bases of lo_limit*tanh(lo_gain*v/lo_limit) for a sine of this amplitude."""
    phase = 2 * math.pi * (np.arange(1024) + 0.5) / 1024
    return float(2 * np.mean(lo_limit * np.tanh(lo_gain * amplitude * np.sin(phase) / lo_limit) * np.sin(phase)))


def fit_lo_path(v_pin, v_base):
    """lo_gain and lo_limit of the LO path from the LO amplitudes at the pins and the quad bases."""
    v_pin = _finite(v_pin, "LO pin amplitudes")
    v_base = _finite(v_base, "LO base amplitudes")
    if v_pin.shape != v_base.shape or v_pin.size < 3:
        raise MeasureError("the LO path fit needs three or more LO powers, each with both amplitudes")
    if np.any(v_pin <= 0) or np.any(v_base <= 0):
        raise MeasureError("LO amplitudes must be positive")
    if len(set(v_pin)) < v_pin.size:
        raise MeasureError("the LO path fit needs distinct LO powers")
    gain_start = float(v_base[np.argmin(v_pin)] / np.min(v_pin))

    def residual(parameters):
        gain, limit = np.exp(parameters)
        return np.log([lo_fundamental(a, gain, limit) / b for a, b in zip(v_pin, v_base)])

    result = optimize.least_squares(residual, (math.log(gain_start), math.log(10 * np.max(v_base))),
                                    bounds=((-np.inf, math.log(1e-3)), (np.inf, math.log(LARGEST_LO_LIMIT))),
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasureError(f"LO path fit did not converge: {result.message}")
    misfit = math.sqrt(np.mean(result.fun**2))
    if misfit > LO_PATH_MISFIT:
        raise MeasureError(f"LO path fit misses the data by {100 * misfit:.2g}% rms")
    lo_gain, lo_limit = np.exp(result.x)
    return float(lo_gain), float(lo_limit), misfit


def fit_emitter_capacitance(waves, ripples, i_quad, v_switch, freq, t0, t1):
    """Emitter-node capacitance c_e from the LO ripple of the quad's emitters at several LO powers.

    waves holds (time, v_lo) at the quad bases for each LO power and ripples the measured peak
    amplitude of the emitter voltage at twice freq over [t0, t1]. Returns c_e and the rms misfit
    of the ripple in proportion.
    """
    ripples = _finite(ripples, "emitter ripples")
    if len(waves) != ripples.size or ripples.size < 2:
        raise MeasureError("the emitter fit needs two or more LO powers, each with its ripple")
    if np.any(ripples <= 0):
        raise MeasureError("emitter ripples must be positive")

    def model(c_e):
        values = []
        for time, v_lo in waves:
            v_e, _ = pair_current(time, v_lo, i_quad, i_quad, v_switch, c_e)
            values.append(tone_amplitude(time, v_e, 2 * freq, t0, t1))
        return np.array(values)

    def cost(c_e):
        return float(np.sum(np.log(model(c_e) / ripples) ** 2))

    # Bracket the least misfit on a coarse grid, then refine it
    grid = np.concatenate(([0.0], np.geomspace(1e-15, LARGEST_C_E, 25)))
    costs = [cost(c_e) for c_e in grid]
    best = int(np.argmin(costs))
    if best == len(grid) - 1:
        raise MeasureError(f"the emitter ripple asks for more than {LARGEST_C_E * 1e12:g} pF")
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    result = optimize.minimize_scalar(cost, bounds=(low, high), method="bounded",
                                      options={"xatol": 1e-18})
    c_e = float(result.x) if result.fun < costs[best] else float(grid[best])
    misfit = math.sqrt(np.mean((model(c_e) / ripples - 1) ** 2))
    if misfit > RIPPLE_MISFIT:
        raise MeasureError(f"the emitter ripple of the fit misses the data by {100 * misfit:.2g}% rms")
    return c_e, misfit


def tail_current(gm, k3, v_t):
    """Tail current of the degenerated pair whose small-signal terms are gm and k3."""
    if not (gm > 0 and k3 > 0 and v_t > 0):
        raise MeasureError("gm, k3 and the thermal voltage must be positive")
    return (2 * v_t * gm**4 / (3 * k3)) ** (1 / 3)


def pair_k3(gm, i_tail, v_t):
    """Third-order term of the degenerated pair with this gm and tail current."""
    return 2 * v_t * gm**4 / (3 * i_tail**3)


def degenerated_pair(v_rf, gm, k3, v_t):
    """Differential current of v_rf = r_e*i + 2*v_t*atanh(i/i_tail), solved for atanh(i/i_tail)."""
    i_tail = tail_current(gm, k3, v_t)
    r_e = max(1 / gm - 2 * v_t / i_tail, 0.0)
    v_rf = np.asarray(v_rf, dtype=float)
    share = np.arctanh(np.clip(gm * v_rf / i_tail, -0.9, 0.9))
    for _ in range(100):
        residual = r_e * i_tail * np.tanh(share) + 2 * v_t * share - v_rf
        change = residual / (r_e * i_tail / np.cosh(share) ** 2 + 2 * v_t)
        share = share - change
        if np.max(np.abs(change)) < 1e-13:
            break
    else:
        raise MeasureError("the transconductor's current did not settle")
    return i_tail * np.tanh(share)


def held_two_tone(time, v_rf, gm, k3, quad, freqs, t0, t1):
    """Fundamental and IM3 of the model's differential IF current with the quad held.

    quad holds i_quad, v_switch, c_e, the held base voltage v_hold and the transconductor's
    thermal voltage v_t; freqs the fundamental and IM3 frequencies.
    """
    i_pair = degenerated_pair(v_rf, gm, k3, quad["v_t"])
    currents = []
    for sign in (1, -1):
        _, collector = pair_current(time, quad["v_hold"], quad["i_quad"] + sign * i_pair / 2, quad["i_quad"],
                                    quad["v_switch"], quad["c_e"])
        currents.append(collector)
    output = (currents[0] - currents[1]) * math.tanh(quad["v_hold"] / quad["v_switch"])
    return tuple(tone_amplitude(time, output, freq, t0, t1) for freq in freqs)


def fit_k3(tones, ratios, gm, quad, freqs, t0, t1, fitted):
    """k3 of the degenerated pair from IM3 over the fundamental at the fitted tone levels.

    tones holds (time, v_rf) of each level and ratios the transistors' IM3 over fundamental. The
    model runs with its emitter nodes, so their own IM3 is not counted twice. Returns k3 and the
    misfit of every level in proportion, the levels outside fitted being the check.
    """
    ratios = _finite(ratios, "IM3 ratios")
    if len(tones) != ratios.size or len(set(fitted)) < 2 or len(fitted) >= ratios.size:
        raise MeasureError("the k3 fit needs two fitted tone levels and one more to check")
    if not all(0 <= index < ratios.size for index in fitted):
        raise MeasureError("a fitted tone level is not among the levels")
    if np.any(ratios <= 0):
        raise MeasureError("IM3 ratios must be positive")
    v_t = quad["v_t"]

    def model(i_tail, index):
        fundamental, im3 = held_two_tone(*tones[index], gm, pair_k3(gm, i_tail, v_t), quad, freqs, t0, t1)
        return im3 / fundamental

    # Search the tail current from a pair with no degeneration upward
    smallest = 2 * v_t * gm * (1 + 1e-6)

    def residual(parameters):
        return np.array([math.log(model(math.exp(parameters[0]), index) / ratios[index]) for index in fitted])

    result = optimize.least_squares(residual, (math.log(4 * smallest),),
                                    bounds=((math.log(smallest),), (math.log(1000 * smallest),)),
                                    xtol=1e-10, ftol=1e-10, gtol=1e-10)
    if not result.success:
        raise MeasureError(f"k3 fit did not converge: {result.message}")
    i_tail = math.exp(result.x[0])
    misfits = [model(i_tail, index) / ratios[index] - 1 for index in range(ratios.size)]
    return pair_k3(gm, i_tail, v_t), misfits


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
