#!/usr/bin/env python3
"""Noise figure estimate post script"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import lptv_noise, measure, ngspice_log  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="SSB noise figure estimate from .noise at the quad's switched states.")
    parser.add_argument("--file", required=True, help="file in $SIGNOFF_DIR with one row of values")
    parser.add_argument("--log", default="run.log", help="the deck's log in $SIGNOFF_DIR")
    args = parser.parse_args()

    # Fail the run on any failed analysis, since the deck goes on from the last good plot
    log = measure.signoff_file(args.log)
    print(f"checking {log}", file=sys.stderr)
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    try:
        ngspice_log.check_log(log.read_text(errors="replace"), "done")
    except ngspice_log.LogError as error:
        raise measure.MeasureError(f"{log}: {error}") from None

    # Read the single row
    path = measure.signoff_file(args.file)
    print(f"reading {path}", file=sys.stderr)
    columns = measure.read_columns(path, lptv_noise.NOISE_COLUMNS)
    rows = len(columns["onoise_a"])
    if rows != 1:
        raise measure.MeasureError(f"{path}: {rows} data rows, expected exactly one")
    values = {name: float(columns[name][0]) for name in lptv_noise.NOISE_COLUMNS}

    result = lptv_noise.estimate(values)
    measure.print_figures({name: result[name] for name in (
        "nf_ssb_db", "ratio", "share_source_pct", "share_static_pct", "share_shot_pct",
        "share_rb_pct", "f3")})


if __name__ == "__main__":
    measure.run_front_end(main)
