#!/usr/bin/env python3
"""Icarus reset test of brolift_logic: prints unknown_outputs, the output bits ever unknown."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "brolift_logic_reset_tb.sv"
RTL = ROOT / "rtl" / "brolift_logic.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(rtl, folder):
    image = Path(folder) / "brolift_logic_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "brolift_logic_reset_tb",
                    "-o", str(image), str(BENCH), str(rtl)], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True, timeout=120)
    match = FIGURE.search(result.stdout)
    if not match:
        raise RuntimeError("the reset bench printed no unknown_outputs")
    return int(match.group(1))


def main(argv=None):
    rtl = Path(argv[0]) if argv else RTL
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            count = unknown_outputs(rtl, folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                count = unknown_outputs(rtl, scratch)
    except (OSError, subprocess.SubprocessError, RuntimeError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
