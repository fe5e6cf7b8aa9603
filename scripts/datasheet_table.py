#!/usr/bin/env python3
"""Datasheet results table from the records of a signoff run

Writes one reStructuredText list-table: a line for each spec row of each recorded configuration,
with its limit, its worst value at each corner of the specification table and its status. Under
mismatch or at changed conditions (the Vce row at 3.6 V) a corner's figure is the worst of its
values: the lowest under a lower limit, the highest under an upper limit, and the highest of a row
printed without a limit, whose figures are magnitudes.
"""

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.record_figures import COLUMNS, spec_rows  # noqa: E402
from scripts.records import RecordError, read_record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def worst(values, low, high):
    """The worst of a corner's values: lowest under a lower limit, else highest."""
    if not values:
        raise RecordError("no values")
    if low is not None and high is None:
        return min(values)
    return max(values)


def verdict(value, low, high, stretch):
    """met, missed or printed, with ', stretch' for a stretch row that gates nothing."""
    if low is None and high is None:
        return "printed"
    met = (low is None or value >= low) and (high is None or value <= high)
    text = "met" if met else "missed"
    return f"{text}, stretch" if stretch else text


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts) or "printed"


def figure_text(value):
    """Four significant figures, as the tables of the documents give them."""
    return f"{value:.4g}"


def optional_number(record, row, column):
    return record.number(row, column) if row[column] else None


def table_lines(record, config):
    """One line a spec row of a record, in the configuration's order, each a list of cells."""
    specs = spec_rows(config)
    # The included (locked) rows first, then the configuration's own, each in its file's order
    own = [spec["name"] for spec in tomllib.loads(Path(config).read_text()).get("spec", [])]
    specs = {name: specs[name] for name in sorted(specs, key=lambda name: name in own)}
    by_row = {}
    for row in record.rows:
        if row["row"] not in specs:
            raise RecordError(f"{record.path}: {row['row']} is no spec row of {config}")
        by_row.setdefault(row["row"], []).append(row)
    lines = []
    for name, spec in specs.items():
        rows = by_row.get(name)
        if not rows:
            raise RecordError(f"{record.path}: no figures of {name}")
        low = optional_number(record, rows[0], "min")
        high = optional_number(record, rows[0], "max")
        stretch = rows[0]["stretch"] == "yes"
        unit = rows[0]["unit"]
        cells, worst_verdicts = [], []
        for corner in CORNERS:
            values = [record.number(row, "value") for row in rows if row["corner"] == corner]
            if not values:
                cells.append("")
                continue
            value = worst(values, low, high)
            samples = len({row["sample"] for row in rows if row["corner"] == corner and row["sample"]})
            cells.append(figure_text(value) + (f" ({samples} samples)" if samples else ""))
            worst_verdicts.append(verdict(value, low, high, stretch))
        if not worst_verdicts:
            raise RecordError(f"{record.path}: {name} has no figure at any of {', '.join(CORNERS)}")
        status = next((text for text in worst_verdicts if text.startswith("missed")), worst_verdicts[0])
        about = spec.get("about", name)
        lines.append([f"{about} ({unit}), ``{config.stem}``", limit_text(low, high), *cells, status])
    return lines


def render(lines):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 40 14 12 12 12 10", ""]
    for cells in [["Figure", "Limit", *CORNERS, "Status"], *lines]:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="+", type=Path, help="records written by record_figures.py")
    parser.add_argument("--out", type=Path, required=True, help="the .rst file to write")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "scripts/datasheet_table.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        lines, runs = [], set()
        for path in args.records:
            record = read_record(path, COLUMNS)
            limits = record.notes.get("limits", "")
            if not limits.startswith("the spec rows of "):
                raise RecordError(f"{path}: no 'Limits: the spec rows of ...' note")
            lines += table_lines(record, ROOT / limits.removeprefix("the spec rows of "))
            runs.add(record.run)
    except RecordError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by `{command}` from the records of {'; '.join(sorted(runs))}.\n"
              ".. Do not edit: run make datasheet-table.\n\n")
    args.out.write_text(header + render(lines))
    print(f"datasheet_table: wrote {len(lines)} rows to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
