#!/usr/bin/env python3
"""Quad sweep table"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.records import RecordError, read_stamp, write_table  # noqa: E402

# Column, figure, format
COLUMNS = (
    ("Instances", "count", "{:.0f}"),
    ("Emitter length (um)", "emitter_length_um", "{:.1f}"),
    ("Sink (mA)", "sink_ma", "{:.2f}"),
    ("Gain (dB)", "gain_db", "{:.2f}"),
    ("IIP3 (dBm)", "iip3_dbm", "{:.2f}"),
    ("NF est. (dB)", "nf_ssb_db", "{:.2f}"),
    ("Ratio", "ratio", "{:.3f}"),
    ("Cje (fF)", "cje_ff", "{:.1f}"),
    ("V_LO (mV)", "v_lo_mv", "{:.1f}"),
    ("I_Q (mA)", "i_q_ma", "{:.3f}"),
    ("Follower min (mA)", "follower_min_ma", "{:.3f}"),
    ("Quad Vbc max (V)", "quad_vbc_max_v", "{:.3f}"),
    ("Supply (mA)", "supply_current_ma", "{:.2f}"),
)
RESULT_LINE = re.compile(r"^quad_(\d+) (\w+): (.*)$")
RECORD_COLUMNS = [("instances" if figure == "count" else figure) for _, figure, _ in COLUMNS]
RECORD_COLUMNS += ["drawn", "commit", "date"]


class TableError(ValueError):
    pass


def read_point(path, count):
    """Figures of one point from the output of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or int(match.group(1)) != count:
            continue
        figures = {}
        for item in match.group(3).split(","):
            name, equals, value = item.strip().partition("=")
            if not equals:
                raise TableError(f"{path}: cannot read {item.strip()!r}")
            try:
                figures[name] = float(value)
            except ValueError:
                raise TableError(f"{path}: {name} is {value!r}, not a number") from None
        missing = [figure for _, figure, _ in COLUMNS if figure not in figures]
        if missing:
            raise TableError(f"{path}: no value for {', '.join(missing)}")
        for name, value in figures.items():
            if not math.isfinite(value):
                raise TableError(f"{path}: {name} is {value}")
        if figures["count"] != count:
            raise TableError(f"{path}: count {figures['count']:g} in the run of quad_{count}")
        return figures
    raise TableError(f"{path}: no result line for quad_{count}")


def format_table(points):
    """An RST grid of the points in the order given."""
    rows = [[title for title, _, _ in COLUMNS]]
    rows += [[style.format(point[figure]) for _, figure, style in COLUMNS] for point in points]
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.rjust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += [" ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def drawn_count(netlist):
    """Instances of the first quad transistor in the quad's netlist."""
    if not Path(netlist).is_file():
        raise TableError(f"{netlist}: no such netlist")
    count = len(re.findall(r"^xq1\w* ", Path(netlist).read_text(), flags=re.MULTILINE))
    if count == 0:
        raise TableError(f"{netlist}: no instance of the first quad transistor")
    return count


def record_rows(points, stamps, drawn):
    """Record rows in the table's own format, the drawn point marked, each with its run's commit and date."""
    if [point["count"] for point in points].count(drawn) != 1:
        raise TableError(f"the quad is drawn with {drawn} instances a transistor, "
                         "which is not one point of the sweep")
    rows = []
    for point, (commit, date) in zip(points, stamps):
        row = {("instances" if figure == "count" else figure): style.format(point[figure])
               for _, figure, style in COLUMNS}
        row.update(drawn="yes" if point["count"] == drawn else "", commit=commit, date=date)
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and record of the quad sweep from its points' logs.")
    parser.add_argument("folder", help="folder with quad_N.log and quad_N.stamp for each point")
    parser.add_argument("counts", nargs="+", type=int, help="instances a quad transistor, one a point")
    parser.add_argument("--record", type=Path, help="CSV record to write")
    parser.add_argument("--quad", type=Path, default=ROOT / "circuit" / "quad.spice",
                        help="the drawn quad's netlist")
    args = parser.parse_args(argv)
    try:
        points = []
        stamps = []
        for count in args.counts:
            print(f"quad_table: reading quad_{count}.log", file=sys.stderr)
            points.append(read_point(Path(args.folder) / f"quad_{count}.log", count))
            stamps.append(read_stamp(Path(args.folder) / f"quad_{count}.stamp"))
        if args.record:
            write_table(args.record, RECORD_COLUMNS, record_rows(points, stamps, drawn_count(args.quad)))
            print(f"quad_table: wrote {len(points)} points to {args.record}", file=sys.stderr)
    except (TableError, RecordError) as error:
        print(f"quad_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_table(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
