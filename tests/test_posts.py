"""Post script tests"""

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, assert_fails, ngspice_grid, parse_figures, write_wrdata

WINDOW = ["--t0", "100n", "--t1", "300n"]
CONVERSION = ["--file", "conversion.txt", *WINDOW, "--f-if", "10meg", "--f-rf", "2.45g"]
TWO_TONE = ["--file", "two_tone.txt", *WINDOW, "--pin-dbm", "-25", "--f-fund", "10meg",
            "--f-im3", "5meg"]
NOISE_LOG = ["--log", "noise_clean.log"]


def two_tone_wave(times, im3_amplitude):
    tones = 0.050 * np.cos(2 * math.pi * 10e6 * times) + 0.050 * np.cos(2 * math.pi * 15e6 * times + 0.3)
    products = im3_amplitude * (np.cos(2 * math.pi * 5e6 * times + 1.1) + np.cos(2 * math.pi * 20e6 * times))
    return tones + products + 0.060 * np.sin(2 * math.pi * 2.44e9 * times) + 1.5e-3


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    times = ngspice_grid(300e-9, 0.5e-12, 4e-12, seed=11)
    print(f"writing {len(times)} time points a file")

    # Conversion: 30 mV IF over 9.5 mV RF, with LO feedthrough
    vif = (0.030 * np.sin(2 * math.pi * 10e6 * times + 0.2) + 0.070 * np.sin(2 * math.pi * 2.44e9 * times)
           - 2e-3)
    vrf = 9.5e-3 * np.cos(2 * math.pi * 2.45e9 * times)
    write_wrdata(folder / "conversion.txt", {"time": times, "vif": vif, "vrf": vrf})
    write_wrdata(folder / "no_rf.txt", {"time": times, "vif": vif})
    write_wrdata(folder / "dead_if.txt", {"time": times, "vif": 0 * vif, "vrf": vrf})
    write_wrdata(folder / "short.txt", {"time": times[times <= 250e-9], "vif": vif[times <= 250e-9],
                                         "vrf": vrf[times <= 250e-9]})

    # Two tones: IM3 at -60 dBc, and one far below the floor
    write_wrdata(folder / "two_tone.txt", {"time": times, "vif": two_tone_wave(times, 50e-6)})
    write_wrdata(folder / "two_tone_clean.txt", {"time": times, "vif": two_tone_wave(times, 5e-8)})

    for name in ("garbled_number.txt", "empty.txt"):
        shutil.copy(CASES / name, folder / name)
    return folder


# Normal operation

