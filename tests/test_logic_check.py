# Calibration logic runner tests

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic_check.py"
spec = importlib.util.spec_from_file_location("logic_check", SCRIPT)
logic_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_check)

BENCH_OUTPUT = """tb_cal_sar: reset
tb_cal_sar: offset sweep
FAIL at 2426 ns: sweep -70000 uV: edge 19 mute 1
tb_cal_sar: 449 calibrations, 52786 checks
failures = 12
/work/logic/tb_cal_sar.sv:246: $finish called at 627826000 (1ps)
"""

RESET_OUTPUT = """tb_reset: release with en high
tb_reset: 238 checks
reset_unknowns = 0
"""


def test_reads_counts():
    assert logic_check.parse_count(BENCH_OUTPUT, "failures") == 12
    assert logic_check.parse_count(RESET_OUTPUT, "reset_unknowns") == 0
    assert logic_check.parse_count("failures=7\n", "failures") == 7


def test_reads_each_name_apart():
    text = "reset_unknowns = 4\nfailures = 9\n"
    assert logic_check.parse_count(text, "failures") == 9
    assert logic_check.parse_count(text, "reset_unknowns") == 4


@pytest.mark.parametrize("text", [
    "",
    "tb_cal_sar: 449 calibrations, 52786 checks\n",
    "reset_unknowns = 0\n",
    "total failures = 0\n",
    "FAIL at 10 ns: failures = 0 expected\n",
])
def test_missing_line_fails(text):
    with pytest.raises(logic_check.CheckError):
        logic_check.parse_count(text, "failures")


@pytest.mark.parametrize("text", [
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0.5\n",
    "failures = 3 of 4\n",
    "failures = 1e3\n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_line_fails(text):
    with pytest.raises(logic_check.CheckError):
        logic_check.parse_count(text, "failures")


def test_exit_status_must_agree():
    assert logic_check.read_result("tb_cal_sar", "failures", 1, "failures = 3\n") == 3
    assert logic_check.read_result("tb_cal_sar", "failures", 0, "failures = 0\n") == 0
    for returncode, text in [(1, "failures = 0\n"), (0, "failures = 3\n"), (-11, "failures = 0\n"), (1, "")]:
        with pytest.raises(logic_check.CheckError):
            logic_check.read_result("tb_cal_sar", "failures", returncode, text)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic_check.main([str(tmp_path / "build")]) == 1
    output = capsys.readouterr().out
    assert "iverilog is not on the PATH" in output
    assert "failures =" not in output


def test_source_tree_refused(capsys):
    assert logic_check.main([str(SCRIPT.parent.parent / "logic")]) == 1
    assert "source tree" in capsys.readouterr().out
