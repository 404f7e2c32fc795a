#!/usr/bin/env python3
"""Calibration convergence from a coefficient trace of the model as a PNG for the datasheet."""

import argparse
import csv
import sys

from plot_style import finish, new_axes


def read_trace(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        clocks = [int(row["clock"]) for row in rows]
        eta1 = [float(row["eta1"]) for row in rows]
        ideal = [float(row["eta1_ideal"]) for row in rows]
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two updates")
    return clocks, eta1, ideal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="CSV written by scripts/model_run.py --trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="Pipeline model at tt, start coefficients 5% off in gain")
    args = parser.parse_args(argv)

    try:
        clocks, eta1, ideal = read_trace(args.trace)
    except ValueError as error:
        print(f"plot_convergence: {error}", file=sys.stderr)
        return 1
    start = clocks[0]
    error_pct = [100 * (value / target - 1) for value, target in zip(eta1, ideal)]
    figure, axes = new_axes()
    axes.plot([clock - start for clock in clocks], error_pct, linewidth=1)
    axes.axhline(0, color="k", linewidth=0.6)
    finish(figure, axes, "clocks after the calibration start", "eta1 error (%)", args.title, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
