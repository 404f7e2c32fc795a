import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from post_records import ROOT

CELLS = ROOT / "cells"
LIBRARY = Path("sky130A/libs.tech/ngspice/sky130.lib.spice")
DONE = "plain models: operating point done"
DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        pytest.fail(f"no binned model library at {path}")
    return path


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(expression, values):
    return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, dict(values))


def parameter_sets(text, csamples):
    """Parameter values of a cell, once for each sampling capacitance where the cell takes csample."""
    joined = re.sub(r"\n\+", " ", text)
    header = re.search(r"^\.subckt\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    defaults = dict(re.findall(r"(\w+)=(\S+)", header.group(1))) if header else {}
    expressions = re.findall(r"^\.param\s+(\w+)\s*=\s*\{(.*)\}\s*$", joined, re.MULTILINE)
    sets = []
    for csample in (csamples if "csample" in defaults else [None]):
        values = {name: spice_number(value) for name, value in defaults.items()}
        if csample is not None:
            values["csample"] = csample
        for name, expression in expressions:
            values[name] = evaluate(expression, values)
        sets.append(values)
    return sets


def kit_devices(text, csamples=(250e-15,)):
    """(model, sorted parameter string) of every kit device line, with its first instance name."""
    found = {}
    joined = re.sub(r"\n\+", " ", text)
    for values in parameter_sets(text, csamples):
        for line in joined.splitlines():
            line = line.split("$")[0].strip()
            match = DEVICE.match(line)
            if not match:
                continue
            model = match.group(3).lower()
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(4)))
            kept = {}
            for name in ("w", "l", "nf"):
                if name in parameters:
                    value = parameters[name]
                    if value.startswith("{"):
                        value = f"{evaluate(value.strip('{}'), values):.4g}"
                    kept[name] = value
            key = (model, " ".join(f"{name}={value}" for name, value in sorted(kept.items())))
            found.setdefault(key, match.group(1))
    return found


def sampling_capacitances():
    """Every csample that a cell passes to a scaled back-end cell."""
    found = set()
    for path in CELLS.glob("*.spice"):
        for value in re.findall(r"csample=(\S+)", path.read_text()):
            if not value.startswith("{"):
                found.add(round(spice_number(value), 18))
    return sorted(found)


def fixture_deck(library_path, devices):
    """Each distinct kit device once, biased on, so that the binned models must place every size."""
    lines = ["Every distinct device of the cells on the binned models", f".lib {library_path} tt",
             "Vsupply vdd 0 1.8", "Vmid mid 0 0.9"]
    for index, ((model, parameters), _) in enumerate(sorted(devices.items())):
        if "fet" in model:
            bulk = "vdd" if "pfet" in model else "0"
            lines.append(f"Xd{index} mid mid {bulk} {bulk} {model} {parameters}")
        elif "cap" in model:
            lines.append(f"Xd{index} mid 0 {model} {parameters}")
        else:
            lines.append(f"Xd{index} mid 0 0 {model} {parameters}")
    lines += [".control", "set num_threads=1", "op", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_kit_devices_are_read_with_sizes():
    text = ("XM1 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair\n"
            "XM2 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            "XM3 a b\n+ c d sky130_fd_pr__pfet_01v8 w=300 l=0.25\n"
            "XC1 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    devices = kit_devices(text)
    assert devices == {("sky130_fd_pr__nfet_01v8", "l=0.15 w=2"): "XM1",
                       ("sky130_fd_pr__pfet_01v8", "l=0.25 w=300"): "XM3",
                       ("sky130_fd_pr__cap_mim_m3_1", "l=10 w=10"): "XC1"}


def test_scaled_devices_are_evaluated_for_each_sampling_capacitance():
    text = (".subckt scaled a b csample=250e-15\n.param k = {(csample + 110e-15)/360e-15}\n"
            ".param win = {30*k}\n"
            "XMinp a b a a sky130_fd_pr__pfet_01v8_lvt w={win} l=1 ad=1 as=1 pd=1 ps=1\n.ends\n")
    devices = kit_devices(text, csamples=(250e-15, 60e-15))
    assert set(devices) == {("sky130_fd_pr__pfet_01v8_lvt", "l=1 w=30"),
                            ("sky130_fd_pr__pfet_01v8_lvt", "l=1 w=14.17")}


def test_the_binned_models_refuse_a_size_outside_their_bins(tmp_path):
    devices = {("sky130_fd_pr__pfet_01v8", "l=0.25 w=300"): "XMwide"}
    deck = tmp_path / "plain.sp"
    deck.write_text(fixture_deck(library(), devices))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert "could not find a valid modelname" in (result.stdout + result.stderr).lower()


def test_every_device_of_the_cells_runs_on_the_binned_models(tmp_path):
    library_path = library()
    devices = {}
    csamples = sampling_capacitances()
    assert len(csamples) >= 3, "the back-end sampling capacitances were not found"
    for path in sorted(CELLS.glob("*.spice")):
        for key, instance in kit_devices(path.read_text(), csamples).items():
            devices.setdefault(key, f"{path.name} {instance}")
    assert len(devices) > 20, "too few kit devices found in cells/"

    deck = tmp_path / "plain.sp"
    deck.write_text(fixture_deck(library_path, devices))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr

    # ngspice names the instance on the line before its complaint.
    refused = []
    last_instance = None
    for line in output.splitlines():
        named = re.search(r"xd(\d+)", line.lower())
        if named:
            last_instance = int(named.group(1))
        if "could not find a valid modelname" in line.lower():
            key = sorted(devices)[last_instance] if last_instance is not None else None
            refused.append(f"{key} in {devices.get(key, 'an unknown cell')}")
    assert not refused, "\n".join(refused)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors[:20])
    assert result.returncode == 0, output[-4000:]
    assert DONE in output, output[-4000:]
