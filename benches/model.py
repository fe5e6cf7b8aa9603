#!/usr/bin/env python3
"""Mixer model fit and conversion check"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import measure, model_fit, model_sim  # noqa: E402

F_RF = 2.45e9
F_LO = 2.44e9
F_IF = 10e6

# Quad sweep: LO hold on each base either side of vb_lo, through the followers' 25 ohm
HOLDS = (0.004, 0.008, 0.012, 0.016, 0.024, 0.032, 0.048, 0.064, 0.096, 0.15)

# Two tones at the held quad: 50 MHz apart, so IM3 lies near the RF as in the mixer, and a
# 20 ns window holds whole periods of both tones and of IM3. EMF a side for -25 dBm a tone.
# The limit is fitted at the two-tone row's level alone, because the degenerated pair's IM3 grew
# 13.2 dB for 6 dB more drive at tt, faster than any tanh can follow.
TONE_SECOND = 2.50e9
TONE_IM3 = 2 * F_RF - TONE_SECOND
TONE_EMF = (25.15e-3,)
TONE_FROM = 1e-9
TONE_STOP = 21e-9
TONE_STEP = 5e-12

# LO buffer into the core, two LO periods after eight of settling
LO_EMF = 0.15
LO_FROM = 8 / F_LO
LO_STOP = 10 / F_LO
LO_STEP = 5e-12

# IF load sweep and DAC codes
# The sweep stops at 40 MHz, because the rsil loads are distributed and the IF conductance rises
# by 9% at 100 MHz, which a single pole cannot follow.
LOAD_POINTS = "dec 5 1meg 40meg"
CODES = (0, 32, 63)
MID_SCALE = 32

# Conversion of the stimulus on both, one IF period after the start-up
# The model runs at 2 ps, because its tanh switching turns within about 15 ps and a 10 ps step
# read its gain 0.09 dB low at tt (1 ps reads 0.003 dB above 2 ps). The transistors keep the
# conversion bench's 10 ps.
CONVERSION_FROM = 50e-9
CONVERSION_STOP = 150e-9
CONVERSION_STEP = 10e-12
MODEL_STEP = 2e-12

LOGIC_INPUTS = """* logic inputs from 50 ohm, unmuted, comparator off
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
vt0 t0s 0 {{b0*vdd_logic}}
vt1 t1s 0 {{b1*vdd_logic}}
vt2 t2s 0 {{b2*vdd_logic}}
vt3 t3s 0 {{b3*vdd_logic}}
vt4 t4s 0 {{b4*vdd_logic}}
vt5 t5s 0 {{b5*vdd_logic}}
rt0 t0s trim0 50
rt1 t1s trim1 50
rt2 t2s trim2 50
rt3 t3s trim3 50
rt4 t4s trim4 50
rt5 t5s trim5 50
rmute 0 mute 50
rcen 0 cmp_en 50
rclk 0 cmp_clk 50
"""

DC_DECK = """model fit, DC points and IF load of the analog blocks
.include {header}
.include {netlist}
.include {root}/circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u

* RF and LO pins on their source resistances, IF nodes with no bench load
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
iz if_n if_p dc 0 ac 1

{logic_inputs}
xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
cout cmp 0 5f

.options method=gear reltol=1e-4
.control
* differential impedance of the IF nodes at mid-scale
ac {load_points}
let z_re = real(v(if_p)-v(if_n))
let z_im = imag(v(if_p)-v(if_n))
set wr_singlescale
set wr_vecnames
wrdata model_if_load.txt z_re z_im
destroy all

* IF levels at each code, supply current at mid-scale
{code_points}
.endc
.end
"""

TRANSCONDUCTOR_DECK = """model fit, transconductor and quad with the LO held
.include {header}
.include {netlist}

* supplies and reference
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u
xbias iref vcc 0 vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias

