# Flow report parser tests

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow_report.py"
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)

RULE = "=" * 74
DASH = "-" * 74


def report_section(title, body):
    return f"\n{RULE}\n{title}\n{DASH}\n{body}\n"


def path_report(slacks):
    """Min-delay paths in the layout of OpenSTA's report_checks, one for each slack."""
    paths = []
    for slack in slacks:
        state = "MET" if slack >= 0 else "VIOLATED"
        paths.append(f"""Startpoint: trim_in[5] (input port clocked by clk)
Endpoint: trim_code[5]$_DFFE_PN1P_
Path Type: min
Corner: fast

                                  0.26   data required time
                                 -0.36   data arrival time
-----------------------------------------------------------------------------
{slack:38.2f}   slack ({state})
""")
    return "\n".join(paths)


def final_report(setup=4.26, hold_slacks=(0.19, 0.10), setup_count=0, hold_count=0):
    return "".join([
        report_section("finish report_tns", "tns max 0.00"),
        report_section("finish report_worst_slack", f"worst slack max {setup:.2f}"),
        report_section("finish report_clock_min_period", "clk period_min = 45.74 fmax = 21.86"),
        report_section("finish report_checks -path_delay min", path_report(hold_slacks)),
        report_section("finish report_checks -path_delay max", path_report([setup])),
        report_section("finish setup_violation_count", f"setup violation count {setup_count}"),
        report_section("finish hold_violation_count", f"hold violation count {hold_count}"),
    ])


ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 15 violations.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

FINAL_LOG = """Cell type report:                       Count       Area
  Fill cell                              1805    6379.43
  Clock buffer                             13     181.44
  Timing Repair Buffer                     43     375.58
  Inverter                                  9      48.99
  Sequential cell                          34    1665.62
  Multi-Input combinational cell          131    1350.00
  Total                                  2035   10001.06
Report metrics stage 6, finish...
Design area 3622 um^2 36% utilization.
"""


def drc_database(categories):
    items = "".join(f"  <item>\n   <category>'{name}'</category>\n  </item>\n" for name in categories)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n </categories>\n'
            f" <items>\n{items} </items>\n</report-database>\n")


def test_setup_slack():
    assert flow_report.setup_slack(final_report(setup=4.26)) == pytest.approx(4.26)
    assert flow_report.setup_slack(final_report(setup=-0.35)) == pytest.approx(-0.35)


@pytest.mark.parametrize("slacks", [(0.19, 0.10), (0.10, 0.19)])
def test_hold_slack_is_the_least_in_either_order(slacks):
    assert flow_report.hold_slack(final_report(hold_slacks=slacks)) == pytest.approx(0.10)


def test_negative_hold_slack():
    assert flow_report.hold_slack(final_report(hold_slacks=(0.19, -0.04))) == pytest.approx(-0.04)


def test_violation_counts():
    report = final_report(setup_count=3, hold_count=0)
    assert flow_report.violation_count(report, "setup") == 3
    assert flow_report.violation_count(report, "hold") == 0


@pytest.mark.parametrize("report", [
    "",
    final_report().replace("finish report_worst_slack", "finish report_worst"),
    final_report().replace("worst slack max 4.26", "worst slack max 4.2x6"),
    final_report().replace("worst slack max 4.26", "worst slack max"),
    final_report().replace("worst slack max 4.26", "worst slack max 4.26\nworst slack max 3.10"),
    final_report() + report_section("finish report_worst_slack", "worst slack max 1.00"),
])
def test_garbled_or_missing_setup_fails(report):
    with pytest.raises(flow_report.ReportError):
        flow_report.setup_slack(report)


@pytest.mark.parametrize("report", [
    final_report().replace("finish report_checks -path_delay min", "finish report_checks min"),
    final_report(hold_slacks=()),
    final_report().replace("slack (MET)", "slack"),
])
def test_garbled_or_missing_hold_fails(report):
    with pytest.raises(flow_report.ReportError):
        flow_report.hold_slack(report)


def test_route_violations_are_the_last_count():
    assert flow_report.route_violations(ROUTE_LOG) == 0
    reordered = ROUTE_LOG.replace("= 15.", "= 0.", 1).replace("violations = 0.\n[INFO GRT", "violations = 7.\n[INFO GRT")
    assert flow_report.route_violations(reordered) == 7


def test_antenna_violations_are_the_last_check():
    assert flow_report.antenna_violations(ROUTE_LOG) == 0
    assert flow_report.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"
                                          "[INFO ANT-0002] Found 4 net violations.\n") == 4


