"""Pair capacitances of an extracted netlist"""

import pytest

from conftest import CASES
from scripts import pair_capacitance
from scripts.measure import MeasureError

PAIRS = CASES / "pair_capacitance"


def figures(name):
    return pair_capacitance.pair_figures(pair_capacitance.read_capacitors(PAIRS / name))


def test_totals_and_mismatch():
    print("reading balanced.spice")
    values = figures("balanced.spice")
    # lo_p carries 80 + 0.5 + 0.3 fF, lo_n 79.2 + 0.2 + 0.4 fF
    assert values["lo_p_ff"] == pytest.approx(80.8)
    assert values["lo_n_ff"] == pytest.approx(79.8)
    assert values["lo_mismatch_pct"] == pytest.approx(100 * 1.0 / 80.3)
    # base_n is continued on a second line
    assert values["base_p_ff"] == pytest.approx(30.0)
    assert values["base_n_ff"] == pytest.approx(33.0)
    assert values["base_mismatch_pct"] == pytest.approx(100 * 3.0 / 31.5)
    assert values["rf_mismatch_pct"] == pytest.approx(0.0)


def test_mismatch_in_both_orders():
    print("reading the same pair with its values swapped")
    first, second = figures("balanced.spice"), figures("swapped.spice")
    assert first["base_p_ff"] == pytest.approx(second["base_n_ff"])
    assert first["base_mismatch_pct"] == pytest.approx(second["base_mismatch_pct"])
    assert first["base_mismatch_pct"] > 9.0


def test_lo_to_if_unbalance():
    print("reading the LO to IF couplings")
    capacitors = pair_capacitance.read_capacitors(PAIRS / "balanced.spice")
    # (0.5 - 0.2) - (0.3 - 0.4) = 0.4 fF
    assert pair_capacitance.lo_to_if(capacitors) == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["missing_net.spice", "garbled_value.spice", "short_line.spice",
                                  "no_such_file.spice"])
def test_bad_input_fails(name):
    print(f"reading {name}")
    with pytest.raises(MeasureError):
        figures(name)


def test_command_fails_on_missing_net(capsys):
    assert pair_capacitance.main([str(PAIRS / "missing_net.spice")]) == 1
    assert pair_capacitance.main([str(PAIRS / "balanced.spice")]) == 0
    assert "base_mismatch_pct" in capsys.readouterr().out
