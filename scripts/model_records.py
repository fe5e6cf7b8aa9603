#!/usr/bin/env python3
"""Model records: two-tone spectra and LO-power sweeps"""

import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import lptv_noise, measure, model_fit, model_sim  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = model_sim.ROOT
F_LO = 2.44e9
F_RF = 2.45e9
F_IF = 10e6
SOURCE_RESISTANCE = 100.0

# Two tones 1 MHz apart at -25 dBm each: IF at 10 and 11 MHz, IM3 at 9 and 12 MHz
TONE_POWER_DBM = -25.0
TONE_SECOND = 2.451e9
TONE_FROM = 50e-9
TONE_STOP = TONE_FROM + 1e-6
SPECTRUM_BINS = np.arange(1, 41) * 1e6

# Conversion window of the conversion stimulus, and the model's steps
# The conversion runs at the model bench's 2 ps. The two tones run at 5 ps, which reads the gain
# about 0.02 dB low but leaves IM3 against the fundamental alone and keeps each waveform file
# near 11 MB.
CONVERSION_FROM = 50e-9
CONVERSION_STOP = 150e-9
CONVERSION_STEP = 2e-12
TONE_STEP = 5e-12

# LO power steps around the stimulus' 300 mV peak differential EMF from 100 ohm
LO_NOMINAL_EMF = model_sim.LO_NOMINAL_EMF
LO_OFFSETS_DB = tuple(float(offset) for offset in np.arange(-12, 9, 2))

# Held-back check: an LO power and a tone power that the model bench's fit never used, tones
# 5 MHz apart as in the two-tone bench, IM3 at 5 and 20 MHz
HELD_LO_OFFSET_DB = -3.0
HELD_TONE_DBM = -19.0
HELD_SECOND = 2.455e9
HELD_FROM = 50e-9
HELD_STOP = 250e-9
HELD_STEP = 5e-12
HELD_BINS = {"fundamental_lower": 10e6, "fundamental_upper": 15e6, "im3_lower": 5e6, "im3_upper": 20e6}

GENERATOR = "scripts/model_records.py"
CORNER_JOBS = 2

TWO_TONE_STIMULUS = """* two tones, each {power:g} dBm available from 100 ohm differential
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u
.param arf={arf:.6g} alo=0.15
vrf1_p rf_a_p 0 sin(0 {{arf}} {f_rf:g} 0 0 0)
vrf2_p rf_src_p rf_a_p sin(0 {{arf}} {f_second:g} 0 0 0)
vrf1_n rf_a_n 0 sin(0 {{arf}} {f_rf:g} 0 0 180)
vrf2_n rf_src_n rf_a_n sin(0 {{arf}} {f_second:g} 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
vlo_p lo_src_p 0 sin(0 {{alo}} {f_lo:g} 0 0 0)
vlo_n lo_src_n 0 sin(0 {{alo}} {f_lo:g} 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
vhi hi 0 {{vdd_logic}}
rt5 hi trim5 50
rt4 0 trim4 50
rt3 0 trim3 50
rt2 0 trim2 50
rt1 0 trim1 50
rt0 0 trim0 50
rcen 0 cmp_en 50
rclk 0 cmp_clk 50
xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
cout cmp 0 5f
"""

