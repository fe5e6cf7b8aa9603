"""Trim search report tests"""

import importlib.util
import math

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("trim_search", ROOT / "benches" / "trim_search.py")
trim_search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_search)

REPORT = """Note: some ngspice chatter
offset_lo_mv = 0.412
code = 37
offset_trimmed_signed_mv = -0.35
offset_untrimmed_signed_mv = 4.1
comparator_offset_mv = 0.21
lsb_mv = 1.87
dnl_major_mv = -0.28
comparator_off_shift_mv = 0.004
"""


def test_reads_every_figure():
    figures = trim_search.parse_figures(REPORT)
    assert figures == {"offset_lo_mv": 0.412, "code": 37, "offset_trimmed_signed_mv": -0.35,
                       "offset_untrimmed_signed_mv": 4.1, "comparator_offset_mv": 0.21,
                       "lsb_mv": 1.87, "dnl_major_mv": -0.28, "comparator_off_shift_mv": 0.004}


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="no value for dnl_major_mv"):
        trim_search.parse_figures(REPORT.replace("dnl_major_mv = -0.28\n", ""))


def test_range_error_fails():
    text = REPORT + "error: the comparator trip point lies outside the bisection range\n"
    with pytest.raises(RuntimeError, match="bisection range"):
        trim_search.parse_figures(text)


def test_failed_measure_fails():
    with pytest.raises(RuntimeError, match="failed"):
        trim_search.parse_figures("meas tran decision failed!\n" + REPORT)


def test_nan_fails():
    with pytest.raises(RuntimeError, match="lsb_mv is nan"):
        trim_search.parse_figures(REPORT.replace("lsb_mv = 1.87", "lsb_mv = nan"))


def test_garbled_value_fails():
    with pytest.raises(RuntimeError, match="cannot read 'code = 3x7'"):
        trim_search.parse_figures(REPORT.replace("code = 37", "code = 3x7"))


def test_code_op_bits():
    lines = trim_search.code_op("code37", 37).splitlines()
    assert lines[:6] == ["alterparam b5=1", "alterparam b4=0", "alterparam b3=0", "alterparam b2=1",
                         "alterparam b1=0", "alterparam b0=1"]
    assert 'set code37 = "$&value"' in lines


def test_apply_vector_decodes_every_code():
    lines = trim_search.apply_vector("trial").splitlines()
    lets = [line.removeprefix("let ").split(" = ") for line in lines if line.startswith("let ")]
    assert [name for name, _ in lets] == ["c5", "c4", "c3", "c2", "c1", "c0"]
    for code in (0, 1, 31, 32, 37, 63):
        bits = [eval(expression.replace("floor", "math.floor"), {"math": math, "trial": code})
                for _, expression in lets]
        assert bits == [(code >> bit) & 1 for bit in range(5, -1, -1)]


def test_failed_operating_point_names_its_analysis():
    # Every figure is printed, but the DC point at code 63 fell back to a transient one.
    text = ("analysis: mid-scale\nanalysis: code63\nWarning: source stepping failed\n"
            "Note: Transient op started\nanalysis: code0\n" + REPORT)
    assert trim_search.failed_analysis(text) == ("code63", "Warning: source stepping failed")
    with pytest.raises(RuntimeError, match="'code63' failed"):
        trim_search.parse_figures(text)


def test_first_of_two_failures_is_named():
    text = ("analysis: probe current\nWarning: source stepping failed\n"
            "analysis: trimmed offset\ndoAnalyses: TRAN:  Timestep too small\n" + REPORT)
    assert trim_search.failed_analysis(text)[0] == "probe current"
    reversed_order = ("analysis: trimmed offset\ndoAnalyses: TRAN:  Timestep too small\n"
                      "analysis: probe current\nWarning: source stepping failed\n" + REPORT)
    assert trim_search.failed_analysis(reversed_order)[0] == "trimmed offset"


def test_gmin_stepping_that_recovers_is_no_failure():
    text = ("analysis: code0\nNote: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n" + REPORT)
    assert trim_search.failed_analysis(text) is None


def test_clean_log_has_no_failure():
    assert trim_search.failed_analysis("analysis: mid-scale\nanalysis: code31\n" + REPORT) is None
