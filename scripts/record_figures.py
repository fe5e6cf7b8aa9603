#!/usr/bin/env python3
"""Record of a signoff run's figures"""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.records import RecordError, write_record  # noqa: E402

SOURCE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["row", "corner", "conditions", "sample", "value", "unit", "min", "max", "stretch", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z]\w*)(?P<conditions>(?: \w+=\S+)*)(?: sample (?P<sample>\d+))?$")


def spec_rows(config, root=ROOT):
    """Every [[spec]] of a configuration and the files that it includes, by name."""
    rows = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(root / name)
    return rows


def read_values(path, specs):
    """Rows of a signoff spec/values.csv, with the limits of their spec rows."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != SOURCE_COLUMNS:
        found = ",".join(table[0]) if table else "nothing"
        raise RecordError(f"{path}: header {found}, expected {','.join(SOURCE_COLUMNS)}")
    if len(table) == 1:
        raise RecordError(f"{path}: no figures")

    rows = []
    seen = set()
    for number, cells in enumerate(table[1:], start=2):
        if len(cells) != len(SOURCE_COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(cells)} fields, expected {len(SOURCE_COLUMNS)}")
        entry = dict(zip(SOURCE_COLUMNS, cells))

        # Split the corner, its changes and the sample
        where = WHERE.match(entry["where"])
        if not where:
            raise RecordError(f"{path}, line {number}: cannot read the corner {entry['where']!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise RecordError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: value {entry['value']}")
        if (entry["row"], entry["where"]) in seen:
            raise RecordError(f"{path}, line {number}: {entry['row']} at {entry['where']} twice")
        seen.add((entry["row"], entry["where"]))

        # Attach the limits of the spec row
        spec = specs.get(entry["row"])
        if spec is None:
            raise RecordError(f"{path}, line {number}: no spec row {entry['row']} in the configuration")
        if spec.get("unit", entry["unit"]) != entry["unit"]:
            raise RecordError(f"{path}, line {number}: unit {entry['unit']!r}, the row says {spec['unit']!r}")
        rows.append({
            "row": entry["row"],
            "corner": where["corner"],
            "conditions": where["conditions"].strip(),
            "sample": where["sample"] or "",
            "value": entry["value"],
            "unit": entry["unit"],
            "min": format_limit(spec.get("min")),
            "max": format_limit(spec.get("max")),
            "stretch": "yes" if spec.get("stretch") else "",
            "netlist": entry["netlist"],
        })
    return rows


def format_limit(limit):
    return "" if limit is None else f"{limit:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, required=True, help="the configuration that the run signed off")
    parser.add_argument("--run", required=True, help="which run made the figures, e.g. 'the CI run of ...'")
    parser.add_argument("--view", required=True, help="which netlists the run simulated")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "scripts/record_figures.py", *(argv if argv is not None else sys.argv[1:])])
    output = args.out / f"signoff_{args.config.stem}.csv"
    print(f"record_figures: reading {args.values}", file=sys.stderr)
    try:
        rows = read_values(args.values, spec_rows(args.config))
        write_record(output, command, f"spec/values.csv of {args.run}",
                     {"run": args.run, "view": args.view, "limits": f"the spec rows of {args.config}"},
                     COLUMNS, rows)
    except RecordError as error:
        print(f"record_figures: {error}", file=sys.stderr)
        return 1
    print(f"record_figures: wrote {len(rows)} figures to {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
