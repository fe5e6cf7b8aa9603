#!/usr/bin/env python3
"""Quad sweep point"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import lptv_noise, measure, ngspice_log  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
QUAD_DEVICE = re.compile(r"^xq([1-4])[a-z]\s+(.+)$", re.IGNORECASE)
SINK = re.compile(r"^(xsk_[pn])\s+(\S+\s+\S+\s+\S+\s+\S+)\s+sg13_hv_nmos\s.*\bng=(\d+)\b", re.IGNORECASE)
REPLICA = re.compile(r"^xqr\d+\s+(.+)$", re.IGNORECASE)
CJE_DEVICE = re.compile(r"^xcje\d+\s+(.+)$", re.IGNORECASE)

SINK_UNIT_WIDTH = 10.0
SINK_UNIT_CURRENT_MA = 0.05
DIFFUSION_LENGTH = 0.38
EMITTER_LENGTH_UM = 10 * 0.96
NOISE_DECK_COUNT = 6

CONVERSION_POST = ["python3", "benches/conversion_post.py", "--file", "conversion.txt", "--t0", "50n",
                   "--t1", "150n", "--f-if", "10meg", "--f-rf", "2.45g", "--f-lo", "2.44g",
                   "--op-file", "conversion_op.txt"]
TWO_TONE_POST = ["python3", "benches/two_tone_post.py", "--file", "two_tone.txt", "--t0", "50n",
                 "--t1", "250n", "--pin-dbm", "-25", "--f-fund", "10meg", "--f-im3", "5meg"]
CONVERSION_FIGURES = ("follower_min_ma", "quad_vbc_max_v", "gm_vbc_max_v", "tail_min_v",
                      "supply_current_ma")


class SweepError(RuntimeError):
    pass


def letters(count):
    if not 1 <= count <= 26:
        raise SweepError(f"{count} instances a transistor is out of range")
    return "abcdefghijklmnopqrstuvwxyz"[:count]


def sink_units(units, base_count, count):
    """Sink units scaled with the quad, so that each follower still covers the Cje and Cbc current
    of the two quad transistors that it turns off."""
    return round(units * count / base_count)


def sink_line(name, nets, units):
    """An nmos of units fingers of 10 um, with the diffusion of the first cut's sinks."""
    width = SINK_UNIT_WIDTH * units
    sources = units // 2 + 1
    drains = (units + 1) // 2
    area_s = sources * SINK_UNIT_WIDTH * DIFFUSION_LENGTH
    area_d = drains * SINK_UNIT_WIDTH * DIFFUSION_LENGTH
    perimeter_s = 2 * sources * (SINK_UNIT_WIDTH + DIFFUSION_LENGTH)
    perimeter_d = 2 * drains * (SINK_UNIT_WIDTH + DIFFUSION_LENGTH)
    return (f"{name} {nets} sg13_hv_nmos w={width:g}u l=1u ng={units} as={area_s:.4g}p ad={area_d:.4g}p "
            f"ps={perimeter_s:.4g}u pd={perimeter_d:.4g}u")


