#!/usr/bin/env python3
"""Mixer model fit and conversion check"""

import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import lptv_noise, measure, model_fit, model_sim  # noqa: E402

F_RF = 2.45e9
F_LO = model_sim.F_LO
LO_FROM = model_sim.LO_FROM
LO_STOP = model_sim.LO_STOP
F_IF = 10e6

# Quad sweep: LO hold on each base either side of vb_lo, through the followers' 25 ohm
HOLDS = (0.004, 0.008, 0.012, 0.016, 0.024, 0.032, 0.048, 0.064, 0.096, 0.15)

# Two tones at the held quad: 50 MHz apart, so IM3 lies near the RF as in the mixer, and a
# 20 ns window holds whole periods of both tones and of IM3
# The limit is fitted at the first two powers, and the third is the check.
TONE_SECOND = 2.50e9
TONE_IM3 = 2 * F_RF - TONE_SECOND
TONE_POWERS_DBM = (-28.0, -22.0, -25.0)
TONE_FITTED = (0, 1)
TONE_FROM = 1e-9
TONE_STOP = 21e-9
TONE_STEP = 5e-12

# LO buffer into the core at three powers, two LO periods after eight of settling
LO_FIT_OFFSETS_DB = (-6.0, 0.0, 2.0)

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

* Straight to gmin stepping, where the plain Newton start fails at every operating point of
* the extracted blocks (note Trim search: sample 12 at ss_cold gives no value)
.options noopiter method=gear reltol=1e-4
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
""" + model_sim.BIASED_HEAD + """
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

* Straight to gmin stepping, where the plain Newton start fails at every operating point of
* the extracted blocks (note Trim search: sample 12 at ss_cold gives no value)
.options noopiter method=gear reltol=1e-4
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

