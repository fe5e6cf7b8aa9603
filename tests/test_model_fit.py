"""Model fit tests"""

import math

import numpy as np
import pytest

from conftest import ngspice_grid
from scripts import model_fit, model_sim
from scripts.measure import MeasureError, tone_amplitude, tone_phasor

GM = 4.6e-3
V_SWITCH = 0.058
F1, F2 = 2.45e9, 2.50e9


# Quad sweep

def test_switching_fit_recovers_tanh():
    v_lo = 2 * np.array([0.004, 0.008, 0.012, 0.016, 0.024, 0.032, 0.048, 0.064, 0.096, 0.15])
    gm, v_switch, misfit = model_fit.fit_switching(v_lo, GM * np.tanh(v_lo / V_SWITCH))
    print(f"gm {gm * 1e3:.6f} mS, v_switch {v_switch * 1e3:.6f} mV")
    assert gm == pytest.approx(GM, rel=1e-6)
    assert v_switch == pytest.approx(V_SWITCH, rel=1e-6)
    assert misfit < 1e-6


def test_switching_fit_refuses_a_falling_response():
    v_lo = np.linspace(0.01, 0.3, 8)
    with pytest.raises(MeasureError, match="does not rise"):
        model_fit.fit_switching(v_lo, -GM * np.tanh(v_lo / V_SWITCH))


def test_switching_fit_refuses_a_shape_other_than_tanh():
    v_lo = np.linspace(0.01, 0.3, 8)
    with pytest.raises(MeasureError, match="misses the data"):
        model_fit.fit_switching(v_lo, GM * np.minimum(v_lo / 0.05, 1) ** 3)


@pytest.mark.parametrize("v_lo, response, message", [
    ([0.01, 0.02], [1e-3, 2e-3], "three or more"),
    ([0.01, 0.02, float("nan")], [1e-3, 2e-3, 3e-3], "nan or inf"),
    ([0.0, 0.0, 0.0], [1e-3, 2e-3, 3e-3], "no nonzero"),
])
def test_switching_fit_refuses_bad_input(v_lo, response, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_switching(v_lo, response)


def test_signed_responses_follow_the_largest():
    # A common phase rotation and a sign change of the small ones
    rotation = np.exp(1j * 2.1)
    signed = model_fit.signed_responses(rotation * np.array([-1e-3, 2e-3, 4e-3]))
    assert signed == pytest.approx([-1e-3, 2e-3, 4e-3], rel=1e-12)


# Loads and ports

def test_load_fit_recovers_r_and_c():
    freq = np.logspace(6, 8.5, 13)
    side = 1 / (1 / 1240.0 + 2j * math.pi * freq * 0.61e-12)
    r_load, c_load, misfit = model_fit.fit_load(freq, 2 * side)
    assert r_load == pytest.approx(1240.0, rel=1e-6)
    assert c_load == pytest.approx(0.61e-12, rel=1e-6)
    assert misfit < 1e-6


def test_load_fit_refuses_an_inductive_load():
    freq = np.logspace(6, 8.5, 13)
    with pytest.raises(MeasureError, match="load fit gave"):
        model_fit.fit_load(freq, 2 / (1 / 1240.0 - 1j / (2 * math.pi * freq * 1e-6)))


def test_load_fit_refuses_short_input():
    with pytest.raises(MeasureError, match="three or more"):
        model_fit.fit_load([1e6, 1e7], [2480.0, 2470.0])


def test_shunt_element_reads_r_and_c():
    freq = 2.45e9
    admittance = 1 / 820.0 + 2j * math.pi * freq * 0.35e-12
    voltage = 0.02 * np.exp(0.4j)
    r_shunt, c_shunt = model_fit.shunt_element(voltage, admittance * voltage / 2, freq)
    assert r_shunt == pytest.approx(820.0, rel=1e-9)
    assert c_shunt == pytest.approx(0.35e-12, rel=1e-9)


def test_shunt_element_refuses_an_inductive_port():
    with pytest.raises(MeasureError, match="inductive"):
        model_fit.shunt_element(0.02, 0.01 * (1e-3 - 1e-3j), 2.45e9)


# DAC and offset

def test_dac_fit_recovers_currents():
    codes = np.array([0, 32, 63])
    i_offset, i_unit, i_quad = 1.3e-6, 0.73e-6, 0.6e-3
    sink_p = i_quad + i_offset / 2 + i_unit * (codes + 0.5)
    sink_n = i_quad - i_offset / 2 + i_unit * (63 - codes)
    fitted = model_fit.fit_dac(codes, sink_p, sink_n)
    assert fitted == pytest.approx((i_offset, i_unit, i_quad), rel=1e-9)


def test_dac_fit_refuses_a_swapped_dac():
    codes = np.array([0, 32, 63])
    with pytest.raises(MeasureError, match="does not steer"):
        model_fit.fit_dac(codes, 0.6e-3 + 0.73e-6 * (63 - codes), 0.6e-3 + 0.73e-6 * codes)


def test_dac_fit_refuses_codes_out_of_range():
    with pytest.raises(MeasureError, match="whole numbers"):
        model_fit.fit_dac([0, 64], [1e-3, 1e-3], [1e-3, 1e-3])


# Conversion

def test_conversion_factor_limits():
    assert model_fit.conversion_factor(100.0, 1e-3) == pytest.approx(2 / math.pi, rel=1e-3)
    assert model_fit.conversion_factor(1e-4, 0.05) == pytest.approx(1e-4 / (2 * 0.05), rel=1e-6)


def test_tone_phasor_keeps_phase():
    grid = ngspice_grid(200e-9, 5e-12, 40e-12, seed=5)
    phasor = tone_phasor(grid, 0.2 * np.cos(2 * math.pi * 10e6 * (grid - 50e-9) - 0.8), 10e6, 50e-9, 150e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-5)
    assert np.angle(phasor) == pytest.approx(-0.8, abs=1e-5)


# Printed figures and model cards

def test_read_figures_reads_and_refuses():
    text = "Note: chatter\ncode32_diff = 1.25e-03\nsupply_current = 8.1e-3\n"
    assert model_fit.read_figures(text, ["code32_diff", "supply_current"]) == {
        "code32_diff": 1.25e-3, "supply_current": 8.1e-3}
    with pytest.raises(MeasureError, match="no value for supply_current"):
        model_fit.read_figures(text.replace("supply_current", "supply"), ["supply_current"])
    with pytest.raises(MeasureError, match="cannot read"):
        model_fit.read_figures("supply_current = 8.1x\n", ["supply_current"])
    with pytest.raises(MeasureError, match="is nan"):
        model_fit.read_figures("supply_current = nan\n", ["supply_current"])


def card_parameters():
    return {name: 1.0 + index for index, name in enumerate(model_sim.PARAMETERS)}


def test_model_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model_sim.model_card(card_parameters()))
    assert model_sim.read_model_card(path) == card_parameters()