* quad bases held either side of vb_lo through the followers' output resistance
vhold_p hold_p vb_lo dc {hold}
vhold_n hold_n vb_lo dc {hold_n}
rlo_p hold_p lo_p 25
rlo_n hold_n lo_n 25

* RF from 100 ohm differential: a unit ac drive and two tones
.param atone=0
vrf1_p rf_a_p 0 dc 0 ac 0.5 sin(0 {{atone}} {f_rf} 0 0 0)
vrf2_p rf_src_p rf_a_p dc 0 sin(0 {{atone}} {f_second} 0 0 0)
vrf1_n rf_a_n 0 dc 0 ac 0.5 180 sin(0 {{atone}} {f_rf} 0 0 180)
vrf2_n rf_src_n rf_a_n dc 0 sin(0 {{atone}} {f_second} 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* core with its IF nodes held, as in the noise bench
xcore rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail 0 vdd_logic vcc 0 core
vif_p if_p 0 dc {{0.68*vdd}}
vif_n if_n 0 dc {{0.68*vdd}}

.options method=gear reltol=1e-4
.control
* quad sweep: base voltage and transconductance at each hold
{hold_points}

* RF pin voltage and current, quad switched
let value = real(v(rf_p)-v(rf_n))
echo "rf_v_re = $&value"
let value = imag(v(rf_p)-v(rf_n))
echo "rf_v_im = $&value"
let value = real((v(rf_src_p)-v(rf_p))/50)
echo "rf_i_re = $&value"
let value = imag((v(rf_src_p)-v(rf_p))/50)
echo "rf_i_im = $&value"
destroy all

* two tones at each level, quad switched
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vif_p) i(vif_n)
{tone_points}
.endc
.end
"""

LO_DECK = """model fit, LO buffer into the core
.include {header}
.include {netlist}

* supplies and reference
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u
xbias iref vcc 0 vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias

* LO as in the conversion stimulus, 100 ohm differential
vlo_p lo_src_p 0 sin(0 {lo_emf} {f_lo} 0 0 0)
vlo_n lo_src_n 0 sin(0 {lo_emf} {f_lo} 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50
xlo lo_in_p lo_in_n lo_p lo_n vb_lo vb_ef vcc 0 lo_buffer

* core with RF idle and the IF loads of the stimulus
xcore rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail 0 vdd_logic vcc 0 core
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p

.options method=gear reltol=1e-4
.control
save v(lo_src_p) v(lo_in_p) v(lo_in_n) v(lo_p) v(lo_n)
tran {lo_step} {lo_stop} 0 {lo_step}
let vpin = v(lo_in_p)-v(lo_in_n)
let ipin = (v(lo_src_p)-v(lo_in_p))/50
let vbase = v(lo_p)-v(lo_n)
set wr_singlescale
set wr_vecnames
wrdata model_lo.txt vpin ipin vbase
.endc
.end
"""

TRANSISTOR_DECK = """transistor conversion, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include {header}
.include {netlist}
.include {root}/circuit/mixer_analog.spice
.include {root}/benches/conversion_stimulus.spice
rmute 0 mute 50

.options method=gear reltol=1e-4
.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) i(vcc)
tran {step} {stop} 0 {step}
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let isupply = -i(vcc)
set wr_singlescale
set wr_vecnames
wrdata transistor_conversion.txt vif vrf isupply
.endc
.end
"""

MODEL_DECK = """model conversion, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include {header}
.include {wrapper}
.include model_card.spice
.include {root}/benches/conversion_stimulus.spice
rmute 0 mute 50

