"""Switching-quad noise estimate"""

import math

import numpy as np

from scripts.measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
PAIRS = 2
NOISE_COLUMNS = ("onoise_a", "onoise_b", "inject_a", "inject_b", "gain_a", "gain_b", "i_q",
                 "v_lo", "f_lo", "cje", "rb", "temp_c", "z_load")


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def switching_averages(b):
    """LO-period averages for a pair driven by b*V_T*sin(wt).

    Returns f1 and f2, the averages of sech^2 and sech^4 of (b/2)sin(wt) that
    weight the collector shot noise and the base-resistance noise, and a_ic,
    the conversion gain of the tanh switching function, which tends to 2/pi for
    a hard-switched pair. These are equations 5b and 5c of section 7.1 and
    equation 11 of section 6.2 in C. D. Hull, Analysis and Optimization of
    Monolithic RF Downconversion Receivers (PhD dissertation, UC Berkeley,
    1992). Equation 11 is printed with an upper limit of pi, and the full
    period is used here so that a_ic reaches 2/pi.
    """
    if not (math.isfinite(b) and b > 0):
        raise MeasureError(f"normalized LO amplitude {b:g} must be positive")

    # Resolve the transitions, whose width in phase is about 4/b
    samples = max(4096, int(64 * b))
    if samples > 2**21:
        raise MeasureError(f"LO amplitude of {b:g} V_T is out of range")
    phase = 2 * math.pi * (np.arange(samples) + 0.5) / samples
    argument = b / 2 * np.sin(phase)

    # Write sech without cosh to avoid overflow at large b
    decay = np.exp(-2 * np.abs(argument))
    sech = 2 * np.sqrt(decay) / (1 + decay)
    f1 = float(np.mean(sech**2))
    f2 = float(np.mean(sech**4))
    a_ic = float(np.mean(np.tanh(argument) * np.sin(phase)))
    return f1, f2, a_ic


def injected_weight(b):
    """f3, the LO-period mean of tanh^2 of (b/2)sin(wt).

    It weights the noise injected ahead of the switching pairs, which the pairs pass as they
    pass the signal (Hull, section 7.3, equation 7b, and chapter 9, equation 2). It is one for
    a hard-switched pair and b^2/8 for a small LO.
    """
    if not (math.isfinite(b) and b > 0):
        raise MeasureError(f"normalized LO amplitude {b:g} must be positive")
    samples = max(4096, int(64 * b))
    if samples > 2**21:
        raise MeasureError(f"LO amplitude of {b:g} V_T is out of range")
    phase = 2 * math.pi * (np.arange(samples) + 0.5) / samples
    return float(np.mean(np.tanh(b / 2 * np.sin(phase)) ** 2))


def cje_ratio(f_lo, cje, v_lo, i_q):
    """omega * Cje * V_LO / I_Q, which the quad is sized to hold near one."""
    return 2 * math.pi * f_lo * cje * v_lo / i_q


def capacitance_factor(ratio):
    # Hull, section 7.2: both terms stay at or below their low-frequency values
    # up to a ratio of one, and the shot noise rises about 3 dB per octave above it.
    # Apply that slope to both terms, since the text gives none for the base term.
    return max(1.0, ratio)


def transition_noise(i_q, v_lo, f_lo, cje, rb, temp_c):
    """Differential output current noise of the quad (both pairs) in A^2/Hz.

    Returns the collector shot-noise part and the base-resistance part. Both
    are the low-frequency terms of Hull, section 7.1, equation 5a, for one pair
    with tail current i_q, scaled by capacitance_factor.
    """
    thermal = thermal_voltage(temp_c)
    f1, f2, _ = switching_averages(v_lo / thermal)
    factor = capacitance_factor(cje_ratio(f_lo, cje, v_lo, i_q))
    shot = PAIRS * 2 * CHARGE * i_q * f1 * factor
    base = PAIRS * 2 * CHARGE * i_q * (rb * i_q / thermal) * f2 * factor
    return shot, base


def ssb_noise_figure_db(source, static, shot, base, reference):
    """SSB noise figure from the output noise terms and 4kTRs*Gc^2, all in V^2/Hz."""
    total = source + static + shot + base
    if not (math.isfinite(total) and reference > 0 and total > 0):
        raise MeasureError(f"noise total {total:g} and reference {reference:g} give no noise figure")
    return 10 * math.log10(total / reference)