def subckt_span(lines, name):
    """Line indices of .subckt NAME and its .ends."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            if start is not None:
                raise SweepError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise SweepError(f"no complete subcircuit {name} in the netlist")
    return start, end


def rescale_quad(body, count):
    suffixes = letters(count)
    nets = {}
    output = []
    for line in body:
        match = QUAD_DEVICE.match(line.strip())
        if not match:
            output.append(line)
            continue
        device = match.group(1)
        nets.setdefault(device, []).append(match.group(2))
        if len(nets[device]) == 1:
            output.extend(f"xq{device}{suffix} {match.group(2)}" for suffix in suffixes)
    found = {device: len(lines) for device, lines in nets.items()}
    if sorted(found) != ["1", "2", "3", "4"] or len(set(found.values())) != 1:
        raise SweepError(f"quad instances {found}, expected the same count for each of xq1 to xq4")
    for device, lines in nets.items():
        if len(set(lines)) != 1:
            raise SweepError(f"the instances of xq{device} differ in nets or size")
    return output, found["1"]


def rescale_sinks(body, base_count, count):
    output = []
    seen = {}
    for line in body:
        match = SINK.match(line.strip())
        if not match:
            output.append(line)
            continue
        units = int(match.group(3))
        width = re.search(r"\bw=([\d.]+)u\b", line, re.IGNORECASE)
        if width is None or abs(float(width.group(1)) - SINK_UNIT_WIDTH * units) > 1e-6:
            raise SweepError(f"{match.group(1)} is not {units} fingers of {SINK_UNIT_WIDTH:g} um")
        seen[match.group(1).lower()] = units
        output.append(sink_line(match.group(1), match.group(2), sink_units(units, base_count, count)))
    if sorted(seen) != ["xsk_n", "xsk_p"] or len(set(seen.values())) != 1:
        raise SweepError(f"follower sinks {seen}, expected xsk_p and xsk_n alike")
    return output, seen["xsk_p"]


def rescale_replica(body, base_count, count):
    output = []
    nets = []
    for line in body:
        match = REPLICA.match(line.strip())
        if not match:
            output.append(line)
            continue
        if not nets:
            output.extend(f"xqr{index} {match.group(1)}" for index in range(1, count + 1))
        nets.append(match.group(1))
    if len(nets) != base_count or len(set(nets)) != 1:
        raise SweepError(f"{len(nets)} quad replica instances, expected {base_count} alike")
    return output


def replace_body(lines, name, rescale):
    start, end = subckt_span(lines, name)
    body, found = rescale(lines[start + 1:end])
    return lines[:start + 1] + body + lines[end:], found


def rescale_netlist(text, count):
    """The netlist with the quad, the follower sinks and the quad replica scaled to count.

    Returns the netlist and the follower sink current in mA.
    """
    letters(count)
    lines = text.splitlines()
    lines, base_count = replace_body(lines, "quad", lambda body: rescale_quad(body, count))
    lines, units = replace_body(lines, "lo_buffer", lambda body: rescale_sinks(body, base_count, count))
    lines, _ = replace_body(lines, "bias", lambda body: (rescale_replica(body, base_count, count), None))
    sink_ma = sink_units(units, base_count, count) * SINK_UNIT_CURRENT_MA
    return "\n".join(lines) + "\n", sink_ma


def bench_deck(path, header, cells, count, substitutions=()):
    """A bench deck with the kit and the scaled cells in place of its own includes."""
    lines = Path(path).read_text().splitlines()
    output = [lines[0], f".include {header}", f".include {cells}"]
    cje_done = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if target == "circuit/mixer_analog.spice" or target.startswith("benches/"):
                output.append(f".include {ROOT / target}")
            elif not target.startswith("circuit/"):
                raise SweepError(f"{path}: unexpected include {target}")
            continue
        match = CJE_DEVICE.match(line.strip())
        if match:
            if not cje_done:
                output.extend(f"xcje{index} {match.group(1)}" for index in range(1, count + 1))
                cje_done = True
            continue
        for old, new in substitutions:
            line = line.replace(old, new)
        output.append(line)
    return "\n".join(output) + "\n"


def parse_figures(text, expected):
    """Read 'name = value' lines, failing on a missing or non-finite figure."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expected:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SweepError(f"no value for {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SweepError(f"{name} is {value}")
    return figures


def run_ngspice(work, deck_name, deck_text):
    """Run a deck and return its log, both streams merged line by line."""
    (work / deck_name).write_text(deck_text)
    print(f"running {work / deck_name}", file=sys.stderr, flush=True)
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck_name], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
    log = work / (Path(deck_name).stem + ".log")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "measure" in line.lower() and "failed" in line.lower():
            raise SweepError(f"{deck_name}: ngspice reported {line.strip()}")
    return result.stdout


def run_post(command, expected):
    print(f"post: {' '.join(command[:2])}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SweepError(f"{command[1]} failed: {result.stderr.strip()}")
    return parse_figures(result.stdout, expected)


def check_noise_log(text):
    """Refuse a noise run in which an analysis failed, since the deck reads on from the last good plot."""
    try:
        ngspice_log.check_log(text, "done")
    except ngspice_log.LogError as error:
        raise SweepError(f"noise.sp: {error}") from None


def noise_estimate(work):
    columns = measure.read_columns(work / "noise.txt", lptv_noise.NOISE_COLUMNS)
    if len(columns["onoise_a"]) != 1:
        raise SweepError("noise.txt must hold exactly one row")
    values = {name: float(columns[name][0]) for name in lptv_noise.NOISE_COLUMNS}
    return lptv_noise.estimate(values)["nf_ssb_db"]


def run_point(work, header, netlist, count):
    cells = work / f"cells_quad{count}.spice"
    text, sink_ma = rescale_netlist(Path(netlist).read_text(), count)
    cells.write_text(text)
    figures = {"count": count, "emitter_length_um": count * EMITTER_LENGTH_UM, "sink_ma": sink_ma}

    # Conversion: gain, ratio, margins, supply current
    stdout = run_ngspice(work, "conversion.sp", bench_deck(ROOT / "benches/conversion.sp", header, cells, count))
    figures.update(parse_figures(stdout, CONVERSION_FIGURES))
    figures.update(run_post(CONVERSION_POST, ("gain_db", "ratio", "cje_ff", "v_lo_mv", "i_q_ma")))

    # Noise estimate at the switched states
    noise_deck = bench_deck(ROOT / "benches/noise.sp", header, cells, count,
                            substitutions=((f".param quad_instances={NOISE_DECK_COUNT}",
                                            f".param quad_instances={count}"),))
    if f".param quad_instances={count}\n" not in noise_deck:
        raise SweepError("the noise deck no longer sets its quad instance count in .param quad_instances")
    check_noise_log(run_ngspice(work, "noise.sp", noise_deck))
    figures["nf_ssb_db"] = noise_estimate(work)

    # Two tones
    run_ngspice(work, "two_tone.sp", bench_deck(ROOT / "benches/two_tone.sp", header, cells, count))
    figures.update(run_post(TWO_TONE_POST, ("iip3_dbm",)))
    return figures


def main():
    parser = argparse.ArgumentParser(description="One point of the quad sweep at the corner that signoff sets.")
    parser.add_argument("--count", required=True, type=int, help="npn13G2 instances (Nx=10) a quad transistor")
    args = parser.parse_args()
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"quad_point: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run_point(work, header, netlist, args.count)
    except (SweepError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"quad_point: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
