"""Crossing table"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "crossings"))

import crossings_table  # noqa: E402
from scripts.records import read_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
CORNERS = ["hot_wcs", "cold_bcs"]


def write_run(folder, corner, bench, gain=10.17, status="met", stretch="met", stamp="3f2a9c1 2026-12-26",
              figures=None):
    """A run as make crossings leaves it: the signoff sim output, its stamp and its run folder."""
    (folder / corner).mkdir(parents=True, exist_ok=True)
    text = (CASES / f"{bench}.log").read_text()
    text = text.replace("CORNER", corner).replace("GAIN_STATUS", status).replace("STRETCH_STATUS", stretch)
    (folder / corner / f"{bench}.log").write_text(text.replace("GAIN", f"{gain:g}"))
    (folder / corner / f"{bench}.stamp").write_text(stamp + "\n")

    # Print the figures where the deck or command prints them
    base = folder / corner / f"{bench}.run" / "spec" / bench
    if bench == "trim_search":
        for sample in (1, 2, 3):
            run = base / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(f"offset_trimmed_mv = {sample * 0.4}\n")
        return
    run = base / corner
    run.mkdir(parents=True)
    lines = ["ief_p_min           =  1.367431e-03 at=  2.736171e-07"]
    lines += [f"{name} = {value}" for name, value in (figures or {"vce_max_v": 0.881, "supply_current_ma": 8.07,
                                                                   "tail_min_v": 0.383, "quad_vbc_max_v": 0.164,
                                                                   "follower_min_ma": 1.37}).items()]
    (run / "run.log").write_text("\n".join(lines) + "\n")


def lines_of(folder, benches=("conversion", "trim_search")):
    return crossings_table.crossing_lines(folder, CORNERS, list(benches), CONFIG, samples=3, root=CASES)


def find(lines, corner, key):
    found = [line for line in lines if line["corner"] == corner and (line["row"] or line["figure"]) == key]
    assert len(found) == 1
    return found[0]


def test_verdicts_and_figures_read_as_printed(tmp_path):
    for corner in CORNERS:
        write_run(tmp_path, corner, "conversion", gain=10.17 if corner == "hot_wcs" else 9.52,
                  stretch="met" if corner == "hot_wcs" else "missed")
        write_run(tmp_path, corner, "trim_search")
    lines = lines_of(tmp_path)

    gain = find(lines, "hot_wcs", "gain")
    assert (gain["value"], gain["unit"], gain["bound"], gain["verdict"]) == ("10.17", "dB", "at least 8", "met")
    assert (gain["figure"], gain["bench"], gain["view"]) == ("gain_db", "conversion", "extracted")
    assert (gain["commit"], gain["date"]) == ("3f2a9c1", "2026-12-26")
    assert find(lines, "cold_bcs", "gain")["value"] == "9.52"
    assert find(lines, "cold_bcs", "gain_stretch")["verdict"] == "missed, stretch"

    # The worst sample is signoff's, and the printed figures keep their text
    trimmed = find(lines, "hot_wcs", "offset_trimmed_mismatch")
    assert (trimmed["value"], trimmed["sample"], trimmed["bound"]) == ("1.24", "3", "at most 6")
    assert trimmed["view"] == "core, lo_buffer extracted, bias schematic"
    assert find(lines, "hot_wcs", "offset_untrimmed_mismatch")["verdict"] == "measured, stretch"
    tail = find(lines, "hot_wcs", "tail_min_v")
    assert (tail["value"], tail["unit"], tail["verdict"], tail["row"]) == ("0.383", "V", "printed", "")


@pytest.mark.parametrize("statuses", [("met", "missed"), ("missed", "met")])
def test_verdicts_follow_their_corner_in_both_orders(tmp_path, statuses):
    for corner, status in zip(CORNERS, statuses):
        write_run(tmp_path, corner, "conversion", status=status)
    lines = lines_of(tmp_path, ["conversion"])
    assert [find(lines, corner, "gain")["verdict"] for corner in CORNERS] == list(statuses)
    missed = [corner for corner, status in zip(CORNERS, statuses) if status == "missed"]
    assert crossings_table.format_table(lines, CORNERS).splitlines()[1].endswith(missed[0])


def test_row_lines_read_alike_in_either_order(tmp_path):
    write_run(tmp_path, "hot_wcs", "conversion")
    log = tmp_path / "hot_wcs" / "conversion.log"
    forward = crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)
    lines = log.read_text().splitlines()
    log.write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n")
    backward = crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)
    assert sorted(map(str, forward)) == sorted(map(str, backward))


@pytest.mark.parametrize("old, new, message", [
    ("row gain, met on the schematic: 10.17 dB (at least 8) at hot_wcs\n", "", "no row line for gain"),
    ("row gain, met on the schematic: 10.17 dB", "row gain, not measured: the deck failed; dB", "not measured"),
    ("10.17 dB (at least 8)", "10.1x dB (at least 8)", "cannot read"),
    ("(at least 8) at hot_wcs", "at least 8 at hot_wcs", "cannot read"),
    ("row gain, met", "row gain, passed", "cannot read"),
    ("(at least 8) at hot_wcs", "(at least 8) at cold_bcs", "not at hot_wcs"),
    ("row gain_stretch", "row gain_wide", "no \\[\\[spec\\]\\] row gain_wide"),
    ("Not a sign-off. Configured netlists;", "Not a sign-off. Some netlists;", "cannot read"),
    ("Not a sign-off.", "Done.", "which cells stayed schematic"),
])
def test_garbled_or_missing_row_lines_fail(tmp_path, old, new, message):
    write_run(tmp_path, "hot_wcs", "conversion")
    log = tmp_path / "hot_wcs" / "conversion.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)


def test_row_judged_twice_fails(tmp_path):
    write_run(tmp_path, "hot_wcs", "conversion")
    log = tmp_path / "hot_wcs" / "conversion.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join([lines[0], lines[1], *lines[1:]]) + "\n")
    with pytest.raises(crossings_table.TableError, match="twice"):
        crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)


@pytest.mark.parametrize("stamp, message", [(None, "no such stamp"), ("3f2a9c1", "cannot read the stamp"),
                                            ("3f2a9c1 26.12.2026", "cannot read the stamp")])
def test_run_without_its_commit_fails(tmp_path, stamp, message):
    write_run(tmp_path, "hot_wcs", "conversion")
    path = tmp_path / "hot_wcs" / "conversion.stamp"
    if stamp is None:
        path.unlink()
    else:
        path.write_text(stamp + "\n")
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)


def test_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, "hot_wcs", "conversion")
    (tmp_path / "hot_wcs" / "conversion.log").unlink()
    code = crossings_table.main([str(tmp_path), "--corners", "hot_wcs", "--benches", "conversion",
                                 "--config", str(CONFIG), "--record", str(tmp_path / "crossings.csv")])
    assert code == 1
    assert "did not finish" in capsys.readouterr().err
    assert not (tmp_path / "crossings.csv").exists()


@pytest.mark.parametrize("figures, message", [
    ({"vce_max_v": 0.881, "supply_current_ma": 8.07, "tail_min_v": 0.383, "quad_vbc_max_v": 0.164},
     "no follower_min_ma"),
    ({"vce_max_v": "0.8.81", "supply_current_ma": 8.07}, "not a number"),
    ({"vce_max_v": "nan", "supply_current_ma": 8.07}, "not a number"),
])
def test_missing_or_garbled_printed_figure_fails(tmp_path, figures, message):
    write_run(tmp_path, "hot_wcs", "conversion", figures=figures)
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["conversion"], CONFIG, root=CASES)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, "hot_wcs", "trim_search")
    run = tmp_path / "hot_wcs" / "trim_search.run" / "spec" / "trim_search" / "hot_wcs_sample_3"
    (run / "command.log").unlink()
    run.rmdir()
    with pytest.raises(crossings_table.TableError, match="2 samples"):
        crossings_table.read_samples(tmp_path, "hot_wcs", "trim_search", 3)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(crossings_table.TableError, match="lo_step"):
        crossings_table.crossing_lines(tmp_path, ["hot_wcs"], ["lo_step"], CONFIG, root=CASES)


def test_record_reads_back_with_its_runs(tmp_path, capsys):
    write_run(tmp_path, "hot_wcs", "conversion", stamp="3f2a9c1 2026-12-26")
    write_run(tmp_path, "cold_bcs", "conversion", status="missed", stamp="3f2a9c1-dirty 2026-12-27")
    record = tmp_path / "crossings.csv"
    code = crossings_table.main([str(tmp_path), "--corners", *CORNERS, "--benches", "conversion",
                                 "--config", str(CONFIG), "--record", str(record)])
    captured = capsys.readouterr()
    assert code == 0
    assert "1 missed (gain at cold_bcs)" in captured.err
    table = read_table(record, crossings_table.COLUMNS)
    assert len(table.rows) == 2 * (2 + 5)
    assert table.run == "3f2a9c1 of 2026-12-26; 3f2a9c1-dirty of 2026-12-27"
    assert record.read_text().startswith("corner,bench,row,figure,")


def test_chosen_runs_make_a_partial_record(tmp_path):
    write_run(tmp_path, "hot_wcs", "conversion")
    write_run(tmp_path, "hot_wcs", "trim_search")
    write_run(tmp_path, "cold_bcs", "conversion", status="missed")
    record = tmp_path / "crossings.csv"
    code = crossings_table.main([str(tmp_path), "--corners", *CORNERS, "--runs", "hot_wcs/conversion",
                                 "hot_wcs/trim_search", "cold_bcs/conversion", "--config", str(CONFIG),
                                 "--samples", "3", "--record", str(record)])
    assert code == 0
    rows = read_table(record, crossings_table.COLUMNS).rows
    assert [(row["corner"], row["bench"]) for row in rows if row["row"] == "gain"] == [
        ("hot_wcs", "conversion"), ("cold_bcs", "conversion")]
    assert {row["bench"] for row in rows if row["corner"] == "cold_bcs"} == {"conversion"}


@pytest.mark.parametrize("runs, message", [
    (["hot_wcs"], "not CORNER/BENCH"),
    (["hot_wcs/conversion/x"], "not CORNER/BENCH"),
    (["hot_wcs/conversion", "hot_wcs/conversion"], "given twice"),
])
def test_garbled_runs_fail(runs, message):
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.parse_runs(runs)
