"""Switching-quad noise estimate tests"""

import math

import pytest

from scripts.lptv_noise import (capacitance_factor, cje_ratio, estimate, injected_weight,
                                ssb_noise_figure_db, switching_averages, thermal_voltage,
                                transition_noise)
from scripts.measure import MeasureError

# Hand case: 250 mV LO at 27 C (b = 9.6656), 1 mA per pair, rb 50 ohm, Cje 30 fF, 900 ohm load
# The injected parts are the source's own 4kTRs times the gain squared, so all the rest of the
# static density sits on the IF nodes and the switches do not weight it.
SOURCE_DENSITY = 4 * 1.380649e-23 * 300.15 * 100.0
HAND_CASE = {
    "onoise_a": 2.0e-16, "onoise_b": 2.2e-16, "inject_a": SOURCE_DENSITY * 4.0**2,
    "inject_b": SOURCE_DENSITY * 4.2**2, "gain_a": 4.0, "gain_b": 4.2, "i_q": 1.0e-3,
    "v_lo": 0.25, "f_lo": 2.44e9, "cje": 30e-15, "rb": 50.0, "temp_c": 27.0, "z_load": 900.0,
}


def source_only_case():
    case = dict(HAND_CASE)
    case.update(onoise_a=SOURCE_DENSITY * 4.0**2, onoise_b=SOURCE_DENSITY * 4.2**2, rb=0.0,
                z_load=1e-3)
    return case


# Switching averages

def test_averages_small_lo():
    # tanh(x) ~ x, so f1 and f2 tend to one and a_ic to b/4
    f1, f2, a_ic = switching_averages(0.01)
    assert f1 == pytest.approx(1.0, abs=1e-4)
    assert f2 == pytest.approx(1.0, abs=1e-4)
    assert a_ic == pytest.approx(0.01 / 4, rel=1e-4)


def test_averages_large_lo():
    # Hard switching: f1 -> 4/(pi b), f2 -> 8/(3 pi b), a_ic -> 2/pi
    b = 400.0
    f1, f2, a_ic = switching_averages(b)
    assert f1 == pytest.approx(4 / (math.pi * b), rel=1e-3)
    assert f2 == pytest.approx(8 / (3 * math.pi * b), rel=1e-3)
    assert a_ic == pytest.approx(2 / math.pi, rel=1e-3)


def test_averages_hand_values():
    # Simpson's rule with 200000 intervals at b = 9.665598968
    f1, f2, a_ic = switching_averages(0.25 / thermal_voltage(27.0))
    assert f1 == pytest.approx(0.1344203612, rel=1e-7)
    assert f2 == pytest.approx(0.0884503686, rel=1e-7)
    assert a_ic == pytest.approx(0.6248884322, rel=1e-7)


def test_injected_weight_limits():
    # one for a hard switch, b^2/8 for a small LO, and 1 - f1 since tanh^2 = 1 - sech^2
    b = 400.0
    assert injected_weight(b) == pytest.approx(1 - 4 / (math.pi * b), rel=1e-4)
    assert injected_weight(0.01) == pytest.approx(0.01**2 / 8, rel=1e-3)
    hand = 0.25 / thermal_voltage(27.0)
    assert injected_weight(hand) == pytest.approx(1 - 0.1344203612, rel=1e-7)


def test_injected_weight_falls_with_the_lo():
    weights = [injected_weight(b) for b in (20.0, 8.96, 4.0, 1.0)]
    print(f"f3 at b = 20, 8.96, 4, 1: {weights}")
    assert weights == sorted(weights, reverse=True)
    assert 10 * math.log10(weights[1]) == pytest.approx(-0.683, abs=0.005)


@pytest.mark.parametrize("b", [0.0, -1.0, float("nan")])
def test_injected_weight_refuses_a_bad_lo(b):
    with pytest.raises(MeasureError):
        injected_weight(b)


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(0.0258649258, rel=1e-8)


# Ratio and capacitance factor

def test_ratio():
    assert cje_ratio(2.44e9, 20e-15, 0.25, 0.6e-3) == pytest.approx(0.127758, rel=1e-5)
    assert cje_ratio(2.44e9, 30e-15, 0.25, 1e-3) == pytest.approx(0.1149823, rel=1e-6)


def test_capacitance_factor():
    assert capacitance_factor(0.3) == 1.0
    assert capacitance_factor(1.0) == 1.0
    assert capacitance_factor(2.5) == 2.5


def test_transition_noise_scales_above_ratio_one():
    low_shot, low_base = transition_noise(1e-3, 0.25, 2.44e9, 30e-15, 50.0, 27.0)
    high_shot, high_base = transition_noise(1e-3, 0.25, 2.44e9, 400e-15, 50.0, 27.0)
    ratio = cje_ratio(2.44e9, 400e-15, 0.25, 1e-3)
    assert high_shot / low_shot == pytest.approx(ratio, rel=1e-12)
    assert high_base / low_base == pytest.approx(ratio, rel=1e-12)


