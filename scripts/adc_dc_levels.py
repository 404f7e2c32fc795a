#!/usr/bin/env python3
"""Write the adc_dc staircase of every corner, benches/adc_dc_levels.csv and benches/adc_dc_stimulus.inc."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

VREF = 0.8                 # differential full scale, V
LSB = 2 * VREF / 1024      # 10-bit
PAIR_OFFSET = 2 * LSB
END_FRACTION = 0.97
OVER_RANGE_FRACTIONS = (-1.05, -1.0, 1.0, 1.05)
PERIOD_NS = 100.0
# The deck's PHI1 rises at whole periods, so a step 75 ns later falls while stage 1
# amplifies and the input switches are open.
STEP_PHASE_NS = 75.0
RAMP_NS = 2.0
THRESHOLD_NAMES = tuple(f"thr{k}" for k in range(1, 7))
FIELDS = ("corner", "table", "level", "kind", "threshold", "vin_v", "fraction",
          "start_ns", "end_ns", "first_sample_ns")

# The kit's process files set the thin-oxide thickness sw_tox_lv_corner to 4.148 nm at tt
# (and fs, sf), 4.300 nm at ss and 4.000 nm at ff. The deck tells the process by it.
PROCESS_KEYS = {"tt": 1, "ss": 2, "ff": 3}
PROCESS_PARAMETER = "{sw_tox_lv_corner > 4.224e-9 ? 2 : sw_tox_lv_corner < 4.074e-9 ? 3 : 1}"


class LevelError(Exception):
    """Thresholds, corners or a run that cannot make a staircase."""


# CORNERS AND THRESHOLDS

def read_corners(path):
    """Process, supply and temperature of every corner of the limits file, in its order."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for corner in config.get("corner", []):
        try:
            name, process = corner["name"], corner["process"]
            vdd, temp = float(corner["vdd"]), float(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise LevelError(f"{path}: unreadable corner {corner!r}") from None
        if process not in PROCESS_KEYS:
            raise LevelError(f"{path}: corner {name} has process {process}, which the deck cannot tell")
        corners[name] = {"process": process, "vdd": vdd, "temp": temp}
    if not corners:
        raise LevelError(f"{path} holds no corner")
    return corners


def read_thresholds(path):
    """The six thresholds (V) of each corner in the thresholds file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}") from None
    rows = csv.DictReader(line for line in lines if line.strip() and not line.startswith("#"))
    thresholds = {}
    for number, row in enumerate(rows, 2):
        try:
            values = [float(row[name]) / 1000 for name in THRESHOLD_NAMES]
            corner = row["corner"].strip()
        except (KeyError, TypeError, ValueError, AttributeError):
            raise LevelError(f"{path}: unreadable row {number}") from None
        if not corner or not all(math.isfinite(value) for value in values):
            raise LevelError(f"{path}: bad row {number}")
        if values != sorted(values):
            raise LevelError(f"{path}: thresholds of {corner} are not in rising order")
        if corner in thresholds:
            raise LevelError(f"{path}: corner {corner} twice")
        thresholds[corner] = values
    if not thresholds:
        raise LevelError(f"{path} holds no thresholds")
    return thresholds


def thresholds_of_runs(folder, corners):
    """Thresholds (mV) that a stage1 run printed in FOLDER/CORNER/run.log, for every corner."""
    found = {}
    for corner in corners:
        log = Path(folder) / corner / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise LevelError(f"cannot read {log}: {error.strerror}") from None
        values = []
        for name in THRESHOLD_NAMES:
            matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
            if len(matches) != 1:
                raise LevelError(f"{log}: {len(matches)} lines of {name}, one needed")
            try:
                values.append(float(matches[0]))
            except ValueError:
                raise LevelError(f"{log}: unreadable {name}") from None
        found[corner] = values
    return found


def write_thresholds(path, thresholds, source):
    lines = [f"# Stage-1 decision thresholds in mV of differential input, {source}.",
             "corner," + ",".join(THRESHOLD_NAMES)]
    lines += [corner + "," + ",".join(f"{value:.1f}" for value in values)
              for corner, values in thresholds.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# LEVELS

def levels(thresholds, grid_levels=1):
    """(kind, threshold number, differential volts) of every level, in rising order: the
    over-range points, the ends at +-0.97 FS, a pair 2 LSB either side of each stage-1
    threshold, and grid_levels evenly between the ends."""
    if len(thresholds) != 6:
        raise LevelError(f"six stage-1 thresholds needed, {len(thresholds)} given")
    limit = END_FRACTION * VREF
    points = [("threshold", number, threshold + side * PAIR_OFFSET)
              for number, threshold in enumerate(thresholds, 1) for side in (-1, 1)]
    if any(abs(value) >= limit for _, _, value in points):
        raise LevelError("a threshold level falls outside +-0.97 FS")
    points += [("end", 0, -limit), ("end", 0, limit)]
    points += [("grid", 0, -limit + 2 * limit * (k + 1) / (grid_levels + 1)) for k in range(grid_levels)]
    points += [("over_range", 0, fraction * VREF) for fraction in OVER_RANGE_FRACTIONS]
    points.sort(key=lambda point: point[2])
    kinds = [kind for kind, _, _ in points]
    for (_, _, low), (_, _, high) in zip(points, points[1:]):
        if high - low < LSB:
            raise LevelError(f"levels {low:.4f} and {high:.4f} V are less than 1 LSB apart")
    if [number for _, number, _ in points if number] != sorted(number for _, number, _ in points if number):
        raise LevelError("threshold pairs overlap")
    return points, kinds


def schedule(corner, table, points, start_ns, hold_clocks, settle_clocks):
    rows = []
    for index, (kind, number, vin) in enumerate(points):
        start = start_ns + index * hold_clocks * PERIOD_NS
        rows.append({
            "corner": corner,
            "table": table,
            "level": index,
            "kind": kind,
            "threshold": number or "",
            "vin_v": f"{vin:.7f}",
            "fraction": f"{vin / VREF:.6f}",
            "start_ns": f"{start:.1f}",
            "end_ns": f"{start + hold_clocks * PERIOD_NS:.1f}",
            "first_sample_ns": f"{start + settle_clocks * PERIOD_NS:.1f}",
        })
    return rows


# STIMULUS

def stimulus(corners, tables, source):
    """Parameters that pick the table of the deck's process and supply, and two PWL sources
    about the deck's common mode dc_cm on nodes vinp_src and vinn_src. The deck checks the
    temperature."""
    names = list(tables)
    first = tables[names[0]]

    def choice(values, fallback):
        text = f"{fallback}"
        for index in reversed(range(len(values))):
            text = f"dc_table == {index + 1} ? {values[index]} : {text}"
        return "{" + text + "}"

    keys = []
    for index, name in enumerate(names, 1):
        corner = corners[name]
        keys.append(f"dc_process == {PROCESS_KEYS[corner['process']]} && abs(vdd - {corner['vdd']:g}) < 1e-6")
    table = "".join(f"{key} ? {index} : " for index, key in enumerate(keys, 1)) + "0"

    lines = [f"* Generated by scripts/adc_dc_levels.py ({source}). Do not edit.", "",
             "* CORNER",
             "* " + ", ".join(f"table {index} is {name}" for index, name in enumerate(names, 1)),
             f".param dc_process = {PROCESS_PARAMETER}",
             f".param dc_table = {{{table}}}",
             ".csparam dc_table = {dc_table}",
             ".csparam dc_table_temp = " + choice([f"{corners[name]['temp']:g}" for name in names], 1000),
             f".csparam dc_stop_ns = {float(first[-1]['end_ns']) + 6 * PERIOD_NS + 10:.1f}",
             "", "* LEVELS"]
    for level in range(len(first)):
        values = [tables[name][level]["vin_v"] for name in names]
        lines.append(f".param dc_vin_{level:02d} = " + choice(values, 0))

    times = []
    for row in first:
        start = float(row["start_ns"])
        times.append((start, start + RAMP_NS) if times else (0.0, 0.0))

    def pwl(name, node, sign):
        out = [f"{name} {node} 0 pwl("]
        for level, (hold, step) in enumerate(times):
            if level:
                out.append(f"+ {hold:.1f}n {{dc_cm {sign} dc_vin_{level - 1:02d}/2}}")
            out.append(f"+ {step:.1f}n {{dc_cm {sign} dc_vin_{level:02d}/2}}")
        out.append("+ )")
        return out

    lines += ["", "* INPUT"] + pwl("vstimulus_p", "vinp_src", "+") + pwl("vstimulus_n", "vinn_src", "-")
    return "\n".join(lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--thresholds", default="benches/stage1_thresholds.csv",
                        help="measured stage-1 thresholds of every corner, mV")
    parser.add_argument("--stage1-runs", metavar="FOLDER",
                        help="rewrite the thresholds file first from the thr1 to thr6 lines of FOLDER/CORNER/run.log")
    parser.add_argument("--runs-note", default="",
                        help="the command that made the runs of --stage1-runs, for the thresholds file")
    parser.add_argument("--limits", default="signoff/brolift.limits.toml",
                        help="file whose corners the tables follow")
    parser.add_argument("--start-ns", type=float, default=1100.0 + STEP_PHASE_NS,
                        help="first step, 75 ns after a PHI1 rising edge, once words are valid")
    parser.add_argument("--hold-clocks", type=int, default=1)
    parser.add_argument("--settle-clocks", type=int, default=0,
                        help="samples skipped after each step")
    parser.add_argument("--grid", type=int, default=1, help="levels evenly between the ends")
    parser.add_argument("--csv", default="benches/adc_dc_levels.csv")
    parser.add_argument("--stimulus", default="benches/adc_dc_stimulus.inc")
    args = parser.parse_args(argv)

    if args.settle_clocks >= args.hold_clocks:
        print("adc_dc_levels: nothing left of a level after settling", file=sys.stderr)
        return 1
    try:
        corners = read_corners(args.limits)
        if args.stage1_runs:
            found = thresholds_of_runs(args.stage1_runs, corners)
            write_thresholds(args.thresholds, found,
                             f"printed by {args.runs_note or args.stage1_runs + '/CORNER/run.log'} (schematic)")
        thresholds = read_thresholds(args.thresholds)
        missing = [name for name in corners if name not in thresholds]
        if missing:
            raise LevelError(f"{args.thresholds} has no thresholds for {', '.join(missing)}")
        tables, kinds = {}, None
        for table, name in enumerate(corners, 1):
            points, corner_kinds = levels(thresholds[name], args.grid)
            if kinds is not None and corner_kinds != kinds:
                raise LevelError(f"the levels of {name} are not in the order of the other corners")
            kinds = corner_kinds
            tables[name] = schedule(name, table, points, args.start_ns, args.hold_clocks,
                                    args.settle_clocks)
    except LevelError as error:
        print(f"adc_dc_levels: {error}", file=sys.stderr)
        return 1

    note = f"thresholds from {args.thresholds}, {args.hold_clocks} clocks a level"
    with open(args.csv, "w", newline="") as handle:
        handle.write(f"# Generated by scripts/adc_dc_levels.py ({note}). Do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for rows in tables.values():
            writer.writerows(rows)
    Path(args.stimulus).write_text(stimulus(corners, tables, note))
    return 0


if __name__ == "__main__":
    sys.exit(main())
