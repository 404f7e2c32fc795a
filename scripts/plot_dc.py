#!/usr/bin/env python3
"""Code error of the adc_dc staircase at each corner as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from adc_dc import CODES_PER_LSB, DEFAULT_LEVELS, read_levels, words_of_levels  # noqa: E402
from code_log import InputError, read_codes  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def errors(levels, words):
    """Input and endpoint-fit error in 10-bit LSB of every level inside the range."""
    vin = np.array([level["vin_v"] for level in levels])
    mean = np.array([dout.mean() for dout, _ in words])
    low, high = (index for index, level in enumerate(levels) if level["kind"] == "end")
    line = mean[low] + (mean[high] - mean[low]) / (vin[high] - vin[low]) * (vin - vin[low])
    keep = np.array([level["kind"] != "over_range" for level in levels])
    return vin[keep], ((mean - line) / CODES_PER_LSB)[keep]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding one adc_dc run folder a corner")
    parser.add_argument("png")
    parser.add_argument("--title", default="adc_dc, schematic, start coefficients")
    args = parser.parse_args(argv)

    levels = read_levels(DEFAULT_LEVELS)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    corners = sorted(path for path in Path(args.runs).iterdir() if (path / "codes.txt").exists())
    if not corners:
        print(f"plot_dc: no run folder with codes.txt in {args.runs}", file=sys.stderr)
        return 1
    for corner in corners:
        try:
            vin, error = errors(levels, words_of_levels(read_codes(corner / "codes.txt"), levels))
        except InputError as problem:
            print(f"plot_dc: {corner.name}: {problem}", file=sys.stderr)
            return 1
        axes.plot(vin, error, "o-", markersize=3, linewidth=1, label=corner.name)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Error (10-bit LSB)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