@pytest.mark.parametrize("function", ["route_violations", "antenna_violations"])
def test_missing_route_counts_fail(function):
    with pytest.raises(flow_report.ReportError):
        getattr(flow_report, function)("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_items():
    assert flow_report.drc_violations(drc_database([])) == 0
    assert flow_report.drc_violations(drc_database(["M1.b", "V1.a"])) == 2


@pytest.mark.parametrize("text", ["", "Number of DRC errors: 0\n", "<report-database>\n <items>\n"])
def test_unreadable_drc_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(text)


def test_design_size():
    area, cells = flow_report.design_size(FINAL_LOG)
    assert area == pytest.approx(3622)
    assert cells == 2035 - 1805


@pytest.mark.parametrize("log", [
    "",
    FINAL_LOG.replace("Design area 3622", "Design area"),
    FINAL_LOG.replace("Total                                  2035", "Total                                  2036"),
    FINAL_LOG.replace("Inverter                                  9", "Inverter                                  nine"),
    FINAL_LOG.replace("  Total                                  2035   10001.06\n", ""),
])
def test_garbled_or_missing_size_fails(log):
    with pytest.raises(flow_report.ReportError):
        flow_report.design_size(log)


def write_run(work, final=None, route=ROUTE_LOG, drc=None, log=FINAL_LOG, missing=None):
    """A work folder with the four files that the figures come from, less the one named missing."""
    reports = work / "reports" / flow_report.PLATFORM_DESIGN
    logs = work / "logs" / flow_report.PLATFORM_DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {"final": (reports / "6_finish.rpt", final if final is not None else final_report()),
             "route": (logs / "5_2_route.log", route),
             "drc": (reports / "6_drc.lyrdb", drc if drc is not None else drc_database([])),
             "log": (logs / "6_report.log", log)}
    for name, (path, text) in files.items():
        if name != missing:
            path.write_text(text)
    return work


def test_figures_of_a_run(tmp_path):
    figures = flow_report.figures(write_run(tmp_path, drc=drc_database(["M2.b"])))
    assert figures == {"setup_slack_ns": pytest.approx(4.26), "hold_slack_ns": pytest.approx(0.10),
                       "violations": 1, "cell_count": 230, "area_um2": pytest.approx(3622)}


def test_violations_add_up(tmp_path):
    route = ROUTE_LOG.replace("violations = 0.\n[INFO GRT", "violations = 5.\n[INFO GRT")
    route += "[INFO ANT-0002] Found 2 net violations.\n"
    figures = flow_report.figures(write_run(tmp_path, route=route, drc=drc_database(["M1.b", "V1.a", "M3.a"])))
    assert figures["violations"] == 5 + 2 + 3


@pytest.mark.parametrize("missing", ["final", "route", "drc", "log"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow_report.ReportError, match="is missing"):
        flow_report.figures(write_run(tmp_path, missing=missing))


@pytest.mark.parametrize("report", [
    final_report(hold_slacks=(0.19, -0.04), hold_count=0),
    final_report(hold_slacks=(0.19, 0.04), hold_count=2),
    final_report(setup=-0.35, setup_count=0),
    final_report(setup=0.35, setup_count=1),
])
def test_counts_against_slacks_fail(tmp_path, report):
    with pytest.raises(flow_report.ReportError, match="violations against slacks"):
        flow_report.figures(write_run(tmp_path, final=report))


def test_main_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_report, "WORK", tmp_path / "flow")
    assert flow_report.main(["--reports-only"]) == 1
    output = capsys.readouterr().out
    assert "is missing" in output
    assert "setup_slack_ns" not in output


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_report, "WORK", write_run(tmp_path / "flow"))
    assert flow_report.main(["--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 4.26" in lines
    assert "hold_slack_ns = 0.1" in lines
    assert "violations = 0" in lines


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow" / "run_flow.sh"
    script.parent.mkdir()
    script.write_text("echo 'run_flow: FLOW_HOME does not point at the flow Makefile' >&2\nexit 3\n")
    monkeypatch.setattr(flow_report, "ROOT", tmp_path)
    monkeypatch.setattr(flow_report, "WORK", tmp_path / "build" / "flow")
    assert flow_report.main([]) == 1
    output = capsys.readouterr().out
    assert "exit status 3" in output
    assert "FLOW_HOME" in output