def test_conversion(run_post, run_dir):
    result = run_post("conversion_post.py", CONVERSION, run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"gain_db", "if_amplitude_mv", "rf_amplitude_mv"}
    assert figures["gain_db"] == pytest.approx(20 * math.log10(30 / 9.5), abs=0.01)
    assert figures["if_amplitude_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["rf_amplitude_mv"] == pytest.approx(9.5, rel=1e-3)


def test_conversion_lo_at_if(run_post, run_dir):
    # 70 mV of LO feedthrough in the IF wave, read at the LO and nowhere else
    result = run_post("conversion_post.py", CONVERSION + ["--f-lo", "2.44g"], run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["lo_at_if_uv"] == pytest.approx(70000.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(30 / 9.5), abs=0.01)
    shifted = run_post("conversion_post.py", CONVERSION + ["--f-lo", "2.43g"], run_dir)
    assert parse_figures(shifted.stdout)["lo_at_if_uv"] < 1000.0


def test_two_tone(run_post, run_dir):
    result = run_post("two_tone_post.py", TWO_TONE, run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"iip3_dbm", "im3_dbc", "fund_mv"}
    assert figures["iip3_dbm"] == pytest.approx(5.0, abs=0.2)
    assert figures["im3_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert figures["fund_mv"] == pytest.approx(50.0, rel=1e-3)


def test_noise(run_post):
    result = run_post("noise_post.py", ["--file", "noise_typical.txt", *NOISE_LOG], CASES)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"nf_ssb_db", "ratio", "share_source_pct", "share_static_pct",
                            "share_shot_pct", "share_rb_pct", "f3"}
    assert figures["nf_ssb_db"] == pytest.approx(15.2255536, abs=1e-4)
    assert figures["ratio"] == pytest.approx(0.1149823, rel=1e-6)
    assert figures["f3"] == pytest.approx(0.8655796, abs=1e-6)
    shares = [figures[name] for name in figures if name.startswith("share_")]
    assert sum(shares) == pytest.approx(100.0, abs=1e-6)


def test_noise_source_only_is_3db(run_post):
    result = run_post("noise_post.py", ["--file", "noise_source_only.txt", *NOISE_LOG], CASES)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_ssb_db"] == pytest.approx(3.0103, abs=1e-3)


# Failures

def test_no_signoff_dir(run_post):
    assert_fails(run_post("conversion_post.py", CONVERSION, None), "SIGNOFF_DIR is not set")


def test_missing_file(run_post, tmp_path):
    assert_fails(run_post("conversion_post.py", CONVERSION, tmp_path), "no such file")
    assert_fails(run_post("two_tone_post.py", TWO_TONE, tmp_path), "no such file")
    assert_fails(run_post("noise_post.py", ["--file", "noise.txt"], tmp_path), "no such file")


def test_missing_column(run_post, run_dir):
    arguments = ["--file", "no_rf.txt", *CONVERSION[2:]]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "missing column vrf")
    assert_fails(run_post("noise_post.py", ["--file", "noise_no_z_load.txt", *NOISE_LOG], CASES),
                 "missing column z_load")


def test_garbled_number(run_post, run_dir):
    arguments = ["--file", "garbled_number.txt", *CONVERSION[2:]]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "is not a number")


def test_empty_file(run_post, run_dir):
    arguments = ["--file", "empty.txt", *TWO_TONE[2:]]
    assert_fails(run_post("two_tone_post.py", arguments, run_dir), "file is empty")


def test_window_past_data(run_post, run_dir):
    arguments = ["--file", "short.txt", *CONVERSION[2:]]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "does not hold the window")


def test_non_coherent_window(run_post, run_dir):
    arguments = ["--file", "conversion.txt", "--t0", "100n", "--t1", "250n", "--f-if", "10meg",
                 "--f-rf", "2.45g"]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "not a whole number")


def test_bad_suffix(run_post, run_dir):
    arguments = ["--file", "conversion.txt", "--t0", "100x", "--t1", "300n", "--f-if", "10meg",
                 "--f-rf", "2.45g"]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "unknown scale suffix", status=2)


def test_dead_if_gives_no_gain(run_post, run_dir):
    arguments = ["--file", "dead_if.txt", *CONVERSION[2:]]
    assert_fails(run_post("conversion_post.py", arguments, run_dir), "so no figure in dB")


def test_im3_below_floor(run_post, run_dir):
    arguments = ["--file", "two_tone_clean.txt", *TWO_TONE[2:]]
    assert_fails(run_post("two_tone_post.py", arguments, run_dir), "below the floor")


@pytest.mark.parametrize("name, message", [
    ("noise_two_rows.txt", "expected exactly one"),
    ("noise_pin_gain.txt", "referred to the source EMF"),
    ("noise_zero_current.txt", "i_q must be positive"),
    ("garbled_number.txt", "missing column"),
])
def test_noise_bad_inputs(run_post, name, message):
    assert_fails(run_post("noise_post.py", ["--file", name, *NOISE_LOG], CASES), message)


@pytest.mark.parametrize("log, message", [
    ("noise_failed_op.log", "the analysis 'operating point' failed: Warning: source stepping failed"),
    ("noise_stopped.log", "stopped before 'done'"),
    ("noise_absent.log", "no such file"),
])
def test_noise_fails_on_a_failed_analysis(run_post, log, message):
    assert_fails(run_post("noise_post.py", ["--file", "noise_typical.txt", "--log", log], CASES), message)
