"""Corner table from make corners logs"""

import shutil
from pathlib import Path

import pytest

from scripts import corners_report

CASES = Path(__file__).parent / "cases" / "corners"


def table(folder=CASES):
    runs = []
    for name in ("conversion", "two_tone", "whole", "trim_search"):
        runs += corners_report.parse_log((folder / f"{name}.log").read_text())
    return corners_report.corner_table(runs, -25.0)


def test_intercepts_and_slope_known_answer():
    tt = table()["tt"]
    assert tt["iip3_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert tt["iip3_low_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert tt["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_nominal_supply_run_is_read_not_the_3v6_one():
    rows = table()
    assert rows["tt"]["whole_untrimmed_mv"] == pytest.approx(1.36)
    assert rows["ff_hot"]["whole_trimmed_mv"] == pytest.approx(1.29)


def test_worst_sample_by_magnitude_in_both_orders():
    rows = table()
    assert rows["ss_cold"]["search_untrimmed_max_mv"] == pytest.approx(12.95)
    assert rows["ss_cold"]["search_trimmed_max_mv"] == pytest.approx(3.25)
    assert rows["tt"]["search_trimmed_max_mv"] == pytest.approx(2.7)


def test_missing_log_fails(tmp_path):
    for name in ("conversion", "two_tone", "whole"):
        shutil.copy(CASES / f"{name}.log", tmp_path)
    assert corners_report.main([str(tmp_path)]) == 1


def test_missing_corner_fails(tmp_path):
    for name in ("conversion", "two_tone", "whole", "trim_search"):
        shutil.copy(CASES / f"{name}.log", tmp_path)
    text = (tmp_path / "conversion.log").read_text().replace("conversion ff_hot", "conversion other")
    (tmp_path / "conversion.log").write_text(text)
    assert corners_report.main([str(tmp_path)]) == 1


def test_garbled_number_fails():
    with pytest.raises(corners_report.ReportError):
        corners_report.parse_log("conversion tt: gain_db=9.3.9")


def test_figures_that_signoff_left_out_are_counted_not_read():
    runs = corners_report.parse_log("conversion tt: vce_max_v=0.95, gain_db=10.565 and 5 more")
    assert runs[0]["figures"] == {"vce_max_v": 0.95, "gain_db": 10.565}
    with pytest.raises(corners_report.ReportError, match="no conversion.if_amplitude_mv"):
        corners_report.one(runs, "conversion", "tt", "if_amplitude_mv")


def test_a_count_that_is_not_at_the_end_fails():
    with pytest.raises(corners_report.ReportError):
        corners_report.parse_log("conversion tt: gain_db=10.565 and 5 more, vce_max_v=0.95")


def test_mismatch_spread_gives_the_worst_magnitude_in_both_orders():
    for line, worst in (("trim_search tt mismatch: offset_trimmed_mv=-2.5..1.25(sigma 0.8)", 2.5),
                        ("trim_search tt mismatch: offset_trimmed_mv=-1.25..2.5(sigma 0.8)", 2.5)):
        runs = corners_report.parse_log(line)
        assert max(abs(value) for value in
                   corners_report.pick(runs, "trim_search", "tt", "offset_trimmed_mv")) == worst


def test_garbled_spread_fails():
    with pytest.raises(corners_report.ReportError):
        corners_report.parse_log("trim_search tt mismatch: offset_trimmed_mv=-2.5..(sigma 0.8)")


def test_lower_power_that_did_not_take_fails(tmp_path):
    for name in ("conversion", "two_tone", "whole", "trim_search"):
        shutil.copy(CASES / f"{name}.log", tmp_path)
    text = (tmp_path / "two_tone.log").read_text().replace("fund_mv=50", "fund_mv=100")
    (tmp_path / "two_tone.log").write_text(text)
    assert corners_report.main([str(tmp_path)]) == 1


def test_report_prints_every_corner(capsys):
    assert corners_report.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert f"| {corner} |" in out


def seed_logs(folder=CASES):
    logs = {}
    for bench in ("trim_search", "psrr"):
        logs[(bench, "own")] = (folder / f"{bench}.log").read_text()
        logs[(bench, "second")] = (folder / f"{bench}_seed.log").read_text()
    return logs


def test_seed_table_worst_samples_in_both_orders():
    # psrr: the highest gain is the worst, read from a spread and from samples in either order
    seeds = corners_report.seed_table(seed_logs())
    print(f"seed table: {seeds}")
    assert seeds[("psrr", "own", "tt")] == pytest.approx(-40.3)
    assert seeds[("psrr", "second", "tt")] == pytest.approx(-41.0)
    assert seeds[("psrr", "second", "ss_cold")] == pytest.approx(-39.9)
    assert seeds[("psrr", "second", "ff_hot")] == pytest.approx(-44.0)
    # trim search: the largest magnitude, whatever its sign
    assert seeds[("trim_search", "own", "ss_cold")] == pytest.approx(3.25)
    assert seeds[("trim_search", "second", "ss_cold")] == pytest.approx(4.5)
    assert seeds[("trim_search", "second", "tt")] == pytest.approx(1.0)


def test_seed_table_fails_on_a_missing_corner():
    logs = seed_logs()
    logs[("psrr", "second")] = "psrr tt sample 1: supply_gain_db=-47.5\n"
    with pytest.raises(corners_report.ReportError, match="no psrr.supply_gain_db at ss_cold"):
        corners_report.seed_table(logs)
