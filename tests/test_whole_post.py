"""Whole-circuit post script tests"""

import math

import numpy as np
import pytest

from conftest import assert_fails, ngspice_grid, parse_figures, write_wrdata

WHOLE = ["--file", "whole.txt", "--trimmed", "50n", "150n", "--untrimmed", "30n", "50.082n",
         "--f-if", "10meg", "--f-rf", "2.45g", "--f-lo", "2.44g"]
RAMP_END = 100e-9
EN_RISE = 100e-9
DONE_RISE = 0.6625e-6
RESET = 1.28e-6
STOP = 1.335e-6
SUPPLY = 8.3e-3
SETTLE_TAU = 100e-9
MID_SCALE = 32
FINAL_CODE = 37


def edge(times, t_rise, high=1.2, width=1e-9):
    """A logic edge from 0 to high, a straight ramp of the given width."""
    return high * np.clip((times - t_rise) / width, 0.0, 1.0)


def whole_run(times, offset_before, offset_after, done_rise=DONE_RISE, reset=RESET, step=-0.05,
              tau=SETTLE_TAU):
    """Whole-circuit waveforms with known offsets, a 28 mV IF over a 10 mV RF, and 8.3 mA.

    The supply current starts a step away from its final value at the end of the ramp and decays
    with tau, under 2 mA of LO ripple. The DAC code steps through a search from the enable and
    ends on FINAL_CODE at done, which trim_code reads back until the reset puts both at mid-scale.
    """
    searching = times < done_rise
    untrimmed = times >= reset
    offset = np.where(untrimmed, offset_before, np.where(searching, 7e-3, offset_after))
    carrier = np.where(untrimmed, 0.0, 1.0)
    vif = (offset + carrier * 0.028 * np.sin(2 * math.pi * 10e6 * times + 0.4)
           + 0.05 * np.sin(2 * math.pi * 2.44e9 * times))
    vrf = carrier * 0.010 * np.cos(2 * math.pi * 2.45e9 * times)
    settling = 1 + step * np.exp(-np.clip(times - RAMP_END, 0, None) / tau)
    ramp = np.clip(times / RAMP_END, 0, 1)
    isupply = SUPPLY * ramp * settling + 2e-3 * ramp * np.sin(2 * math.pi * 2.44e9 * times)
    done = edge(times, done_rise) - edge(times, reset)
    trials = np.clip((times - EN_RISE) // 50e-9, 0, 5).astype(int)
    dac_code = np.where(times < EN_RISE, MID_SCALE, np.array([32, 48, 40, 36, 38, 37])[trials])
    finished = (times >= done_rise) & ~untrimmed
    dac_code = np.where(finished, FINAL_CODE, np.where(untrimmed, MID_SCALE, dac_code))
    trim_code = np.where(finished, FINAL_CODE, MID_SCALE)
    return {"time": times, "vif": vif, "vrf": vrf, "en": edge(times, EN_RISE), "done": done,
            "isupply": isupply, "vsupply": 3.3 * ramp, "dac_code": dac_code, "trim_code": trim_code}


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    times = ngspice_grid(STOP, 4e-12, 12e-12, seed=5)
    print(f"writing {len(times)} time points a file")
    write_wrdata(folder / "whole.txt", whole_run(times, 2.5e-3, -0.4e-3))
    write_wrdata(folder / "whole_swapped.txt", whole_run(times, -2.5e-3, 0.4e-3, step=0.05))

    # Faults: late done, early reset, no done, no en, no reset, a supply step, a supply still
    # settling, missing and garbled columns
    write_wrdata(folder / "whole_late.txt", whole_run(times, 2.5e-3, -0.4e-3, done_rise=1.2e-6))
    write_wrdata(folder / "whole_early_reset.txt", whole_run(times, 2.5e-3, -0.4e-3, reset=0.818e-6))
    never = whole_run(times, 2.5e-3, -0.4e-3)
    never["done"] = 0 * times
    write_wrdata(folder / "whole_no_done.txt", never)
    no_en = whole_run(times, 2.5e-3, -0.4e-3)
    no_en["en"] = 0 * times
    write_wrdata(folder / "whole_no_en.txt", no_en)
    write_wrdata(folder / "whole_no_reset.txt", whole_run(times, 2.5e-3, -0.4e-3, reset=2e-6))
    slow = whole_run(times, 2.5e-3, -0.4e-3)
    slow["isupply"] = slow["isupply"] * (1 + 0.03 * (times > 1.2e-6))
    write_wrdata(folder / "whole_supply_step.txt", slow)
    write_wrdata(folder / "whole_unsettled.txt", whole_run(times, 2.5e-3, -0.4e-3, step=-0.2, tau=300e-9))
    swing = whole_run(times, 2.5e-3, -0.4e-3)
    pulses = np.zeros_like(times)
    for start, sign in ((1.18e-6, 1), (1.19e-6, -1), (1.23e-6, 1), (1.24e-6, -1)):
        pulses += sign * 0.03 * ((times > start) & (times < start + 5e-9))
    swing["isupply"] = swing["isupply"] * (1 + pulses)
    write_wrdata(folder / "whole_supply_swing.txt", swing)

    # Supply excursions: one as the mute releases at done, one late in the calibration and one
    # after the trimmed window
    glitch = whole_run(times, 2.5e-3, -0.4e-3)
    glitch["isupply"] = glitch["isupply"] * (1 + 0.03 * ((times > DONE_RISE) & (times < DONE_RISE + 20e-9)))
    write_wrdata(folder / "whole_done_glitch.txt", glitch)
    excursion = whole_run(times, 2.5e-3, -0.4e-3)
    excursion["isupply"] = excursion["isupply"] * (1 + 0.03 * ((times > 0.5e-6) & (times < 0.51e-6)))
    write_wrdata(folder / "whole_late_excursion.txt", excursion)
    after_window = whole_run(times, 2.5e-3, -0.4e-3)
    after_window["isupply"] = after_window["isupply"] * (1 + 0.03 * ((times > 0.9e-6) & (times < 0.91e-6)))
    write_wrdata(folder / "whole_settled_excursion.txt", after_window)
    muted_low = whole_run(times, 2.5e-3, -0.4e-3)
    muted_low["isupply"] = muted_low["isupply"] * (1 - 0.02 * (times < DONE_RISE))
    write_wrdata(folder / "whole_muted_low.txt", muted_low)
    missing = whole_run(times, 2.5e-3, -0.4e-3)
    del missing["vsupply"]
    write_wrdata(folder / "whole_no_vsupply.txt", missing)
    missing = whole_run(times, 2.5e-3, -0.4e-3)
    del missing["trim_code"]
    write_wrdata(folder / "whole_no_trim_code.txt", missing)

    # Readback faults: stuck at mid-scale, kept through the reset, both, one bit lost, half a code
    stuck = whole_run(times, 2.5e-3, -0.4e-3)
    stuck["trim_code"] = np.full_like(times, MID_SCALE)
    write_wrdata(folder / "whole_readback_stuck.txt", stuck)
    kept = whole_run(times, 2.5e-3, -0.4e-3)
    kept["trim_code"] = np.where(times >= DONE_RISE, FINAL_CODE, MID_SCALE)
    write_wrdata(folder / "whole_readback_kept.txt", kept)
    swapped = whole_run(times, 2.5e-3, -0.4e-3)
    swapped["trim_code"] = np.where((times >= DONE_RISE) & (times < RESET), MID_SCALE, FINAL_CODE)
    write_wrdata(folder / "whole_readback_swapped.txt", swapped)
    lost_bit = whole_run(times, 2.5e-3, -0.4e-3)
    lost_bit["trim_code"] = np.where((times >= DONE_RISE) & (times < RESET), FINAL_CODE - 1, MID_SCALE)
    write_wrdata(folder / "whole_readback_lost_bit.txt", lost_bit)
    half = whole_run(times, 2.5e-3, -0.4e-3)
    half["trim_code"] = half["trim_code"] + 0.5 * (times > DONE_RISE + 100e-9)
    write_wrdata(folder / "whole_readback_half.txt", half)
    lines = (folder / "whole.txt").read_text().splitlines(keepends=True)
    lines[1000] = lines[1000].replace("e-0", "O-0", 1)
    (folder / "whole_garbled.txt").write_text("".join(lines))
    return folder


def run_whole(run_post, run_dir, name, *extra):
    arguments = list(WHOLE)
    arguments[1] = name
    return run_post("whole_post.py", [*arguments, *extra], run_dir)


def test_known_run(run_post, run_dir):
    result = run_whole(run_post, run_dir, "whole.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.8), abs=0.05)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-0.4, abs=0.02)
    assert figures["cal_time_us"] == pytest.approx(1e6 * (DONE_RISE - EN_RISE), abs=0.002)
    assert figures["supply_current_ma"] == pytest.approx(1e3 * SUPPLY, abs=0.01)
    assert abs(figures["supply_drift_pct"]) < 0.01
    # 5% decays to the 1% band after tau ln 5
    assert figures["powerup_settling_us"] == pytest.approx(1e6 * SETTLE_TAU * math.log(5), abs=0.002)
    assert figures["trim_code"] == FINAL_CODE
    assert figures["readback_errors"] == 0


def test_swapped_signs(run_post, run_dir):
    result = run_whole(run_post, run_dir, "whole_swapped.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(-2.5, abs=0.02)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["powerup_settling_us"] == pytest.approx(1e6 * SETTLE_TAU * math.log(5), abs=0.002)


def test_mute_release_left_out(run_post, run_dir):
    figures = parse_figures(run_whole(run_post, run_dir, "whole_done_glitch.txt").stdout)
    assert figures["powerup_settling_us"] == pytest.approx(1e6 * SETTLE_TAU * math.log(5), abs=0.002)


def test_late_excursion_counts(run_post, run_dir):
    figures = parse_figures(run_whole(run_post, run_dir, "whole_late_excursion.txt").stdout)
    # The 10-period average stays above 1% until about 1.4 ns after the excursion ends
    assert figures["powerup_settling_us"] == pytest.approx(0.51 - 0.1 + 0.0014, abs=0.001)


def test_settled_across_mute_release(run_post, run_dir):
    figures = parse_figures(run_whole(run_post, run_dir, "whole_muted_low.txt").stdout)
    # Outside the band until done, inside from the trimmed window on, so the end of the gap counts
    resumed = DONE_RISE + 50e-9 + 5 / 2.44e9
    assert figures["powerup_settling_us"] == pytest.approx(1e6 * (resumed - RAMP_END), abs=0.001)


def test_excursion_after_trimmed_window_counts(run_post, run_dir):
    figures = parse_figures(run_whole(run_post, run_dir, "whole_settled_excursion.txt").stdout)
    assert figures["powerup_settling_us"] == pytest.approx(0.91 - 0.1 + 0.0014, abs=0.001)


def readback_failure(result):
    assert result.returncode == 1, result.stderr
    assert "trim_code differs from the DAC code" in result.stderr
    return parse_figures(result.stdout)


def test_readback_stuck_at_mid_scale(run_post, run_dir):
    figures = readback_failure(run_whole(run_post, run_dir, "whole_readback_stuck.txt"))
    assert figures["trim_code"] == MID_SCALE
    assert figures["readback_errors"] == 1


def test_readback_kept_through_reset(run_post, run_dir):
    figures = readback_failure(run_whole(run_post, run_dir, "whole_readback_kept.txt"))
    assert figures["trim_code"] == FINAL_CODE
    assert figures["readback_errors"] == 1


def test_readback_wrong_in_both_windows(run_post, run_dir):
    figures = readback_failure(run_whole(run_post, run_dir, "whole_readback_swapped.txt"))
    assert figures["trim_code"] == MID_SCALE
    assert figures["readback_errors"] == 2


def test_readback_one_bit_lost(run_post, run_dir):
    figures = readback_failure(run_whole(run_post, run_dir, "whole_readback_lost_bit.txt"))
    assert figures["trim_code"] == FINAL_CODE - 1
    assert figures["readback_errors"] == 1


def test_readback_not_a_code(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_readback_half.txt"), "not a 6-bit code")


def test_missing_readback_column(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_trim_code.txt"), "missing column trim_code")


def test_trimmed_window_past_reset(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_late.txt"), "inside the trimmed window")


def test_done_never_rises(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_done.txt"), "rising crossing")


def test_reset_never_comes(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_reset.txt"), "falling crossing")


def test_en_never_rises(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_en.txt"), "en never rises")


def test_supply_steps_in_window(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_supply_step.txt"), "has not settled")


def test_supply_still_settling(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_unsettled.txt"), "has not settled")


def test_supply_swings_in_window(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_supply_swing.txt"), "inside the window that sets it")


def test_reset_too_soon_for_supply(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_early_reset.txt"), "too soon after it rose")


def test_untrimmed_window_past_data(run_post, run_dir):
    arguments = list(WHOLE)
    arguments[6:8] = ["30n", "130n"]
    assert_fails(run_post("whole_post.py", arguments, run_dir), "does not hold the window")


def test_missing_column(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_vsupply.txt"), "missing column vsupply")


def test_missing_file(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "absent.txt"), "no such file")


def test_garbled_file(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_garbled.txt"), "is not a number")
