#!/usr/bin/env python3
"""Flow figures of the calibration logic"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM_DESIGN = Path("ihp-sg13g2") / "cal_sar" / "base"
TIME_LIMIT_S = 1200
SHOWN_LOG_LINES = 40
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def say(message):
    print(f"flow_report: {message}", flush=True)


def sections(text):
    """Sections of an ORFS metrics report, keyed by their title line."""
    found = {}
    parts = re.split(r"(?m)^=+\n(.*)\n-+\n", text)
    for index in range(1, len(parts) - 1, 2):
        title = parts[index].strip()
        if title in found:
            raise ReportError(f"the report has two sections '{title}'")
        found[title] = parts[index + 1]
    return found


def section(text, title):
    found = sections(text)
    if title not in found:
        raise ReportError(f"the report has no section '{title}'")
    return found[title]


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what} '{text}' is not a number") from None


def setup_slack(report):
    """Worst setup slack in ns, from the report_worst_slack section of the final report."""
    body = section(report, "finish report_worst_slack")
    found = re.findall(r"(?m)^worst slack max (\S+)\s*$", body)
    if len(found) != 1:
        raise ReportError(f"the report_worst_slack section has {len(found)} 'worst slack max' lines")
    return number(found[0], "worst setup slack")


def hold_slack(report):
    """Worst hold slack in ns: the least slack of the min-delay paths of the final report."""
    body = section(report, "finish report_checks -path_delay min")
    slacks = re.findall(rf"(?m)^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body)
    if not slacks:
        raise ReportError("the report_checks -path_delay min section has no slack")
    return min(number(slack, "hold slack") for slack in slacks)


def violation_count(report, kind):
    """The flow's own count of setup or hold endpoints that fail."""
    body = section(report, f"finish {kind}_violation_count")
    found = re.findall(rf"(?m)^{kind} violation count (\d+)\s*$", body)
    if len(found) != 1:
        raise ReportError(f"the {kind}_violation_count section has no count")
    return int(found[0])


def route_violations(log):
    """DRC violations left by the detailed router, from the last count in its log."""
    found = re.findall(r"Number of violations = (\d+)\.", log)
    if not found:
        raise ReportError("the detailed routing log has no violation count")
    return int(found[-1])


def antenna_violations(log):
    """Nets that break the antenna rule, from the last antenna check in the log."""
    found = re.findall(r"Found (\d+) net violations\.", log)
    if not found:
        raise ReportError("the log has no antenna check")
    return int(found[-1])


def drc_violations(database):
    """Items of KLayout's DRC report database."""
    if "<report-database>" not in database or "</report-database>" not in database:
        raise ReportError("the DRC report is not a KLayout report database")
    return len(re.findall(r"<item>", database))


def design_size(log):
    """Standard cell area in um2 and the number of cells other than fillers, from the final log."""
    area = re.findall(rf"(?m)^Design area ({NUMBER}) um\^2 ", log)
    if len(area) != 1:
        raise ReportError(f"the final log has {len(area)} 'Design area' lines")
    table = re.search(r"(?ms)^Cell type report:.*?\n(.*?^\s*Total\s.*?)$", log)
    if not table:
        raise ReportError("the final log has no cell type report")
    counts = {}
    for line in table[1].splitlines():
        row = re.fullmatch(rf"\s*(\S.*?)\s+(\d+)\s+{NUMBER}\s*", line)
        if not row:
            raise ReportError(f"unreadable line in the cell type report: '{line.strip()}'")
        counts[row[1]] = int(row[2])
    if "Total" not in counts or sum(counts.values()) != 2 * counts["Total"]:
        raise ReportError("the cell type report does not add up to its total")
    return number(area[0], "design area"), counts["Total"] - counts.get("Fill cell", 0)


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """Figures of a finished flow in its work folder."""
    reports = work / "reports" / PLATFORM_DESIGN
    logs = work / "logs" / PLATFORM_DESIGN
    final = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    final_log = read(logs / "6_report.log")

    setup = setup_slack(final)
    hold = hold_slack(final)

    # The flow's own endpoint counts must agree with the slacks
    setup_failures = violation_count(final, "setup")
    hold_failures = violation_count(final, "hold")
    if (setup_failures > 0) != (setup < 0) or (hold_failures > 0) != (hold < 0):
        raise ReportError(f"the final report counts {setup_failures} setup and {hold_failures} hold "
                          f"violations against slacks of {setup:g} and {hold:g} ns")

    routing = route_violations(route_log)
    antenna = antenna_violations(route_log)
    drc = drc_violations(read(reports / "6_drc.lyrdb"))
    area, cells = design_size(final_log)
    say(f"{routing} routing, {antenna} antenna and {drc} KLayout DRC violations")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": routing + antenna + drc,
        "cell_count": cells,
        "area_um2": area,
    }


def run_flow(work):
    """Run flow/run_flow.sh, with its output in a log beside the build."""
    work.parent.mkdir(parents=True, exist_ok=True)
    log = work.parent / "flow.log"
    say(f"running the flow, log in {log}")
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"the flow did not finish in {TIME_LIMIT_S} s") from None
    seconds = time.monotonic() - start
    if done.returncode != 0:
        for line in log.read_text(errors="replace").splitlines()[-SHOWN_LOG_LINES:]:
            say(f"log: {line}")
        raise ReportError(f"the flow failed with exit status {done.returncode} after {seconds:.0f} s")
    say(f"the flow took {seconds:.0f} s")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on the calibration logic and print its figures.")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run in build/flow without running the flow")
    options = parser.parse_args(arguments)

    try:
        if not options.reports_only:
            run_flow(WORK)
        results = figures(WORK)
    except ReportError as error:
        say(f"error: {error}")
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
