#!/usr/bin/env python3
"""Calibration logic bench runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
DESIGN = [LOGIC / "cal_sar.sv"]
BENCHES = [("tb_cal_sar", "failures"), ("tb_reset", "reset_unknowns")]
TIME_LIMIT_S = 600
SHOWN_MESSAGES = 20


class CheckError(Exception):
    pass


def say(message):
    print(f"logic_check: {message}", flush=True)


def parse_count(text, name):
    """Return N from the single line 'name = N' of a bench's output."""
    found = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if not found:
        raise CheckError(f"the output has no '{name} = N' line")
    if len(found) > 1:
        raise CheckError(f"the output has {len(found)} '{name}' lines")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise CheckError(f"'{name} = {value}' is not a count")
    return int(value)


def read_result(bench, figure, returncode, text):
    """Return the bench's count once its exit status agrees with it."""
    if returncode < 0:
        raise CheckError(f"{bench} was killed by signal {-returncode}")
    count = parse_count(text, figure)
    if (returncode != 0) != (count > 0):
        raise CheckError(f"{bench} exited with {returncode} but printed {figure} = {count}")
    return count


def build_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CheckError("give a build folder as the argument or in SIGNOFF_DIR")
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise CheckError(f"{folder} is in the source tree; use a folder under {ROOT / 'build'}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} is not on the PATH")
    return path


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{Path(command[0]).name} did not finish in {TIME_LIMIT_S} s") from None


def run_bench(bench, figure, folder):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    sources = [*DESIGN, LOGIC / f"{bench}.sv"]
    for source in sources:
        if not source.is_file():
            raise CheckError(f"{source} is missing")

    # Compile
    say(f"compiling {bench}")
    image.unlink(missing_ok=True)
    compiled = run([iverilog, "-g2012", "-s", bench, "-o", str(image), *map(str, sources)], folder)
    if compiled.returncode != 0 or not image.is_file():
        raise CheckError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")

    # Simulate
    say(f"running {bench}")
    done = run([vvp, "-n", str(image)], folder)
    text = done.stdout + done.stderr
    log.write_text(text)
    messages = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in messages[:SHOWN_MESSAGES]:
        say(f"{bench}: {line}")
    if len(messages) > SHOWN_MESSAGES:
        say(f"{bench}: {len(messages) - SHOWN_MESSAGES} more in {log}")
    return read_result(bench, figure, done.returncode, text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compile and run the calibration logic bench and reset test.")
    parser.add_argument("folder", nargs="?", help="build folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    try:
        folder = build_folder(options.folder)
    except CheckError as error:
        say(f"cannot run: {error}")
        return 1

    counts, problems = {}, []
    for bench, figure in BENCHES:
        try:
            counts[figure] = run_bench(bench, figure, folder)
        except CheckError as error:
            problems.append(str(error))
            say(f"cannot run: {error}")

    for figure, count in counts.items():
        print(f"{figure} = {count}", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
