"""Model bench and record tests"""

import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, ngspice_grid
from scripts import model_fit, model_records, model_sim
from scripts.measure import MeasureError, iip3_dbm

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 3.3
LOAD = {"r_load": 1250.0, "c_load": 0.62e-12, "i_offset": 1.1e-6, "i_unit": 0.73e-6, "i_quad": 0.61e-3,
        "i_rest": 6.2e-3}


def dc_figures(parameters):
    figures = {}
    for code in bench.CODES:
        sink_p = parameters["i_quad"] + parameters["i_offset"] / 2 + parameters["i_unit"] * (code + 0.5)
        sink_n = parameters["i_quad"] - parameters["i_offset"] / 2 + parameters["i_unit"] * (63 - code)
        if_p, if_n = VDD - parameters["r_load"] * sink_p, VDD - parameters["r_load"] * sink_n
        figures[f"code{code}_diff"] = if_p - if_n
        figures[f"code{code}_common"] = (if_p + if_n) / 2
        if code == bench.MID_SCALE:
            figures["supply_current"] = parameters["i_rest"] + sink_p + sink_n
    freq = np.logspace(6, math.log10(300e6), 13)
    side = 1 / (1 / parameters["r_load"] + 2j * math.pi * freq * parameters["c_load"])
    load = {"frequency": freq, "z_re": np.real(2 * side), "z_im": np.imag(2 * side)}
    return figures, load


def test_dc_parameters_recover_the_currents():
    figures, load = dc_figures(LOAD)
    parameters, report = bench.dc_parameters(figures, load, VDD)
    for name, value in LOAD.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert report["offset_mid_mv"] == pytest.approx(1e3 * figures["code32_diff"])


def test_dc_parameters_refuse_a_supply_below_the_loads():
    figures, load = dc_figures(LOAD)
    figures["supply_current"] = 1e-3
    with pytest.raises(MeasureError, match="the loads take"):
        bench.dc_parameters(figures, load, VDD)


def switching_inputs(gm, v_switch):
    figures = {}
    rotation = np.exp(-0.7j)
    for index, hold in enumerate(bench.HOLDS):
        response = -gm * math.tanh(2 * hold / v_switch) * rotation
        figures.update({f"hold{index}_v": 2 * hold, f"hold{index}_re": response.real,
                        f"hold{index}_im": response.imag})
    admittance = 1 / 700.0 + 2j * math.pi * bench.F_RF * 0.5e-12
    voltage = 0.01 * np.exp(0.2j)
    current = admittance * voltage / 2
    figures.update({"rf_v_re": voltage.real, "rf_v_im": voltage.imag, "rf_i_re": current.real,
                    "rf_i_im": current.imag})
    return figures


def test_switching_parameters_recover_tanh_and_input():
    parameters, report, gm_held, v_hold = bench.switching_parameters(switching_inputs(4.4e-3, 0.061))
    assert gm_held == pytest.approx(4.4e-3, rel=1e-5)
    assert parameters["v_switch"] == pytest.approx(0.061, rel=1e-5)
    assert parameters["r_rf"] == pytest.approx(700.0, rel=1e-9)
    assert parameters["c_rf"] == pytest.approx(0.5e-12, rel=1e-9)
    assert v_hold == pytest.approx(2 * bench.HOLDS[-1])
    assert report["gm_held_ms"] == pytest.approx(4.4)


def held_tones(gm, k3, quad, v_hold):
    tones = []
    for power in bench.TONE_POWERS_DBM:
        grid = np.arange(0, 21.5e-9, 4e-12)
        emf = 0.9 * measure_emf(power)
        vrf = emf * (np.cos(2 * math.pi * bench.F_RF * grid) + 0.95 * np.cos(2 * math.pi * bench.TONE_SECOND * grid))
        i_pair = model_fit.degenerated_pair(vrf, gm, k3, quad["v_t"])
        currents = [model_fit.pair_current(grid, v_hold, quad["i_quad"] + sign * i_pair / 2, quad["i_quad"],
                                           quad["v_switch"], quad["c_e"])[1] for sign in (1, -1)]
        tones.append({"time": grid, "vrf": vrf,
                      "iif": -(currents[0] - currents[1]) * math.tanh(v_hold / quad["v_switch"])})
    return tones


