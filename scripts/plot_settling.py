#!/usr/bin/env python3
"""Stage-1 residue settling of stage1 runs as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

from plot_style import finish, new_axes

# The full-scale conversion with p2 stretched to 100 ns, as the stage1 testbench reads it.
EDGE_NS = 452.25
FINAL_NS = 552.3
BAND_MV = 0.8


def read_residue(path):
    """Time in ns and differential residue in V from the testbench's wrdata file."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise ValueError(f"{path}: not a residue table")
    return table[:, 0] * 1e9, table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a stage1 run")
    parser.add_argument("png")
    parser.add_argument("--title", default="stage1, full-scale residue, stage 1 extracted")
    args = parser.parse_args(argv)

    figure, axes = new_axes()
    for run in args.runs:
        corner, _, folder = run.partition("=")
        try:
            time_ns, residue = read_residue(Path(folder) / "stage1_residue.txt")
        except ValueError as error:
            print(f"plot_settling: {error}", file=sys.stderr)
            return 1
        window = (time_ns >= EDGE_NS) & (time_ns <= FINAL_NS)
        if window.sum() < 10:
            print(f"plot_settling: {folder} does not reach {FINAL_NS} ns", file=sys.stderr)
            return 1
        final = np.interp(FINAL_NS, time_ns, residue)
        error_mv = np.abs(residue[window] - final) * 1000
        axes.semilogy(time_ns[window] - EDGE_NS, np.maximum(error_mv, 1e-3), label=corner, linewidth=1)

    axes.axhline(BAND_MV, color="k", linestyle="--", linewidth=0.8, label="0.05% of full scale")
    axes.axvline(42, color="r", linestyle=":", linewidth=0.8, label="42 ns")
    axes.set_ylim(1e-2, 1e3)
    axes.set_xlim(0, 100)
    axes.legend(fontsize=7)
    finish(figure, axes, "time after the PHI2 edge (ns)", "|residue - final| (mV)", args.title, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
