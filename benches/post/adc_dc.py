#!/usr/bin/env python3
"""Largest code error of the adc_dc staircase, and its over-range points."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from code_log import InputError, print_figure, read_codes, run_folder

TOP_CODE = 4095
CODES_PER_LSB = 4  # 12-bit word, 10-bit LSB
KINDS = {"end", "grid", "threshold", "over_range"}
DEFAULT_LEVELS = Path(__file__).resolve().parents[1] / "adc_dc_levels.csv"


def read_levels(path):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    levels = []
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            level = {
                "kind": row["kind"],
                "vin_v": float(row["vin_v"]),
                "fraction": float(row["fraction"]),
                "first_sample_ns": float(row["first_sample_ns"]),
                "end_ns": float(row["end_ns"]),
            }
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: unreadable level row {number}") from None
        if level["kind"] not in KINDS or not all(
                math.isfinite(level[key]) for key in ("vin_v", "fraction", "first_sample_ns", "end_ns")):
            raise InputError(f"{path}: bad level row {number}")
        if level["end_ns"] <= level["first_sample_ns"]:
            raise InputError(f"{path}: level row {number} has no time to sample")
        levels.append(level)
    ends = [level for level in levels if level["kind"] == "end"]
    if len(ends) != 2 or ends[0]["vin_v"] >= ends[1]["vin_v"]:
        raise InputError(f"{path}: two end levels needed, low then high")
    return levels


def words_of_levels(log, levels):
    """Every logged word whose sample falls inside each level's window."""
    sample_ns = log.sample_time_ns()
    words = []
    for index, level in enumerate(levels):
        inside = (sample_ns >= level["first_sample_ns"]) & (sample_ns < level["end_ns"])
        if not inside.any():
            raise InputError(f"no word sampled in level {index}")
        if not log.valid[inside].all():
            raise InputError(f"valid is low in level {index}")
        words.append((log.dout[inside], log.ovr[inside]))
    return words


def endpoint_errors(levels, words):
    """Input and distance in 10-bit LSB of each in-range level's mean word from the line through the end levels."""
    vin = np.array([level["vin_v"] for level in levels])
    mean = np.array([dout.mean() for dout, _ in words])
    in_range = np.array([level["kind"] != "over_range" for level in levels])
    low, high = (index for index, level in enumerate(levels) if level["kind"] == "end")
    slope = (mean[high] - mean[low]) / (vin[high] - vin[low])
    line = mean[low] + slope * (vin - vin[low])
    return vin[in_range], (mean - line)[in_range] / CODES_PER_LSB


def max_error_lsb(levels, words):
    """Largest distance of a level's mean word from the line through the end levels."""
    _, error = endpoint_errors(levels, words)
    return float(np.max(np.abs(error)))


def saturation_errors(levels, words):
    """Over-range points that do not rail with ovr, or that fold back inside the range.

    At +-1.05 FS every word must be the rail of its own side with ovr set. At +-1.0 FS a
    word may also lie in range, with ovr clear, beyond the word of the +-0.97 FS level.
    """
    low, high = (index for index, level in enumerate(levels) if level["kind"] == "end")
    low_end = words[low][0].min()
    high_end = words[high][0].max()
    errors = 0
    for level, (dout, ovr) in zip(levels, words):
        if level["kind"] != "over_range":
            continue
        positive = level["fraction"] > 0
        rail = TOP_CODE if positive else 0
        railed = (dout == rail) & ovr
        if abs(level["fraction"]) > 1.0 + 1e-9:
            good = railed
        elif positive:
            good = railed | (~ovr & (dout >= high_end))
        else:
            good = railed | (~ovr & (dout <= low_end))
        errors += int(not good.all())
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", default=str(DEFAULT_LEVELS),
                        help="level table written by scripts/adc_dc_levels.py")
    args = parser.parse_args(argv)

    try:
        levels = read_levels(args.levels)
        words = words_of_levels(read_codes(run_folder() / "codes.txt"), levels)
    except InputError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1

    print_figure("max_error_lsb", max_error_lsb(levels, words))
    print_figure("saturation_errors", saturation_errors(levels, words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