# Stimulus, mute held off, and the control lines that run the points and keep the pins
# (format fields stimulus, points; a first control line goes in front of the save)
SWEEP_TAIL = """{stimulus}
rmute 0 mute 50

.options method=gear reltol=1e-4
.control
{first}save v(if_p) v(if_n) v(rf_p) v(rf_n)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

SWEEP_DECK = """model LO-power sweep, {what}
.include {header}
.include {wrapper}
.include model_card.spice
""" + SWEEP_TAIL.replace("{first}", "pre_osdi {osdi}\n")


TRANSISTOR_DECK = """transistor held-back check, {what}
.include {header}
.include {netlist}
.include {root}/circuit/mixer_analog.spice
""" + SWEEP_TAIL.replace("{first}", "")

lo_emf = model_sim.lo_emf


def sweep_points(prefix, step, stop, offsets):
    """Control lines that run the stimulus at each LO power and write the IF and RF waveforms."""
    lines = []
    for index, offset in enumerate(offsets):
        lines += [f"alterparam alo={lo_emf(offset):.6g}", "reset", f"tran {step:g} {stop:g} 0 {step:g}",
                  "let vif = v(if_p)-v(if_n)", "let vrf = v(rf_p)-v(rf_n)",
                  f"wrdata {prefix}{index}.txt vif vrf", "destroy all"]
    return "\n".join(lines)


def lo_amplitude(parameters, emf_differential):
    """Peak differential LO at the quad bases in the model for a differential source EMF."""
    admittance = 1 / parameters["r_lo"] + 2j * math.pi * F_LO * parameters["c_lo"]
    pins = emf_differential * (2 / admittance) / (2 / admittance + SOURCE_RESISTANCE)
    return model_fit.lo_fundamental(abs(pins), parameters["lo_gain"], parameters["lo_limit"])


def sweep_extent(followers, floor=model_sim.FOLLOWER_FLOOR):
    """Number of LO powers, from the lowest, before the first whose follower current is under floor."""
    followers = list(followers)
    if not followers:
        raise MeasureError("no follower currents")
    for index, current in enumerate(followers):
        if not math.isfinite(current):
            raise MeasureError(f"follower current {current} at LO power {index}")
        if current < floor:
            if index == 0:
                raise MeasureError(f"a follower falls to {1e3 * current:.3g} mA at the lowest LO power")
            return index
    return len(followers)


def held_figures(time, vif, vrf, power_dbm):
    """Gain from the first tone, and the IIP3 of each side and the worse of the two."""
    amplitude = {name: measure.tone_amplitude(time, vif, freq, HELD_FROM, HELD_STOP)
                 for name, freq in HELD_BINS.items()}
    rf = measure.tone_amplitude(time, vrf, F_RF, HELD_FROM, HELD_STOP)
    lower = measure.iip3_dbm(power_dbm, amplitude["fundamental_lower"], amplitude["im3_lower"])
    upper = measure.iip3_dbm(power_dbm, amplitude["fundamental_upper"], amplitude["im3_upper"])
    return {"gain_db": measure.gain_db(amplitude["fundamental_lower"], rf), "iip3_dbm": min(lower, upper),
            "iip3_lower_dbm": lower, "iip3_upper_dbm": upper}


def run_identity(root=ROOT):
    """Commit of the tree (git describe --always --dirty) and the UTC date and time."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, timeout=60)
    except FileNotFoundError:
        raise MeasureError("git is not installed") from None
    commit = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"[\w.-]+", commit):
        raise MeasureError(f"git describe failed: {result.stderr.strip() or commit!r}")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return commit, date


def two_tone_figures(time, vif):
    """Spectrum at each whole MHz, and the IIP3 of each side and the worse of the two."""
    spectrum = [measure.tone_amplitude(time, vif, freq, TONE_FROM, TONE_STOP) for freq in SPECTRUM_BINS]
    amplitude = dict(zip(SPECTRUM_BINS, spectrum))
    lower = measure.iip3_dbm(TONE_POWER_DBM, amplitude[10e6], amplitude[9e6])
    upper = measure.iip3_dbm(TONE_POWER_DBM, amplitude[11e6], amplitude[12e6])
    return spectrum, lower, upper, measure.worst((lower, upper), "min")


def find_one(folder, name):
    """The single file called name under folder."""
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} files named {name}, expected one")
    return found[0]


def corner_conditions(header):
    """Supply and temperature of a corner from its signoff header."""
    text = Path(header).read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)", text, re.MULTILINE)
    if vdd is None or temp is None:
        raise MeasureError(f"{header}: no .param vdd or .temp line")
    return f"{float(vdd.group(1)):g} V, {float(temp.group(1)):g} C"


