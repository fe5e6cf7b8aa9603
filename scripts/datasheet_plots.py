#!/usr/bin/env python3
"""Datasheet plots from the records"""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.record_figures import COLUMNS as SIGNOFF_COLUMNS  # noqa: E402
from scripts.records import RecordError, read_record, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_CORNER = "tt"
TWO_TONE_COLUMNS = ["frequency_hz", "amplitude_dbv"]
LO_SWEEP_COLUMNS = ["lo_power_dbm", "gain_db", "iip3_dbm", "nf_db"]
SIZE_INCHES = (6.4, 4.0)
DPI = 100
PLOT_NAMES = ("corners", "offsets", "quad", "model")
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}


def display_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def limit_of(record, row_name, bound):
    limits = {row[bound] for row in record.rows if row["row"] == row_name}
    if not limits:
        raise RecordError(f"{record.path}: no figures of {row_name}")
    if len(limits) != 1 or not next(iter(limits)):
        raise RecordError(f"{record.path}: no single {bound} limit for {row_name}")
    return float(next(iter(limits)))


def corner_values(record, row_name):
    """Value of a row at each corner of the specification table, in their order."""
    values = {}
    unit = None
    for row in record.rows:
        if row["row"] != row_name or row["conditions"] or row["sample"]:
            continue
        if row["corner"] in values:
            raise RecordError(f"{record.path}: {row_name} twice at {row['corner']}")
        values[row["corner"]] = record.number(row, "value")
        unit = row["unit"]
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise RecordError(f"{record.path}: no {row_name} at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS], unit


def crossing_values(record, row_name):
    """Names of the crossings in the record's order, the row's value at each and its unit."""
    values = {}
    units = set()
    for row in record.rows:
        if row["row"] != row_name:
            continue
        if row["corner"] in values:
            raise RecordError(f"{record.path}: {row_name} twice at {row['corner']}")
        values[row["corner"]] = record.number(row, "value")
        units.add(row["unit"])
    if not values:
        raise RecordError(f"{record.path}: no {row_name} at any crossing")
    if len(units) != 1:
        raise RecordError(f"{record.path}: {row_name} in {', '.join(sorted(units))}")
    return list(values), list(values.values()), units.pop()


def views_of(record):
    return ", ".join(sorted({row["view"] for row in record.rows})) or "view not recorded"


def corner_series(signoff, crossings):
    series = {}
    for key, row_name in (("gain", "gain"), ("iip3", "iip3")):
        corner_list, unit = corner_values(signoff, row_name)
        names, crossing_list, crossing_unit = crossing_values(crossings, row_name)
        if crossing_unit != unit:
            raise RecordError(f"{crossings.path}: {row_name} in {crossing_unit}, the signoff record has {unit}")
        series[key] = {
            "labels": list(CORNERS) + list(names),
            "values": np.array(corner_list + crossing_list),
            "corner_count": len(CORNERS),
            "unit": unit,
            "limit": limit_of(signoff, row_name, "min"),
        }
    return series


def sample_values(record, row_name, corner):
    values = {}
    for row in record.rows:
        if row["row"] == row_name and row["corner"] == corner and row["sample"]:
            values[int(row["sample"])] = record.number(row, "value")
    if not values:
        raise RecordError(f"{record.path}: no samples of {row_name} at {corner}")
    return values


def offset_series(signoff):
    series = {"corners": {}, "limit": limit_of(signoff, "offset_trimmed_mismatch", "max")}
    worst = None
    for corner in CORNERS:
        before = sample_values(signoff, "offset_untrimmed_mismatch", corner)
        after = sample_values(signoff, "offset_trimmed_mismatch", corner)
        if sorted(before) != sorted(after):
            raise RecordError(f"{signoff.path}: the samples before and after trim differ at {corner}")
        samples = sorted(before)
        series["corners"][corner] = {
            "samples": np.array(samples),
            "before": np.array([before[sample] for sample in samples]),
            "after": np.array([after[sample] for sample in samples]),
        }

        # Keep the largest offset after trim
        for sample in samples:
            if worst is None or abs(after[sample]) > abs(worst[0]):
                worst = (after[sample], corner, sample)
    series["worst"] = worst
    return series


def quad_series(quad):
    columns = {"instances": [], "gain_db": [], "iip3_dbm": [], "nf_ssb_db": []}
    drawn = []
    for row in quad.rows:
        for name in columns:
            columns[name].append(quad.number(row, name))
        if row["drawn"] == "yes":
            drawn.append(quad.number(row, "instances"))
    if len(drawn) != 1:
        raise RecordError(f"{quad.path}: {len(drawn)} drawn points, expected one")
    series = {name: np.array(values) for name, values in columns.items()}
    series["drawn"] = drawn[0]
    return series


def read_model_record(path, columns):
    """Comment lines, then a CSV table of numbers that holds at least the columns given."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such model record; run make model first")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("# ").strip())
    if not comments or "generated" not in comments[0].lower():
        raise RecordError(f"{path}: the first line does not say how the record was generated")
    table = list(csv.reader(lines))
    if not table or not set(columns) <= set(table[0]):
        found = ",".join(table[0]) if table else "nothing"
        raise RecordError(f"{path}: columns {found}, expected {','.join(columns)}")
    if len(table) < 3:
        raise RecordError(f"{path}: fewer than two points")
    header = table[0]
    data = {name: [] for name in columns}
    for number, cells in enumerate(table[1:], start=len(comments) + 2):
        if len(cells) != len(header):
            raise RecordError(f"{path}, line {number}: {len(cells)} fields, expected {len(header)}")
        for name in columns:
            cell = cells[header.index(name)]
            try:
                value = float(cell)
            except ValueError:
                raise RecordError(f"{path}, line {number}: {name} is {cell!r}, not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}, line {number}: {name} is {cell}")
            data[name].append(value)
    return comments[0], {name: np.array(values) for name, values in data.items()}


def model_series(two_tone_path, lo_sweep_path):
    two_tone_source, two_tone = read_model_record(two_tone_path, TWO_TONE_COLUMNS)
    lo_source, lo_sweep = read_model_record(lo_sweep_path, LO_SWEEP_COLUMNS)
    return {
        "frequency_mhz": two_tone["frequency_hz"] / 1e6,
        "amplitude_dbv": two_tone["amplitude_dbv"],
        "lo_power_dbm": lo_sweep["lo_power_dbm"],
        "gain_db": lo_sweep["gain_db"],
        "iip3_dbm": lo_sweep["iip3_dbm"],
        "nf_db": lo_sweep["nf_db"],
        "sources": [(two_tone_path, two_tone_source), (lo_sweep_path, lo_source)],
    }


def new_figure(columns):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI)
    return figure, np.atleast_1d(axes)


def finish(figure, provenance, path):
    figure.text(0.01, 0.015, "\n".join(textwrap.wrap(provenance, 125)), fontsize=6, color="0.35",
                va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {display_path(path)} ({path.stat().st_size // 1024} kB)", file=sys.stderr)
    return path


def draw_corners(signoff, crossings, path):
    series = corner_series(signoff, crossings)
    figure, axes = new_figure(2)
    for axis, key, title in zip(axes, ("gain", "iip3"), ("Conversion gain", "IIP3")):
        data = series[key]
        split = data["corner_count"]
        positions = np.arange(len(data["labels"]))
        axis.plot(positions[:split], data["values"][:split], "o", color="tab:blue", label="corners")
        axis.plot(positions[split:], data["values"][split:], "s", color="tab:orange", label="crossings")
        axis.axhline(data["limit"], label=f"limit {data['limit']:g} {data['unit']}", **LIMIT_STYLE)
        axis.axvline(split - 0.5, color="0.7", linewidth=0.8)
        axis.set_xticks(positions, data["labels"], rotation=40, ha="right", fontsize=7)
        axis.set_title(f"{title} ({data['unit']})", fontsize=9)
        axis.tick_params(axis="y", labelsize=7)
        axis.grid(axis="y", color="0.9")
        axis.legend(fontsize=7, loc="lower right", framealpha=1)
    provenance = (f"Drawn from the recorded figures of {display_path(signoff.path)} ({signoff.run}, "
                  f"{signoff.notes.get('view', 'view not recorded')}) and {display_path(crossings.path)} "
                  f"(make crossings at {crossings.run}, {views_of(crossings)}).")
    return finish(figure, provenance, path)


def draw_offsets(signoff, path):
    series = offset_series(signoff)
    figure, axes = new_figure(1)
    axis = axes[0]
    value, corner, sample = series["worst"]
    after_label = f"after trim, largest {abs(value):.2f} mV ({corner}, sample {sample})"
    centres = []
    start = 0
    for index, (corner, data) in enumerate(series["corners"].items()):
        positions = start + np.arange(len(data["samples"]))
        centres.append(positions.mean())
        axis.plot(positions, data["before"], "o", markerfacecolor="none", color="0.45",
                  label="before trim" if index == 0 else None)
        axis.plot(positions, data["after"], "o", color="tab:blue", label=after_label if index == 0 else None)
        start = positions[-1] + 3
    axis.axhline(series["limit"], label=f"limit after trim, {series['limit']:g} mV", **LIMIT_STYLE)
    axis.set_xticks(centres, list(series["corners"]), fontsize=8)
    axis.set_ylabel("IF offset magnitude (mV)", fontsize=8)
    axis.set_title("IF offset under mismatch, every sample", fontsize=9)
    axis.tick_params(axis="y", labelsize=7)
    axis.grid(axis="y", color="0.9")
    axis.legend(fontsize=7, loc="upper left")
    provenance = (f"Drawn from the recorded figures of {display_path(signoff.path)} ({signoff.run}, "
                  f"{signoff.notes.get('view', 'view not recorded')}), rows offset_untrimmed_mismatch "
                  "and offset_trimmed_mismatch.")
    return finish(figure, provenance, path)


def draw_quad(quad, path):
    series = quad_series(quad)
    figure, axes = new_figure(3)
    panels = (("gain_db", "Gain (dB)"), ("iip3_dbm", "IIP3 (dBm)"), ("nf_ssb_db", "NF estimate (dB)"))
    for axis, (name, title) in zip(axes, panels):
        axis.plot(series["instances"], series[name], "o-", color="tab:blue", markersize=4)
        drawn = series["instances"] == series["drawn"]
        axis.plot(series["instances"][drawn], series[name][drawn], "o", markersize=10, markerfacecolor="none",
                  color="tab:red", label=f"drawn, {series['drawn']:g}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Instances a quad transistor", fontsize=7)
        axis.set_xticks(series["instances"])
        axis.tick_params(labelsize=7)
        axis.grid(color="0.9")
    axes[0].legend(fontsize=7, loc="best")
    provenance = (f"Drawn from the recorded figures of {display_path(quad.path)} (make sweep-quad at "
                  f"{quad.run}, schematic, tt).")
    return finish(figure, provenance, path)


def draw_model(two_tone_path, lo_sweep_path, path):
    series = model_series(two_tone_path, lo_sweep_path)
    figure, axes = new_figure(2)
    spectrum, sweep = axes
    floor = series["amplitude_dbv"].min() - 10
    spectrum.vlines(series["frequency_mhz"], floor, series["amplitude_dbv"], color="tab:blue")
    spectrum.plot(series["frequency_mhz"], series["amplitude_dbv"], "o", color="tab:blue", markersize=3)
    spectrum.set_ylim(bottom=floor)
    spectrum.set_xlabel("IF frequency (MHz)", fontsize=8)
    spectrum.set_ylabel("Amplitude (dBV)", fontsize=8)
    spectrum.set_title("Two-tone output", fontsize=9)
    for name, label, marker in (("gain_db", "gain (dB)", "o-"), ("iip3_dbm", "IIP3 (dBm)", "s-"),
                                ("nf_db", "NF estimate (dB)", "^-")):
        sweep.plot(series["lo_power_dbm"], series[name], marker, markersize=3, label=label)
    sweep.set_xlabel("LO power (dBm)", fontsize=8)
    sweep.set_title("LO power sweep", fontsize=9)
    sweep.legend(fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(color="0.9")
    provenance = "Drawn from the recorded model figures of " + " and ".join(
        f"{display_path(record)} ({source})" for record, source in series["sources"])
    return finish(figure, provenance, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOT_NAMES)}, all when none is given")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--model-records", type=Path, default=ROOT / "model" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    chosen = args.plots or list(PLOT_NAMES)
    unknown = [name for name in chosen if name not in PLOT_NAMES]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    signoff = args.records / "signoff_orpine_mixer.csv"
    jobs = {
        "corners": lambda: draw_corners(read_record(signoff, SIGNOFF_COLUMNS),
                                        read_table(args.records / "crossings.csv"), args.out / "gain_iip3.png"),
        "offsets": lambda: draw_offsets(read_record(signoff, SIGNOFF_COLUMNS), args.out / "offsets.png"),
        "quad": lambda: draw_quad(read_table(args.records / "quad_sweep.csv"), args.out / "quad_sweep.png"),
        "model": lambda: draw_model(args.model_records / f"two_tone_{MODEL_CORNER}.csv",
                                    args.model_records / f"lo_sweep_{MODEL_CORNER}.csv", args.out / "model.png"),
    }

    # Draw every plot that its records allow, then fail if any could not be drawn
    failed = []
    for name in chosen:
        try:
            jobs[name]()
        except RecordError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
