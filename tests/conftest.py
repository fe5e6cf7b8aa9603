"""Shared test helpers"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, data, fmt=" %.10e", delimiter=" ")
    return path


def ngspice_grid(t_stop, shortest, longest, seed=1):
    """Non-uniform time grid from 0 to t_stop with seeded random steps."""
    generator = np.random.default_rng(seed)
    count = int(2 * t_stop / (shortest + longest)) + 16
    steps = generator.uniform(shortest, longest, count)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < t_stop]
    return np.append(times, t_stop)


@pytest.fixture
def run_post():
    """Run a post script from the project root with SIGNOFF_DIR set."""
    def run(script, arguments, signoff_dir):
        environment = dict(os.environ)
        if signoff_dir is None:
            environment.pop("SIGNOFF_DIR", None)
        else:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                              cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=120)
    return run


def assert_fails(result, message, status=1):
    assert result.returncode == status, result.stderr
    assert message in result.stderr
    assert result.stdout == ""


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected output line {line!r}"
        figures[name] = float(value)
    return figures
