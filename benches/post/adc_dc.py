#!/usr/bin/env python3
"""Largest code error of the adc_dc staircase, and its over-range points."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from code_log import InputError, print_figure, read_codes, read_text, run_folder

TOP_CODE = 4095
CODES_PER_LSB = 4  # 12-bit word, 10-bit LSB
KINDS = {"end", "grid", "threshold", "over_range"}
DEFAULT_LEVELS = Path(__file__).resolve().parents[1] / "adc_dc_levels.csv"
DECISION_HEADER = ["decision_ns", "d1_5", "d1_4", "d1_3", "d1_2", "d1_1", "d1_0"]


def read_levels(path, corner=None):
    """Levels of one corner's table. Without a corner the file must hold one table."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    tables = {}
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            level = {
                "corner": row["corner"],
                "table": int(row["table"]),
                "kind": row["kind"],
                "threshold": int(row["threshold"]) if row["threshold"] else 0,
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
        if (level["kind"] == "threshold") != (level["threshold"] > 0):
            raise InputError(f"{path}: level row {number} has a threshold number that does not fit its kind")
        if level["end_ns"] <= level["first_sample_ns"]:
            raise InputError(f"{path}: level row {number} has no time to sample")
        tables.setdefault(level["corner"], []).append(level)

    if corner is None:
        if len(tables) != 1:
            raise InputError(f"{path}: {len(tables)} corner tables, name the corner")
        corner = next(iter(tables))
    if corner not in tables:
        raise InputError(f"{path}: no staircase table for corner {corner}")
    levels = tables[corner]
    if len({level["table"] for level in levels}) != 1:
        raise InputError(f"{path}: corner {corner} has more than one table number")
    ends = [level for level in levels if level["kind"] == "end"]
    if len(ends) != 2 or ends[0]["vin_v"] >= ends[1]["vin_v"]:
        raise InputError(f"{path}: two end levels needed, low then high")
    for number in {level["threshold"] for level in levels if level["threshold"]}:
        pair = [level for level in levels if level["threshold"] == number]
        if len(pair) != 2 or pair[0]["vin_v"] >= pair[1]["vin_v"]:
            raise InputError(f"{path}: threshold {number} needs two levels, low then high")
    return levels


def deck_table(path):
    """The staircase table that the deck reports it applied."""
    found = re.findall(r"^staircase_table\s*=\s*(\S+)\s*$", read_text(path), flags=re.MULTILINE)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} staircase_table lines, one needed")
    try:
        return int(float(found[0]))
    except ValueError:
        raise InputError(f"{path}: unreadable staircase_table {found[0]!r}") from None


def read_decisions(path):
    """Falling-edge times (ns) and stage-1 decisions D1 (-3 to 3) of the deck's decision log."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != DECISION_HEADER:
        raise InputError(f"{path}: first line is not {' '.join(DECISION_HEADER)}")
    times, decisions = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(DECISION_HEADER):
            raise InputError(f"{path}:{number}: expected {len(DECISION_HEADER)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: unreadable line {line!r}") from None
        bits = values[1:]
        if not math.isfinite(values[0]) or any(bit not in (0.0, 1.0) for bit in bits):
            raise InputError(f"{path}:{number}: bad decision line {line!r}")
        # Bit k is high when the input lies above threshold k + 1, so the bits form a thermometer.
        ordered = bits[::-1]
        if ordered != sorted(ordered, reverse=True):
            raise InputError(f"{path}:{number}: decision bits {line.split()[1:]} are not a thermometer code")
        if times and values[0] <= times[-1]:
            raise InputError(f"{path}:{number}: time does not increase")
        times.append(values[0])
        decisions.append(int(sum(bits)) - 3)
    if not times:
        raise InputError(f"{path} holds no decisions")
    return np.array(times), np.array(decisions)


def unbracketed_pairs(levels, decision_ns, decisions):
    """(threshold, D1 below, D1 above) of each pair whose two levels do not step D1 by one."""
    def decision_of(level):
        inside = (decision_ns >= level["first_sample_ns"]) & (decision_ns < level["end_ns"])
        found = set(decisions[inside].tolist())
        if len(found) != 1:
            raise InputError(f"level at {level['vin_v']:.4f} V has stage-1 decisions {sorted(found)}")
        return found.pop()

    misses = []
    for number in sorted({level["threshold"] for level in levels if level["threshold"]}):
        low, high = (decision_of(level) for level in levels if level["threshold"] == number)
        if high - low != 1:
            misses.append((number, low, high))
    return misses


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
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner whose table the deck applied (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)

    try:
        if not args.corner:
            raise InputError("no corner given and SIGNOFF_CORNER is not set")
        levels = read_levels(args.levels, args.corner)
        applied = deck_table(run_folder() / "run.log")
        if applied != levels[0]["table"]:
            raise InputError(f"the deck applied table {applied}, and {args.corner} has table {levels[0]['table']}")
        misses = unbracketed_pairs(levels, *read_decisions(run_folder() / "decisions.txt"))
        if misses:
            text = ", ".join(f"threshold {number} (D1 {low} then {high})" for number, low, high in misses)
            raise InputError(f"the level pairs of {text} do not bracket a change of D1")
        words = words_of_levels(read_codes(run_folder() / "codes.txt"), levels)
    except InputError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1

    print_figure("max_error_lsb", max_error_lsb(levels, words))
    print_figure("saturation_errors", saturation_errors(levels, words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
