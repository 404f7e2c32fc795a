#!/usr/bin/env python3
"""Model testbench: block simulations at the run's corner and sample, then the pipeline model."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


SAMPLING_GROUPS = ["b1", "b2", "b3", "b4", "b5", "b6", "b7", "c8", "c4", "c2", "c1", "c0"]


def step_lsb(params):
    """Step weight that the measured capacitors give, in 10-bit LSB at the input: the step group
    over the sampling array, times 1024, averaged over both sides (nominal 4/128, 32 LSB)."""
    values = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    ratios = [values[f"s1_c_{side}_st"] / sum(values[f"s1_c_{side}_{group}"] for group in SAMPLING_GROUPS)
              for side in "pn"]
    return 1024 * sum(ratios) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", action="store_true",
                        help="compare the model's uncalibrated stage-1 gain with the transistors'")
    parser.add_argument("--no-sampler", action="store_true",
                        help="leave the sampling network out of the block simulations")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    params = folder / "params.txt"
    blocks_log = folder / "blocks.log"

    blocks = [sys.executable, str(ROOT / "benches" / "model" / "blocks.py"), str(params)]
    if args.gain:
        blocks.append("--transistor-gain")
    if args.no_sampler:
        blocks.append("--no-sampler")
    result = subprocess.run(blocks, cwd=ROOT, capture_output=True, text=True)
    blocks_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"model: block simulations failed, see {blocks_log}", file=sys.stderr)
        return 1

    try:
        print(f"step_lsb = {step_lsb(params):.5g}")
    except (OSError, KeyError, ValueError) as error:
        print(f"model: unreadable parameter file {params}: {error}", file=sys.stderr)
        return 1

    model = [sys.executable, str(ROOT / "scripts" / "model_run.py"), str(params), "--out", str(folder / "model")]
    if args.gain:
        model += ["--gain", "--transistor-log", str(blocks_log)]
    result = subprocess.run(model, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
