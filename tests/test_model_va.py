"""Verilog-A model tests in ngspice"""

import math

import pytest

from scripts import lptv_noise, measure, model_fit, model_sim

PARAMETERS = {"r_rf": 900.0, "c_rf": 0.4e-12, "gm": 4.5e-3, "k3": 0.02, "r_lo": 1500.0, "c_lo": 0.3e-12,
              "lo_gain": 0.8, "lo_limit": 0.5, "v_switch": 0.06, "c_e": 0.0, "r_load": 1200.0, "c_load": 0.1e-12,
              "i_quad": 0.6e-3, "i_offset": 2e-6, "i_unit": 0.8e-6, "i_rest": 6e-3}
VCC = 3.3

# ngspice's default temperature, 27 C
V_T = lptv_noise.thermal_voltage(27.0)

DECK = """model known answers
.include {wrapper}
.include model_card.spice
vcc vcc 0 {vcc}
vdl vdd_logic 0 1.2
vrf rf_p rf_n dc {rf_dc} sin(0 {rf} 2.45g 0 0 0)
vrf_ref rf_n 0 0
vlo lo_in_p lo_in_n dc {lo_dc} sin(0 {lo} 2.44g 0 0 0)
vlo_ref lo_in_n 0 0
vt5 trim5 0 {trim5}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 {trim0}
vmute mute 0 0
rcen cmp_en 0 50
rclk cmp_clk 0 50
xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
.options method=gear reltol=1e-6
.control
pre_osdi orpine_mixer.osdi
{analysis}
.endc
.end
"""

OP = """op
let value = v(if_p)
echo "if_p = $&value"
let value = v(if_n)
echo "if_n = $&value"
let value = v(if_p)-v(if_n)
echo "diff = $&value"
let value = -i(vcc)
echo "supply = $&value"
"""