def bench_figures(path):
    """Figures that the model bench printed, failing unless it printed its gains."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in ("gain_db", "transistor_gain_db", "gain_error_db") if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def read_noise_inputs(path):
    """One row of the noise bench's LPTV inputs."""
    columns = measure.read_columns(path, lptv_noise.NOISE_COLUMNS)
    if len(columns["onoise_a"]) != 1:
        raise MeasureError(f"{path}: {len(columns['onoise_a'])} data rows, expected exactly one")
    return {name: float(columns[name][0]) for name in lptv_noise.NOISE_COLUMNS}


def held_back_check(work, header, netlist, osdi):
    """Model and transistors on two tones at the held-back LO power and tone power."""
    stimulus = TWO_TONE_STIMULUS.format(power=HELD_TONE_DBM, arf=measure.emf_peak_for_power(HELD_TONE_DBM) / 2,
                                        f_rf=F_RF, f_second=HELD_SECOND, f_lo=F_LO)
    results = {}
    for name, deck, step in (("model", SWEEP_DECK, HELD_STEP), ("transistors", TRANSISTOR_DECK, HELD_STEP)):
        print(f"held-back check on the {name}", file=sys.stderr)
        model_sim.run_ngspice(work, f"held_{name}.sp", deck.format(
            what=f"two tones at {HELD_TONE_DBM:g} dBm, LO {HELD_LO_OFFSET_DB:+g} dB", header=header,
            wrapper=model_sim.MODEL_WRAPPER, netlist=netlist, root=ROOT, stimulus=stimulus, osdi=osdi,
            points=sweep_points(f"held_{name}", step, HELD_STOP, (HELD_LO_OFFSET_DB,))))
        waves = measure.read_columns(work / f"held_{name}0.txt", ("time", "vif", "vrf"))
        results[name] = held_figures(waves["time"], waves["vif"], waves["vrf"], HELD_TONE_DBM)
    return results


def noise_inputs_of(noise_folder):
    """The noise bench's LPTV inputs, or None and the reason that there are none."""
    try:
        return read_noise_inputs(find_one(noise_folder, "noise.txt")), None
    except MeasureError as error:
        return None, str(error)