def measure_emf(power):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (power / 10))


QUAD = {"i_quad": 0.6e-3, "v_switch": 0.0536, "c_e": 0.4e-12, "v_t": 0.025865}


def test_limit_parameters_recover_k3_and_raise_gm_for_the_emitter_nodes():
    gm, k3 = 5.1e-3, 0.0105
    tau = QUAD["c_e"] * QUAD["v_switch"] / (2 * QUAD["i_quad"])
    gm_held = gm / abs(1 + 2j * math.pi * bench.F_RF * tau)
    parameters, report = bench.limit_parameters(held_tones(gm, k3, QUAD, 0.3), gm_held, 0.3, QUAD)
    print(f"gm {1e3 * parameters['gm']:.5f} mS, k3 {parameters['k3']:.6f} A/V^3, report {report}")
    assert parameters["gm"] == pytest.approx(gm, rel=1e-9)
    assert parameters["k3"] == pytest.approx(k3, rel=1e-3)
    assert report["i_tail_ma"] == pytest.approx(1e3 * model_fit.tail_current(gm, k3, QUAD["v_t"]), rel=1e-3)
    assert report["intercept_misfit_pct"] < 0.05


def test_limit_parameters_refuse_a_check_level_that_misses():
    gm, k3 = 5.1e-3, 0.0105
    tones = held_tones(gm, k3, QUAD, 0.3)
    quad = QUAD
    check = [index for index in range(len(tones)) if index not in bench.TONE_FITTED][0]
    grid = tones[check]["time"]
    tones[check]["iif"] = tones[check]["iif"] + 2e-6 * np.cos(2 * math.pi * bench.TONE_IM3 * grid)
    with pytest.raises(MeasureError, match="misses the transistors"):
        bench.limit_parameters(tones, gm, 0.3, quad)


def lo_waves(gain, c_e, i_quad, v_switch, followers=(1.2e-3, 1.0e-3, 0.9e-3)):
    omega = 2 * math.pi * bench.F_LO
    grid = np.append(np.arange(0, bench.LO_STOP, 1e-12), bench.LO_STOP + 2e-12)
    admittance = 1 / 2400.0 + 1j * omega * 0.45e-12
    waves = []
    for offset, lowest in zip(bench.LO_FIT_OFFSETS_DB, followers):
        vpin = 0.28 * 10 ** (offset / 20) * np.exp(0.1j)
        vbase = np.real(gain * vpin * np.exp(-0.9j) * np.exp(1j * omega * grid))
        v_e, _ = model_fit.pair_current(grid, vbase, i_quad, i_quad, v_switch, c_e)
        follower = 2.6e-3 - (2.6e-3 - lowest) * (1 + np.sin(omega * grid)) / 2
        waves.append({"time": grid, "vpin": np.real(vpin * np.exp(1j * omega * grid)),
                      "ipin": np.real(admittance * vpin / 2 * np.exp(1j * omega * grid)), "vbase": vbase,
                      "vemitter": 1.3 + v_e, "ifollower_p": follower, "ifollower_n": follower[::-1]})
    return waves


