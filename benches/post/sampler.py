#!/usr/bin/env python3
"""SFDR of the coherent record of held samples in samples.txt."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from adc_sine import spectrum_figures
from code_log import InputError, PERIOD_NS, print_figure, run_folder

HEADER = ["sample_time", "sample_value"]
AMPLITUDE_TOLERANCE = 0.1  # relative, against the amplitude the deck applies


def read_samples(path):
    """Times (ns) and values (V) of the held samples, one a clock period."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise InputError(f"{path}: first line is not {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: expected 2 fields, found {len(fields)}: {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if not rows:
        raise InputError(f"{path} holds no samples")
    table = np.array(rows)
    time_ns = table[:, 0] * 1e9
    steps = np.diff(time_ns)
    if np.any(np.abs(steps - PERIOD_NS) > 0.01 * PERIOD_NS):
        raise InputError(f"{path}: samples are not one a clock period")
    return time_ns, table[:, 1]


def sampler_figures(values, signal_bin, amplitude):
    """SFDR in dB and the amplitude of the fundamental; the record must be coherent with
    its largest tone at signal_bin and that tone near the applied amplitude."""
    values = np.asarray(values, dtype=float)
    length = values.size
    if not 0 < signal_bin < length / 2:
        raise InputError(f"signal bin {signal_bin} is outside a record of {length}")

    magnitude = np.abs(np.fft.rfft(values - values.mean()))
    if int(np.argmax(magnitude[1:])) + 1 != signal_bin:
        raise InputError(f"largest tone is not at bin {signal_bin}")
    measured = 2 * magnitude[signal_bin] / length
    if abs(measured / amplitude - 1) > AMPLITUDE_TOLERANCE:
        raise InputError(f"fundamental of {measured:.4g} V, {amplitude:.4g} V applied")

    _, sfdr = spectrum_figures(values, signal_bin)
    if sfdr is None:
        raise InputError("no spur to measure")
    return sfdr, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signal-bin", type=int, required=True,
                        help="cycles of the input in the record")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="differential peak amplitude applied, in volts")
    parser.add_argument("--length", type=int, required=True,
                        help="samples the record must hold")
    args = parser.parse_args(argv)

    try:
        _, values = read_samples(run_folder() / "samples.txt")
        if values.size != args.length:
            raise InputError(f"{values.size} samples, {args.length} expected")
        sfdr, measured = sampler_figures(values, args.signal_bin, args.amplitude)
    except InputError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    print_figure("sfdr_db", sfdr)
    print_figure("sample_amplitude_v", measured)
    return 0


if __name__ == "__main__":
    sys.exit(main())