def simulate_corner(corner, fit_folder, noise_folder, work):
    """Run the fitted model of a corner and return its records as (name, columns, rows, notes).

    A corner whose noise bench gave no value still gets its records, with no noise column in its
    LO sweep, and the reason comes back beside them so that the run fails.
    """
    card = find_one(fit_folder, "model_card.spice")
    header = find_one(fit_folder, "header.spice")
    netlist = find_one(fit_folder, "cells.spice")
    parameters = model_sim.read_model_card(card)
    noise_inputs, noise_problem = noise_inputs_of(noise_folder)
    conditions = corner_conditions(header)

    # Compile the model beside the fitted card, its header and its netlist
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(card, work / "model_card.spice")
    shutil.copy(header, work / "header.spice")
    shutil.copy(netlist, work / "cells.spice")
    osdi = model_sim.compile_model(work)

    # Find the LO powers at which both followers conduct
    print(f"{corner}: follower currents at {len(LO_OFFSETS_DB)} LO powers", file=sys.stderr)
    followers = [model_sim.follower_minimum(waves) for waves in
                 model_sim.run_lo(work, "header.spice", "cells.spice", LO_OFFSETS_DB, prefix="sweep_lo")]
    offsets = LO_OFFSETS_DB[:sweep_extent(followers)]

    # Run the conversion stimulus and the two tones at each LO power
    conversion_stimulus = f".include {ROOT / 'benches' / 'conversion_stimulus.spice'}"
    model_sim.run_ngspice(work, "lo_conversion.sp", SWEEP_DECK.format(
        what="conversion", header="header.spice", wrapper=model_sim.MODEL_WRAPPER,
        stimulus=conversion_stimulus, osdi=osdi.name,
        points=sweep_points("lo_conversion", CONVERSION_STEP, CONVERSION_STOP, offsets)))
    tones = TWO_TONE_STIMULUS.format(power=TONE_POWER_DBM, arf=measure.emf_peak_for_power(TONE_POWER_DBM) / 2,
                                     f_rf=F_RF, f_second=TONE_SECOND, f_lo=F_LO)
    model_sim.run_ngspice(work, "lo_two_tone.sp", SWEEP_DECK.format(
        what="two tones", header="header.spice", wrapper=model_sim.MODEL_WRAPPER, stimulus=tones,
        osdi=osdi.name, points=sweep_points("lo_two_tone", TONE_STEP, TONE_STOP, offsets)))

    # Measure each LO power
    sweep_rows, spectrum_rows = [], []
    for index, offset in enumerate(offsets):
        emf = 2 * lo_emf(offset)
        waves = measure.read_columns(work / f"lo_conversion{index}.txt", ("time", "vif", "vrf"))
        gain = measure.gain_db(
            measure.tone_amplitude(waves["time"], waves["vif"], F_IF, CONVERSION_FROM, CONVERSION_STOP),
            measure.tone_amplitude(waves["time"], waves["vrf"], F_RF, CONVERSION_FROM, CONVERSION_STOP))
        waves = measure.read_columns(work / f"lo_two_tone{index}.txt", ("time", "vif"))
        spectrum, lower, upper, iip3 = two_tone_figures(waves["time"], waves["vif"])

        # Drop the waveforms once read, since each two-tone file holds about 11 MB
        (work / f"lo_conversion{index}.txt").unlink()
        (work / f"lo_two_tone{index}.txt").unlink()
        v_lo = lo_amplitude(parameters, emf)
        row = (measure.available_power_dbm(emf), 1e3 * v_lo, 1e3 * followers[index], gain, iip3, lower, upper)
        if noise_inputs is not None:
            row += (lptv_noise.estimate(dict(noise_inputs, v_lo=v_lo))["nf_ssb_db"],)
        sweep_rows.append(row)
        if offset == 0:
            spectrum_rows = [(f"{freq:.0f}", 20 * math.log10(value))
                             for freq, value in zip(SPECTRUM_BINS, spectrum)]
    if not spectrum_rows:
        raise MeasureError("the followers cut off below the stimulus' LO power")

    # Hold the model against the transistors where the fit never looked
    held = held_back_check(work, "header.spice", "cells.spice", osdi.name)
    held_rows = [(name, held["model"][name], held["transistors"][name],
                  held["model"][name] - held["transistors"][name]) for name in held["model"]]
    for name, model, transistors, difference in held_rows:
        print(f"{corner}: held-back {name}: model {model:.3f}, transistors {transistors:.3f}, "
              f"difference {difference:+.3f}", file=sys.stderr)

    source = (f"Verilog-A model model/orpine_mixer.va fitted at {corner} ({conditions}) by the model bench of "
              f"signoff/orpine_mixer.toml from block benches on the extracted core")
    held_power = measure.available_power_dbm(2 * lo_emf(HELD_LO_OFFSET_DB))
    if len(offsets) < len(LO_OFFSETS_DB):
        stop = (f"The sweep stops before {measure.available_power_dbm(2 * lo_emf(LO_OFFSETS_DB[len(offsets)])):.2f} dBm, "
                f"where a follower of the transistor LO buffer falls to "
                f"{1e3 * followers[len(offsets)]:.3g} mA, under the {1e3 * model_sim.FOLLOWER_FLOOR:g} mA floor")
    else:
        stop = (f"Both followers carry at least {1e3 * model_sim.FOLLOWER_FLOOR:g} mA at every LO power of the "
                f"sweep")
    fitted = [(name, parameters[name]) for name in model_sim.PARAMETERS]
    fitted += sorted(bench_figures(find_one(fit_folder, "command.log")).items())
    sweep_columns = ("lo_power_dbm", "v_lo_mv", "follower_min_ma", "gain_db", "iip3_dbm", "iip3_lower_dbm",
                     "iip3_upper_dbm")
    if noise_inputs is None:
        noise_note = f"No noise column: the noise bench gave no inputs ({noise_problem})"
    else:
        sweep_columns += ("nf_db",)
        noise_note = ("Noise figure from the LPTV estimate of the noise bench's inputs at the corner with the "
                      "model's LO amplitude at the quad bases")
    records = [
        (f"fit_{corner}", ("name", "value"), fitted,
         [source, "Model card parameters in SI units, then the figures that the model bench printed"]),
        (f"two_tone_{corner}", ("frequency_hz", "amplitude_dbv"), spectrum_rows,
         [source, f"IF spectrum, tones at 2.450 and 2.451 GHz at {TONE_POWER_DBM:g} dBm each from 100 ohm, "
                  f"LO at {measure.available_power_dbm(LO_NOMINAL_EMF):.2f} dBm, 10 kohm and 2 pF a side, "
                  f"{TONE_FROM * 1e9:g} to {TONE_STOP * 1e9:g} ns, peak amplitude of the differential IF"]),
        (f"lo_sweep_{corner}", sweep_columns, sweep_rows,
         [source, "Gain on the conversion stimulus. IIP3 from the two tones 1 MHz apart, the worse of IM3 at "
                  "9 and 12 MHz. Lowest follower current from the transistor LO buffer driving the core",
          noise_note, stop]),
        (f"held_back_{corner}", ("figure", "model", "transistors", "model_minus_transistors"), held_rows,
         [source, f"Model and transistors (extracted core) on tones at 2.450 and 2.455 GHz at {HELD_TONE_DBM:g} dBm "
                  f"each, LO at {held_power:.2f} dBm, 10 kohm and 2 pF a side, {HELD_FROM * 1e9:g} to "
                  f"{HELD_STOP * 1e9:g} ns. Gain of the 10 MHz tone, IIP3 from IM3 at 5 and 20 MHz. The model "
                  f"bench's fit never used this LO power or tone power"]),
    ]
    problem = None if noise_problem is None else f"noise bench gave no inputs ({noise_problem})"
    return records, problem


