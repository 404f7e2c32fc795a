#!/usr/bin/env python3
"""Cubic fit of the stage-1 residue transfer and the start coefficients that invert it."""

import argparse
import sys

import numpy as np

from code_log import InputError, print_figure, read_text, run_folder

VREF = 0.8
MIN_POINTS = 12
MIN_SEGMENT_POINTS = 3


def read_points(path):
    """(vin, vres, d1) rows from the transfer_point lines of an ngspice log."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "transfer_point":
            continue
        try:
            vin, vres, d1 = (float(field) for field in fields[1:])
        except ValueError:
            raise InputError(f"{path}:{number}: unreadable line {line!r}") from None
        if not (np.isfinite(vin) and np.isfinite(vres)) or d1 != round(d1) or abs(d1) > 3:
            raise InputError(f"{path}:{number}: value out of range in {line!r}")
        rows.append((vin, vres, int(round(d1))))
    if len(rows) < MIN_POINTS:
        raise InputError(f"{path}: {len(rows)} transfer points, {MIN_POINTS} needed")
    return np.array(rows, dtype=float)


def fit(points):
    """Offset, gain and cubic coefficient of vres = o + g x + c x^3, x = vin - D1 Vref / 4, in volts."""
    vin, vres, d1 = points[:, 0], points[:, 1], points[:, 2]
    for segment in (-1, 0, 1):
        if np.count_nonzero(d1 == segment) < MIN_SEGMENT_POINTS:
            raise InputError(f"fewer than {MIN_SEGMENT_POINTS} points with D1 = {segment}")
    x = vin - d1 * VREF / 4
    design = np.column_stack([np.ones_like(x), x, x ** 3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(design, vres, rcond=None)
    residual = vres - design @ np.array([offset, gain, cubic])
    return offset, gain, cubic, float(np.sqrt(np.mean(residual ** 2)))


def start_coefficients(gain, cubic):
    """eta1 and eta3 of Vin/Vref = D1/4 + eta1 r + eta3 r^3, r the residue in units of Vref."""
    cubic_normalised = cubic * VREF ** 2
    return 1 / gain, -cubic_normalised / gain ** 4


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log", help="ngspice log in the run folder")
    args = parser.parse_args(argv)
    try:
        offset, gain, cubic, rms = fit(read_points(run_folder() / args.log))
    except InputError as error:
        print(f"stage1_transfer: {error}", file=sys.stderr)
        return 1
    eta1, eta3 = start_coefficients(gain, cubic)
    print_figure("fit_gain", gain)
    print_figure("fit_cubic_per_v2", cubic)
    print_figure("fit_offset_mv", offset * 1e3)
    print_figure("fit_rms_mv", rms * 1e3)
    print_figure("eta1", eta1)
    print_figure("eta3", eta3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
