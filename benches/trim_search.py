#!/usr/bin/env python3
"""Trim search under mismatch"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
# A gmin stepping that fails hands over to source stepping, so only the last resort counts
FAILURE = re.compile(r"Warning from checkvalid|\berror\b|(?<!gmin stepping )failed|timestep too small|"
                     r"Transient op started|aborted", re.IGNORECASE)
EXPECTED = ("offset_lo_mv", "code", "offset_trimmed_signed_mv", "offset_untrimmed_signed_mv",
            "comparator_offset_mv", "lsb_mv", "dnl_major_mv", "comparator_off_shift_mv")

# LO transients, muted at mid-scale and then trimmed: step, start and end of the averaged window
# The IF settles from the operating point with a time constant of about 4 ns, so 10 LO periods
# from 25 ns read 0.014 mV below 50 periods from 40 ns at tt. A 20 ps step moved the average by
# 0.19 mV, so the step stays at 10 ps.
LO_STEP = 10e-12
LO_FROM = 25e-9
LO_STOP = LO_FROM + 10 / 2.44e9

# Trip point: the IF span searched either side of balance, the bisection steps and the decision time
PROBE_CURRENT = 10e-6
TRIP_SPAN = 12e-3
TRIP_STEPS = 11
DECISION_TIME = 20e-9

DECK = """trim search, one mismatch sample
.include {header}
.include {netlist}
.include {root}/circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u

