"""Reader for codes.txt, the per-clock log of the co-simulated logic."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FULL_SCALE_CODES = 4096
PERIOD_NS = 100.0
LATENCY_CLOCKS = 6  # PHI1 falling edge that samples, to the falling edge that logs its word


class InputError(Exception):
    """A missing, empty or garbled input file."""


@dataclass
class CodeLog:
    time_ns: np.ndarray
    dout: np.ndarray
    valid: np.ndarray
    ovr: np.ndarray

    def sample_time_ns(self, latency_clocks=LATENCY_CLOCKS, period_ns=PERIOD_NS):
        return self.time_ns - latency_clocks * period_ns


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def read_codes(path):
    path = Path(path)
    text = read_text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise InputError(f"{path}:{number}: expected 4 fields, found {len(fields)}: {line!r}")
        try:
            time_ns = float(fields[0])
            dout, valid, ovr = (int(field) for field in fields[1:])
        except ValueError:
            raise InputError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(time_ns):
            raise InputError(f"{path}:{number}: time is not finite")
        if not 0 <= dout < FULL_SCALE_CODES or valid not in (0, 1) or ovr not in (0, 1):
            raise InputError(f"{path}:{number}: value out of range in {line!r}")
        if rows and time_ns <= rows[-1][0]:
            raise InputError(f"{path}:{number}: time does not increase")
        rows.append((time_ns, dout, valid, ovr))

    if not rows:
        raise InputError(f"{path} holds no codes")
    table = np.array(rows, dtype=float)
    return CodeLog(
        time_ns=table[:, 0],
        dout=table[:, 1].astype(int),
        valid=table[:, 2].astype(bool),
        ovr=table[:, 3].astype(bool),
    )


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
