#!/usr/bin/env python3
"""Spectrum of the adc_sine record as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from adc_sine import SIGNAL_BIN, record, spectrum_figures  # noqa: E402
from code_log import InputError, read_codes  # noqa: E402

from plot_style import finish, new_axes  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes.txt of an adc_sine run")
    parser.add_argument("png")
    parser.add_argument("--settle-codes", type=int, default=0)
    parser.add_argument("--title", default="adc_sine at tt, schematic")
    args = parser.parse_args(argv)

    try:
        codes = record(read_codes(args.codes), args.settle_codes)
    except InputError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    sndr, sfdr = spectrum_figures(codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (4096 / 2) ** 2 * (len(codes) / 2) ** 2
    dbfs = 10 * np.log10(np.maximum(spectrum, 1e-20) / full_scale)
    frequency_mhz = np.arange(len(dbfs)) * 10.0 / len(codes)

    figure, axes = new_axes()
    axes.vlines(frequency_mhz[1:], -120, dbfs[1:], linewidth=1.2)
    axes.plot(frequency_mhz[SIGNAL_BIN], dbfs[SIGNAL_BIN], "o", markersize=4)
    axes.set_xlim(0, 5)
    axes.set_ylim(-110, 5)
    finish(figure, axes, "Frequency (MHz)", "dBFS", f"{args.title}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