.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
save v(if_p) v(if_n) v(rf_p) v(rf_n) i(vcc)
tran {step} {stop} 0 {step}
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let isupply = -i(vcc)
set wr_singlescale
set wr_vecnames
wrdata model_conversion.txt vif vrf isupply
.endc
.end
"""


def code_points():
    """Control lines that set each DAC code, run the DC point and print the IF levels."""
    lines = []
    for code in CODES:
        lines += [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1)]
        lines += ["reset", "op",
                  "let value = v(if_p)-v(if_n)", f'echo "code{code}_diff = $&value"',
                  "let value = (v(if_p)+v(if_n))/2", f'echo "code{code}_common = $&value"']
        if code == MID_SCALE:
            lines += ["let value = -i(vcc)", 'echo "supply_current = $&value"']
        lines.append("destroy all")
    return "\n".join(lines)


def hold_points():
    """Control lines that set each quad hold, and print the base voltage and the ac response."""
    lines = []
    for index, hold in enumerate(HOLDS):
        last = index == len(HOLDS) - 1
        lines += [f"alter vhold_p dc={hold:g}", f"alter vhold_n dc={-hold:g}", "op",
                  "let value = v(lo_p)-v(lo_n)", f'echo "hold{index}_v = $&value"', "destroy all",
                  f"ac lin 1 {F_RF:g} {F_RF:g}",
                  "let response = (i(vif_p)-i(vif_n))/(v(rf_p)-v(rf_n))",
                  "let value = real(response)", f'echo "hold{index}_re = $&value"',
                  "let value = imag(response)", f'echo "hold{index}_im = $&value"']
        if not last:
            lines.append("destroy all")
    return "\n".join(lines)


def tone_points():
    """Control lines that run the two-tone transient at each level and write its waveforms."""
    lines = []
    for index, emf in enumerate(TONE_EMF):
        lines += [f"alterparam atone={emf:g}", "reset",
                  f"tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}",
                  "let vrf = v(rf_p)-v(rf_n)", "let iif = i(vif_p)-i(vif_n)",
                  f"wrdata model_tone{index}.txt vrf iif", "destroy all"]
    return "\n".join(lines)


def environment():
    """Run folder, header, netlist and supply of the corner, from signoff's variables."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise measure.MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD of {os.environ['SIGNOFF_VDD']!r} is not a number") from None


def fit_dc(work, header, netlist, vdd):
    """IF load, offset, DAC unit, quad share and the rest of the supply current."""
    output = model_sim.run_ngspice(work, "model_dc.sp", DC_DECK.format(
        header=header, netlist=netlist, root=ROOT, logic_inputs=LOGIC_INPUTS.format(),
        load_points=LOAD_POINTS, code_points=code_points()))
    names = [f"code{code}_{part}" for code in CODES for part in ("diff", "common")]
    figures = model_fit.read_figures(output, names + ["supply_current"])
    load = measure.read_columns(work / "model_if_load.txt", ("frequency", "z_re", "z_im"))
    return dc_parameters(figures, load, vdd)


def dc_parameters(figures, load, vdd):
    """Model parameters from the IF levels at each code, the supply current and the IF impedance."""
    r_load, c_load, load_misfit = model_fit.fit_load(load["frequency"], load["z_re"] + 1j * load["z_im"])

    # Take the sink currents through the fitted load
    sinks = {"p": [], "n": []}
    for code in CODES:
        common, diff = figures[f"code{code}_common"], figures[f"code{code}_diff"]
        sinks["p"].append((vdd - common - diff / 2) / r_load)
        sinks["n"].append((vdd - common + diff / 2) / r_load)
    i_offset, i_unit, i_quad = model_fit.fit_dac(CODES, sinks["p"], sinks["n"])
    index = CODES.index(MID_SCALE)
    i_rest = figures["supply_current"] - sinks["p"][index] - sinks["n"][index]
    if i_rest <= 0:
        raise measure.MeasureError(f"the loads take {1e3 * (sinks['p'][index] + sinks['n'][index]):.4g} mA "
                                   f"of a supply current of {1e3 * figures['supply_current']:.4g} mA")

    parameters = {"r_load": r_load, "c_load": c_load, "i_offset": i_offset, "i_unit": i_unit,
                  "i_quad": i_quad, "i_rest": i_rest}
    report = {"offset_mid_mv": 1e3 * figures[f"code{MID_SCALE}_diff"],
              "supply_current_ma": 1e3 * figures["supply_current"], "load_misfit_pct": 100 * load_misfit}
    return parameters, report


