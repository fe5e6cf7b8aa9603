#!/usr/bin/env python3
"""Model records: two-tone spectra and LO-power sweeps"""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import lptv_noise, measure, model_sim  # noqa: E402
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
LO_NOMINAL_EMF = 0.3
LO_OFFSETS_DB = np.arange(-12, 9, 2)

GENERATOR = "scripts/model_records.py"

TWO_TONE_STIMULUS = """* two tones 1 MHz apart, -25 dBm available each from 100 ohm differential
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

SWEEP_DECK = """model LO-power sweep, {what}
.include {header}
.include {wrapper}
.include model_card.spice
{stimulus}
rmute 0 mute 50

.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
save v(if_p) v(if_n) v(rf_p) v(rf_n)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""


def lo_emf(offset_db):
    """Peak EMF a side of the LO source for a power offset from the stimulus' LO."""
    return LO_NOMINAL_EMF / 2 * 10 ** (offset_db / 20)


def sweep_points(prefix, step, stop):
    """Control lines that run the stimulus at each LO power and write the IF and RF waveforms."""
    lines = []
    for index, offset in enumerate(LO_OFFSETS_DB):
        lines += [f"alterparam alo={lo_emf(offset):.6g}", "reset", f"tran {step:g} {stop:g} 0 {step:g}",
                  "let vif = v(if_p)-v(if_n)", "let vrf = v(rf_p)-v(rf_n)",
                  f"wrdata {prefix}{index}.txt vif vrf", "destroy all"]
    return "\n".join(lines)


def lo_amplitude(parameters, emf_differential):
    """Peak differential LO at the quad bases in the model for a differential source EMF."""
    admittance = 1 / parameters["r_lo"] + 2j * math.pi * F_LO * parameters["c_lo"]
    pins = emf_differential * (2 / admittance) / (2 / admittance + SOURCE_RESISTANCE)
    return parameters["lo_gain"] * abs(pins)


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


def simulate_corner(corner, fit_folder, noise_folder, work):
    """Run the fitted model of a corner and return its records as (name, columns, rows, notes)."""
    card = find_one(fit_folder, "model_card.spice")
    header = find_one(fit_folder, "header.spice")
    parameters = model_sim.read_model_card(card)
    noise_inputs = read_noise_inputs(find_one(noise_folder, "noise.txt"))
    conditions = corner_conditions(header)

    # Compile the model beside the fitted card and its header
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(card, work / "model_card.spice")
    shutil.copy(header, work / "header.spice")
    osdi = model_sim.compile_model(work)

    # Run the conversion stimulus and the two tones at each LO power
    conversion_stimulus = f".include {ROOT / 'benches' / 'conversion_stimulus.spice'}"
    model_sim.run_ngspice(work, "lo_conversion.sp", SWEEP_DECK.format(
        what="conversion", header="header.spice", wrapper=model_sim.MODEL_WRAPPER,
        stimulus=conversion_stimulus, osdi=osdi.name,
        points=sweep_points("lo_conversion", CONVERSION_STEP, CONVERSION_STOP)))
    tones = TWO_TONE_STIMULUS.format(arf=measure.emf_peak_for_power(TONE_POWER_DBM) / 2, f_rf=F_RF,
                                     f_second=TONE_SECOND, f_lo=F_LO)
    model_sim.run_ngspice(work, "lo_two_tone.sp", SWEEP_DECK.format(
        what="two tones", header="header.spice", wrapper=model_sim.MODEL_WRAPPER, stimulus=tones,
        osdi=osdi.name, points=sweep_points("lo_two_tone", TONE_STEP, TONE_STOP)))

    # Measure each LO power
    sweep_rows, spectrum_rows = [], []
    for index, offset in enumerate(LO_OFFSETS_DB):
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
        noise = lptv_noise.estimate(dict(noise_inputs, v_lo=v_lo))
        sweep_rows.append((measure.available_power_dbm(emf), 1e3 * v_lo, gain, iip3, lower, upper,
                           noise["nf_ssb_db"]))
        if offset == 0:
            spectrum_rows = [(f"{freq:.0f}", 20 * math.log10(value))
                             for freq, value in zip(SPECTRUM_BINS, spectrum)]

    source = (f"Verilog-A model model/orpine_mixer.va fitted at {corner} ({conditions}) by the model bench of "
              f"signoff/orpine_mixer.toml from block benches on the extracted core")
    fitted = [(name, parameters[name]) for name in model_sim.PARAMETERS]
    fitted += sorted(bench_figures(find_one(fit_folder, "command.log")).items())
    return [
        (f"fit_{corner}", ("name", "value"), fitted,
         [source, "Model card parameters in SI units, then the figures that the model bench printed"]),
        (f"two_tone_{corner}", ("frequency_hz", "amplitude_dbv"), spectrum_rows,
         [source, f"IF spectrum, tones at 2.450 and 2.451 GHz at {TONE_POWER_DBM:g} dBm each from 100 ohm, "
                  f"LO at {measure.available_power_dbm(LO_NOMINAL_EMF):.2f} dBm, 10 kohm and 2 pF a side, "
                  f"{TONE_FROM * 1e9:g} to {TONE_STOP * 1e9:g} ns, peak amplitude of the differential IF"]),
        (f"lo_sweep_{corner}",
         ("lo_power_dbm", "v_lo_mv", "gain_db", "iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "nf_db"),
         sweep_rows,
         [source, "Gain on the conversion stimulus; IIP3 from the two tones 1 MHz apart, the worse of IM3 at "
                  "9 and 12 MHz; noise figure from the LPTV estimate of the noise bench's inputs at the corner "
                  "with the model's LO amplitude at the quad bases"]),
    ]


def write_record(folder, name, columns, rows, notes, command):
    """Write a record with its comment lines, or with a failure line and no rows."""
    lines = [f"# Generated by `{command}` ({GENERATOR}); do not edit"]
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(columns))
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    (Path(folder) / f"{name}.csv").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(
        description="Record two-tone spectra and LO-power sweeps of the fitted model.")
    parser.add_argument("--corner", action="append", required=True, nargs=3,
                        metavar=("CORNER", "FIT_FOLDER", "NOISE_FOLDER"),
                        help="a corner with the signoff run folders of its model and noise benches")
    parser.add_argument("--work", required=True, help="folder for the model runs")
    parser.add_argument("--records", required=True, help="folder of the record files")
    parser.add_argument("--command", default="make model", help="command named in the records")
    args = parser.parse_args()

    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)
    failures = []
    for corner, fit_folder, noise_folder in args.corner:
        print(f"recording the model fitted at {corner}", file=sys.stderr)
        try:
            written = simulate_corner(corner, fit_folder, noise_folder, Path(args.work) / corner)
        except MeasureError as error:
            print(f"model_records: {corner}: {error}", file=sys.stderr)
            failures.append((corner, str(error).replace(",", ";")))
            for name in (f"fit_{corner}", f"two_tone_{corner}", f"lo_sweep_{corner}"):
                write_record(records, name, ("failed",), [],
                             [f"No data: the model fitted at {corner} could not be run"], args.command)
            continue
        for name, columns, rows, notes in written:
            write_record(records, name, columns, rows, notes, args.command)

    write_record(records, "failures", ("corner", "reason"), failures,
                 ["Corners whose records could not be made in the last run"], args.command)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
