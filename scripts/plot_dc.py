#!/usr/bin/env python3
"""Code error of the adc_dc staircase at each corner as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from adc_dc import DEFAULT_LEVELS, endpoint_errors, read_levels, words_of_levels  # noqa: E402
from code_log import InputError, read_codes  # noqa: E402

from plot_style import finish, new_axes  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding one adc_dc run folder a corner")
    parser.add_argument("png")
    parser.add_argument("--title", default="adc_dc, schematic, start coefficients")
    args = parser.parse_args(argv)

    figure, axes = new_axes()
    corners = sorted(path for path in Path(args.runs).iterdir() if (path / "codes.txt").exists())
    if not corners:
        print(f"plot_dc: no run folder with codes.txt in {args.runs}", file=sys.stderr)
        return 1
    for corner in corners:
        try:
            levels = read_levels(DEFAULT_LEVELS, corner.name)
            vin, error = endpoint_errors(levels, words_of_levels(read_codes(corner / "codes.txt"), levels))
        except InputError as problem:
            print(f"plot_dc: {corner.name}: {problem}", file=sys.stderr)
            return 1
        axes.plot(vin, error, "o-", markersize=3, linewidth=1, label=corner.name)
    axes.legend(fontsize=8)
    finish(figure, axes, "Differential input (V)", "Error (10-bit LSB)", args.title, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