TRAN = """save v(if_p) v(if_n)
tran 5p 120n 0 5p
let vif = v(if_p)-v(if_n)
set wr_singlescale
set wr_vecnames
wrdata model_tran.txt vif
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    print(f"compiling the model into {work}")
    model_sim.compile_model(work)
    (work / "model_card.spice").write_text(model_sim.model_card(PARAMETERS))
    return work


def simulate(folder, name, analysis, rf=0.0, rf_dc=0.0, lo=0.0, lo_dc=0.0, trim5=1.2, trim0=0.0):
    text = DECK.format(wrapper=model_sim.MODEL_WRAPPER, vcc=VCC, rf=rf, rf_dc=rf_dc, lo=lo, lo_dc=lo_dc,
                       trim5=trim5, trim0=trim0, analysis=analysis)
    return model_sim.run_ngspice(folder, name, text)


def test_dc_levels_follow_dac_and_offset(folder):
    # Code 33 unmuted: 33.5 units at if_p, 30 at if_n
    figures = model_fit.read_figures(simulate(folder, "dc.sp", OP, trim0=1.2), ["if_p", "if_n", "supply"])
    p = PARAMETERS
    sink_p = p["i_quad"] + p["i_offset"] / 2 + 33.5 * p["i_unit"]
    sink_n = p["i_quad"] - p["i_offset"] / 2 + 30 * p["i_unit"]
    print(f"if_p {figures['if_p']:.6f} V, if_n {figures['if_n']:.6f} V")
    assert figures["if_p"] == pytest.approx(VCC - p["r_load"] * sink_p, abs=2e-5)
    assert figures["if_n"] == pytest.approx(VCC - p["r_load"] * sink_n, abs=2e-5)
    loads = (2 * VCC - figures["if_p"] - figures["if_n"]) / p["r_load"]
    assert figures["supply"] == pytest.approx(p["i_rest"] + loads, rel=1e-5)


def test_dc_transfer_is_the_limited_tanh(folder):
    # A dc RF differential through a fully switched quad gives the pair's characteristic
    v_rf, v_lo = 0.12, 1.0
    idle = model_fit.read_figures(simulate(folder, "idle.sp", OP, lo_dc=v_lo), ["diff"])
    output = simulate(folder, "transfer.sp", OP, rf_dc=v_rf, lo_dc=v_lo)
    driven = model_fit.read_figures(output, ["diff"])
    p = PARAMETERS
    switching = math.tanh(p["lo_limit"] * math.tanh(p["lo_gain"] * v_lo / p["lo_limit"]) / p["v_switch"])
    expected = -p["r_load"] * model_fit.degenerated_pair(v_rf, p["gm"], p["k3"], V_T) * switching
    change = driven["diff"] - idle["diff"]
    print(f"IF change {1e3 * change:.4f} mV, expected {1e3 * expected:.4f} mV")
    assert change == pytest.approx(expected, rel=1e-4)


def test_conversion_gain_matches_the_equations(folder):
    # At 0.15 V the LO limit stays within 0.5% of linear, and a sine stays a sine to that order
    rf, lo = 1e-3, 0.15
    simulate(folder, "tran.sp", TRAN, rf=rf, lo=lo)
    waves = measure.read_columns(folder / "model_tran.txt", ("time", "vif"))
    amplitude = measure.tone_amplitude(waves["time"], waves["vif"], 10e6, 20e-9, 120e-9)
    p = PARAMETERS
    pole = 2 * math.pi * 10e6 * p["r_load"] * p["c_load"]
    v_lo = p["lo_limit"] * math.tanh(p["lo_gain"] * lo / p["lo_limit"])
    expected = p["gm"] * rf * model_fit.conversion_factor(v_lo, p["v_switch"]) * p["r_load"]
    expected /= math.sqrt(1 + pole**2)
    print(f"IF amplitude {1e6 * amplitude:.4f} uV, expected {1e6 * expected:.4f} uV")
    assert amplitude == pytest.approx(expected, rel=5e-3)


TONES = """save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 2p 21n 0 2p
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata model_tones.txt vif vrf
"""


def test_held_two_tone_matches_the_fit_equations(tmp_path):
    # The emitter nodes in the model give the IM3 that the limit fit computes for them
    card = dict(PARAMETERS, c_e=0.4e-12, c_load=0.0, k3=0.01)
    model_sim.compile_model(tmp_path)
    (tmp_path / "model_card.spice").write_text(model_sim.model_card(card))
    # Hold the LO with a sine offset, since a transient ignores the dc value of a sine source
    lo_dc, rf = 1.0, 0.04
    text = DECK.format(wrapper=model_sim.MODEL_WRAPPER, vcc=VCC, rf=rf, rf_dc=0, lo=0, lo_dc=lo_dc, trim5=1.2,
                       trim0=0, analysis=TONES)
    text = text.replace("vrf_ref rf_n 0 0", f"vrf_ref 0 rf_n sin(0 {rf} 2.50g 0 0 0)")
    text = text.replace(f"sin(0 0 2.44g 0 0 0)", f"sin({lo_dc} 0 2.44g 0 0 0)")
    model_sim.run_ngspice(tmp_path, "tones.sp", text)
    waves = measure.read_columns(tmp_path / "model_tones.txt", ("time", "vif", "vrf"))
    spice = [measure.tone_amplitude(waves["time"], waves["vif"], freq, 1e-9, 21e-9) for freq in (2.45e9, 2.40e9)]

    v_hold = card["lo_limit"] * math.tanh(card["lo_gain"] * lo_dc / card["lo_limit"])
    quad = {"i_quad": card["i_quad"], "v_switch": card["v_switch"], "c_e": card["c_e"], "v_hold": v_hold, "v_t": V_T}
    python = model_fit.held_two_tone(waves["time"], waves["vrf"], card["gm"], card["k3"], quad, (2.45e9, 2.40e9),
                                     1e-9, 21e-9)
    print(f"IM3 over fundamental: ngspice {spice[1] / spice[0]:.5e}, fit equations {python[1] / python[0]:.5e}")
    assert spice[0] == pytest.approx(card["r_load"] * python[0], rel=2e-3)
    assert spice[1] / spice[0] == pytest.approx(python[1] / python[0], rel=0.02)
