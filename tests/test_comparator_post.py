"""Comparator decision-time post script tests"""

import numpy as np
import pytest

from conftest import CASES, assert_fails, ngspice_grid, parse_figures, write_wrdata

POST = "comparator_post.py"
ARGUMENTS = ["--file", "comparator_decision.txt", "--period", "50n", "--decisions", "6"]
LOGIC = 1.2
PERIOD = 50e-9
FIRST_PULSE = 125e-9
EN_RISE = 50e-9
EN_FALL = 400e-9
STOP = 500e-9
PULSES = 8


def ramp(times, start, width=1e-9):
    return np.clip((times - start) / width, 0.0, 1.0)


def bench_run(delays, signs=None, swap=False, glitch=None):
    """Waveforms of the decision bench with out settling the given delays after each pulse start.

    The input alternates from +1 mV at the first pulse, and out follows the sign of the input at
    each pulse unless a delay is None (no decision) or swap is set (every decision inverted).
    glitch is (pulse, start, end), a stretch of the wrong value after that pulse's start.
    """
    times = ngspice_grid(STOP, 20e-12, 100e-12, seed=3)
    starts = FIRST_PULSE + PERIOD * np.arange(PULSES)
    clock = sum(ramp(times, start - 0.5e-9) - ramp(times, start + 24.5e-9) for start in starts)
    enable = ramp(times, EN_RISE) - ramp(times, EN_FALL)
    signs = signs if signs is not None else [1 if index % 2 == 0 else -1 for index in range(PULSES)]

    # the input changes on the rising edge 25 ns before each pulse
    vin = np.full(times.shape, -1e-3)
    for start, sign in zip(starts, signs):
        vin = np.where(times >= start - 25e-9, sign * 1e-3, vin)

    # out is cleared to 0 and then takes each decision after its delay
    output = np.zeros(times.shape)
    state = 0.0
    for index, start in enumerate(starts[:6]):
        wanted = 1.0 if signs[index] > 0 else 0.0
        if swap:
            wanted = 1.0 - wanted
        delay = delays[index]
        if delay is None:
            continue
        moving = times >= start + delay - 0.1e-9
        step = ramp(times, start + delay - 0.1e-9, 0.2e-9)
        output = np.where(moving, state + (wanted - state) * step, output)
        state = wanted
    output = np.where(times >= EN_FALL + 1e-9, 0.0, output)
    if glitch is not None:
        pulse, begin, end = glitch
        inside = (times >= starts[pulse] + begin) & (times < starts[pulse] + end)
        output = np.where(inside, 1.0 - output, output)
    return {"time": times, "clock": LOGIC * clock, "enable": LOGIC * enable,
            "output": LOGIC * output, "vin": vin}


def run_case(run_post, tmp_path, columns, arguments=ARGUMENTS):
    write_wrdata(tmp_path / "comparator_decision.txt", columns)
    return run_post(POST, arguments, tmp_path)


def test_known_decision_time(run_post, tmp_path):
    print("every decision 2 ns after its pulse")
    result = run_case(run_post, tmp_path, bench_run([2e-9] * 6))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["decision_time_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["first_decision_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["wrong_decisions"] == 0


@pytest.mark.parametrize("delays, worst", [
    ([1e-9, 1e-9, 3e-9, 1e-9, 1e-9, 1e-9], 3.0),
    ([3e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9], 3.0),
    ([1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 7e-9], 7.0),
])
def test_worst_in_any_order(run_post, tmp_path, delays, worst):
    print(f"decisions after {delays}")
    figures = parse_figures(run_case(run_post, tmp_path, bench_run(delays)).stdout)
    assert figures["decision_time_ns"] == pytest.approx(worst, abs=0.02)


def test_wrong_decisions_count_the_period(run_post, tmp_path):
    print("every decision inverted")
    result = run_case(run_post, tmp_path, bench_run([2e-9] * 6, swap=True))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["decision_time_ns"] == pytest.approx(50.0)
    assert figures["wrong_decisions"] >= 5


def test_absent_decision_counts_the_period(run_post, tmp_path):
    print("the fourth decision never comes")
    result = run_case(run_post, tmp_path, bench_run([2e-9, 2e-9, 2e-9, None, 2e-9, 2e-9]))
    figures = parse_figures(result.stdout)
    assert figures["decision_time_ns"] == pytest.approx(50.0)
    assert figures["wrong_decisions"] == 1
    assert "wrong or absent decision" in result.stderr


def test_first_decision_after_en(run_post, tmp_path):
    print("a slow first decision after en")
    figures = parse_figures(run_case(run_post, tmp_path, bench_run([12e-9] + [1e-9] * 5)).stdout)
    assert figures["first_decision_ns"] == pytest.approx(12.0, abs=0.02)
    assert figures["decision_time_ns"] == pytest.approx(12.0, abs=0.02)


def test_late_glitch_sets_the_time(run_post, tmp_path):
    print("out right at 2 ns, wrong again from 10 to 11 ns")
    columns = bench_run([2e-9] * 6, glitch=(2, 10e-9, 11e-9))
    figures = parse_figures(run_case(run_post, tmp_path, columns).stdout)
    assert figures["decision_time_ns"] == pytest.approx(11.0, abs=0.05)


def test_pulse_count_must_match(run_post, tmp_path):
    print("seven decisions asked of a run with six")
    arguments = ARGUMENTS[:-1] + ["7"]
    result = run_case(run_post, tmp_path, bench_run([2e-9] * 6), arguments)
    assert_fails(result, "6 clock pulses with en high, not 7")


def test_input_too_small(run_post, tmp_path):
    print("an input of 0.1 mV")
    columns = bench_run([2e-9] * 6)
    columns["vin"] = columns["vin"] / 10
    assert_fails(run_case(run_post, tmp_path, columns), "too small to set a decision")


def test_missing_column(run_post, tmp_path):
    print("no output column")
    columns = bench_run([2e-9] * 6)
    del columns["output"]
    assert_fails(run_case(run_post, tmp_path, columns), "missing column output")


def test_missing_file(run_post, tmp_path):
    print("no waveform file")
    assert_fails(run_post(POST, ARGUMENTS, tmp_path), "no such file")


def test_garbled_number(run_post, tmp_path):
    print("a garbled number in the waveform file")
    (tmp_path / "comparator_decision.txt").write_text((CASES / "comparator_garbled.txt").read_text())
    assert_fails(run_post(POST, ARGUMENTS, tmp_path), "is not a number")


def test_no_run_folder(run_post):
    print("SIGNOFF_DIR unset")
    assert_fails(run_post(POST, ARGUMENTS, None), "SIGNOFF_DIR is not set")
