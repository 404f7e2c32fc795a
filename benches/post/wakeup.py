#!/usr/bin/env python3
"""Wake-up time from PD falling to the first valid word, which must already be settled."""

import argparse
import sys

import numpy as np

from code_log import InputError, print_figure, read_codes, run_folder

TOLERANCE_CODES = 4  # one 10-bit LSB of the 12-bit word
SETTLED_WORDS = 8


def wake_time_us(log, pd_fall_ns, settled_words=SETTLED_WORDS):
    """Time of the first valid word after pd_fall_ns; every word from it on must be valid
    and within one 10-bit LSB of the median of the last settled_words words.

    A word is logged at the falling edge, half a clock after it appears, so the time is
    late by at most half a period.
    """
    after = log.time_ns > pd_fall_ns
    valid_index = np.flatnonzero(after & log.valid)
    if valid_index.size == 0:
        raise InputError("no valid word after PD falls")
    first = valid_index[0]
    tail = slice(first, None)
    if not log.valid[tail].all():
        raise InputError("valid falls again after it rose")
    if log.dout[tail].size < 2 * settled_words:
        raise InputError(f"fewer than {2 * settled_words} valid words after PD falls")
    settled = np.median(log.dout[-settled_words:])
    distance = np.abs(log.dout[tail] - settled)
    if np.any(distance > TOLERANCE_CODES):
        worst = first + int(np.argmax(distance))
        raise InputError(
            f"word {log.dout[worst]} at {log.time_ns[worst]:.1f} ns is "
            f"{distance.max() / TOLERANCE_CODES:.2f} LSB from the settled {settled:.1f}")
    return (log.time_ns[first] - pd_fall_ns) / 1000.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pd-fall-ns", type=float, required=True,
                        help="time at which the deck releases PD")
    args = parser.parse_args(argv)

    try:
        wake_us = wake_time_us(read_codes(run_folder() / "codes.txt"), args.pd_fall_ns)
    except InputError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print_figure("wake_us", wake_us)
    return 0


if __name__ == "__main__":
    sys.exit(main())
