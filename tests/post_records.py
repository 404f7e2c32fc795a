"""Synthetic code logs and script runs for the post-script tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FALLING_EDGE_NS = 48.3  # PHI1 falling edge in a period, as in the co-simulation


def write_codes(folder, dout, valid=None, ovr=None, first_clock=0, period_ns=100.0):
    count = len(dout)
    valid = [1] * count if valid is None else valid
    ovr = [0] * count if ovr is None else ovr
    lines = [
        f"{(first_clock + index) * period_ns + FALLING_EDGE_NS:.3f} {int(word)} {int(flag)} {int(over)}"
        for index, (word, flag, over) in enumerate(zip(dout, valid, ovr))
    ]
    path = Path(folder) / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post" / script), *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name.strip()] = float(number)
    return values