def _check_inputs(values):
    for name in NOISE_COLUMNS:
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is {values[name]}")
    for name in ("i_q", "v_lo", "f_lo", "z_load"):
        if values[name] <= 0:
            raise MeasureError(f"{name} must be positive, not {values[name]:g}")
    for name in ("onoise_a", "onoise_b", "inject_a", "inject_b", "cje", "rb"):
        if values[name] < 0:
            raise MeasureError(f"{name} must not be negative, not {values[name]:g}")
    for name in ("gain_a", "gain_b"):
        if values[name] == 0:
            raise MeasureError(f"{name} is zero")
    if values["temp_c"] <= -ZERO_CELSIUS:
        raise MeasureError(f"temp_c of {values['temp_c']:g} C is below absolute zero")


def estimate(values, r_source=100.0):
    """SSB noise figure of the mixer from .noise at the two switched states.

    values holds the noise file's columns:
    onoise_a, onoise_b  output noise density at the IF in each state, V^2/Hz
    inject_a, inject_b  the part of it injected ahead of the switches (the source and the
                        transconductor), through the same gain, V^2/Hz
    gain_a, gain_b      static voltage gain from the source EMF to the IF in each state
    i_q                 tail current of one quad pair, A
    v_lo                differential LO amplitude at the quad bases, V peak
    f_lo                LO frequency, Hz
    cje                 base-emitter junction capacitance of one quad transistor, F
    rb                  base resistance of one quad transistor, ohm
    temp_c              bench temperature, C
    z_load              transimpedance from the quad's differential current to the
                        differential IF voltage at the IF (one side's load), ohm

    The conversion gain is the mean static gain times a_ic, that is (2/pi) times
    the static gain times the switching efficiency. The source's own share of
    each static density is taken out and counted again at the signal and image
    bands only, so that a noiseless mixer gives 3 dB (Hull, chapter 9, with the
    image band added). The transconductor's share is weighted by f3, as the
    switching pairs pass it, and the rest of the static density (the loads and
    whatever else sits on the IF nodes) by one. Noise is referred to a source at
    the bench temperature, as the bench's own source resistor is.
    """
    _check_inputs(values)
    thermal = thermal_voltage(values["temp_c"])
    source_density = 4 * BOLTZMANN * (values["temp_c"] + ZERO_CELSIUS) * r_source

    # Convert the static gain with the finite-LO switching function
    _, _, a_ic = switching_averages(values["v_lo"] / thermal)
    static_gain = (abs(values["gain_a"]) + abs(values["gain_b"])) / 2
    conversion_gain = static_gain * a_ic
    reference = source_density * conversion_gain**2

    # Take the source out of each static density, weight the injected rest by f3
    weight = injected_weight(values["v_lo"] / thermal)
    static_terms = []
    for state in ("a", "b"):
        onoise = values[f"onoise_{state}"]
        inject = values[f"inject_{state}"]
        from_source = source_density * values[f"gain_{state}"] ** 2
        if inject < from_source * (1 - 1e-6):
            raise MeasureError(f"inject_{state} of {inject:g} V^2/Hz is below the source's own "
                               f"{from_source:g} V^2/Hz through gain_{state}: the gain must be "
                               "referred to the source EMF and the density given in V^2/Hz")
        if onoise < inject * (1 - 1e-6):
            raise MeasureError(f"onoise_{state} of {onoise:g} V^2/Hz is below its injected part "
                               f"inject_{state} of {inject:g} V^2/Hz")
        injected = max(inject - from_source, 0.0)
        static_terms.append(weight * injected + max(onoise - inject, 0.0))
    static = sum(static_terms) / 2

    # Add the quad's transitions and the source at signal and image
    shot_current, base_current = transition_noise(values["i_q"], values["v_lo"], values["f_lo"],
                                                  values["cje"], values["rb"], values["temp_c"])
    shot = shot_current * values["z_load"] ** 2
    base = base_current * values["z_load"] ** 2
    source = 2 * reference

    total = source + static + shot + base
    return {
        "nf_ssb_db": ssb_noise_figure_db(source, static, shot, base, reference),
        "ratio": cje_ratio(values["f_lo"], values["cje"], values["v_lo"], values["i_q"]),
        "share_source_pct": 100 * source / total,
        "share_static_pct": 100 * static / total,
        "share_shot_pct": 100 * shot / total,
        "share_rb_pct": 100 * base / total,
        "conversion_gain": conversion_gain,
        "f3": weight,
    }
