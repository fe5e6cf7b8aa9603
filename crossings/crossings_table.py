#!/usr/bin/env python3
"""Crossing table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.records import RecordError, read_stamp, write_table  # noqa: E402

# Figures that the table shows beside the rows, with their units
# signoff judges none of these in the configurations that make crossings runs.
PRINTED = {
    "conversion": {"vce_max_v": "V", "supply_current_ma": "mA", "tail_min_v": "V", "quad_vbc_max_v": "V",
                   "follower_min_ma": "mA"},
}
COLUMNS = ["corner", "bench", "row", "figure", "sample", "value", "unit", "bound", "verdict", "view",
           "commit", "date"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
ROW = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>not measured|met|missed|measured)(?: on the schematic)?: "
                 r"(?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^()]+?))? "
                    r"\((?P<bound>at least [^()]+|at most [^()]+|no limit)\) "
                    r"at (?P<where>\S+(?: \w+=\S+)*(?: sample \d+)?)"
                    r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$")
WHERE = re.compile(r"^(?P<corner>\S+)(?: \w+=\S+)*(?: sample (?P<sample>\d+))?$")
VIEW = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<cells>[^;]+)|Configured netlists|Extracted netlists); "
                  r"runs in ")


class TableError(ValueError):
    pass


def read_figures(path):
    """The `name = number` lines of a deck's log, its post script's or its command's."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise TableError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number")
        figures[match.group(1)] = match.group(2)
    return figures


def config_rows(config, root=ROOT):
    """Bench, figure and stretch of every [[spec]] row of a configuration and of the files it includes."""
    rows = {}
    cells = []
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise TableError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows[spec["name"]] = {"bench": bench, "figure": figure, "stretch": bool(spec.get("stretch"))}
        cells += data.get("library", {}).get("cells", [])
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(Path(root) / name)
    return rows, cells


def read_verdicts(log, corner, bench, rows):
    """The row lines of one signoff sim run, one a row of the bench, and the cells it left schematic."""
    log = Path(log)
    if not log.is_file():
        raise TableError(f"{log}: no such file, so the run did not finish")
    verdicts = {}
    schematic = None
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Not a sign-off."):
            view = VIEW.match(line)
            if not view:
                raise TableError(f"{log}: cannot read {line.strip()!r}")
            schematic = [cell.strip() for cell in (view["cells"] or "").split(",") if cell.strip()]
            continue
        if not line.startswith("row "):
            continue

        # Refuse any row line that is not a verdict on this bench at this corner
        match = ROW.match(line)
        if not match:
            raise TableError(f"{log}: cannot read {line.strip()!r}")
        name = match["row"]
        if match["status"] == "not measured":
            raise TableError(f"{log}: {name} was not measured, so the run failed")
        if name not in rows:
            raise TableError(f"{log}: no [[spec]] row {name} in the configuration")
        if rows[name]["bench"] != bench:
            raise TableError(f"{log}: {name} reads {rows[name]['bench']}, not {bench}")
        if name in verdicts:
            raise TableError(f"{log}: {name} is judged twice")
        judged = JUDGED.match(match["rest"])
        if not judged or not NUMBER.fullmatch(judged["value"]):
            raise TableError(f"{log}: cannot read {line.strip()!r}")
        where = WHERE.match(judged["where"])
        if where["corner"] != corner:
            raise TableError(f"{log}: {name} is judged at {judged['where']!r}, not at {corner}")

        verdict = match["status"] + (", stretch" if rows[name]["stretch"] else "")
        verdicts[name] = {"corner": corner, "bench": bench, "row": name, "figure": rows[name]["figure"],
                          "sample": where["sample"] or "", "value": judged["value"],
                          "unit": (judged["unit"] or "").strip(), "bound": judged["bound"], "verdict": verdict}

    # Every row of the bench must have its line
    missing = [name for name, row in rows.items() if row["bench"] == bench and name not in verdicts]
    if missing:
        raise TableError(f"{log}: no row line for {', '.join(missing)}")
    if schematic is None:
        raise TableError(f"{log}: signoff sim did not say which cells stayed schematic")
    return list(verdicts.values()), schematic


def read_samples(folder, corner, bench, samples=None):
    """Figures of each run folder of one signoff sim run, by sample ('' for a single run)."""
    name = re.compile(rf"^{re.escape(corner)}(_sample_(\d+))?$")
    base = Path(folder) / corner / f"{bench}.run" / "spec" / bench
    runs = []
    if base.is_dir():
        runs = [run for run in base.iterdir() if run.is_dir() and name.match(run.name)]
        runs.sort(key=lambda run: int(name.match(run.name).group(2) or 0))
    if not runs:
        raise TableError(f"no run folder of {bench} at {corner} under {folder}")
    sampled = [run for run in runs if name.match(run.name).group(2)]
    if sampled and len(sampled) != len(runs):
        raise TableError(f"{base}: a single run beside mismatch samples")
    if samples is not None and sampled and len(sampled) != samples:
        raise TableError(f"{len(sampled)} samples of {bench} at {corner}, expected {samples}")
    result = {}
    for run in runs:
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                figures.update(read_figures(run / log))
        if not figures:
            raise TableError(f"{run}: no figures printed")
        result[name.match(run.name).group(2) or ""] = figures
    return result


