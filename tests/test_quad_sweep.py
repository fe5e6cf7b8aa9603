"""Quad sweep scripts"""

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "sweep"))

import quad_point  # noqa: E402
import quad_table  # noqa: E402
from scripts.records import read_table  # noqa: E402

SINK = "sg13_hv_nmos w=520u l=1u ng=52 as=102p ad=98.8p ps=560u pd=540u"


def netlist(count=6, odd_device=None):
    """A netlist in the form that signoff writes, with count instances a quad transistor."""
    lines = [".subckt bias iref vcc vss vb_lo", "xrr_1 vcc rep_mid vss rsil w=1u l=180.8u"]
    lines += [f"xqr{index} vb_lo vb_lo rep_e vss npn13G2 nx=10" for index in range(1, count + 1)]
    lines += [".ends bias", ".subckt lo_buffer lo_p lo_n vb_ef vcc vss wires=1",
              f"xsk_p ef_p vb_ef vss vss {SINK}", f"xsk_n ef_n vb_ef vss vss {SINK}",
              ".ends lo_buffer", ".subckt quad in_p in_n lo_p lo_n if_p if_n vcc vss wires=1"]
    nets = {1: "if_p lo_p in_p", 2: "if_n lo_n in_p", 3: "if_n lo_p in_n", 4: "if_p lo_n in_n"}
    for device, net in nets.items():
        for suffix in "abcdefghi"[:count]:
            size = "nx=8" if (device, suffix) == odd_device else "nx=10"
            lines.append(f"xq{device}{suffix} {net} vss npn13G2 {size}")
    lines += [".ends quad"]
    return "\n".join(lines) + "\n"


def lines_starting(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("count, units", [(4, 35), (9, 78)])
def test_rescale_scales_quad_sinks_and_replica(count, units):
    text, sink_ma = quad_point.rescale_netlist(netlist(), count)
    assert len(lines_starting(text, "xq1")) == count
    assert len(lines_starting(text, "xq4")) == count
    assert len(lines_starting(text, "xqr")) == count
    assert all(line.endswith("nx=10") for line in lines_starting(text, "xq"))
    sink = lines_starting(text, "xsk_p")[0]
    assert f"w={10 * units}u" in sink and f"ng={units}" in sink
    assert sink_ma == pytest.approx(0.05 * units)


def test_rescale_back_from_seven_keeps_the_first_cut():
    seven, _ = quad_point.rescale_netlist(netlist(), 7)
    six, sink_ma = quad_point.rescale_netlist(seven, 6)
    assert len(lines_starting(six, "xq2")) == 6
    assert sink_ma == pytest.approx(2.6)


def test_sink_diffusion_matches_the_first_cut():
    line = quad_point.sink_line("xsk_p", "ef_p vb_ef vss vss", 52)
    assert "as=102.6p" in line and "ad=98.8p" in line
    assert "ps=560.5u" in line and "pd=539.8u" in line


def test_rescale_refuses_unequal_instances():
    with pytest.raises(quad_point.SweepError, match="differ"):
        quad_point.rescale_netlist(netlist(odd_device=(3, "b")), 7)


def test_rescale_refuses_a_missing_block():
    text = netlist().replace(".subckt lo_buffer", "* lo_buffer")
    with pytest.raises(quad_point.SweepError, match="lo_buffer"):
        quad_point.rescale_netlist(text, 7)


def test_rescale_refuses_a_replica_count_unlike_the_quad():
    text = netlist().replace("xqr6 vb_lo vb_lo rep_e vss npn13G2 nx=10\n", "")
    with pytest.raises(quad_point.SweepError, match="replica"):
        quad_point.rescale_netlist(text, 7)


def test_bench_deck_scales_cje_and_keeps_mixer_analog(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("a bench\n.include circuit/mixer_analog.spice\n.include circuit/core.spice\n"
                    ".include benches/conversion_stimulus.spice\n"
                    "xcje1 0 cje_b cje_e 0 npn13G2 Nx=10\nxcje2 0 cje_b cje_e 0 npn13G2 Nx=10\n"
                    "let value = 1/(6*@q.x[gx])\n.end\n")
    text = quad_point.bench_deck(deck, "HEADER", "CELLS", 5, substitutions=(("1/(6*", "1/(5*"),))
    assert text.splitlines()[:3] == ["a bench", ".include HEADER", ".include CELLS"]
    assert f".include {ROOT / 'circuit/mixer_analog.spice'}" in text
    assert "circuit/core.spice" not in text
    assert len(lines_starting(text, "xcje")) == 5
    assert "1/(5*@q" in text


def test_bench_deck_refuses_a_stray_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("a bench\n.include /elsewhere/models.lib\n.end\n")
    with pytest.raises(quad_point.SweepError, match="unexpected include"):
        quad_point.bench_deck(deck, "HEADER", "CELLS", 5)


def test_parse_figures_reads_and_refuses():
    figures = quad_point.parse_figures("noise\nsupply_current_ma = 8.36\ngain_db = -1.5\n",
                                       ("supply_current_ma", "gain_db"))
    assert figures == {"supply_current_ma": 8.36, "gain_db": -1.5}
    with pytest.raises(quad_point.SweepError, match="no value for gain_db"):
        quad_point.parse_figures("supply_current_ma = 8.36\n", ("supply_current_ma", "gain_db"))
    with pytest.raises(quad_point.SweepError, match="nan"):
        quad_point.parse_figures("gain_db = nan\n", ("gain_db",))


def result_line(count, **changes):
    figures = {figure: 1.0 for _, figure, _ in quad_table.COLUMNS}
    figures["count"] = count
    figures.update(changes)
    return f"quad_{count} tt: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def test_table_reads_a_point(tmp_path):
    log = tmp_path / "quad_7.log"
    log.write_text("Not a sign-off.\n" + result_line(7, gain_db=9.52, iip3_dbm=-1.25) + "\n")
    point = quad_table.read_point(log, 7)
    assert point["gain_db"] == 9.52 and point["iip3_dbm"] == -1.25
    table = quad_table.format_table([point, quad_table.read_point(log, 7)])
    assert "9.52" in table and "-1.25" in table
    assert len(table.splitlines()) == 6


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "no result line"),
    (result_line(5), "no result line"),
    (result_line(7).replace("gain_db=1.0, ", ""), "no value for gain_db"),
    (result_line(7, gain_db="x9.1"), "not a number"),
    (result_line(7, nf_ssb_db=float("nan")), "nf_ssb_db is nan"),
])
def test_table_refuses_bad_logs(tmp_path, text, message):
    log = tmp_path / "quad_7.log"
    if text is not None:
        log.write_text(text + "\n")
    with pytest.raises(quad_table.TableError, match=message):
        quad_table.read_point(log, 7)


