#!/usr/bin/env python3
"""SNDR and SFDR of the coherent sine record in codes.txt."""

import argparse
import sys

import numpy as np

from code_log import InputError, PERIOD_NS, print_figure, read_codes, run_folder

RECORD_LENGTH = 100
SIGNAL_BIN = 49


def record(log, settle_codes, length=RECORD_LENGTH):
    """The `length` valid words that follow the first `settle_codes` valid words."""
    valid_index = np.flatnonzero(log.valid)
    if valid_index.size < settle_codes + length:
        raise InputError(f"{valid_index.size} valid codes, {settle_codes + length} needed")
    first = valid_index[settle_codes]
    span = slice(first, first + length)
    if not log.valid[span].all() or span.stop > log.dout.size:
        raise InputError("valid falls inside the record")
    steps = np.diff(log.time_ns[span])
    if np.any(np.abs(steps - PERIOD_NS) > 0.05 * PERIOD_NS):
        raise InputError("the record is not one word a clock")
    return log.dout[span]


def spectrum_figures(codes, signal_bin=SIGNAL_BIN):
    """SNDR and SFDR in dB of a coherent record, without a window; None where undefined."""
    spectrum = np.fft.rfft(np.asarray(codes, dtype=float))
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if len(codes) % 2 == 0:
        power[-1] /= 2
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    noise = others.sum()
    spur = others.max()
    if signal == 0:
        return None, None
    sndr = 10 * np.log10(signal / noise) if noise > 0 else None
    sfdr = 10 * np.log10(signal / spur) if spur > 0 else None
    return sndr, sfdr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-codes", type=int, required=True,
                        help="valid codes skipped before the record")
    args = parser.parse_args(argv)

    try:
        codes = record(read_codes(run_folder() / "codes.txt"), args.settle_codes)
    except InputError as error:
        print(f"adc_sine: {error}", file=sys.stderr)
        return 1

    sndr, sfdr = spectrum_figures(codes)
    sndr10, _ = spectrum_figures(codes // 4)
    figures = {"sndr_db": sndr, "sndr10_db": sndr10, "sfdr_db": sfdr}
    for name, value in figures.items():
        if value is not None:
            print_figure(name, value)
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        print(f"adc_sine: no {', '.join(missing)} (no signal or no error)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
