#!/usr/bin/env python3
"""Pipeline model run: calibration on the model, then the SNDR of a coherent sine."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from adc_sine import record, spectrum_figures  # noqa: E402
from code_log import InputError, print_figure, read_codes, read_text  # noqa: E402

SOURCES = [ROOT / "model" / "brolift_pipeline.sv", ROOT / "model" / "brolift_model_tb.sv",
           ROOT / "rtl" / "brolift_logic.sv"]
TOP = "brolift_model_tb"
RECORD_LENGTH = 1024
SIGNAL_BIN = 501
RESIDUE_RANGE = 0.1875   # largest stage-1 input of the ideal fit, units of Vref, less D1 Vref/4
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
LOG = "model.log"


class ModelError(Exception):
    """A failed compile or simulation, or a run that printed too little."""


# PARAMETER FILE
def read_parameters(path):
    """(lines, values) of a model parameter file; values maps each name to its number."""
    lines = read_text(path).splitlines()
    values = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: not a 'name number' line: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return lines, values


def shifted_parameters(path, gain_offset_pct, cubic_scale):
    """Text of a parameter file whose stage-1 gain is moved by gain_offset_pct and cubic term scaled.

    The gain moves through CF, whose change keeps G1 = CS / (CF (1 + 1/a0) + C0/a0) exact,
    C0 being the rest of the summing-node capacitance.
    """
    lines, values = read_parameters(path)
    a0 = values["s1_a0"]
    scale = 1 + gain_offset_pct / 100
    new = dict(values)
    for side in "pn":
        feedback = values[f"s1_c_{side}_cf"]
        total = sum(value for name, value in values.items() if name.startswith(f"s1_c_{side}_"))
        rest = total - feedback
        denominator = (feedback * (1 + 1 / a0) + rest / a0) / scale
        new[f"s1_c_{side}_cf"] = (denominator - rest / a0) / (1 + 1 / a0)
    new["s1_k3"] = values["s1_k3"] * cubic_scale
    changed = []
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and new[fields[0]] != values[fields[0]]:
            line = f"{fields[0]} {new[fields[0]]:.9g}"
        changed.append(line)
    return "\n".join(changed) + "\n"


# SIMULATION
def simulate(folder, params, arguments):
    image = (folder / "model.vvp").resolve()
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", TOP, "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}", *arguments],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / LOG).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")


def read_log(folder):
    """Figures printed by the model bench; the run must have reached its end."""
    values = {}
    for line in read_text(folder / LOG).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{folder / LOG}: unreadable figure {line!r}") from None
    if values.get("model_done") != 1:
        raise InputError(f"{folder / LOG}: the model bench did not finish")
    return values


def transistor_gain(path):
    """The transistor_gain line of a block-simulation log."""
    values = [line.partition(" = ")[2] for line in read_text(path).splitlines()
              if line.startswith("transistor_gain = ")]
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} transistor_gain lines, one needed")
    try:
        gain = float(values[0])
    except ValueError:
        raise InputError(f"{path}: unreadable transistor_gain {values[0]!r}") from None
    if not math.isfinite(gain) or gain <= 0:
        raise InputError(f"{path}: transistor_gain {gain} is not a gain")
    return gain


def require(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise InputError(f"the model bench printed no {', '.join(missing)}")
    return [values[name] for name in names]


# FIGURES
def sine_figures(path, length, signal_bin):
    """SNDR and SFDR of the 12-bit word and the SNDR of DOUT[11:2] from a code log."""
    codes = record(read_codes(path), 0, length)
    sndr, sfdr = spectrum_figures(codes, signal_bin)
    sndr10, _ = spectrum_figures(codes // 4, signal_bin)
    if sndr is None or sndr10 is None or sfdr is None:
        raise InputError(f"{path}: no signal or no error in the record")
    peak = np.abs(np.fft.rfft(codes - codes.mean()))[1:].argmax() + 1
    if peak != signal_bin:
        raise InputError(f"{path}: the largest tone is at bin {peak}, not at {signal_bin}")
    return codes, sndr, sndr10, sfdr


def coefficient_error_pct(eta1, eta3, eta1_ideal, eta3_ideal):
    """Largest error of eta1 r + eta3 r^3 over the residue range, in percent of eta1_ideal r there."""
    reach = RESIDUE_RANGE / eta1_ideal
    r = np.linspace(0.0, reach, 201)
    error = np.abs((eta1 - eta1_ideal) * r + (eta3 - eta3_ideal) * r ** 3)
    return 100 * float(error.max()) / (eta1_ideal * reach)


def linearity(path, length):
    """DNL and INL of the 10-bit code from a ramp record, in LSB, codes 1 to 1022.

    An empty code is a missing code, DNL -1, and counts as such.
    """
    codes = record(read_codes(path), 0, length) // 4
    counts = np.bincount(codes, minlength=1024)[1:1023].astype(float)
    if counts.mean() < 8:
        raise InputError(f"{path}: {counts.mean():.1f} words a code is too thin for a histogram")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def write_trace(source, csv, eta1_ideal, eta3_ideal):
    rows = ["clock,eta1,eta3,eta1_ideal,eta3_ideal"]
    for number, line in enumerate(read_text(source).splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise InputError(f"{source}:{number}: unreadable trace line {line!r}")
        rows.append(f"{fields[0]},{fields[1]},{fields[2]},{eta1_ideal:.8f},{eta3_ideal:.8f}")
    Path(csv).write_text("\n".join(rows) + "\n")


def plot_spectra(records, signal_bin, png, title):
    sys.path.insert(0, str(ROOT / "scripts"))
    from plot_style import finish, new_axes

    figure, axes = new_axes()
    for label, codes in records:
        spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        full_scale = (4096 / 2) ** 2 * (len(codes) / 2) ** 2
        dbfs = 10 * np.log10(np.maximum(spectrum[1:], 1e-20) / full_scale)
        frequency_mhz = np.arange(1, len(spectrum)) * 10.0 / len(codes)
        axes.plot(frequency_mhz, dbfs, linewidth=0.7, label=label)
    axes.set_xlim(0, 5)
    axes.set_ylim(-120, 5)
    axes.legend(fontsize=8)
    finish(figure, axes, "Frequency (MHz)", "dBFS", title, png)


def plot_linearity(dnl, inl, png, title):
    sys.path.insert(0, str(ROOT / "scripts"))
    from plot_style import finish, new_axes

    figure, axes = new_axes()
    code = np.arange(1, 1 + dnl.size)
    axes.plot(code, dnl, linewidth=0.7, label="DNL")
    axes.plot(code, inl, linewidth=0.9, label="INL")
    axes.legend(fontsize=8)
    finish(figure, axes, "10-bit code", "LSB", title, png)


# RUN
def run(args, folder):
    params = Path(args.params)
    if args.gain_offset_pct or args.cubic_scale != 1.0:
        shifted = folder / "params_shifted.txt"
        shifted.write_text(shifted_parameters(params, args.gain_offset_pct, args.cubic_scale))
        params = shifted

    if args.gain:
        if not args.reuse:
            simulate(folder, params, ["+mode=gain"])
        (gain,) = require(read_log(folder), "gain")
        print_figure("gain", gain)
        if args.transistor_log:
            transistor = transistor_gain(args.transistor_log)
            print_figure("transistor_gain", transistor)
            print_figure("gain_error_pct", 100 * abs(gain / transistor - 1))
        return

    length = args.record
    arguments = [f"+record={length}", f"+bin={args.bin}", "+codes=codes.txt", "+codes_start=codes_start.txt"]
    if args.trace:
        arguments.append("+trace=trace.txt")
    if args.linearity:
        arguments = [f"+record={args.ramp_points}", "+mode=ramp", "+codes=codes.txt"]
    if not args.reuse:
        simulate(folder, params, arguments)
    values = read_log(folder)
    cal_clocks, eta1, eta3, eta1_ideal, eta3_ideal = require(
        values, "cal_clocks", "eta1", "eta3", "eta1_ideal", "eta3_ideal")

    if args.linearity:
        dnl, inl = linearity(folder / "codes.txt", args.ramp_points)
        print(f"missing_codes = {int(np.count_nonzero(dnl == -1))}")
        print_figure("dnl_max_lsb", float(np.abs(dnl).max()))
        print_figure("inl_max_lsb", float(np.abs(inl).max()))
        plot_linearity(dnl, inl, args.linearity, "Pipeline model, ramp histogram after calibration")
    else:
        start, start_sndr, start_sndr10, _ = sine_figures(folder / "codes_start.txt", length, args.bin)
        codes, sndr, sndr10, sfdr = sine_figures(folder / "codes.txt", length, args.bin)
        print_figure("sndr_db", sndr)
        print_figure("sndr10_db", sndr10)
        print_figure("sfdr_db", sfdr)
        print_figure("sndr_start_db", start_sndr)
        print_figure("sndr10_start_db", start_sndr10)
        if args.spectrum:
            plot_spectra([("start coefficients", start), ("calibrated", codes)], args.bin, args.spectrum,
                         f"Pipeline model, {length} points: SNDR {start_sndr:.1f} dB at start, "
                         f"{sndr:.1f} dB calibrated")

    print(f"cal_clocks = {int(cal_clocks)}")
    print_figure("eta1", eta1)
    print_figure("eta3", eta3)
    print_figure("eta1_ideal", eta1_ideal + 0.0)
    print_figure("eta3_ideal", eta3_ideal + 0.0)
    print_figure("coeff_error_pct", coefficient_error_pct(eta1, eta3, eta1_ideal, eta3_ideal))
    if args.trace:
        write_trace(folder / "trace.txt", args.trace, eta1_ideal, eta3_ideal)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a scratch folder)")
    parser.add_argument("--gain", action="store_true", help="uncalibrated stage-1 gain at +-50 mV")
    parser.add_argument("--transistor-log", help="with --gain: log holding transistor_gain = X, for gain_error_pct")
    parser.add_argument("--record", type=int, default=RECORD_LENGTH, help="sine record length")
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN, help="signal bin of the sine")
    parser.add_argument("--spectrum", help="PNG of the spectra before and after calibration")
    parser.add_argument("--linearity", help="PNG of DNL and INL from a slow ramp after calibration")
    parser.add_argument("--ramp-points", type=int, default=16384, help="ramp record length")
    parser.add_argument("--gain-offset-pct", type=float, default=0.0,
                        help="move the stage-1 gain of the file by this much, so the start values are off")
    parser.add_argument("--cubic-scale", type=float, default=1.0, help="scale the stage-1 cubic term")
    parser.add_argument("--trace", help="CSV of the coefficients after every update")
    parser.add_argument("--reuse", action="store_true", help="read the results already in the run folder")
    args = parser.parse_args(argv)

    if args.record <= 2 * args.bin or math.gcd(args.record, args.bin) != 1:
        parser.error("the record must be coherent: bin below half the record and prime to it")

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            run(args, Path(folder))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                run(args, Path(scratch))
    except (InputError, ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