def fit_transconductor(work, header, netlist):
    """Transconductance, switching voltage, third-order term and RF input of the core."""
    output = model_sim.run_ngspice(work, "model_gm.sp", TRANSCONDUCTOR_DECK.format(
        header=header, netlist=netlist, hold=HOLDS[-1], hold_n=-HOLDS[-1], f_rf=f"{F_RF:g}",
        f_second=f"{TONE_SECOND:g}", hold_points=hold_points(), tone_points=tone_points()))
    names = [f"hold{index}_{part}" for index in range(len(HOLDS)) for part in ("v", "re", "im")]
    names += ["rf_v_re", "rf_v_im", "rf_i_re", "rf_i_im"]
    figures = model_fit.read_figures(output, names)
    tones = [measure.read_columns(work / f"model_tone{index}.txt", ("time", "vrf", "iif"))
             for index in range(len(TONE_EMF))]
    return transconductor_parameters(figures, tones)


def transconductor_parameters(figures, tones):
    """Model parameters from the quad sweep, the RF input and the two-tone waveforms."""
    v_lo = [figures[f"hold{index}_v"] for index in range(len(HOLDS))]
    responses = [complex(figures[f"hold{index}_re"], figures[f"hold{index}_im"]) for index in range(len(HOLDS))]
    gm, v_switch, switching_misfit = model_fit.fit_switching(v_lo, model_fit.signed_responses(responses))

    # Read the RF input at the switched state
    r_rf, c_rf = model_fit.shunt_element(complex(figures["rf_v_re"], figures["rf_v_im"]),
                                         complex(figures["rf_i_re"], figures["rf_i_im"]), F_RF)

    # Fit the limit of the pair to IM3 against the fundamental
    amplitudes = {"a1": [], "a2": [], "fundamental": [], "im3": []}
    for waves in tones:
        for key, column, freq in (("a1", "vrf", F_RF), ("a2", "vrf", TONE_SECOND),
                                  ("fundamental", "iif", F_RF), ("im3", "iif", TONE_IM3)):
            amplitudes[key].append(measure.tone_amplitude(waves["time"], waves[column], freq, TONE_FROM,
                                                          TONE_STOP))
    v_limit, intercept_misfit = model_fit.fit_intercept(amplitudes["a1"], amplitudes["a2"],
                                                        amplitudes["fundamental"], amplitudes["im3"])

    parameters = {"gm": gm, "v_switch": v_switch, "k3": gm / (3 * v_limit**2), "r_rf": r_rf, "c_rf": c_rf}
    report = {"v_limit_mv": 1e3 * v_limit, "switching_misfit_pct": 100 * switching_misfit,
              "intercept_misfit_pct": 100 * intercept_misfit}
    return parameters, report


def fit_lo(work, header, netlist):
    """Gain of the LO buffer to the quad bases and the input of the LO pins."""
    model_sim.run_ngspice(work, "model_lo.sp", LO_DECK.format(
        header=header, netlist=netlist, lo_emf=f"{LO_EMF:g}", f_lo=f"{F_LO:g}", lo_step=f"{LO_STEP:g}",
        lo_stop=f"{LO_STOP + 2e-12:.6g}"))
    return lo_parameters(measure.read_columns(work / "model_lo.txt", ("time", "vpin", "ipin", "vbase")))


