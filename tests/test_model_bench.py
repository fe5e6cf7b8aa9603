"""Model bench and record tests"""

import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, ngspice_grid
from scripts import model_records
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


def transconductor_inputs(gm, v_switch, v_limit):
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
    grid = ngspice_grid(22e-9, 1e-12, 5e-12, seed=11)
    tones = []
    for emf in bench.TONE_EMF:
        phase = 2 * math.pi * grid
        vrf = emf * (np.cos(bench.F_RF * phase) + 0.95 * np.cos(bench.TONE_SECOND * phase))
        tones.append({"time": grid, "vrf": vrf, "iif": -gm * v_limit * np.tanh(vrf / v_limit)})
    return figures, tones


def test_transconductor_parameters_recover_tanh():
    gm, v_switch, v_limit = 4.4e-3, 0.061, 0.25
    parameters, report = bench.transconductor_parameters(*transconductor_inputs(gm, v_switch, v_limit))
    print(f"gm {1e3 * parameters['gm']:.5f} mS, v_switch {1e3 * parameters['v_switch']:.4f} mV, "
          f"k3 {parameters['k3']:.5f} A/V^3")
    assert parameters["gm"] == pytest.approx(gm, rel=1e-5)
    assert parameters["v_switch"] == pytest.approx(v_switch, rel=1e-5)
    assert parameters["k3"] == pytest.approx(gm / (3 * v_limit**2), rel=5e-3)
    assert parameters["r_rf"] == pytest.approx(700.0, rel=1e-9)
    assert parameters["c_rf"] == pytest.approx(0.5e-12, rel=1e-9)
    assert report["v_limit_mv"] == pytest.approx(250.0, rel=3e-3)


def test_lo_parameters_recover_gain_and_input():
    grid = ngspice_grid(5e-9, 0.5e-12, 4e-12, seed=13)
    omega = 2 * math.pi * bench.F_LO
    admittance = 1 / 2400.0 + 1j * omega * 0.45e-12
    vpin = 0.28 * np.exp(0.1j)
    waves = {"time": grid, "vpin": np.real(vpin * np.exp(1j * omega * grid)),
             "ipin": np.real(admittance * vpin / 2 * np.exp(1j * omega * grid)),
             "vbase": np.real(0.82 * vpin * np.exp(-0.9j) * np.exp(1j * omega * grid))}
    parameters, report = bench.lo_parameters(waves)
    assert parameters["lo_gain"] == pytest.approx(0.82, rel=1e-5)
    assert parameters["r_lo"] == pytest.approx(2400.0, rel=1e-4)
    assert parameters["c_lo"] == pytest.approx(0.45e-12, rel=1e-4)
    assert report["lo_amplitude_mv"] == pytest.approx(1e3 * 0.82 * 0.28, rel=1e-3)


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
    assert bench.tone_points().count("wrdata model_tone") == len(bench.TONE_EMF)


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
    parameters = {"r_lo": 1e9, "c_lo": 0.0, "lo_gain": 0.8}
    assert model_records.lo_amplitude(parameters, 0.3) == pytest.approx(0.24, rel=1e-6)
    parameters = {"r_lo": 50.0, "c_lo": 0.0, "lo_gain": 1.0}
    assert model_records.lo_amplitude(parameters, 0.3) == pytest.approx(0.15, rel=1e-9)


def test_record_says_where_it_comes_from(tmp_path):
    model_records.write_record(tmp_path, "lo_sweep_tt", ("lo_power_dbm", "gain_db"), [(-9.49, 9.4)],
                               ["fitted at tt"], "make model")
    lines = (tmp_path / "lo_sweep_tt.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by `make model` (scripts/model_records.py)")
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