def test_lo_parameters_recover_path_input_and_emitter_nodes():
    parameters, report = bench.lo_parameters(lo_waves(0.82, 0.38e-12, 0.6e-3, 0.0536), 0.6e-3, 0.0536)
    print(parameters, report)
    assert parameters["lo_gain"] == pytest.approx(0.82, rel=1e-4)
    assert parameters["lo_limit"] > 20
    assert parameters["r_lo"] == pytest.approx(2400.0, rel=1e-4)
    assert parameters["c_lo"] == pytest.approx(0.45e-12, rel=1e-4)
    assert parameters["c_e"] == pytest.approx(0.38e-12, rel=2e-3)
    assert report["lo_amplitude_mv"] == pytest.approx(1e3 * 0.82 * 0.28, rel=1e-3)
    assert report["follower_min_ma"] == pytest.approx(1.0, rel=1e-3)
    assert report["follower_lowest_ma"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("followers", [(0.2e-3, 1.0e-3, 1.1e-3), (1.1e-3, 1.0e-3, 0.2e-3)])
def test_lo_parameters_refuse_a_follower_that_cuts_off(followers):
    with pytest.raises(MeasureError, match="under the 0.26 mA floor"):
        bench.lo_parameters(lo_waves(0.82, 0.38e-12, 0.6e-3, 0.0536, followers), 0.6e-3, 0.0536)


def test_bench_fails_without_signoff_variables():
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_control_lines_cover_every_point():
    assert bench.code_points().count("\nop\n") == len(bench.CODES)
    assert bench.hold_points().count("ac lin 1") == len(bench.HOLDS)
    assert bench.tone_points().count("wrdata model_tone") == len(bench.TONE_POWERS_DBM)
    deck = model_sim.lo_deck("header.spice", "cells.spice", bench.LO_FIT_OFFSETS_DB, "model_lo")
    assert deck.count("\ntran ") == len(bench.LO_FIT_OFFSETS_DB)
    assert "alterparam alo=0.0751" in deck


# Records

def two_tone_wave(fund_lower, fund_upper, im3_lower, im3_upper):
    grid = ngspice_grid(1.06e-6, 5e-12, 20e-12, seed=17)
    wave = sum(amplitude * np.cos(2 * math.pi * freq * grid + phase)
               for amplitude, freq, phase in ((fund_lower, 10e6, 0.1), (fund_upper, 11e6, 0.5),
                                              (im3_lower, 9e6, 1.3), (im3_upper, 12e6, -0.4)))
    return grid, wave


@pytest.mark.parametrize("im3_lower, im3_upper", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_two_tone_figures_pick_the_worse_side(im3_lower, im3_upper):
    grid, wave = two_tone_wave(0.05, 0.049, im3_lower, im3_upper)
    spectrum, lower, upper, worst = model_records.two_tone_figures(grid, wave)
    assert spectrum[9] == pytest.approx(0.05, rel=1e-4)
    assert spectrum[8] == pytest.approx(im3_lower, rel=1e-3)
    assert lower == pytest.approx(iip3_dbm(-25, 0.05, im3_lower), abs=1e-3)
    assert upper == pytest.approx(iip3_dbm(-25, 0.049, im3_upper), abs=1e-3)
    assert worst == min(lower, upper)


def test_lo_amplitude_through_the_pins():
    parameters = {"r_lo": 1e9, "c_lo": 0.0, "lo_gain": 0.8, "lo_limit": 100.0}
    assert model_records.lo_amplitude(parameters, 0.3) == pytest.approx(0.24, rel=1e-5)
    parameters = {"r_lo": 50.0, "c_lo": 0.0, "lo_gain": 1.0, "lo_limit": 100.0}
    assert model_records.lo_amplitude(parameters, 0.3) == pytest.approx(0.15, rel=1e-5)
    parameters = {"r_lo": 1e9, "c_lo": 0.0, "lo_gain": 0.8, "lo_limit": 0.2}
    assert model_records.lo_amplitude(parameters, 0.3) < 0.2


def test_sweep_stops_before_the_first_follower_under_the_floor():
    assert model_records.sweep_extent([1.5e-3, 1.0e-3, 0.5e-3, 0.1e-3, 0.0]) == 3
    assert model_records.sweep_extent([1.5e-3, 0.1e-3, 0.5e-3]) == 1
    assert model_records.sweep_extent([1.5e-3, 1.0e-3]) == 2
    with pytest.raises(MeasureError, match="at the lowest LO power"):
        model_records.sweep_extent([0.1e-3, 1.0e-3])
    with pytest.raises(MeasureError, match="follower current nan"):
        model_records.sweep_extent([1.0e-3, float("nan")])
    with pytest.raises(MeasureError, match="no follower currents"):
        model_records.sweep_extent([])


def held_wave(im3_lower, im3_upper):
    grid = ngspice_grid(260e-9, 1e-12, 3e-12, seed=19)
    vif = sum(amplitude * np.cos(2 * math.pi * freq * grid + phase)
              for amplitude, freq, phase in ((0.3, 10e6, 0.2), (0.29, 15e6, -0.3), (im3_lower, 5e6, 0.9),
                                             (im3_upper, 20e6, 1.7)))
    vrf = 0.1 * np.cos(2 * math.pi * 2.45e9 * grid) + 0.1 * np.cos(2 * math.pi * 2.455e9 * grid)
    return grid, vif, vrf


@pytest.mark.parametrize("im3_lower, im3_upper", [(3e-3, 1.5e-3), (1.5e-3, 3e-3)])
def test_held_figures_pick_the_worse_side(im3_lower, im3_upper):
    figures = model_records.held_figures(*held_wave(im3_lower, im3_upper), -19.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-3)
    assert figures["iip3_lower_dbm"] == pytest.approx(iip3_dbm(-19, 0.3, im3_lower), abs=1e-3)
    assert figures["iip3_upper_dbm"] == pytest.approx(iip3_dbm(-19, 0.29, im3_upper), abs=1e-3)
    assert figures["iip3_dbm"] == min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])


