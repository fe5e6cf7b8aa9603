"""Mixer model simulation helpers"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from scripts.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "orpine_mixer.va"
MODEL_WRAPPER = ROOT / "model" / "mixer_model.spice"
MODEL_OSDI = "orpine_mixer.osdi"
MODEL_CARD = "orpine_mixer_fit"
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
NGSPICE_TIMEOUT = 1800

# Model card parameters in SI units, in the order of the Verilog-A module
PARAMETERS = ("r_rf", "c_rf", "gm", "k3", "r_lo", "c_lo", "lo_gain", "v_switch", "r_load", "c_load",
              "i_quad", "i_offset", "i_unit", "i_rest")

# Lines of ngspice output that void a run
FAILURE = re.compile(r"\berror\b|failed|Warning from checkvalid|timestep too small",
                     re.IGNORECASE)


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
