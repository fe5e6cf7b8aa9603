#!/usr/bin/env python3
"""Crossing table"""

import argparse
import re
import sys
from pathlib import Path

# Title, bench, figure, limit, bound, how samples reduce, format
# A bound of None prints the figure and judges nothing.
ROWS = (
    ("Conversion gain (dB)", "conversion", "gain_db", "at least 8", ("min", 8.0), "one", "{:.2f}"),
    ("Highest npn Vce (V)", "conversion", "vce_max_v", "at most 1.5 at 3.6 V", ("max", 1.5), "one", "{:.3f}"),
    ("Supply current (mA)", "conversion", "supply_current_ma", "at most 10 at tt, printed here", None,
     "one", "{:.2f}"),
    ("Tail drain, lowest (V)", "conversion", "tail_min_v", "at least 0.35 (design)", ("min", 0.35), "one",
     "{:.3f}"),
    ("Quad Vbc, highest (V)", "conversion", "quad_vbc_max_v", "at most 0.3 (design)", ("max", 0.3), "one",
     "{:.3f}"),
    ("Follower current, lowest (mA)", "conversion", "follower_min_ma", "above 0 (design)", ("min", 0.0),
     "one", "{:.2f}"),
    ("IIP3 (dBm)", "two_tone", "iip3_dbm", "at least -8", ("min", -8.0), "one", "{:.2f}"),
    ("IF with the mute on (mV)", "mute", "if_amplitude_mv", "at most 0.87", ("max", 0.87), "one", "{:.3f}"),
    ("LO buffer overshoot (%)", "lo_step", "overshoot_pct", "at most 20", ("max", 20.0), "one", "{:.2f}"),
    ("Offset before trim, worst sample (mV)", "trim_search", "offset_untrimmed_mv", "printed", None,
     "largest", "{:.2f}"),
    ("Offset after trim, worst sample (mV)", "trim_search", "offset_trimmed_mv", "at most 6", ("max", 6.0),
     "largest", "{:.2f}"),
    ("Supply to IF gain, worst sample (dB)", "psrr", "supply_gain_db", "at most -30", ("max", -30.0),
     "largest", "{:.1f}"),
)
SAMPLED = ("trim_search", "psrr")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class TableError(ValueError):
    pass


def read_figures(path):
    """The `name = number` lines of a bench's log or its post script's."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise TableError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number")
        figures[match.group(1)] = float(match.group(2))
    return figures


def read_run(folder, corner, bench, samples=None):
    """Figures of one signoff sim run, one dictionary a sample."""
    log = Path(folder) / corner / f"{bench}.log"
    if not log.is_file():
        raise TableError(f"{log}: no such file, so the run did not finish")
    name = re.compile(rf"^{re.escape(corner)}(_sample_(\d+))?$")
    runs = []
    base = Path(folder) / corner / f"{bench}.run" / "spec" / bench
    if base.is_dir():
        runs = [run for run in base.iterdir() if run.is_dir() and name.match(run.name)]
        runs.sort(key=lambda run: int(name.match(run.name).group(2) or 0))
    if not runs:
        raise TableError(f"no run folder of {bench} at {corner} under {folder}")
    if samples is not None and bench in SAMPLED and len(runs) != samples:
        raise TableError(f"{len(runs)} samples of {bench} at {corner}, expected {samples}")
    figures_of_runs = []
    for run in runs:
        figures = {}
        for name in ("run.log", "post.log", "command.log"):
            if (run / name).is_file():
                figures.update(read_figures(run / name))
        if not figures:
            raise TableError(f"{run}: no figures printed")
        figures_of_runs.append(figures)
    return figures_of_runs


def reduce(samples, figure, how, where):
    values = []
    for sample in samples:
        if figure not in sample:
            raise TableError(f"no {figure} at {where}")
        values.append(sample[figure])
    if how == "one":
        if len(values) != 1:
            raise TableError(f"{len(values)} values of {figure} at {where}, expected one")
        return values[0]
    return max(values)


def worst(values, bound):
    """The least value against a min bound, the greatest against a max bound."""
    if bound is None:
        return None
    return min(values) if bound[0] == "min" else max(values)


def meets(value, bound):
    return value >= bound[1] if bound[0] == "min" else value <= bound[1]


def crossing_table(folder, corners, benches, samples=None):
    """Rows of the table: title, limit, a value a corner, the worst, and whether every corner holds."""
    runs = {(corner, bench): read_run(folder, corner, bench, samples) for corner in corners for bench in benches}
    table = []
    for title, bench, figure, limit, bound, how, style in ROWS:
        if bench not in benches:
            continue
        values = [reduce(runs[corner, bench], figure, how, f"{bench} {corner}") for corner in corners]
        worst_value = worst(values, bound)
        table.append({
            "title": title, "limit": limit, "values": values, "style": style,
            "worst": worst_value,
            "met": None if bound is None else all(meets(value, bound) for value in values),
        })
    return table


def format_table(table, corners):
    """An RST simple table, one column a corner."""
    header = ["Figure", "Limit", *corners, "Worst", "Met"]
    rows = [header]
    for row in table:
        worst_text = "" if row["worst"] is None else row["style"].format(row["worst"])
        rows.append([row["title"], row["limit"], *(row["style"].format(value) for value in row["values"]),
                     worst_text, {True: "yes", False: "no", None: ""}[row["met"]]])
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs of make crossings.")
    parser.add_argument("folder", help="folder with CORNER/BENCH.log and CORNER/BENCH.run of each run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--samples", type=int, help="mismatch samples that trim_search and psrr must have")
    args = parser.parse_args(argv)

    unknown = sorted(set(args.benches) - {row[1] for row in ROWS})
    if unknown:
        print(f"crossings_table: no row reads {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        print(f"crossings_table: reading {len(args.corners) * len(args.benches)} runs in {args.folder}",
              file=sys.stderr)
        table = crossing_table(args.folder, args.corners, args.benches, args.samples)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_table(table, args.corners))
    missed = [row["title"] for row in table if row["met"] is False]
    print(f"crossings_table: {len(table)} rows, {len(missed)} missed"
          + (f" ({'; '.join(missed)})" if missed else ""), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
