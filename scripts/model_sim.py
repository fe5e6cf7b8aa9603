"""Mixer model simulation helpers"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts.measure import MeasureError, read_columns

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "orpine_mixer.va"
MODEL_WRAPPER = ROOT / "model" / "mixer_model.spice"
MODEL_OSDI = "orpine_mixer.osdi"
MODEL_CARD = "orpine_mixer_fit"
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
NGSPICE_TIMEOUT = 1800

# Model card parameters in SI units, in the order of the Verilog-A module
PARAMETERS = ("r_rf", "c_rf", "gm", "k3", "r_lo", "c_lo", "lo_gain", "lo_limit", "v_switch", "c_e",
              "r_load", "c_load", "i_quad", "i_offset", "i_unit", "i_rest")

# LO buffer into the core, RF idle: two LO periods after eight of settling
F_LO = 2.44e9
LO_NOMINAL_EMF = 0.3
LO_FROM = 8 / F_LO
LO_STOP = 10 / F_LO
LO_STEP = 5e-12
LO_COLUMNS = ("time", "vpin", "ipin", "vbase", "vemitter", "ifollower_p", "ifollower_n")

# Lowest follower current at which an LO power still counts, a tenth of the 2.6 mA sink
FOLLOWER_FLOOR = 0.26e-3

# Head of a deck that feeds blocks from the supplies and the bias block (format fields header, netlist)
BIASED_HEAD = """.include {header}
.include {netlist}

* supplies and reference
vcc vcc 0 {{vdd}}
vdl vdd_logic 0 {{vdd_logic}}
iref vcc iref 50u
xbias iref vcc 0 vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias
"""

LO_DECK = """model LO buffer into the core at {count} LO powers
""" + BIASED_HEAD + """
* LO from 100 ohm differential
.param alo=0.15
vlo_p lo_src_p 0 sin(0 {{alo}} {f_lo:g} 0 0 0)
vlo_n lo_src_n 0 sin(0 {{alo}} {f_lo:g} 0 0 180)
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

* follower replicas at the followers' own terminal voltages, for the follower current
* Take the current from net voltages, because extraction renames the followers. Keep the
* replicas equal to xqf_p1 to xqf_n2 of lo_buffer.spice.
efr_c fr_c 0 vcc 0 1
efr_bp fr_b_p 0 xlo.fb_p 0 1
efr_ep fr_ref_p 0 xlo.ef_p 0 1
vfr_p fr_e_p fr_ref_p 0
xfr_p1 fr_c fr_b_p fr_e_p 0 npn13G2 Nx=10
xfr_p2 fr_c fr_b_p fr_e_p 0 npn13G2 Nx=10
efr_bn fr_b_n 0 xlo.fb_n 0 1
efr_en fr_ref_n 0 xlo.ef_n 0 1
vfr_n fr_e_n fr_ref_n 0
xfr_n1 fr_c fr_b_n fr_e_n 0 npn13G2 Nx=10
xfr_n2 fr_c fr_b_n fr_e_n 0 npn13G2 Nx=10

.options method=gear reltol=1e-4
.control
save v(lo_src_p) v(lo_in_p) v(lo_in_n) v(lo_p) v(lo_n) v(xcore.quad_in_p) v(xcore.quad_in_n) i(vfr_p) i(vfr_n)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

# Lines of ngspice output that void a run
FAILURE = re.compile(r"\berror\b|failed|Warning from checkvalid|timestep too small",
                     re.IGNORECASE)


def header_temperature(header):
    """Temperature in C of a corner from the .temp line of its signoff header."""
    path = Path(header)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(r"^\.temp\s+(\S+)", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} .temp lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: cannot read .temp {found[0]!r}") from None


def lo_emf(offset_db):
    """Peak EMF a side of the LO source for a power offset from the stimulus' LO."""
    return LO_NOMINAL_EMF / 2 * 10 ** (offset_db / 20)


def lo_deck(header, netlist, offsets_db, prefix):
    """Deck that runs the LO buffer into the core at each LO power offset and writes its waveforms."""
    lines = []
    for index, offset in enumerate(offsets_db):
        lines += [f"alterparam alo={lo_emf(offset):.6g}", "reset",
                  f"tran {LO_STEP:g} {LO_STOP + 2e-12:.6g} 0 {LO_STEP:g}",
                  "let vpin = v(lo_in_p)-v(lo_in_n)", "let ipin = (v(lo_src_p)-v(lo_in_p))/50",
                  "let vbase = v(lo_p)-v(lo_n)", "let vemitter = (v(xcore.quad_in_p)+v(xcore.quad_in_n))/2",
                  "let ifollower_p = i(vfr_p)", "let ifollower_n = i(vfr_n)",
                  f"wrdata {prefix}{index}.txt {' '.join(LO_COLUMNS[1:])}", "destroy all"]
    return LO_DECK.format(count=len(offsets_db), header=header, netlist=netlist, f_lo=F_LO,
                          points="\n".join(lines))


def follower_minimum(waves):
    """Lowest current of either follower over the LO window."""
    lowest = []
    for name in ("ifollower_p", "ifollower_n"):
        time, current = np.asarray(waves["time"]), np.asarray(waves[name])
        inside = (time >= LO_FROM) & (time <= LO_STOP + 1e-15)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no {name} points in the LO window")
        lowest.append(float(np.min(current[inside])))
    return min(lowest)


def run_lo(folder, header, netlist, offsets_db, prefix="model_lo"):
    """Run the LO buffer into the core at each power and return the waveforms of each."""
    run_ngspice(folder, f"{prefix}.sp", lo_deck(header, netlist, offsets_db, prefix))
    return [read_columns(Path(folder) / f"{prefix}{index}.txt", LO_COLUMNS) for index in range(len(offsets_db))]


def compile_model(folder):
    """Compile the Verilog-A model into folder and return the OSDI file."""
    output = Path(folder) / MODEL_OSDI
    print(f"compiling {MODEL_SOURCE.relative_to(ROOT)}", file=sys.stderr)
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(output)], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise MeasureError("openvaf is not installed") from None
    if result.returncode != 0 or not output.is_file():
        raise MeasureError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()}")
    return output


def write_spiceinit(folder):
    """Give ngspice one thread and the kit's compiled models, unless the folder has a start-up file."""
    spiceinit = Path(folder) / ".spiceinit"
    if spiceinit.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in KIT_OSDI]
    spiceinit.write_text("\n".join(lines) + "\n")


def model_card(parameters):
    """The .model line of the fitted model."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"model card lacks {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"model parameter {name} is {parameters[name]}")
    values = "\n".join(f"+ {name}={parameters[name]:.9g}" for name in PARAMETERS)
    return f".model {MODEL_CARD} orpine_mixer\n{values}\n"


def read_model_card(path):
    """Parameters of a model card written by model_card."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:3] != [".model", MODEL_CARD, "orpine_mixer"]:
        raise MeasureError(f"{path}: not a model card of orpine_mixer")
    parameters = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line.strip())
        if match is None:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    model_card(parameters)
    return parameters


def run_ngspice(folder, deck_name, text):
    """Write a deck into folder, run it in batch mode and return its output, failing on any error."""
    folder = Path(folder)
    deck = folder / deck_name
    deck.write_text(text)
    write_spiceinit(folder)
    log = deck.with_suffix(".log")
    print(f"running {deck}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name} ran past {NGSPICE_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"{deck.name}: ngspice reported: {line.strip()}")
    return output
