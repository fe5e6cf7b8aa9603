"""Crossing table"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "crossings"))

import crossings_table  # noqa: E402

CONVERSION = {"gain_db": 9.1, "vce_max_v": 0.88, "supply_current_ma": 8.2, "tail_min_v": 0.72,
              "quad_vbc_max_v": 0.12, "follower_min_ma": 1.4}


def write_run(folder, corner, bench, samples):
    """A run as make crossings leaves it: the signoff sim output and its run folder."""
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{bench}.log").write_text(f"{bench} {corner}: done\n")
    base = folder / corner / f"{bench}.run" / "spec" / bench
    for index, figures in enumerate(samples, start=1):
        run = base / (corner if len(samples) == 1 and bench not in crossings_table.SAMPLED
                      else f"{corner}_sample_{index}")
        run.mkdir(parents=True)
        lines = ["ief_p_min           =  1.367431e-03 at=  2.736171e-07"]
        lines += [f"{name} = {value}" for name, value in figures.items()]
        # a command bench prints into command.log, a deck into run.log
        log = "command.log" if bench == "trim_search" else "run.log"
        (run / log).write_text("\n".join(lines) + "\n")


def corners_with(folder, gains, vces, trimmed):
    for corner, gain, vce, offsets in zip(("hot_wcs", "cold_bcs"), gains, vces, trimmed):
        write_run(folder, corner, "conversion", [dict(CONVERSION, gain_db=gain, vce_max_v=vce)])
        write_run(folder, corner, "trim_search",
                  [{"offset_untrimmed_mv": 3.0, "offset_trimmed_mv": offset} for offset in offsets])


def rows(folder):
    table = crossings_table.crossing_table(folder, ["hot_wcs", "cold_bcs"], ["conversion", "trim_search"], 3)
    return {row["title"]: row for row in table}


def test_values_read_as_printed(tmp_path):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5, 0.4), (0.3, 0.2, 0.1)))
    table = rows(tmp_path)
    assert table["Conversion gain (dB)"]["values"] == [9.1, 8.6]
    assert table["Highest npn Vce (V)"]["values"] == [0.88, 1.21]
    assert table["Offset after trim, worst sample (mV)"]["values"] == [2.5, 0.3]


@pytest.mark.parametrize("gains, vces", [((9.1, 8.6), (0.88, 1.21)), ((8.6, 9.1), (1.21, 0.88))])
def test_worst_in_both_orders(tmp_path, gains, vces):
    corners_with(tmp_path, gains, vces, ((1.0, 2.5, 0.4), (0.3, 5.5, 0.1)))
    table = rows(tmp_path)
    assert table["Conversion gain (dB)"]["worst"] == 8.6
    assert table["Highest npn Vce (V)"]["worst"] == 1.21
    assert table["Offset after trim, worst sample (mV)"]["worst"] == 5.5


def test_miss_against_each_sense_of_bound(tmp_path):
    corners_with(tmp_path, (9.1, 7.9), (1.6, 1.2), ((1.0, 6.5, 0.4), (0.3, 0.2, 0.1)))
    table = rows(tmp_path)
    assert not table["Conversion gain (dB)"]["met"]
    assert not table["Highest npn Vce (V)"]["met"]
    assert not table["Offset after trim, worst sample (mV)"]["met"]
    assert table["Quad Vbc, highest (V)"]["met"]
    assert table["Supply current (mA)"]["met"] is None


def test_negative_bound_judged_by_sign(tmp_path):
    for corner, gain in (("hot_wcs", -44.0), ("cold_bcs", -29.0)):
        write_run(tmp_path, corner, "psrr", [{"supply_gain_db": gain - shift} for shift in (0.0, 3.0, 6.0)])
    table = crossings_table.crossing_table(tmp_path, ["hot_wcs", "cold_bcs"], ["psrr"], 3)
    assert table[0]["values"] == [-44.0, -29.0]
    assert table[0]["worst"] == -29.0
    assert not table[0]["met"]


def test_missing_log_fails(tmp_path, capsys):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5, 0.4), (0.3, 0.2, 0.1)))
    (tmp_path / "cold_bcs" / "conversion.log").unlink()
    code = crossings_table.main([str(tmp_path), "--corners", "hot_wcs", "cold_bcs",
                                 "--benches", "conversion", "trim_search"])
    assert code == 1
    assert "did not finish" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5, 0.4), (0.3, 0.2, 0.1)))
    run = tmp_path / "hot_wcs" / "conversion.run" / "spec" / "conversion" / "hot_wcs" / "run.log"
    run.write_text(run.read_text().replace("gain_db", "gain"))
    with pytest.raises(crossings_table.TableError, match="no gain_db"):
        rows(tmp_path)


def test_missing_sample_fails(tmp_path):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5), (0.3, 0.2, 0.1)))
    with pytest.raises(crossings_table.TableError, match="2 samples"):
        rows(tmp_path)


@pytest.mark.parametrize("text", ["9.3.9", "nan", "9.1_0"])
def test_garbled_number_fails(tmp_path, text):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5, 0.4), (0.3, 0.2, 0.1)))
    run = tmp_path / "cold_bcs" / "conversion.run" / "spec" / "conversion" / "cold_bcs" / "run.log"
    run.write_text(run.read_text().replace("gain_db = 8.6", f"gain_db = {text}"))
    with pytest.raises(crossings_table.TableError):
        rows(tmp_path)


def test_prefix_corner_is_not_read(tmp_path):
    write_run(tmp_path, "ff_hot", "conversion", [CONVERSION])
    other = tmp_path / "ff_hot" / "conversion.run" / "spec" / "conversion" / "ff_hot_3v0"
    other.mkdir()
    (other / "run.log").write_text("gain_db = 1.0\n")
    table = crossings_table.crossing_table(tmp_path, ["ff_hot"], ["conversion"])
    assert table[0]["values"] == [9.1]


def test_table_prints_every_corner(tmp_path, capsys):
    corners_with(tmp_path, (9.1, 8.6), (0.88, 1.21), ((1.0, 2.5, 0.4), (0.3, 0.2, 0.1)))
    code = crossings_table.main([str(tmp_path), "--corners", "hot_wcs", "cold_bcs",
                                 "--benches", "conversion", "trim_search", "--samples", "3"])
    out = capsys.readouterr().out
    assert code == 0
    assert "hot_wcs" in out and "cold_bcs" in out
    assert "8.60" in out and "1.210" in out
