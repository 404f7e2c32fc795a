#!/usr/bin/env python3
"""Model testbench: block simulations at the run's corner and sample, then the pipeline model."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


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

    model = [sys.executable, str(ROOT / "scripts" / "model_run.py"), str(params), "--out", str(folder / "model")]
    if args.gain:
        model += ["--gain", "--transistor-log", str(blocks_log)]
    result = subprocess.run(model, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