def view_of(schematic, cells):
    """Words for the netlists that a run simulated, from the cells that it left schematic."""
    extracted = [cell for cell in cells if cell not in schematic]
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, {', '.join(cell for cell in cells if cell in schematic)} schematic"


def printed_lines(folder, corner, bench, rows, samples):
    """Record lines of the bench's printed figures that no row judges."""
    judged = {row["figure"] for row in rows.values() if row["bench"] == bench}
    wanted = {figure: unit for figure, unit in PRINTED.get(bench, {}).items() if figure not in judged}
    if not wanted:
        return []
    runs = read_samples(folder, corner, bench, samples)
    if list(runs) != [""]:
        raise TableError(f"{bench} at {corner} ran mismatch samples, so its printed figures have no single value")
    lines = []
    for figure, unit in wanted.items():
        if figure not in runs[""]:
            raise TableError(f"{bench} at {corner} printed no {figure}")
        lines.append({"corner": corner, "bench": bench, "row": "", "figure": figure, "sample": "",
                      "value": runs[""][figure], "unit": unit, "bound": "", "verdict": "printed"})
    return lines


def crossing_lines(folder, corners, benches, config, samples=None, root=ROOT, runs=None):
    """Record lines of every run, corner by corner in the order given, each with its run's commit and date.

    runs, a list of (corner, bench), replaces the grid of corners and benches.
    """
    rows, cells = config_rows(config, root)
    runs = runs or [(corner, bench) for corner in corners for bench in benches]
    unknown = sorted({bench for _, bench in runs
                      if bench not in PRINTED and not any(row["bench"] == bench for row in rows.values())})
    if unknown:
        raise TableError(f"neither a row nor a printed figure reads {', '.join(unknown)}")
    lines = []
    for corner, bench in runs:
        print(f"crossings_table: reading {bench} at {corner}", file=sys.stderr)
        verdicts, schematic = read_verdicts(Path(folder) / corner / f"{bench}.log", corner, bench, rows)
        try:
            commit, date = read_stamp(Path(folder) / corner / f"{bench}.stamp")
        except RecordError as error:
            raise TableError(str(error)) from None
        extra = {"view": view_of(schematic, cells), "commit": commit, "date": date}
        lines += [dict(line, **extra) for line in verdicts + printed_lines(folder, corner, bench, rows, samples)]
    return lines


def format_table(lines, corners):
    """A plain-text table for the terminal, one column a corner and a line a row or printed figure."""
    keys = list(dict.fromkeys((line["row"] or line["figure"], line["unit"]) for line in lines))
    cells = {(line["row"] or line["figure"], line["corner"]): line for line in lines}
    table = [["Row or figure", "Unit", *corners, "Missed at"]]
    for key, unit in keys:
        found = [cells.get((key, corner)) for corner in corners]
        values = [line["value"] if line else "" for line in found]
        missed = [corner for corner, line in zip(corners, found) if line and line["verdict"].startswith("missed")]
        table.append([key, unit, *values, ", ".join(missed)])
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    return "".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n"
                   for row in table)


def parse_runs(texts):
    """(corner, bench) of each CORNER/BENCH given, refusing repeats."""
    runs = []
    for text in texts:
        corner, slash, bench = text.partition("/")
        if not slash or not corner or not bench or "/" in bench:
            raise TableError(f"run {text!r} is not CORNER/BENCH")
        if (corner, bench) in runs:
            raise TableError(f"run {text} is given twice")
        runs.append((corner, bench))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and record of the crossing runs of make crossings.")
    parser.add_argument("folder", help="folder with CORNER/BENCH.log, .stamp and .run of each run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+")
    parser.add_argument("--runs", nargs="+", metavar="CORNER/BENCH",
                        help="these runs in place of every bench at every corner")
    parser.add_argument("--samples", type=int, help="mismatch samples that each sampled run must have")
    parser.add_argument("--config", type=Path, default=ROOT / "crossings" / "crossings.toml")
    parser.add_argument("--record", type=Path, help="CSV record to write")
    args = parser.parse_args(argv)

    if not args.benches and not args.runs:
        parser.error("give --benches or --runs")
    try:
        runs = parse_runs(args.runs) if args.runs else [(corner, bench) for corner in args.corners
                                                          for bench in args.benches]
        print(f"crossings_table: reading {len(runs)} runs in {args.folder}", file=sys.stderr)
        lines = crossing_lines(args.folder, args.corners, [], args.config, args.samples, runs=runs)
        if args.record:
            write_table(args.record, COLUMNS, lines)
            print(f"crossings_table: wrote {len(lines)} lines to {args.record}", file=sys.stderr)
    except (TableError, RecordError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_table(lines, args.corners))
    missed = sorted({f"{line['row']} at {line['corner']}" for line in lines if line["verdict"].startswith("missed")})
    print(f"crossings_table: {sum(bool(line['row']) for line in lines)} verdicts, {len(missed)} missed"
          + (f" ({'; '.join(missed)})" if missed else ""), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
