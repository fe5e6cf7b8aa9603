"""Failed analyses in an ngspice log"""

import pytest

from conftest import CASES
from scripts import ngspice_log


def case(name):
    return (CASES / name).read_text()


def test_clean_log_passes():
    text = case("noise_clean.log")
    assert ngspice_log.failed_analysis(text) is None
    ngspice_log.check_log(text, "done")


def test_failed_operating_point_is_named():
    analysis, line = ngspice_log.failed_analysis(case("noise_failed_op.log"))
    assert analysis == "operating point"
    assert line == "Warning: source stepping failed"


def test_first_failure_wins_in_either_order():
    text = "analysis: first\nError: no such vector v1\nanalysis: second\ndoAnalyses: TRAN:  Timestep too small\n"
    assert ngspice_log.failed_analysis(text)[0] == "first"
    swapped = "analysis: first\ndoAnalyses: TRAN:  Timestep too small\nanalysis: second\nError: no such vector v1\n"
    assert ngspice_log.failed_analysis(swapped) == ("first", "doAnalyses: TRAN:  Timestep too small")


def test_failure_before_any_marker_is_the_set_up():
    assert ngspice_log.failed_analysis("Error on line 12\nanalysis: op\n")[0] == "set-up"


@pytest.mark.parametrize("name, message", [
    ("noise_failed_op.log", "'operating point' failed"),
    ("noise_stopped.log", "stopped before 'done' (the last was 'state B noise')"),
    ("noise_no_vector.log", "'LO amplitude' failed: Error: no such vector"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(ngspice_log.LogError, match=message.replace("(", r"\(").replace(")", r"\)")):
        ngspice_log.check_log(case(name), "done")


def test_empty_log_fails():
    with pytest.raises(ngspice_log.LogError, match="no analysis was announced"):
        ngspice_log.check_log("", "done")