def test_transition_noise_hand_values():
    # Two pairs of 2 q I_Q [f1 + (rb I_Q / V_T) f2], in A^2/Hz
    shot, base = transition_noise(1e-3, 0.25, 2.44e9, 30e-15, 50.0, 27.0)
    assert shot == pytest.approx(8.614606475e-23, rel=1e-6)
    assert base == pytest.approx(1.095793701e-22, rel=1e-6)


# Noise figure

def test_hand_case():
    # 4kTRs = 1.6576072e-18, Gc = 4.1 * 0.6248884 = 2.5620426, reference = 1.0880637e-17,
    # static = 1.8211905e-16, shot = 6.9778312e-17, base = 8.8759290e-17, source = 2 * reference
    result = estimate(HAND_CASE)
    print(f"hand case: NF {result['nf_ssb_db']:.4f} dB")
    assert result["conversion_gain"] == pytest.approx(2.5620425722, rel=1e-6)
    assert result["nf_ssb_db"] == pytest.approx(15.2255536, abs=1e-4)
    assert result["ratio"] == pytest.approx(0.1149823, rel=1e-6)
    assert result["share_source_pct"] == pytest.approx(6.0044694, abs=1e-4)
    assert result["share_static_pct"] == pytest.approx(50.2511150, abs=1e-4)
    assert result["share_shot_pct"] == pytest.approx(19.2535490, abs=1e-4)
    assert result["share_rb_pct"] == pytest.approx(24.4908666, abs=1e-4)


def test_hand_case_all_injected():
    # The same static density, all injected ahead of the switches: the 1.8211905e-16 of static
    # noise less the source is weighted by f3 = 0.8655796, the rest as in the hand case.
    case = dict(HAND_CASE, inject_a=HAND_CASE["onoise_a"], inject_b=HAND_CASE["onoise_b"])
    result = estimate(case)
    print(f"all injected: NF {result['nf_ssb_db']:.4f} dB")
    assert result["f3"] == pytest.approx(0.8655796388, rel=1e-7)
    assert result["nf_ssb_db"] == pytest.approx(14.9218196, abs=1e-4)
    assert result["share_static_pct"] == pytest.approx(46.6472587, abs=1e-4)
    assert estimate(HAND_CASE)["nf_ssb_db"] - result["nf_ssb_db"] == pytest.approx(0.3037, abs=1e-3)


def test_injected_part_above_the_total_is_caught():
    case = dict(HAND_CASE, inject_a=2 * HAND_CASE["onoise_a"])
    with pytest.raises(MeasureError, match="below its injected part"):
        estimate(case)


def test_hand_case_above_ratio_one():
    case = dict(HAND_CASE, cje=400e-15)
    result = estimate(case)
    assert result["ratio"] == pytest.approx(1.5330972, rel=1e-6)
    assert result["nf_ssb_db"] == pytest.approx(16.1358897, abs=1e-4)


def test_noiseless_limit_is_3db():
    assert ssb_noise_figure_db(2.0, 0.0, 0.0, 0.0, 1.0) == pytest.approx(10 * math.log10(2), abs=1e-12)
    result = estimate(source_only_case())
    assert result["nf_ssb_db"] == pytest.approx(3.0103, abs=1e-3)
    assert result["share_source_pct"] == pytest.approx(100.0, abs=1e-3)


def test_gain_sign_does_not_matter():
    flipped = dict(HAND_CASE, gain_b=-4.2)
    assert estimate(flipped)["nf_ssb_db"] == pytest.approx(estimate(HAND_CASE)["nf_ssb_db"], abs=1e-12)


def test_more_noise_raises_figure():
    noisier = dict(HAND_CASE, onoise_a=4.0e-16)
    assert estimate(noisier)["nf_ssb_db"] > estimate(HAND_CASE)["nf_ssb_db"] + 0.5


def test_gain_at_pins_is_caught():
    # The source alone through a doubled gain gives more than the injected density
    case = dict(source_only_case(), gain_a=8.0, gain_b=8.4)
    with pytest.raises(MeasureError, match="referred to the source EMF"):
        estimate(case)


@pytest.mark.parametrize("name, value", [
    ("i_q", 0.0), ("v_lo", -0.1), ("f_lo", 0.0), ("z_load", 0.0), ("rb", -1.0), ("cje", -1e-15),
    ("gain_a", 0.0), ("onoise_b", -1e-16), ("temp_c", -300.0), ("onoise_a", float("nan")),
    ("inject_b", -1e-16), ("inject_a", float("nan")),
])
def test_bad_inputs_fail(name, value):
    with pytest.raises(MeasureError):
        estimate(dict(HAND_CASE, **{name: value}))
