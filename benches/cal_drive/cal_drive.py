#!/usr/bin/env python3
"""Stage 1 driven by the calibration engine, against the pipeline model's prediction."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "cal_drive" / "cal_drive.sp"
PREDICT = ROOT / "benches" / "cal_drive" / "predict.sv"
PERIOD_NS = 100.0
PAIRS_EXPECTED = 8
UNFOUND = 1e29  # the deck's value for a measure that found nothing


class DriveError(Exception):
    pass


# READING

def read_residues(text):
    """Residue of each conversion, by conversion index, from the deck's log."""
    residues = {}
    for line in text.splitlines():
        if not line.startswith("residue "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise DriveError(f"unreadable residue line {line!r}")
        try:
            index, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise DriveError(f"unreadable residue line {line!r}") from None
        if index in residues:
            raise DriveError(f"conversion {index} read twice")
        if not abs(value) < UNFOUND:
            raise DriveError(f"conversion {index}: the residue measure found nothing")
        residues[index] = value
    if not residues:
        raise DriveError("no residue in the log")
    return residues


def read_controls(text):
    """(conversion, level, step, down, decision) of every calibration sample in the engine's log.

    A line is logged at the falling edge that ends the sampling phase of its conversion, so the
    conversion is the clock period that holds the line's time.
    """
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7:
            raise DriveError(f"controls line {number}: expected 7 fields, got {line!r}")
        try:
            time_ns = float(fields[0])
            cal, level, step, down, decision, _busy = (int(field) for field in fields[1:])
        except ValueError:
            raise DriveError(f"controls line {number}: unreadable {line!r}") from None
        if cal:
            samples.append((int(time_ns // PERIOD_NS), level, step, down, decision))
    return samples


def pairs_of(samples):
    """Plain and stepped samples of one level in consecutive conversions."""
    pairs = []
    index = 0
    while index + 1 < len(samples):
        plain, stepped = samples[index], samples[index + 1]
        if (plain[2] == 0 and stepped[2] == 1 and plain[1] == stepped[1]
                and stepped[0] == plain[0] + 1):
            pairs.append((plain, stepped))
            index += 2
        else:
            index += 1
    return pairs


def read_predictions(text):
    predictions = {}
    for line in text.splitlines():
        match = re.match(r"^predicted (\d+) (\S+)$", line.strip())
        if match:
            predictions[int(match.group(1))] = float(match.group(2))
    return predictions


# FIGURES

def figures(pairs, residues, predictions):
    """Largest error of a pair's difference in percent of the predicted difference, and the
    largest error of a single calibration residue in mV."""
    if len(pairs) < PAIRS_EXPECTED:
        raise DriveError(f"{len(pairs)} complete pairs, {PAIRS_EXPECTED} expected")
    pair_error = 0.0
    residue_error = 0.0
    for pair in pairs:
        for sample in pair:
            conversion = sample[0]
            if conversion not in residues or conversion not in predictions:
                raise DriveError(f"conversion {conversion} has no residue or no prediction")
            residue_error = max(residue_error, abs(residues[conversion] - predictions[conversion]))
        plain, stepped = (sample[0] for sample in pair)
        measured = residues[plain] - residues[stepped]
        predicted = predictions[plain] - predictions[stepped]
        if predicted == 0.0:
            raise DriveError(f"pair at conversion {plain} has no predicted difference")
        pair_error = max(pair_error, abs(measured - predicted) / abs(predicted) * 100.0)
    return pair_error, residue_error * 1000.0


# RUNS

def subcircuits(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def run_deck(folder, header, netlist):
    """The testbench with the configuration's models and cells in place of its own includes."""
    listed = subcircuits(netlist)
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include cells/(\S+)\.spice$", line)
        if match and match.group(1) in listed:
            continue
        if line.startswith(".include cells/"):
            line = ".include " + str(ROOT / line.split()[1])
        body.append(line.replace("$ROOT", str(ROOT)))
    deck = [lines[0], f".include {header}", f".include {netlist}"] + body
    (folder / "cal_drive.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "cal_drive.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "cal_drive.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DriveError(f"ngspice failed, see {folder / 'cal_drive.log'}")
    return result.stdout


def run_prediction(folder, params, samples):
    levels = folder / "levels.txt"
    levels.write_text("".join(f"{c} {level} {step} {down} {d}\n" for c, level, step, down, d in samples))
    vvp = folder / "predict.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-s", "brolift_cal_predict", "-o", str(vvp), str(PREDICT),
         str(ROOT / "model" / "brolift_pipeline.sv")], capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise DriveError(f"iverilog failed: {compile_result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+levels={levels}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "predict.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise DriveError(f"prediction failed, see {folder / 'predict.log'}")
    return read_predictions(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"cal_drive: {missing} is not set", file=sys.stderr)
        return 1

    try:
        params = folder / "params.txt"
        blocks = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "blocks.py"), str(params),
                                 "--no-sampler"],
                                capture_output=True, text=True)
        (folder / "blocks.log").write_text(blocks.stdout + blocks.stderr)
        if blocks.returncode != 0:
            raise DriveError(f"block simulations failed, see {folder / 'blocks.log'}")
        residues = read_residues(run_deck(folder, header, netlist))
        samples = read_controls((folder / "controls.txt").read_text())
        pairs = pairs_of(samples)
        predictions = run_prediction(folder, params, [sample for pair in pairs for sample in pair])
        pair_error, residue_error = figures(pairs, residues, predictions)
    except (DriveError, OSError) as error:
        print(f"cal_drive: {error}", file=sys.stderr)
        return 1

    print(f"pairs = {len(pairs)}")
    print(f"pair_error_pct = {pair_error:.4g}")
    print(f"residue_error_mv = {residue_error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
