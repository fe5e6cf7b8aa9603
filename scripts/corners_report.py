#!/usr/bin/env python3
"""Corner table from the logs of make corners"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<changes>(?: \w+=\S+)*)"
                  r"(?: sample (?P<sample>\d+)| (?P<mismatch>mismatch))?: (?P<figures>\w+=.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+\(sigma \S+\)|\S+)$")
# signoff sim sums up the samples of a mismatch run as name=lowest..highest(sigma s)
SPREAD = re.compile(r"^(?P<low>[^.]\S*?)\.\.(?P<high>\S+?)\(sigma (?P<sigma>\S+)\)$")
# signoff sim prints the first 30 figures of a run and counts the rest as "and N more"
MORE = re.compile(r" and (?P<count>\d+) more$")


class ReportError(Exception):
    pass


def parse_log(text):
    runs = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        changes = dict(item.split("=", 1) for item in match["changes"].split())
        figures = {}
        # A figure left out this way is missing to pick() below, which fails on it
        listed = MORE.sub("", match["figures"])
        for item in listed.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise ReportError(f"unreadable figure '{item}' in: {line.strip()}")
            spread = SPREAD.match(figure[2]) if match["mismatch"] else None
            if match["mismatch"] and not spread:
                raise ReportError(f"unreadable spread '{figure[2]}' in: {line.strip()}")
            try:
                # A spread stands for its two ends, which bound every sample
                figures[figure[1]] = ((float(spread["low"]), float(spread["high"])) if spread
                                      else float(figure[2]))
            except ValueError as error:
                raise ReportError(f"unreadable number '{figure[2]}' in: {line.strip()}") from error
        runs.append({"bench": match["bench"], "corner": match["corner"], "changes": changes,
                     "sample": int(match["sample"]) if match["sample"] else None,
                     "mismatch": bool(match["mismatch"]), "figures": figures})
    return runs


def pick(runs, bench, corner, figure, **changes):
    values = []
    for run in runs:
        if (run["bench"] == bench and run["corner"] == corner and run["changes"] == changes
                and figure in run["figures"]):
            value = run["figures"][figure]
            values += list(value) if isinstance(value, tuple) else [value]
    if not values:
        where = " ".join([corner, *(f"{key}={value}" for key, value in changes.items())])
        raise ReportError(f"no {bench}.{figure} at {where}")
    return values


def one(runs, bench, corner, figure, **changes):
    values = pick(runs, bench, corner, figure, **changes)
    if len(values) != 1:
        raise ReportError(f"{len(values)} values of {bench}.{figure} at {corner}, expected one")
    return values[0]


def tone_powers(runs):
    amplitudes = sorted({run["changes"]["arf"] for run in runs
                         if run["bench"] == "two_tone" and "arf" in run["changes"]},
                        key=measure.si_argument, reverse=True)
    if len(amplitudes) != 2:
        raise ReportError(f"two_tone needs two tone amplitudes, found {amplitudes or 'none'}")
    return amplitudes


def intercepts(runs, corner, pin_dbm):
    # IM3 and fundamental at the two tone powers; the post's IIP3 assumes the higher power
    high, low = tone_powers(runs)
    step_db = 20 * math.log10(measure.si_argument(high) / measure.si_argument(low))
    levels = {}
    for amplitude in (high, low):
        fund_mv = one(runs, "two_tone", corner, "fund_mv", arf=amplitude)
        im3_dbc = one(runs, "two_tone", corner, "im3_dbc", arf=amplitude)
        levels[amplitude] = (20 * math.log10(fund_mv), im3_dbc)
    fund_slope = (levels[high][0] - levels[low][0]) / step_db
    if not 0.9 < fund_slope < 1.1:
        raise ReportError(f"the fundamental moved {fund_slope:.2f} dB per dB at {corner}: "
                          "the lower tone power did not take")
    im3_slope = ((levels[high][0] + levels[high][1]) - (levels[low][0] + levels[low][1])) / step_db
    return {
        "iip3_dbm": pin_dbm - levels[high][1] / 2,
        "iip3_low_dbm": pin_dbm - step_db - levels[low][1] / 2,
        "im3_slope": im3_slope,
    }


def corner_table(runs, pin_dbm):
    table = {}
    for corner in CORNERS:
        row = {"gain_db": one(runs, "conversion", corner, "gain_db")}
        row.update(intercepts(runs, corner, pin_dbm))
        row["whole_untrimmed_mv"] = one(runs, "whole", corner, "offset_untrimmed_mv")
        row["whole_trimmed_mv"] = one(runs, "whole", corner, "offset_trimmed_mv")
        row["search_untrimmed_max_mv"] = max(abs(value) for value in
                                             pick(runs, "trim_search", corner, "offset_untrimmed_mv"))
        row["search_trimmed_max_mv"] = max(abs(value) for value in
                                           pick(runs, "trim_search", corner, "offset_trimmed_mv"))
        summed = any(run["mismatch"] for run in runs if run["bench"] == "trim_search" and run["corner"] == corner)
        row["samples"] = ("the spread of the samples" if summed
                          else f"{len(pick(runs, 'trim_search', corner, 'offset_trimmed_mv'))} samples")
        table[corner] = row
    return table


# The mismatch runs on the sign-off's seeds and on a second seed, and the figure each is judged by
SEED_RUNS = (("trim_search", "offset_trimmed_mv", "max"), ("psrr", "supply_gain_db", "max"))


def seed_table(logs):
    """Worst sample of each mismatch figure at each corner, on both seeds.

    logs maps (bench, "own" or "second") to the text of that run's log. A figure that only
    limits from above is worst at its highest value, which is also how a spread is bounded.
    """
    table = {}
    for bench, figure, sense in SEED_RUNS:
        for seed in ("own", "second"):
            runs = parse_log(logs[(bench, seed)])
            for corner in CORNERS:
                values = pick(runs, bench, corner, figure)
                table[(bench, seed, corner)] = measure.worst([abs(value) if sense == "max" and
                                                              figure.endswith("_mv") else value
                                                              for value in values], sense)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--pin-dbm", type=float, default=-25.0,
                        help="available power per tone at the higher amplitude, dBm")
    args = parser.parse_args(argv)

    runs = []
    for name in ("conversion", "two_tone", "whole", "trim_search"):
        path = args.folder / f"{name}.log"
        print(f"corners_report: reading {path}", file=sys.stderr)
        if not path.is_file():
            print(f"corners_report: {path} is missing", file=sys.stderr)
            return 1
        try:
            runs += parse_log(path.read_text())
        except ReportError as error:
            print(f"corners_report: {error}", file=sys.stderr)
            return 1
    try:
        table = corner_table(runs, args.pin_dbm)
    except ReportError as error:
        print(f"corners_report: {error}", file=sys.stderr)
        return 1

    # Worst samples of the mismatch runs on both seeds
    logs = {}
    for bench, _, _ in SEED_RUNS:
        for seed, suffix in (("own", ""), ("second", "_seed")):
            path = args.folder / f"{bench}{suffix}.log"
            print(f"corners_report: reading {path}", file=sys.stderr)
            if not path.is_file():
                print(f"corners_report: {path} is missing", file=sys.stderr)
                return 1
            logs[(bench, seed)] = path.read_text()
    try:
        seeds = seed_table(logs)
    except ReportError as error:
        print(f"corners_report: {error}", file=sys.stderr)
        return 1

    print("| Corner | Gain dB | IIP3 dBm | IIP3 6 dB lower | IM3 slope | Offset before trim mV "
          "| after trim mV | Worst of samples before | after |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, row in table.items():
        print(f"| {corner} | {row['gain_db']:.2f} | {row['iip3_dbm']:.2f} | {row['iip3_low_dbm']:.2f} "
              f"| {row['im3_slope']:.2f} | {row['whole_untrimmed_mv']:.2f} | {row['whole_trimmed_mv']:.2f} "
              f"| {row['search_untrimmed_max_mv']:.2f} | {row['search_trimmed_max_mv']:.2f} "
              f"({row['samples']}) |")
    print()
    print("| Corner | Offset after trim, worst sample mV, own seeds | second seed "
          "| Supply rejection, worst sample dB, own seeds | second seed |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        print(f"| {corner} | {seeds[('trim_search', 'own', corner)]:.2f} "
              f"| {seeds[('trim_search', 'second', corner)]:.2f} "
              f"| {seeds[('psrr', 'own', corner)]:.1f} | {seeds[('psrr', 'second', corner)]:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