def write_points(folder, counts, stamp="3f2a9c1 2026-12-26"):
    for count in counts:
        (folder / f"quad_{count}.log").write_text(result_line(count, gain_db=12.0 - count / 4) + "\n")
        (folder / f"quad_{count}.stamp").write_text(stamp + "\n")


def test_record_marks_the_drawn_point(tmp_path):
    write_points(tmp_path, (5, 6, 7))
    quad = tmp_path / "quad.spice"
    quad.write_text(netlist(count=6))
    record = tmp_path / "quad_sweep.csv"
    assert quad_table.main([str(tmp_path), "5", "6", "7", "--record", str(record), "--quad", str(quad)]) == 0
    table = read_table(record, quad_table.RECORD_COLUMNS)
    assert [(row["instances"], row["gain_db"], row["drawn"]) for row in table.rows] == [
        ("5", "10.75", ""), ("6", "10.50", "yes"), ("7", "10.25", "")]
    assert table.run == "3f2a9c1 of 2026-12-26"
    assert table.columns[:3] == ["instances", "emitter_length_um", "sink_ma"]
    assert table.columns[-3:] == ["drawn", "commit", "date"]


@pytest.mark.parametrize("change, message", [
    ("drawn 9", "drawn with 9 instances"),
    ("no stamp", "no such stamp"),
    ("no netlist", "no such netlist"),
])
def test_record_refuses_a_point_without_its_run(tmp_path, capsys, change, message):
    write_points(tmp_path, (5, 6))
    quad = tmp_path / "quad.spice"
    quad.write_text(netlist(count=9 if change == "drawn 9" else 6))
    if change == "no stamp":
        (tmp_path / "quad_6.stamp").unlink()
    if change == "no netlist":
        quad.unlink()
    record = tmp_path / "quad_sweep.csv"
    assert quad_table.main([str(tmp_path), "5", "6", "--record", str(record), "--quad", str(quad)]) == 1
    assert message in capsys.readouterr().err
    assert not record.exists()


@pytest.mark.parametrize("name, message", [
    ("noise_failed_op.log", "'operating point' failed"),
    ("noise_stopped.log", "stopped before 'done'"),
])
def test_point_refuses_a_failed_noise_run(name, message):
    quad_point.check_noise_log((CASES / "noise_clean.log").read_text())
    with pytest.raises(quad_point.SweepError, match=message):
        quad_point.check_noise_log((CASES / name).read_text())
