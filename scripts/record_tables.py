#!/usr/bin/env python3
"""Records of the quad sweep and crossing tables"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweep"))

from scripts.records import RecordError, write_record  # noqa: E402
from quad_table import COLUMNS as QUAD_COLUMNS  # noqa: E402

COMMAND = "python3 scripts/record_tables.py"
HEADING_MARKS = set("=-~^\"'`#*+")
STATED = re.compile(r"``(?P<command>[^`]+)`` (?:of|on) (?P<date>\d{4}-\d{2}-\d{2})")
SWEEP_RUN = re.compile(r"^make sweep-quad of \d{4}-\d{2}-\d{2}$")
QUANTITY = re.compile(r"^(?P<name>.+?) \((?P<unit>[^()]+)\)$")
CROSSING_FIXED = ["Figure", "Limit"]
CROSSING_TAIL = ["Worst", "Met"]


def section(text, title):
    """Lines of a section, from its heading to the next heading of any level."""
    lines = text.splitlines()
    start = None
    for index in range(len(lines) - 1):
        if start is None and is_heading(lines, index) and lines[index].strip() == title:
            start = index + 2
        elif start is not None and index >= start and is_heading(lines, index):
            return lines[start:index]
    if start is None:
        raise RecordError(f"no section {title!r}")
    return lines[start:]


def is_heading(lines, index):
    underline = lines[index + 1].rstrip()
    return (bool(lines[index].strip()) and len(underline) >= len(lines[index].rstrip()) > 0
            and len(set(underline)) == 1 and underline[0] in HEADING_MARKS)


def stated_run(lines, title):
    """The sentence that names the run behind the section's table, without its markup."""
    paragraphs = " ".join(line.strip() if line.strip() else "\n" for line in lines).split("\n")
    for paragraph in paragraphs:
        start = paragraph.find("The table below is from ")
        if start < 0:
            continue
        sentence = re.match(r"(.*?\.)(?:\s|$)", paragraph[start:])
        if not sentence:
            break
        text = sentence.group(1)
        stated = STATED.search(text)
        if not stated:
            raise RecordError(f"section {title!r}: no command and date in {text!r}")
        plain = " ".join(text.replace("``", "").split())
        return f"{stated['command']} of {stated['date']}", plain
    raise RecordError(f"section {title!r} does not say which run made its table")


def simple_table(lines, title):
    """Header and rows of the one simple table of a section, as stripped cells."""
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line.rstrip())]
    if len(rules) != 3 or rules[1] != rules[0] + 2:
        raise RecordError(f"section {title!r}: expected one simple table, found {len(rules)} rule lines")
    rule = lines[rules[0]].rstrip()
    if any(lines[index].rstrip() != rule for index in rules):
        raise RecordError(f"section {title!r}: the rule lines of the table differ")
    spans = [match.span() for match in re.finditer(r"=+", rule)]

    # Cut every line at the column spans, and refuse text between them
    # The last column may run past its rule, as RST allows.
    def cells(line, number):
        line = line.rstrip()
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if line[end:start].strip():
                raise RecordError(f"section {title!r}: text between columns on table line {number}: {line!r}")
        return [line[start:end].strip() for start, end in spans[:-1]] + [line[spans[-1][0]:].strip()]

    header = cells(lines[rules[0] + 1], 1)
    body = lines[rules[1] + 1:rules[2]]
    if not body:
        raise RecordError(f"section {title!r}: the table has no rows")
    rows = [cells(line, number) for number, line in enumerate(body, start=2)]
    return header, rows


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what} is {text!r}, not a number") from None
    return value


