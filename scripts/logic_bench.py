#!/usr/bin/env python3
"""Self-checking calibration-engine bench of brolift_logic on the pipeline model: prints failures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "brolift_logic_bench.sv"
MODEL = ROOT / "model" / "brolift_pipeline.sv"
RTL = ROOT / "rtl" / "brolift_logic.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
TOP = "brolift_logic_bench"
SUMMARY = re.compile(r"^(failures|checks|calibration_clocks) = (\d+)$")


class BenchError(Exception):
    """A bench that did not compile, stopped early or printed no summary."""


def summary(output):
    """The failures, checks and calibration_clocks lines of a bench log, each exactly once."""
    values = {}
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            if match.group(1) in values:
                raise BenchError(f"the bench printed {match.group(1)} twice")
            values[match.group(1)] = int(match.group(2))
    missing = [name for name in ("failures", "checks", "calibration_clocks") if name not in values]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    if values["checks"] == 0:
        raise BenchError("the bench made no checks")
    return values


def run_bench(folder, rtl, params):
    image = Path(folder) / "logic_bench.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", TOP, "-o", str(image),
         str(BENCH), str(MODEL), str(rtl)],
        capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}"],
                         capture_output=True, text=True, timeout=900)
    (Path(folder) / "logic_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed (exit {run.returncode}):\n{run.stdout[-3000:]}{run.stderr}")
    return summary(run.stdout), run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="logic under test")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--verbose", action="store_true", help="print the bench's own lines too")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            values, output = run_bench(folder, args.rtl, args.params)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                values, output = run_bench(scratch, args.rtl, args.params)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if args.verbose or line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"checks = {values['checks']}")
    print(f"calibration_clocks = {values['calibration_clocks']}")
    print(f"failures = {values['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
