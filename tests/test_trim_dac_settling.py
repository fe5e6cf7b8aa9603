"""Trim DAC settling post script tests"""

import math

import numpy as np
import pytest

from conftest import CASES, assert_fails, ngspice_grid, parse_figures, write_wrdata

SCRIPT = "trim_dac_settling_post.py"
TAU = 4e-9
STEP = 2e-3


def response(times, start, levels, changes, tau=TAU):
    """A first-order IF: levels[k] from changes[k], each change relaxing with tau."""
    wave = np.full_like(times, start)
    previous = start
    for level, change in zip(levels, changes):
        after = times >= change
        wave[after] = level + (previous - level) * np.exp(-(times[after] - change) / tau)
        previous = level
    return wave


def write(folder, name, wave, times):
    write_wrdata(folder / name, {"time": times, "vdiff": wave})


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    times = ngspice_grid(120e-9, 10e-12, 50e-12, seed=5)
    print(f"writing {len(times)} time points a file")

    # Code 31 at +1 mV, the carry to -1 mV at 5 ns, the next code to -3 mV at 60 ns
    falling = response(times, 1e-3, [-1e-3, -3e-3], [5e-9, 60e-9])
    write(folder, "falling.txt", falling, times)
    write(folder, "rising.txt", -falling, times)

    # The carry overshoots the band once above and once below, in either order
    bumps = {"late_low.txt": (10e-9, +1, 14e-9, -1), "late_high.txt": (10e-9, -1, 14e-9, +1)}
    for name, (t_first, sign_first, t_second, sign_second) in bumps.items():
        wave = falling.copy()
        for centre, sign in ((t_first, sign_first), (t_second, sign_second)):
            wave += sign * 3e-3 * np.exp(-((times - centre) / 0.5e-9) ** 2)
        write(folder, name, wave, times)

    # The carry falls short of monotonic, going up by 0.5 mV where the next code goes down
    write(folder, "backwards.txt", response(times, -1.5e-3, [-1e-3, -3e-3], [5e-9, 60e-9]), times)

    # Failures: no second step, a carry that has not settled by the second edge, a short run
    write(folder, "flat.txt", response(times, 1e-3, [-1e-3, -1e-3], [5e-9, 60e-9]), times)
    write(folder, "slow.txt", response(times, 1e-3, [-1e-3, -3e-3], [5e-9, 60e-9], tau=40e-9), times)
    short = times <= 100e-9
    write(folder, "short.txt", falling[short], times[short])
    write_wrdata(folder / "no_vdiff.txt", {"time": times, "vif": falling})
    return folder


def arguments(name):
    return ["--file", name, "--change", "5n", "--next", "60n", "--stop", "120n", "--final", "5n"]


# Normal operation

def test_known_answer(run_post, run_dir):
    result = run_post(SCRIPT, arguments("falling.txt"), run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"settling_ns", "step_mv", "carry_step_mv"}

    # half a step out of a full step: tau ln 2
    assert figures["settling_ns"] == pytest.approx(1e9 * TAU * math.log(2), abs=0.02)
    assert figures["step_mv"] == pytest.approx(1e3 * STEP, rel=1e-3)
    assert figures["carry_step_mv"] == pytest.approx(1e3 * STEP, rel=1e-3)


def test_sign_of_the_ifs(run_post, run_dir):
    # the same wave with if_p and if_n swapped gives the same figures
    falling = parse_figures(run_post(SCRIPT, arguments("falling.txt"), run_dir).stdout)
    result = run_post(SCRIPT, arguments("rising.txt"), run_dir)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == pytest.approx(falling, rel=1e-6)


@pytest.mark.parametrize("name", ["late_low.txt", "late_high.txt"])
def test_last_exit_either_side(run_post, run_dir, name):
    # the bump at 14 ns is the last to leave the band, whichever side it is on
    result = run_post(SCRIPT, arguments(name), run_dir)
    assert result.returncode == 0, result.stderr
    settling = parse_figures(result.stdout)["settling_ns"]
    assert 14.0 - 5.0 < settling < 16.0 - 5.0


def test_non_monotonic_carry(run_post, run_dir):
    result = run_post(SCRIPT, arguments("backwards.txt"), run_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["carry_step_mv"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["settling_ns"] == 0.0


# Failures

def test_no_signoff_dir(run_post):
    assert_fails(run_post(SCRIPT, arguments("falling.txt"), None), "SIGNOFF_DIR is not set")


def test_missing_file(run_post, tmp_path):
    assert_fails(run_post(SCRIPT, arguments("trim_dac_settling.txt"), tmp_path), "no such file")


def test_missing_column(run_post, run_dir):
    assert_fails(run_post(SCRIPT, arguments("no_vdiff.txt"), run_dir), "missing column vdiff")


def test_garbled_number(run_post):
    assert_fails(run_post(SCRIPT, arguments("settling_garbled.txt"), CASES), "is not a number")


def test_empty_file(run_post):
    assert_fails(run_post(SCRIPT, arguments("empty.txt"), CASES), "file is empty")


def test_short_run(run_post, run_dir):
    assert_fails(run_post(SCRIPT, arguments("short.txt"), run_dir), "does not hold the window")


def test_no_second_step(run_post, run_dir):
    assert_fails(run_post(SCRIPT, arguments("flat.txt"), run_dir), "did not move the IF")


def test_not_settled_at_the_second_edge(run_post, run_dir):
    assert_fails(run_post(SCRIPT, arguments("slow.txt"), run_dir), "still moves")


def test_times_out_of_order(run_post, run_dir):
    bad = ["--file", "falling.txt", "--change", "70n", "--next", "60n"]
    assert_fails(run_post(SCRIPT, bad, run_dir), "the times must follow")
