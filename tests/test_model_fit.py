"""Model fit tests"""

import math

import numpy as np
import pytest

from conftest import ngspice_grid
from scripts import model_fit, model_sim
from scripts.measure import MeasureError, tone_amplitude, tone_phasor

GM = 4.6e-3
V_SWITCH = 0.058
V_LIMIT = 0.21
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


# Two tones

def test_two_tone_products_match_third_order():
    # Far below the limit, IM3 over the fundamental is a1*a2/(4*v_limit^2)
    fundamental, im3 = model_fit.two_tone_products(0.004, 0.003, V_LIMIT)
    assert fundamental == pytest.approx(0.004 / V_LIMIT, rel=1e-3)
    assert im3 / fundamental == pytest.approx(0.004 * 0.003 / (4 * V_LIMIT**2), rel=1e-3)


def synthetic_two_tone(a1, a2, i_limit, v_limit):
    grid = ngspice_grid(22e-9, 1e-12, 5e-12, seed=3)
    voltage = a1 * np.cos(2 * math.pi * F1 * grid + 0.3) + a2 * np.cos(2 * math.pi * F2 * grid - 1.1)
    current = i_limit * np.tanh(voltage / v_limit)
    measured = [tone_amplitude(grid, voltage, F1, 1e-9, 21e-9),
                tone_amplitude(grid, voltage, F2, 1e-9, 21e-9),
                tone_amplitude(grid, current, F1, 1e-9, 21e-9),
                tone_amplitude(grid, current, 2 * F1 - F2, 1e-9, 21e-9)]
    return measured


def test_intercept_fit_recovers_tanh_k3():
    i_limit = GM * V_LIMIT
    points = [synthetic_two_tone(a, 0.97 * a, i_limit, V_LIMIT) for a in (0.02, 0.04)]
    a1, a2, fundamental, im3 = (np.array(column) for column in zip(*points))
    v_limit, misfit = model_fit.fit_intercept(a1, a2, fundamental, im3)
    k3 = GM / (3 * v_limit**2)
    print(f"v_limit {v_limit * 1e3:.5f} mV, k3 {k3:.6f} A/V^3, misfit {misfit:.2g}")
    assert v_limit == pytest.approx(V_LIMIT, rel=2e-3)
    assert k3 == pytest.approx(i_limit / (3 * V_LIMIT**3), rel=4e-3)


def test_intercept_fit_refuses_im3_that_does_not_scale():
    # IM3 that stays at one level as the tones double is no third-order product
    with pytest.raises(MeasureError, match="misses the data"):
        model_fit.fit_intercept([0.02, 0.04], [0.02, 0.04], [1e-4, 2e-4], [1e-7, 1e-7])


@pytest.mark.parametrize("im3, message", [
    ([1e-7, 0.0], "must be positive"),
    ([1e-7], "needs both amplitudes"),
    ([1e-7, float("inf")], "nan or inf"),
])
def test_intercept_fit_refuses_bad_input(im3, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_intercept([0.02, 0.04], [0.02, 0.04], [1e-4, 2e-4], im3)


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
