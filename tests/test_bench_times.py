"""Run times from signoff's run folders"""

import os

import pytest

from scripts import bench_times


def make_run(root, relative, start, end):
    folder = root / relative
    folder.mkdir(parents=True)
    first, last = folder / "run.log.cmd", folder / "run.log"
    first.write_text("ngspice -b run.sp\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))
    return folder


def test_known_times(tmp_path):
    print("timing three runs of two benches")
    make_run(tmp_path, "mixer/spec/conversion/tt", 1000, 1150)
    make_run(tmp_path, "mixer/spec/conversion/ff_hot", 2000, 2090)
    make_run(tmp_path, "mixer/spec/psrr/tt_sample_1", 3000, 3004)
    table = bench_times.collect(tmp_path)
    assert sorted(table[("mixer", "conversion")]) == pytest.approx([90, 150])
    assert table[("mixer", "psrr")] == pytest.approx([4])


def test_a_link_to_an_older_file_does_not_count(tmp_path):
    print("timing a run whose folder links a file built 2000 s before it")
    folder = make_run(tmp_path, "mixer/spec/whole/tt", 3000, 3700)
    built = tmp_path / "cal_cosim.vvp"
    built.write_text("compiled\n")
    os.utime(built, (1000, 1000))
    (folder / "cosim4479").symlink_to(built)
    assert bench_times.collect(tmp_path)[("mixer", "whole")] == pytest.approx([700])


def test_both_orders_give_the_same_span(tmp_path, capsys):
    print("timing the same two runs written in either order")
    make_run(tmp_path, "a/spec/whole/tt", 0, 600)
    make_run(tmp_path, "a/spec/whole/ss_cold", 0, 300)
    make_run(tmp_path, "b/spec/whole/ss_cold", 0, 600)
    make_run(tmp_path, "b/spec/whole/tt", 0, 300)
    assert bench_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| `a` | `whole` | 2 | 300 to 600 | 15.0 |" in out
    assert "| `b` | `whole` | 2 | 300 to 600 | 15.0 |" in out
    assert "run minutes in all: 30.0" in out


def test_fault_runs_are_named(tmp_path):
    make_run(tmp_path, "mixer/faults/emitter_width/spec/model/tt", 0, 60)
    table = bench_times.collect(tmp_path)
    assert list(table) == [("mixer", "faults/emitter_width/spec: model")]


def test_missing_or_bare_input_fails(tmp_path):
    print("reading an empty folder, a missing one and a run with one file")
    assert bench_times.main([str(tmp_path)]) == 1
    assert bench_times.main([str(tmp_path / "none")]) == 1
    folder = tmp_path / "mixer/spec/conversion/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(tmp_path)