def test_model_card_refuses_missing_and_garbled(tmp_path):
    parameters = card_parameters()
    del parameters["k3"]
    with pytest.raises(MeasureError, match="lacks k3"):
        model_sim.model_card(parameters)
    path = tmp_path / "card.spice"
    path.write_text(model_sim.model_card(card_parameters()).replace("k3=4", "k3=4x"))
    with pytest.raises(MeasureError, match="cannot read"):
        model_sim.read_model_card(path)
    with pytest.raises(MeasureError, match="no such file"):
        model_sim.read_model_card(tmp_path / "missing.spice")


# Switching pairs with their emitter nodes

I_QUAD = 0.6e-3
V_PAIR = 0.0268


def two_tones(amplitude, stop=21e-9, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    v_rf = amplitude * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    return time, v_rf


def test_pair_current_passes_a_steady_feed():
    time = np.linspace(0, 1e-9, 201)
    for c_e in (0.0, 0.3e-12):
        v_e, collector = model_fit.pair_current(time, 0.25, 0.55e-3, I_QUAD, 2 * V_PAIR, c_e)
        assert collector == pytest.approx(np.full(time.size, 0.55e-3), rel=1e-9)
        assert v_e[-1] == pytest.approx(V_PAIR * math.log(I_QUAD * math.cosh(0.25 / (2 * V_PAIR)) / 0.55e-3),
                                        rel=1e-9)


def test_held_pair_im3_is_hulls_common_base_term():
    # A linear transconductor into a held pair: IM3 over the fundamental is w*c_e*V/I*(i/I)^2/4
    c_e, gm, modulation = 20e-15, 5e-3, 0.1
    time, v_rf = two_tones(2 * modulation * I_QUAD / gm)
    quad = {"i_quad": I_QUAD, "v_switch": 2 * V_PAIR, "c_e": c_e, "v_hold": 0.3, "v_t": 0.0259}
    fundamental, im3 = model_fit.held_two_tone(time, v_rf, gm, 1e-12, quad, (F1, 2 * F1 - F2), 1e-9, 21e-9)
    expected = 2 * math.pi * (2 * F1 - F2) * c_e * V_PAIR / I_QUAD * modulation**2 / 4
    print(f"IM3 over fundamental {im3 / fundamental:.4e}, Hull {expected:.4e}")
    assert im3 / fundamental == pytest.approx(expected, rel=0.05)
    assert fundamental == pytest.approx(gm * 2 * modulation * I_QUAD / gm * math.tanh(0.3 / (2 * V_PAIR)),
                                        rel=1e-3)


V_T = 0.025865


def test_degenerated_pair_small_signal_terms():
    # For small v the pair gives gm*v - k3*v^3
    gm, k3 = 5.1e-3, 0.0105
    v = np.array([1e-3, 2e-3, 4e-3])
    current = model_fit.degenerated_pair(v, gm, k3, V_T)
    assert current == pytest.approx(gm * v - k3 * v**3, rel=1e-7)
    assert model_fit.pair_k3(gm, model_fit.tail_current(gm, k3, V_T), V_T) == pytest.approx(k3, rel=1e-12)


def test_degenerated_pair_without_degeneration_is_the_tanh():
    gm = 5.1e-3
    i_tail = 2 * V_T * gm
    v = np.linspace(-0.3, 0.3, 31)
    current = model_fit.degenerated_pair(v, gm, model_fit.pair_k3(gm, i_tail, V_T), V_T)
    assert current == pytest.approx(i_tail * np.tanh(v / (2 * V_T)), rel=1e-9, abs=1e-15)


def test_degenerated_pair_clips_at_its_tail():
    gm, k3 = 5.1e-3, 0.0105
    i_tail = model_fit.tail_current(gm, k3, V_T)
    current = model_fit.degenerated_pair(np.array([-5.0, 5.0]), gm, k3, V_T)
    assert current == pytest.approx([-i_tail, i_tail], rel=1e-3)


def test_held_two_tone_small_signal_im3():
    # Two tones of a at the pins give IM3 over the fundamental of 3/4*k3*a^2/gm
    gm, k3, amplitude = 5.1e-3, 0.0105, 3e-3
    time, v_rf = two_tones(amplitude, step=2e-12)
    quad = {"i_quad": I_QUAD, "v_switch": 2 * V_PAIR, "c_e": 0.0, "v_hold": 0.4, "v_t": V_T}
    fundamental, im3 = model_fit.held_two_tone(time, v_rf, gm, k3, quad, (F1, 2 * F1 - F2), 1e-9, 21e-9)
    assert im3 / fundamental == pytest.approx(0.75 * k3 * amplitude**2 / gm, rel=0.01)


def k3_case(k3, c_e, amplitudes=(0.02, 0.04, 0.03)):
    gm = 5.1e-3
    quad = {"i_quad": I_QUAD, "v_switch": 2 * V_PAIR, "c_e": c_e, "v_hold": 0.3, "v_t": V_T}
    tones = [two_tones(amplitude, step=4e-12) for amplitude in amplitudes]
    ratios = []
    for time, v_rf in tones:
        fundamental, im3 = model_fit.held_two_tone(time, v_rf, gm, k3, quad, (F1, 2 * F1 - F2), 1e-9, 21e-9)
        ratios.append(im3 / fundamental)
    return tones, ratios, gm, quad


def test_k3_fit_recovers_k3_beside_the_emitter_nodes():
    tones, ratios, gm, quad = k3_case(0.0105, 0.4e-12)
    k3, misfits = model_fit.fit_k3(tones, ratios, gm, quad, (F1, 2 * F1 - F2), 1e-9, 21e-9, (0, 1))
    print(f"k3 {k3:.6f} A/V^3, misfits {misfits}")
    assert k3 == pytest.approx(0.0105, rel=1e-4)
    assert max(abs(misfit) for misfit in misfits) < 1e-4


@pytest.mark.parametrize("scale", [1.2, 1 / 1.2])
def test_k3_fit_reports_the_check_level(scale):
    tones, ratios, gm, quad = k3_case(0.0105, 0.4e-12)
    ratios[2] *= scale
    _, misfits = model_fit.fit_k3(tones, ratios, gm, quad, (F1, 2 * F1 - F2), 1e-9, 21e-9, (0, 1))
    assert misfits[2] == pytest.approx(1 / scale - 1, rel=1e-3)
    assert abs(misfits[0]) < 1e-4 and abs(misfits[1]) < 1e-4


@pytest.mark.parametrize("ratios, fitted, message", [
    ([1e-3, 2e-3], (0, 1), "one more to check"),
    ([1e-3, 2e-3, 0.0], (0, 1), "must be positive"),
    ([1e-3, 2e-3, float("nan")], (0, 1), "nan or inf"),
    ([1e-3, 2e-3, 3e-3], (0, 0), "one more to check"),
    ([1e-3, 2e-3, 3e-3], (0, 5), "not among the levels"),
])
def test_k3_fit_refuses_bad_input(ratios, fitted, message):
    tones = [two_tones(0.02, stop=2e-9, step=5e-12)] * len(ratios)
    quad = {"i_quad": I_QUAD, "v_switch": 2 * V_PAIR, "c_e": 0.0, "v_hold": 0.3, "v_t": V_T}
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_k3(tones, ratios, 5.1e-3, quad, (F1, 2 * F1 - F2), 1e-9, 2e-9, fitted)


def test_pair_current_refuses_a_feed_that_cuts_off():
    with pytest.raises(MeasureError, match="feed current falls"):
        model_fit.pair_current([0, 1e-12, 2e-12], 0.2, [1e-3, 0.0, 1e-3], I_QUAD, 0.05, 1e-13)


# LO path and emitter nodes

def test_lo_fundamental_is_linear_for_small_drive():
    assert model_fit.lo_fundamental(1e-3, 0.77, 0.4) == pytest.approx(0.77e-3, rel=1e-5)
    assert model_fit.lo_fundamental(100.0, 1.0, 0.4) == pytest.approx(4 / math.pi * 0.4, rel=1e-3)


def test_lo_path_fit_recovers_gain_and_limit():
    pins = np.array([0.15, 0.30, 0.38])
    bases = [model_fit.lo_fundamental(amplitude, 0.77, 0.4) for amplitude in pins]
    lo_gain, lo_limit, misfit = model_fit.fit_lo_path(pins, bases)
    assert lo_gain == pytest.approx(0.77, rel=1e-5)
    assert lo_limit == pytest.approx(0.4, rel=1e-4)
    assert misfit < 1e-6


def test_lo_path_fit_of_a_linear_path():
    pins = np.array([0.15, 0.30, 0.38])
    lo_gain, lo_limit, _ = model_fit.fit_lo_path(pins, 0.77 * pins)
    assert lo_gain == pytest.approx(0.77, rel=1e-4)
    assert lo_limit > 20


def test_lo_path_fit_refuses_a_path_that_rises_faster():
    pins = np.array([0.15, 0.30, 0.38])
    with pytest.raises(MeasureError, match="misses the data"):
        model_fit.fit_lo_path(pins, 0.77 * pins**2 / 0.15)


@pytest.mark.parametrize("pins, bases, message", [
    ([0.15, 0.3], [0.1, 0.2], "three or more"),
    ([0.15, 0.3, 0.3], [0.1, 0.2, 0.2], "distinct"),
    ([0.15, 0.3, -0.4], [0.1, 0.2, 0.3], "must be positive"),
    ([0.15, 0.3, float("nan")], [0.1, 0.2, 0.3], "nan or inf"),
])
def test_lo_path_fit_refuses_bad_input(pins, bases, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_lo_path(pins, bases)


def lo_waves(amplitudes, f_lo=2.44e9):
    time = np.append(np.arange(0, 10 / f_lo, 1e-12), 10 / f_lo + 1e-12)
    return [(time, amplitude * np.sin(2 * math.pi * f_lo * time)) for amplitude in amplitudes]


def emitter_ripples(waves, c_e, f_lo=2.44e9):
    ripples = []
    for time, v_lo in waves:
        v_e, _ = model_fit.pair_current(time, v_lo, I_QUAD, I_QUAD, 2 * V_PAIR, c_e)
        ripples.append(tone_amplitude(time, v_e, 2 * f_lo, 8 / f_lo, 10 / f_lo))
    return ripples


def test_emitter_fit_recovers_the_capacitance():
    waves = lo_waves((0.12, 0.23, 0.29))
    ripples = emitter_ripples(waves, 0.35e-12)
    c_e, misfit = model_fit.fit_emitter_capacitance(waves, ripples, I_QUAD, 2 * V_PAIR, 2.44e9, 8 / 2.44e9,
                                                    10 / 2.44e9)
    print(f"c_e {1e15 * c_e:.3f} fF, misfit {misfit:.2g}")
    assert c_e == pytest.approx(0.35e-12, rel=1e-3)
    assert misfit < 1e-4


def test_emitter_fit_refuses_a_ripple_that_no_capacitance_gives():
    waves = lo_waves((0.12, 0.23, 0.29))
    ripples = emitter_ripples(waves, 0.35e-12)
    ripples[0] *= 3
    with pytest.raises(MeasureError, match="misses the data"):
        model_fit.fit_emitter_capacitance(waves, ripples, I_QUAD, 2 * V_PAIR, 2.44e9, 8 / 2.44e9, 10 / 2.44e9)


@pytest.mark.parametrize("ripples, message", [
    ([1e-3, 2e-3], "each with its ripple"),
    ([1e-3, 0.0, 2e-3], "must be positive"),
    ([1e-3, float("inf"), 2e-3], "nan or inf"),
])
def test_emitter_fit_refuses_bad_input(ripples, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_emitter_capacitance(lo_waves((0.1, 0.2, 0.3)), ripples, I_QUAD, 2 * V_PAIR, 2.44e9,
                                          8 / 2.44e9, 10 / 2.44e9)