* RF idle, LO switched by a parameter
.param lo_on=1 alo=0.15
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_src_p 0 sin(0 {{alo*lo_on}} 2.44g 0 0 0)
vlo_n lo_src_n 0 sin(0 {{alo*lo_on}} 2.44g 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* IF loads, and a bench current that sets a differential for the comparator's trip point
.param inject=0
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
iinj if_p if_n {{inject}}

* logic inputs from 50 ohm
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 mute_on=1 cen=0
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
vmute mutes 0 {{mute_on*vdd_logic}}
rmute mutes mute 50
vcen cens 0 {{cen*vdd_logic}}
rcen cens cmp_en 50
vclk clks 0 pulse(0 {{vdd_logic}} 5n 1n 1n 48n 200n)
rclk clks cmp_clk 50

xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
cout cmp 0 5f

* start the bias ladder and its replicas near their dc, which every corner keeps within 0.15 V
.nodeset v(xdut.vb_lo)={{0.62*vdd+0.08}} v(xdut.xbias.rep_mid)={{0.81*vdd+0.04}}
.nodeset v(xdut.xbias.rep_e)={{0.62*vdd-0.62}} v(xdut.vb_rf)={{0.62*vdd-0.38}}

* Straight to gmin stepping: the plain Newton start fails at every operating point of this deck,
* and at ss_cold its NaN left the next gmin stepping unable to converge in one mismatch sample
* (note Trim search: sample 12 at ss_cold gives no value).
.options noopiter method=gear reltol=1e-4
.control
* Figures pass between analyses as control variables, because each analysis opens its own plot.
* alterparam takes one parameter at a time. Counters live in the constant plot, so they are
* changed only after destroy all has made it current again.
save v(if_p) v(if_n) v(cmp)

* core offset with the LO running, muted at mid-scale as during the search
echo "analysis: offset with the LO"
tran {lo_step} {lo_stop} 0 {lo_step}
let vdiff = v(if_p)-v(if_n)
meas tran lo_offset avg vdiff from={lo_from} to={lo_stop}
set offset_lo = "$&lo_offset"
destroy all

* DAC codes by op without the LO, muted, for the search and the major carry
alterparam lo_on=0
reset
echo "analysis: mid-scale"
op
let value = v(if_p)-v(if_n)
set ref32 = "$&value"
destroy all
{code_ops}
* half-step released at mid-scale
alterparam b5=1
alterparam mute_on=0
reset
echo "analysis: mid-scale unmuted"
op
let value = v(if_p)-v(if_n)
set unmuted32 = "$&value"
destroy all
alterparam mute_on=1

* bench current that nulls the IF without the LO, and the IF change per ampere
alterparam inject={probe_current}
reset
echo "analysis: probe current"
op
let value = (v(if_p)-v(if_n)-($ref32))/{probe_current}
set slope = "$&value"
destroy all

* comparator trip point without the LO, by bisection on the bench current around the null
* A positive bench current pulls if_p down, so a decision of 1 asks for more of it. Each trial
* starts from its operating point, so the clock can rise at 5 ns.
alterparam cen=1
let balance = -1*($ref32)/($slope)
let span = {trip_span}/abs($slope)
let value = balance-span
set low = "$&value"
let value = balance+span
set high = "$&value"
set trip = 0
let ones = 0
let zeros = 0
let step = 0
while step lt {trip_steps}
  let middle = ($low+$high)/2
  alterparam inject=$&middle
  reset
  echo "analysis: trip point step $&step"
  tran 0.1n {decision_stop} 0 0.2n
  let vdiff = v(if_p)-v(if_n)
  meas tran decision find v(cmp) at={decision_time}
  meas tran input find vdiff at=4n
  set trip = "$&input"
  set decided = 0
  if decision gt 0.5*{vdd_logic_value}
    set low = "$&middle"
    set decided = 1
  else
    set high = "$&middle"
  end
  destroy all
  let ones = ones+$decided
  let zeros = zeros+1-$decided
  let step = step+1
end
if ones eq 0 or zeros eq 0
  echo "error: the comparator trip point lies outside the bisection range"
end
alterparam cen=0
alterparam inject=0

* search as the logic does it, each trial code by op plus the LO offset
set code = 0
let bit = 32
while bit ge 1
  let trial = $code + bit
{apply_trial}
  reset
  echo "analysis: search trial $&trial"
  op
  let residue = v(if_p)-v(if_n) + $offset_lo - $ref32
  if residue gt $trip
    set code = "$&trial"
  end
  destroy all
  let bit = floor(bit/2)
end

* IF at the chosen code with the comparator on and then off, muted, without the LO
let code = $code
{apply_code}
alterparam cen=1
reset
echo "analysis: comparator on"
op
let value = v(if_p)-v(if_n)
set comparator_on = "$&value"
destroy all
alterparam cen=0
reset
echo "analysis: comparator off"
op
let value = v(if_p)-v(if_n)
set comparator_off = "$&value"
destroy all

* final transient at the chosen code, unmuted, LO running
alterparam mute_on=0
alterparam lo_on=1
reset
echo "analysis: trimmed offset"
tran {lo_step} {lo_stop} 0 {lo_step}
let vdiff = v(if_p)-v(if_n)
meas tran trimmed avg vdiff from={lo_from} to={lo_stop}

* report
let offset_lo_mv = 1e3*$offset_lo
let code = $code
let offset_trimmed_signed_mv = 1e3*trimmed
let offset_untrimmed_signed_mv = 1e3*($offset_lo + $unmuted32 - $ref32)
let comparator_offset_mv = 1e3*$trip
let lsb_mv = 1e3*($code0 - $code63)/63
let dnl_major_mv = 1e3*($code31 - $ref32) - lsb_mv
echo "offset_lo_mv = $&offset_lo_mv"
echo "code = $&code"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "offset_untrimmed_signed_mv = $&offset_untrimmed_signed_mv"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "lsb_mv = $&lsb_mv"
echo "dnl_major_mv = $&dnl_major_mv"
let comparator_off_shift_mv = 1e3*($comparator_off - $comparator_on)
echo "comparator_off_shift_mv = $&comparator_off_shift_mv"
.endc
.end
"""


def code_op(name, code):
    """Control lines that set a fixed DAC code, run the DC point and keep the IF differential."""
    lines = [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1)]
    lines += ["reset", f'echo "analysis: {name}"', "op", "let value = v(if_p)-v(if_n)",
              f'set {name} = "$&value"', "destroy all"]
    return "\n".join(lines)


def apply_vector(vector, indent=""):
    """Control lines that split a control vector holding a code into its bits and set the DAC."""
    lines = []
    for bit in range(5, -1, -1):
        low = f"floor({vector}/{2 ** bit})" if bit else vector
        high = f" - 2*floor({vector}/{2 ** (bit + 1)})" if bit < 5 else ""
        lines.append(f"let c{bit} = {low}{high}")
    lines += [f"alterparam b{bit}=$&c{bit}" for bit in range(5, -1, -1)]
    return "\n".join(indent + line for line in lines)


def write_spiceinit(work):
    """Give ngspice one thread and the kit's compiled models, unless the run folder has a start-up file."""
    spiceinit = work / ".spiceinit"
    if spiceinit.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    spiceinit.write_text("\n".join(lines) + "\n")


def run_search(work, header, netlist, vdd_logic):
    """Write and run the deck, and return the figures that it printed."""
    deck = work / "trim_search.sp"
    code_ops = "\n".join(code_op(name, code) for name, code in (("code31", 31), ("code63", 63), ("code0", 0)))
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, vdd_logic_value=vdd_logic,
                                code_ops=code_ops, apply_trial=apply_vector("trial", "  "),
                                apply_code=apply_vector("code"), lo_step=f"{LO_STEP:g}",
                                lo_from=f"{LO_FROM:g}", lo_stop=f"{LO_STOP:.6g}",
                                probe_current=f"{PROBE_CURRENT:g}", trip_span=f"{TRIP_SPAN:g}",
                                trip_steps=TRIP_STEPS, decision_time=f"{DECISION_TIME:g}",
                                decision_stop=f"{DECISION_TIME + 1e-9:g}"))
    write_spiceinit(work)
    print(f"running {deck}", file=sys.stderr)
    # Line-buffer both streams into one, so each warning lands under the analysis that gave it.
    # The limit sits a minute under the bench's 60 minutes in the models configuration.
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=3540)
    (work / "trim_search.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {work / 'trim_search.log'}")
    return parse_figures(result.stdout)


def failed_analysis(text):
    """The first analysis whose log holds a failure, with the line that shows it, or None.

    A failed operating point goes on to a transient one that can settle anywhere, and every later
    analysis starts from it, so the first failure voids the whole sample.
    """
    analysis = "set-up"
    for line in text.splitlines():
        if line.startswith("analysis: "):
            analysis = line[len("analysis: "):].strip()
        elif FAILURE.search(line):
            return analysis, line.strip()
    return None


def parse_figures(text):
    """Read the report lines, failing on an error message or a missing or non-finite figure."""
    failure = failed_analysis(text)
    if failure is not None:
        raise RuntimeError(f"the analysis '{failure[0]}' failed: {failure[1]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in EXPECTED:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in EXPECTED if name not in figures]
    if missing:
        raise RuntimeError(f"no value for {', '.join(missing)}")
    for name, value in figures.items():
        if value != value or abs(value) == float("inf"):
            raise RuntimeError(f"{name} is {value}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Trim search of one mismatch sample.")
    parser.parse_args()
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    except KeyError as missing:
        print(f"trim_search: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run_search(work, header, netlist, vdd_logic)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    # Print magnitudes for the rows, signed values beside them
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"offset_untrimmed_mv = {abs(figures['offset_untrimmed_signed_mv']):.6g}")
    print(f"offset_trimmed_mv = {abs(figures['offset_trimmed_signed_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
