"""Bias settling post script tests"""

import math

import numpy as np
import pytest

from conftest import CASES, assert_fails, ngspice_grid, parse_figures, write_wrdata

SETTLING = ["--file", "bias_settling.txt", "--ramp-end", "100n", "--final", "900n", "1.1u"]
RAMP_END = 100e-9
STOP = 1.1e-6
FINAL = {"vb_tail": 0.93, "vb_ef": 0.93, "vb_dac": 1.03, "vb_lo": 2.13}


def bias_run(times, taus, signs=None, supply=3.3):
    """Four nets that ramp with the supply, then settle on FINAL with a time constant each.

    At the end of the ramp each net is half its final value away from it, above or below as
    signs says, so it enters the 1% band tau * ln(50) after the ramp.
    """
    signs = signs or {name: -1 for name in FINAL}
    ramp = np.clip(times / RAMP_END, 0, 1)
    after = np.clip(times - RAMP_END, 0, None)
    columns = {"time": times}
    for name, final in FINAL.items():
        decay = np.exp(-after / taus[name])
        columns[name] = ramp * final * (1 + signs[name] * 0.5 * decay)
    columns["vsupply"] = supply * ramp
    return columns


def entry_time(tau):
    return tau * math.log(50)


TAUS = {"vb_tail": 40e-9, "vb_ef": 50e-9, "vb_dac": 70e-9, "vb_lo": 60e-9}
SWAPPED = {"vb_tail": 70e-9, "vb_ef": 50e-9, "vb_dac": 40e-9, "vb_lo": 60e-9}


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    # ngspice puts a time point on the supply's breakpoint at the end of the ramp
    times = np.union1d(ngspice_grid(STOP, 0.5e-9, 2e-9, seed=3), [RAMP_END])
    print(f"writing {len(times)} time points a file")
    write_wrdata(folder / "bias_settling.txt", bias_run(times, TAUS))
    write_wrdata(folder / "bias_swapped.txt", bias_run(times, SWAPPED, {name: 1 for name in FINAL}))
    write_wrdata(folder / "bias_settled.txt", bias_run(times, {name: 1e-12 for name in FINAL}))

    # Faults: a net still settling in the final window, one kicked out of the band in both halves
    # of it, a supply that ramps too late, a missing column, a garbled number and an empty file
    write_wrdata(folder / "bias_slow.txt", bias_run(times, dict(TAUS, vb_lo=400e-9)))
    kicked = bias_run(times, TAUS)
    pulses = ((times > 0.95e-6) & (times < 0.96e-6)) | ((times > 1.05e-6) & (times < 1.06e-6))
    kicked["vb_ef"] = kicked["vb_ef"] * (1 + 0.03 * pulses)
    write_wrdata(folder / "bias_kicked.txt", kicked)
    late = bias_run(times, TAUS)
    late["vsupply"] = 3.3 * np.clip(times / 200e-9, 0, 1)
    write_wrdata(folder / "bias_late.txt", late)
    missing = bias_run(times, TAUS)
    del missing["vb_dac"]
    write_wrdata(folder / "bias_missing.txt", missing)
    for name in ("bias_settling_garbled.txt", "empty.txt"):
        (folder / name).write_text((CASES / name).read_text())
    return folder


def arguments(name):
    return ["--file", name] + SETTLING[2:]


def test_known_settling_times(run_post, run_dir):
    result = run_post("bias_settling_post.py", SETTLING, run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    print(figures)
    for name, tau in TAUS.items():
        assert figures[f"{name}_settling_us"] == pytest.approx(1e6 * entry_time(tau), rel=0.01), name
        assert figures[f"{name}_final_v"] == pytest.approx(FINAL[name], rel=1e-4), name
    assert figures["settling_us"] == pytest.approx(1e6 * entry_time(70e-9), rel=0.01)


def test_worst_is_picked_in_either_order_and_from_above(run_post, run_dir):
    result = run_post("bias_settling_post.py", arguments("bias_swapped.txt"), run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["vb_tail_settling_us"] == pytest.approx(1e6 * entry_time(70e-9), rel=0.01)
    assert figures["vb_dac_settling_us"] == pytest.approx(1e6 * entry_time(40e-9), rel=0.01)
    assert figures["settling_us"] == pytest.approx(figures["vb_tail_settling_us"])


def test_nets_settled_at_the_ramp_end_read_zero(run_post, run_dir):
    result = run_post("bias_settling_post.py", arguments("bias_settled.txt"), run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["settling_us"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_net_fails(run_post, run_dir):
    result = run_post("bias_settling_post.py", arguments("bias_slow.txt"), run_dir)
    assert_fails(result, "vb_lo moves by")


def test_kick_inside_the_final_window_fails(run_post, run_dir):
    result = run_post("bias_settling_post.py", arguments("bias_kicked.txt"), run_dir)
    assert_fails(result, "vb_ef is outside 1% of its final value")


def test_late_supply_fails(run_post, run_dir):
    result = run_post("bias_settling_post.py", arguments("bias_late.txt"), run_dir)
    assert_fails(result, "the supply is at")


def test_window_outside_the_run_fails(run_post, run_dir):
    result = run_post("bias_settling_post.py", ["--file", "bias_settling.txt", "--ramp-end", "100n",
                                                "--final", "900n", "2u"], run_dir)
    assert_fails(result, "do not lie in that order")


@pytest.mark.parametrize("name, message", [
    ("bias_missing.txt", "missing column vb_dac"),
    ("bias_settling_garbled.txt", "is not a number"),
    ("empty.txt", "file is empty"),
    ("absent.txt", "no such file"),
])
def test_bad_input_fails(run_post, run_dir, name, message):
    result = run_post("bias_settling_post.py", arguments(name), run_dir)
    assert_fails(result, message)


def test_missing_signoff_dir_fails(run_post):
    result = run_post("bias_settling_post.py", SETTLING, None)
    assert_fails(result, "SIGNOFF_DIR is not set")
