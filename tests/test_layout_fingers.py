"""The layout script draws a device netlisted as its fingers as one device of that many fingers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_layout_script():
    spec = importlib.util.spec_from_file_location("mdac1_layout", ROOT / "layout" / "mdac1.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = load_layout_script()

FINGER = "sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def write_cell(folder, lines):
    path = folder / "cell.spice"
    path.write_text(".subckt cell a b g s\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_fingers_become_one_device(tmp_path):
    path = write_cell(tmp_path, [f"XMa_f{k} a g s s {FINGER} $ finger" for k in range(1, 4)]
                      + ["XMb b g s s sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58"])
    devices = {d["name"]: d for d in LAYOUT.read_devices(path)}
    assert sorted(devices) == ["XMa", "XMb"]
    assert devices["XMa"]["w"] == pytest.approx(12.0)
    assert devices["XMa"]["nf"] == 3
    assert "nf" not in devices["XMb"]


def test_finger_on_another_net_fails(tmp_path):
    path = write_cell(tmp_path, [f"XMa_f1 a g s s {FINGER}", f"XMa_f2 b g s s {FINGER}"])
    with pytest.raises(ValueError, match="XMa_f2"):
        LAYOUT.read_devices(path)


def test_finger_of_another_width_fails(tmp_path):
    path = write_cell(tmp_path, [f"XMa_f1 a g s s {FINGER}", f"XMa_f2 a g s s {FINGER.replace('w=4', 'w=2')}"])
    with pytest.raises(ValueError, match="XMa_f2"):
        LAYOUT.read_devices(path)


def test_summing_switches_of_the_switch_cell():
    devices = {d["name"]: d for d in LAYOUT.read_devices(ROOT / "cells" / "brolift_s1_switch.spice")}
    for name in ("XMsump", "XMsumn"):
        assert devices[name]["w"] == pytest.approx(16.0)
        assert devices[name]["nf"] == 4