def lo_parameters(waves):
    """Model parameters from the LO pin voltage and current and the LO at the quad bases."""
    phasors = {name: measure.tone_phasor(waves["time"], waves[name], F_LO, LO_FROM, LO_STOP)
               for name in ("vpin", "ipin", "vbase")}
    if abs(phasors["vpin"]) == 0:
        raise measure.MeasureError("no LO at the LO pins")
    r_lo, c_lo = model_fit.shunt_element(phasors["vpin"], phasors["ipin"], F_LO)
    parameters = {"lo_gain": abs(phasors["vbase"]) / abs(phasors["vpin"]), "r_lo": r_lo, "c_lo": c_lo}
    return parameters, {"lo_amplitude_mv": 1e3 * abs(phasors["vbase"])}


def conversion(work, name, text):
    """Gain and supply current of a conversion run of the stimulus."""
    model_sim.run_ngspice(work, f"{name}.sp", text)
    waves = measure.read_columns(work / f"{name}.txt", ("time", "vif", "vrf", "isupply"))
    if_amplitude = measure.tone_amplitude(waves["time"], waves["vif"], F_IF, CONVERSION_FROM, CONVERSION_STOP)
    rf_amplitude = measure.tone_amplitude(waves["time"], waves["vrf"], F_RF, CONVERSION_FROM, CONVERSION_STOP)
    supply = measure.mean_in_window(waves["time"], waves["isupply"], CONVERSION_FROM, CONVERSION_STOP)
    return measure.gain_db(if_amplitude, rf_amplitude), supply


def run(work, header, netlist, vdd):
    """Fit the model, run both conversions and return the figures to print."""
    parameters, report = {}, {}
    for fitted, printed in (fit_dc(work, header, netlist, vdd), fit_transconductor(work, header, netlist),
                            fit_lo(work, header, netlist)):
        parameters.update(fitted)
        report.update(printed)

    # Compile and run the fitted model
    osdi = model_sim.compile_model(work)
    (work / "model_card.spice").write_text(model_sim.model_card(parameters))
    model_gain, model_supply = conversion(work, "model_conversion", MODEL_DECK.format(
        header=header, wrapper=model_sim.MODEL_WRAPPER, root=ROOT, osdi=osdi.name,
        step=f"{MODEL_STEP:g}", stop=f"{CONVERSION_STOP:g}"))

    # Run the transistors on the same stimulus
    transistor_gain, transistor_supply = conversion(work, "transistor_conversion", TRANSISTOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, step=f"{CONVERSION_STEP:g}", stop=f"{CONVERSION_STOP:g}"))

    figures = {"gain_db": model_gain, "transistor_gain_db": transistor_gain,
               "gain_error_db": abs(model_gain - transistor_gain),
               "gain_difference_db": model_gain - transistor_gain,
               "model_supply_current_ma": 1e3 * model_supply,
               "transistor_supply_current_ma": 1e3 * transistor_supply}
    figures.update({
        "gm_ms": 1e3 * parameters["gm"], "k3_ma_per_v3": 1e3 * parameters["k3"],
        "v_switch_mv": 1e3 * parameters["v_switch"], "lo_gain": parameters["lo_gain"],
        "r_rf_ohm": parameters["r_rf"], "c_rf_ff": 1e15 * parameters["c_rf"],
        "r_lo_ohm": parameters["r_lo"], "c_lo_ff": 1e15 * parameters["c_lo"],
        "r_load_ohm": parameters["r_load"], "c_load_ff": 1e15 * parameters["c_load"],
        "i_quad_ma": 1e3 * parameters["i_quad"], "i_offset_ua": 1e6 * parameters["i_offset"],
        "i_unit_ua": 1e6 * parameters["i_unit"], "i_rest_ma": 1e3 * parameters["i_rest"]})
    figures.update(report)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Fit the mixer model at the corner and check its gain.")
    parser.parse_args()
    start = time.monotonic()
    try:
        work, header, netlist, vdd = environment()
        figures = run(work, header, netlist, vdd)
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["seconds"] = time.monotonic() - start
    figures["cpu_seconds"] = children.ru_utime + children.ru_stime
    try:
        measure.print_figures(figures)
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