def write_record(folder, name, columns, rows, notes, command, identity):
    """Write a record with its comment lines, or with a failure line and no rows."""
    commit, date = identity
    lines = [f"# Generated by `{command}` ({GENERATOR}) on {commit}, {date}; do not edit"]
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(columns))
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    (Path(folder) / f"{name}.csv").write_text("\n".join(lines) + "\n")


def record_corner(corner, fit_folder, noise_folder, work):
    """Records of one corner and the reason that they are short or missing, if they are."""
    print(f"recording the model fitted at {corner}", file=sys.stderr)
    try:
        written, problem = simulate_corner(corner, fit_folder, noise_folder, Path(work) / corner)
    except MeasureError as error:
        print(f"model_records: {corner}: {error}", file=sys.stderr)
        return None, str(error).replace(",", ";")
    if problem is not None:
        print(f"model_records: {corner}: {problem}", file=sys.stderr)
        problem = problem.replace(",", ";")
    return written, problem


def main():
    parser = argparse.ArgumentParser(
        description="Record two-tone spectra, LO-power sweeps and the held-back check of the fitted model.")
    parser.add_argument("--corner", action="append", required=True, nargs=3,
                        metavar=("CORNER", "FIT_FOLDER", "NOISE_FOLDER"),
                        help="a corner with the signoff run folders of its model and noise benches")
    parser.add_argument("--work", required=True, help="folder for the model runs")
    parser.add_argument("--records", required=True, help="folder of the record files")
    parser.add_argument("--command", default="make model", help="command named in the records")
    parser.add_argument("--jobs", type=int, default=CORNER_JOBS, help="corners run at once")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        identity = run_identity()
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)

    # Run the corners, two at a time, one ngspice thread each
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda entry: record_corner(*entry, args.work), args.corner))

    failures = []
    for (corner, _, _), (written, reason) in zip(args.corner, outcomes):
        if reason is not None:
            failures.append((corner, reason))
        if written is None:
            for name in (f"fit_{corner}", f"two_tone_{corner}", f"lo_sweep_{corner}", f"held_back_{corner}"):
                write_record(records, name, ("failed",), [],
                             [f"No data: the model fitted at {corner} could not be run"], args.command, identity)
            continue
        for name, columns, rows, notes in written:
            write_record(records, name, columns, rows, notes, args.command, identity)

    write_record(records, "failures", ("corner", "reason"), failures,
                 ["Corners whose records could not be made, or were made without a column, in the last run"],
                 args.command, identity)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
