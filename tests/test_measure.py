"""Measurement function tests"""

import math

import numpy as np
import pytest

from conftest import CASES, ngspice_grid, write_wrdata
from scripts.measure import (MeasureError, available_power_dbm, crossing_time, emf_peak_for_power,
                             gain_db, iip3_dbm, mean_in_window, parse_si, read_columns,
                             tone_amplitude, worst)

F_IF = 10e6
F_LO = 2.44e9
F_RF = 2.45e9
T0, T1 = 100e-9, 300e-9


@pytest.fixture(scope="module")
def grid():
    return ngspice_grid(300e-9, 0.5e-12, 4e-12, seed=7)


# SI numbers

@pytest.mark.parametrize("text, value", [
    ("100n", 100e-9), ("2.45g", 2.45e9), ("10meg", 10e6), ("10MEG", 10e6), ("-25", -25.0),
    ("1e-9", 1e-9), ("3.3", 3.3), ("5m", 5e-3), (".5u", 0.5e-6), ("2p", 2e-12), ("1.5k", 1500.0),
])
def test_parse_si_reads_suffixes(text, value):
    assert parse_si(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10x", "", "1..2", "nan", "inf", "10 n", "1_0", "n", "10M", "1e"])
def test_parse_si_refuses_garbage(text):
    with pytest.raises(MeasureError):
        parse_si(text)


# Reader

def test_read_columns_reads_ngspice_output():
    columns = read_columns(CASES / "ngspice_tran.txt", ("time", "vif", "vrf"))
    assert set(columns) == {"time", "vif", "vrf"}
    assert len(columns["time"]) == 59
    assert columns["vif"][0] == pytest.approx(2.0e-3)
    assert columns["vrf"][1] == pytest.approx(3.0787606060e-05)
    assert np.all(np.diff(columns["time"]) > 0)


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("garbled_number.txt", "line 3, column vif.*not a number"),
    ("underscore_number.txt", "not a number"),
    ("nan_value.txt", "not a number"),
    ("short_row.txt", "line 3 has 2 values for 3 columns"),
    ("no_header.txt", "not vector names"),
    ("ngspice_ac_complex.txt", "appears 2 times"),
])
def test_read_columns_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_columns(CASES / name, ("time",))


def test_read_columns_names_missing_column():
    with pytest.raises(MeasureError, match="missing column vout"):
        read_columns(CASES / "ngspice_tran.txt", ("time", "vout"))


# Tone amplitude

def test_if_amplitude_beside_lo_feedthrough(grid):
    # 30 mV IF with offset, LO and RF feedthrough larger than the IF itself
    vif = (0.030 * np.cos(2 * math.pi * F_IF * grid + 0.4) + 0.004
           + 0.080 * np.sin(2 * math.pi * F_LO * grid) + 0.010 * np.cos(2 * math.pi * F_RF * grid))
    amplitude = tone_amplitude(grid, vif, F_IF, T0, T1)
    print(f"IF amplitude {amplitude * 1e3:.6f} mV")
    assert amplitude == pytest.approx(0.030, rel=1e-4)
    assert tone_amplitude(grid, vif, 2 * F_IF, T0, T1) < 1e-7


def test_rf_amplitude_on_nonuniform_grid(grid):
    vrf = 0.025 * np.sin(2 * math.pi * F_RF * grid + 1.0) + 0.003 * np.sin(2 * math.pi * F_IF * grid)
    assert tone_amplitude(grid, vrf, F_RF, T0, T1) == pytest.approx(0.025, rel=1e-3)


def test_tone_amplitude_refuses_non_coherent_window(grid):
    vif = 0.030 * np.cos(2 * math.pi * F_IF * grid)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone_amplitude(grid, vif, F_IF, 100e-9, 250e-9)


def test_tone_amplitude_refuses_window_past_data(grid):
    vif = 0.030 * np.cos(2 * math.pi * F_IF * grid)
    with pytest.raises(MeasureError, match="does not hold the window"):
        tone_amplitude(grid, vif, F_IF, 100e-9, 400e-9)


def test_tone_amplitude_refuses_coarse_steps():
    coarse = np.linspace(0, 300e-9, 3001)
    vrf = 0.025 * np.sin(2 * math.pi * F_RF * coarse)
    with pytest.raises(MeasureError, match="too coarse"):
        tone_amplitude(coarse, vrf, F_RF, T0, T1)


def test_tone_amplitude_refuses_backward_time():
    times = np.array([0.0, 1e-9, 0.5e-9, 2e-9])
    with pytest.raises(MeasureError, match="backwards"):
        tone_amplitude(times, np.zeros(4), 1e9, 0.0, 2e-9)


# Gain and intercept

def test_gain_db_sign():
    assert gain_db(0.030, 0.010) == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert gain_db(0.010, 0.030) == pytest.approx(-20 * math.log10(3.0), abs=1e-9)