def quad_record(table_text, quad_netlist, run):
    title = "Quad sweep"
    if not SWEEP_RUN.match(run):
        raise RecordError(f"the quad sweep run {run!r} does not read 'make sweep-quad of YYYY-MM-DD'")
    header, rows = simple_table(table_text.splitlines(), title)

    # Map the table's titles to the sweep's own figure names
    names = {heading: ("instances" if figure == "count" else figure) for heading, figure, _ in QUAD_COLUMNS}
    if header != list(names):
        raise RecordError(f"section {title!r}: columns {header}, expected {list(names)}")
    columns = list(names.values()) + ["drawn"]

    # Mark the count that the quad netlist holds
    drawn = len(re.findall(r"^xq1\w* ", quad_netlist, flags=re.MULTILINE))
    records = []
    for cells in rows:
        values = {names[heading]: cell for heading, cell in zip(header, cells)}
        for name, cell in values.items():
            number(cell, f"{title}, {name}")
        values["drawn"] = "yes" if number(values["instances"], "instances") == drawn else ""
        records.append(values)
    if sum(row["drawn"] == "yes" for row in records) != 1:
        raise RecordError(f"section {title!r}: the quad netlist holds {drawn} instances a transistor, "
                          "which is not one point of the sweep")
    stated = f"The table is from {run}, which runs the schematic core at tt (3.3 V, 27 C), one point a count."
    return run, stated, "schematic", columns, records


def crossing_record(crossings_text):
    title = "Results"
    lines = section(crossings_text, title)
    run, stated = stated_run(lines, title)
    header, rows = simple_table(lines, title)
    if header[:2] != CROSSING_FIXED or header[-2:] != CROSSING_TAIL or len(header) < 5:
        raise RecordError(f"section {title!r}: columns {header}")
    crossings = header[2:-2]
    columns = ["figure", "unit", "limit", *crossings, "worst", "met"]

    records = []
    for cells in rows:
        quantity = QUANTITY.match(cells[0])
        if not quantity:
            raise RecordError(f"section {title!r}: no unit in {cells[0]!r}")
        values = {"figure": quantity["name"], "unit": quantity["unit"], "limit": cells[1]}
        for name, cell in zip(crossings + ["worst"], cells[2:-1]):
            if cell:
                number(cell, f"{quantity['name']} at {name}")
            values[name] = cell
        if cells[-1] not in ("yes", "no", ""):
            raise RecordError(f"section {title!r}: met is {cells[-1]!r} for {quantity['name']}")
        if not all(values[name] for name in crossings):
            raise RecordError(f"section {title!r}: a crossing lacks its value of {quantity['name']}")
        values["met"] = cells[-1]
        records.append(values)
    if "extracted core" not in stated:
        raise RecordError(f"section {title!r}: the run does not say that the core is extracted")
    return run, stated, "core extracted, LO buffer, bias, trim DAC and comparator schematic", columns, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="tree that holds doc/ and circuit/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--quad-table", type=Path,
                        help="table that make sweep-quad printed; records the quad sweep in place of the crossings")
    parser.add_argument("--quad-run", help="the sweep's run, as 'make sweep-quad of YYYY-MM-DD'")
    args = parser.parse_args(argv)

    # Record the quad sweep from its own table, or else the crossing table of its document
    if args.quad_table is not None:
        if not args.quad_run:
            print("record_tables: --quad-table needs --quad-run", file=sys.stderr)
            return 1
        command = f"{COMMAND} --quad-table {args.quad_table} --quad-run '{args.quad_run}'"
        jobs = (
            ("quad_sweep.csv", f"the quad sweep table of {args.quad_table}", command,
             lambda: quad_record(args.quad_table.read_text(), (args.root / "circuit/quad.spice").read_text(),
                                 args.quad_run)),
        )
    else:
        jobs = (
            ("crossings.csv", "the Results table of Crossings", COMMAND,
             lambda: crossing_record((args.root / "doc/crossings.rst").read_text())),
        )

    for name, source, command, build in jobs:
        print(f"record_tables: reading {source}", file=sys.stderr)
        try:
            run, stated, view, columns, rows = build()
            path = write_record(args.out / name, command, source,
                                {"run": run, "view": view, "stated": stated}, columns, rows)
        except (OSError, RecordError) as error:
            print(f"record_tables: {error}", file=sys.stderr)
            return 1
        print(f"record_tables: wrote {len(rows)} rows to {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