def test_held_figures_refuse_a_short_run():
    grid, vif, vrf = held_wave(3e-3, 1.5e-3)
    inside = grid < 200e-9
    with pytest.raises(MeasureError, match="does not hold the window"):
        model_records.held_figures(grid[inside], vif[inside], vrf[inside], -19.0)


def test_run_identity_names_the_commit_and_date():
    commit, date = model_records.run_identity()
    assert re.fullmatch(r"[0-9a-f]{7,}(-dirty)?|[\w.-]+", commit)
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", date)


def test_run_identity_fails_outside_a_repository(tmp_path):
    with pytest.raises(MeasureError, match="git describe failed"):
        model_records.run_identity(tmp_path)


def test_record_says_where_it_comes_from(tmp_path):
    model_records.write_record(tmp_path, "lo_sweep_tt", ("lo_power_dbm", "gain_db"), [(-9.49, 9.4)],
                               ["fitted at tt"], "make model", ("3f1c2ab", "2026-12-26 10:15 UTC"))
    lines = (tmp_path / "lo_sweep_tt.csv").read_text().splitlines()
    assert lines[0] == ("# Generated by `make model` (scripts/model_records.py) on 3f1c2ab, 2026-12-26 10:15 UTC; "
                        "do not edit")
    assert lines[1:] == ["# fitted at tt", "lo_power_dbm,gain_db", "-9.49,9.4"]


def test_bench_figures_need_the_gains(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("compiling\ngain_db = 9.4\ntransistor_gain_db = 9.38\ngain_error_db = 0.02\n")
    assert model_records.bench_figures(log)["gain_error_db"] == 0.02
    log.write_text("gain_db = 9.4\n")
    with pytest.raises(MeasureError, match="no transistor_gain_db, gain_error_db"):
        model_records.bench_figures(log)
    log.write_text("gain_db = 9.x4\ntransistor_gain_db = 9.38\ngain_error_db = 0.02\n")
    with pytest.raises(MeasureError, match="cannot read"):
        model_records.bench_figures(log)


def test_noise_inputs_refuse_two_rows():
    assert model_records.read_noise_inputs(CASES / "noise_typical.txt")["v_lo"] > 0
    with pytest.raises(MeasureError, match="2 data rows"):
        model_records.read_noise_inputs(CASES / "noise_two_rows.txt")


def test_find_one_refuses_none(tmp_path):
    with pytest.raises(MeasureError, match="0 files named model_card.spice"):
        model_records.find_one(tmp_path, "model_card.spice")


def test_corner_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=3.3\n.param vdd_logic=1.2\n")
    assert model_records.corner_conditions(header) == "3.3 V, 27 C"
    header.write_text("* tt\n.param vdd=3.3\n")
    with pytest.raises(MeasureError, match="no .param vdd or .temp"):
        model_records.corner_conditions(header)


def test_noise_inputs_name_what_is_missing(tmp_path):
    inputs, problem = model_records.noise_inputs_of(tmp_path)
    assert inputs is None
    assert "0 files named noise.txt" in problem
    (tmp_path / "noise.txt").write_text((CASES / "noise_typical.txt").read_text())
    inputs, problem = model_records.noise_inputs_of(tmp_path)
    assert problem is None and inputs["v_lo"] > 0
    (tmp_path / "noise.txt").write_text((CASES / "noise_two_rows.txt").read_text())
    inputs, problem = model_records.noise_inputs_of(tmp_path)
    assert inputs is None and "2 data rows" in problem