def test_gain_db_refuses_zero():
    with pytest.raises(MeasureError):
        gain_db(0.0, 0.010)
    with pytest.raises(MeasureError):
        gain_db(0.010, 0.0)


def test_iip3_from_known_im3(grid):
    # Fundamentals of 50 mV at 10 and 15 MHz, IM3 at -60 dBc at 5 and 20 MHz
    vif = (0.050 * np.cos(2 * math.pi * 10e6 * grid) + 0.050 * np.cos(2 * math.pi * 15e6 * grid + 0.3)
           + 50e-6 * np.cos(2 * math.pi * 5e6 * grid + 1.1) + 50e-6 * np.cos(2 * math.pi * 20e6 * grid)
           + 0.060 * np.sin(2 * math.pi * F_LO * grid))
    fund = tone_amplitude(grid, vif, 10e6, T0, T1)
    im3 = tone_amplitude(grid, vif, 5e6, T0, T1)
    intercept = iip3_dbm(-25.0, fund, im3)
    print(f"IIP3 {intercept:.4f} dBm")
    assert intercept == pytest.approx(5.0, abs=0.2)


def test_iip3_formula():
    assert iip3_dbm(-25.0, 0.050, 50e-6) == pytest.approx(5.0, abs=1e-9)
    assert iip3_dbm(-25.0, 0.050, 0.5e-3) == pytest.approx(-5.0, abs=1e-9)


def test_available_power():
    # 1 V peak EMF in 100 ohm makes 1.25 mW available
    assert available_power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert emf_peak_for_power(-25.0) == pytest.approx(0.0502973, rel=1e-5)
    assert available_power_dbm(emf_peak_for_power(-30.0)) == pytest.approx(-30.0, abs=1e-9)


# Offset

def test_offset_sign(grid):
    ripple = 0.020 * np.sin(2 * math.pi * F_LO * grid) + 0.010 * np.sin(2 * math.pi * F_IF * grid)
    assert mean_in_window(grid, ripple - 2.5e-3, T0, T1) == pytest.approx(-2.5e-3, abs=2e-7)
    assert mean_in_window(grid, ripple + 4.0e-3, T0, T1) == pytest.approx(4.0e-3, abs=2e-7)


def test_mean_is_exact_on_piecewise_linear_data():
    assert mean_in_window([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5, 1.5) == pytest.approx(1.5, abs=1e-12)
    assert mean_in_window([0.0, 1.0, 4.0], [0.0, 3.0, 3.0], 0.0, 4.0) == pytest.approx(2.625, abs=1e-12)


def test_mean_refuses_window_past_data():
    with pytest.raises(MeasureError, match="does not hold the window"):
        mean_in_window([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


# Crossings

def test_crossing_of_ramp():
    times = np.array([0.0, 10e-9, 110e-9])
    ramp = np.array([0.0, 0.0, 1.2])
    assert crossing_time(times, ramp, 0.6, 0.0) == pytest.approx(60e-9, rel=1e-12)


def test_falling_edge_is_not_a_rising_one():
    # Starts high, falls through the level at 20 ns, rises through it at 70 ns
    times = np.array([0.0, 10e-9, 30e-9, 60e-9, 80e-9, 100e-9])
    pulse = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert crossing_time(times, pulse, 0.6, 0.0, rising=True) == pytest.approx(70e-9, rel=1e-12)
    assert crossing_time(times, pulse, 0.6, 0.0, rising=False) == pytest.approx(20e-9, rel=1e-12)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(times, pulse, 0.6, 75e-9, rising=True)


def test_crossing_after_start_time():
    times = np.array([0.0, 10e-9, 20e-9, 30e-9, 40e-9])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing_time(times, wave, 0.5, 0.0) == pytest.approx(5e-9, rel=1e-12)
    assert crossing_time(times, wave, 0.5, 12e-9) == pytest.approx(25e-9, rel=1e-12)


def test_crossing_missing_fails():
    times = np.array([0.0, 10e-9, 20e-9])
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(times, np.array([1.0, 0.5, 0.0]), 0.6, 0.0)
    with pytest.raises(MeasureError, match="outside the data"):
        crossing_time(times, np.array([0.0, 0.5, 1.0]), 0.6, 30e-9)


# Worst of several

@pytest.mark.parametrize("values", [[2.5, 7.0], [7.0, 2.5]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 7.0
    assert worst(values, "min") == 2.5


def test_worst_refuses_bad_input():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "largest")


def test_written_file_round_trip(tmp_path, grid):
    path = write_wrdata(tmp_path / "round.txt", {"time": grid[:100], "vif": np.sin(grid[:100] * 1e9)})
    columns = read_columns(path, ("time", "vif"))
    assert np.allclose(columns["vif"], np.sin(grid[:100] * 1e9), rtol=1e-9, atol=1e-15)
