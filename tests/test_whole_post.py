"""Whole-circuit post script tests"""

import math

import numpy as np
import pytest

from conftest import assert_fails, ngspice_grid, parse_figures, write_wrdata

WHOLE = ["--file", "whole.txt", "--untrimmed", "250n", "350n", "--trimmed", "1.36u", "1.46u",
         "--f-if", "10meg", "--f-rf", "2.45g"]
EN_RISE = 350e-9
DONE_RISE = 1.262e-6


def edge(times, t_rise, high=1.2, width=1e-9):
    """A logic edge from 0 to high, a straight ramp of the given width."""
    return high * np.clip((times - t_rise) / width, 0.0, 1.0)


def whole_run(times, offset_before, offset_after, done_rise=DONE_RISE):
    """Whole-circuit waveforms with known offsets, a 28 mV IF over a 10 mV RF, and 8.3 mA."""
    trimmed = times >= done_rise
    offset = np.where(trimmed, offset_after, offset_before)
    vif = offset + 0.028 * np.sin(2 * math.pi * 10e6 * times + 0.4) + 0.05 * np.sin(2 * math.pi * 2.44e9 * times)
    vrf = 0.010 * np.cos(2 * math.pi * 2.45e9 * times)
    isupply = 8.3e-3 + 0.2e-3 * np.sin(2 * math.pi * 20e6 * times)
    return {"time": times, "vif": vif, "vrf": vrf, "en": edge(times, EN_RISE),
            "done": edge(times, done_rise), "isupply": isupply}


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    times = ngspice_grid(1.46e-6, 4e-12, 12e-12, seed=5)
    print(f"writing {len(times)} time points a file")
    write_wrdata(folder / "whole.txt", whole_run(times, 2.5e-3, -0.4e-3))
    write_wrdata(folder / "whole_swapped.txt", whole_run(times, -2.5e-3, 0.4e-3))
    late = whole_run(times, 2.5e-3, -0.4e-3, done_rise=1.40e-6)
    write_wrdata(folder / "whole_late.txt", late)
    never = whole_run(times, 2.5e-3, -0.4e-3)
    never["done"] = 0 * times
    write_wrdata(folder / "whole_no_done.txt", never)
    no_en = whole_run(times, 2.5e-3, -0.4e-3)
    no_en["en"] = 0 * times
    write_wrdata(folder / "whole_no_en.txt", no_en)
    missing = whole_run(times, 2.5e-3, -0.4e-3)
    del missing["isupply"]
    write_wrdata(folder / "whole_no_supply.txt", missing)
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
    assert figures["supply_current_ma"] == pytest.approx(8.3, abs=0.01)


def test_swapped_signs(run_post, run_dir):
    result = run_whole(run_post, run_dir, "whole_swapped.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(-2.5, abs=0.02)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.4, abs=0.02)


def test_done_after_trimmed_window(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_late.txt"), "after the trimmed window starts")


def test_done_never_rises(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_done.txt"), "crossing")


def test_en_never_rises(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_en.txt"), "en never rises")


def test_untrimmed_window_past_enable(run_post, run_dir):
    arguments = list(WHOLE)
    arguments[3:5] = ["300n", "400n"]
    assert_fails(run_post("whole_post.py", arguments, run_dir), "runs past the rise of en")


def test_missing_column(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_no_supply.txt"), "missing column isupply")


def test_missing_file(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "absent.txt"), "no such file")


def test_garbled_file(run_post, run_dir):
    assert_fails(run_whole(run_post, run_dir, "whole_garbled.txt"), "is not a number")