TRANSISTOR_DECK = """transistor conversion, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include {header}
.include {netlist}
.include {root}/circuit/mixer_analog.spice
.include {root}/benches/conversion_stimulus.spice
rmute 0 mute 50

* KLU, as in the conversion bench: on the emitter_width fault's netlist at ff_hot the sparse solver
* ran each step about four times slower and past the bench's 30 minutes
* (note Model bench: the emitter width fault ran past its time).
.options klu method=gear reltol=1e-4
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
    for index, power in enumerate(TONE_POWERS_DBM):
        emf = measure.emf_peak_for_power(power) / 2
        lines += [f"alterparam atone={emf:.6g}", "reset",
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
    """Quad sweep, RF input and the two-tone waveforms of the core with its quad held."""
    output = model_sim.run_ngspice(work, "model_gm.sp", TRANSCONDUCTOR_DECK.format(
        header=header, netlist=netlist, hold=HOLDS[-1], hold_n=-HOLDS[-1], f_rf=f"{F_RF:g}",
        f_second=f"{TONE_SECOND:g}", hold_points=hold_points(), tone_points=tone_points()))
    names = [f"hold{index}_{part}" for index in range(len(HOLDS)) for part in ("v", "re", "im")]
    names += ["rf_v_re", "rf_v_im", "rf_i_re", "rf_i_im"]
    figures = model_fit.read_figures(output, names)
    tones = [measure.read_columns(work / f"model_tone{index}.txt", ("time", "vrf", "iif"))
             for index in range(len(TONE_POWERS_DBM))]
    return figures, tones


def switching_parameters(figures):
    """Held-quad transconductance, switching voltage, held base voltage and RF input."""
    v_lo = [figures[f"hold{index}_v"] for index in range(len(HOLDS))]
    responses = [complex(figures[f"hold{index}_re"], figures[f"hold{index}_im"]) for index in range(len(HOLDS))]
    gm_held, v_switch, switching_misfit = model_fit.fit_switching(v_lo, model_fit.signed_responses(responses))

    # Read the RF input at the switched state
    r_rf, c_rf = model_fit.shunt_element(complex(figures["rf_v_re"], figures["rf_v_im"]),
                                         complex(figures["rf_i_re"], figures["rf_i_im"]), F_RF)
    parameters = {"v_switch": v_switch, "r_rf": r_rf, "c_rf": c_rf}
    report = {"gm_held_ms": 1e3 * gm_held, "switching_misfit_pct": 100 * switching_misfit}
    return parameters, report, gm_held, v_lo[-1]


def limit_parameters(tones, gm_held, v_hold, quad):
    """gm and k3 of the model's transconductor, from the held quad at each tone power.

    The model's emitter node turns part of the RF current into charge, so its held response is
    gm/(1 + j w c_e v_switch/(2 i_quad)), and gm is raised by that much over the held response.
    """
    tau = quad["c_e"] * quad["v_switch"] / (2 * quad["i_quad"])
    gm = gm_held * abs(1 + 2j * math.pi * F_RF * tau)
    held = dict(quad, v_hold=v_hold)

    # Fit k3 at two powers and read the misfit at the third
    ratios, waves = [], []
    for tone in tones:
        fundamental = measure.tone_amplitude(tone["time"], tone["iif"], F_RF, TONE_FROM, TONE_STOP)
        im3 = measure.tone_amplitude(tone["time"], tone["iif"], TONE_IM3, TONE_FROM, TONE_STOP)
        if fundamental <= 0:
            raise measure.MeasureError("no fundamental in the held two-tone run")
        ratios.append(im3 / fundamental)
        waves.append((tone["time"], tone["vrf"]))
    k3, misfits = model_fit.fit_k3(waves, ratios, gm, held, (F_RF, TONE_IM3), TONE_FROM, TONE_STOP, TONE_FITTED)
    check = [index for index in range(len(TONE_POWERS_DBM)) if index not in TONE_FITTED]
    worst_check = measure.worst([abs(misfits[index]) for index in check], "max")
    worst_fit = measure.worst([abs(misfits[index]) for index in TONE_FITTED], "max")
    if worst_check > model_fit.INTERCEPT_MISFIT:
        raise measure.MeasureError(f"IM3 of the fitted k3 misses the transistors by {100 * worst_check:.3g}% "
                                   f"at {TONE_POWERS_DBM[check[0]]:g} dBm a tone")

    parameters = {"gm": gm, "k3": k3}
    report = {"i_tail_ma": 1e3 * model_fit.tail_current(gm, k3, quad["v_t"]),
              "intercept_misfit_pct": 100 * worst_check, "intercept_fit_misfit_pct": 100 * worst_fit}
    for power, ratio in zip(TONE_POWERS_DBM, ratios):
        report[f"held_im3_dbc_{-power:g}"] = 20 * math.log10(ratio)
    return parameters, report


def fit_lo(work, header, netlist, i_quad, v_switch):
    """LO path, LO pin input and emitter-node capacitance from the LO buffer into the core."""
    waves = model_sim.run_lo(work, header, netlist, LO_FIT_OFFSETS_DB)
    return lo_parameters(waves, i_quad, v_switch)


def lo_parameters(waves, i_quad, v_switch):
    """Model parameters from the LO pins, the quad bases and the emitters at each LO power."""
    pins, bases, admittances, ripples, base_waves = [], [], [], [], []
    followers = []
    for wave in waves:
        phasors = {name: measure.tone_phasor(wave["time"], wave[name], F_LO, LO_FROM, LO_STOP)
                   for name in ("vpin", "ipin", "vbase")}
        if abs(phasors["vpin"]) == 0:
            raise measure.MeasureError("no LO at the LO pins")
        followers.append(model_sim.follower_minimum(wave))
        pins.append(abs(phasors["vpin"]))
        bases.append(abs(phasors["vbase"]))
        admittances.append(2 * phasors["ipin"] / phasors["vpin"])
        ripples.append(measure.tone_amplitude(wave["time"], wave["vemitter"], 2 * F_LO, LO_FROM, LO_STOP))
        base_waves.append((wave["time"], wave["vbase"]))

    # Refuse an LO power at which a follower cuts off
    lowest = measure.worst(followers, "min")
    if lowest < model_sim.FOLLOWER_FLOOR:
        raise measure.MeasureError(f"a follower falls to {1e3 * lowest:.3g} mA in the LO fit, under the "
                                   f"{1e3 * model_sim.FOLLOWER_FLOOR:g} mA floor")

    # Fit the path, the pins and the emitter nodes over the three powers
    lo_gain, lo_limit, lo_misfit = model_fit.fit_lo_path(pins, bases)
    admittance = complex(np.mean(admittances))
    r_lo, c_lo = model_fit.shunt_element(2.0, admittance, F_LO)
    c_e, ripple_misfit = model_fit.fit_emitter_capacitance(base_waves, ripples, i_quad, v_switch, F_LO,
                                                           LO_FROM, LO_STOP)

    parameters = {"lo_gain": lo_gain, "lo_limit": lo_limit, "r_lo": r_lo, "c_lo": c_lo, "c_e": c_e}
    nominal = LO_FIT_OFFSETS_DB.index(0.0)
    report = {"lo_amplitude_mv": 1e3 * bases[nominal], "lo_path_misfit_pct": 100 * lo_misfit,
              "ripple_misfit_pct": 100 * ripple_misfit, "follower_min_ma": 1e3 * followers[nominal],
              "follower_lowest_ma": 1e3 * lowest}
    return parameters, report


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
    parameters, report = fit_dc(work, header, netlist, vdd)
    figures, tones = fit_transconductor(work, header, netlist)
    switching, printed, gm_held, v_hold = switching_parameters(figures)
    parameters.update(switching)
    report.update(printed)
    lo, printed = fit_lo(work, header, netlist, parameters["i_quad"], parameters["v_switch"])
    parameters.update(lo)
    report.update(printed)
    quad = {name: parameters[name] for name in ("i_quad", "v_switch", "c_e")}
    quad["v_t"] = lptv_noise.thermal_voltage(model_sim.header_temperature(header))
    limit, printed = limit_parameters(tones, gm_held, v_hold, quad)
    parameters.update(limit)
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
        "v_switch_mv": 1e3 * parameters["v_switch"], "c_e_ff": 1e15 * parameters["c_e"],
        "lo_gain": parameters["lo_gain"], "lo_limit_mv": 1e3 * parameters["lo_limit"],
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
