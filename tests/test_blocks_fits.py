import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
THRESHOLDS = [f"xend{k}" for k in range(1, 7)]


def nominal_caps(x=150e-15):
    caps = {}
    for side in "pn":
        for group, units in blocks.GROUPS:
            caps[f"{side}_{group}"] = units * 7.8e-15
        caps[f"{side}_x"] = x
    return caps


def test_ideal_residues_follow_the_transfer():
    caps = nominal_caps(x=0)
    a = 1e12
    assert blocks.stage1_residue(caps, a, 0, 0, 72, 0, 0) == pytest.approx(0.4, abs=1e-9)
    assert blocks.stage1_residue(caps, a, 0, 0, 64, 1, 0) == pytest.approx(-0.8, abs=1e-9)
    assert blocks.stage1_residue(caps, a, 0, 0, 64, 0, 0) == pytest.approx(0, abs=1e-9)
    # A lowering step takes 1/16 Vref at the input, a raising one gives it back.
    assert blocks.stage1_residue(caps, a, 0, 0, 64, 0, -1) == pytest.approx(-0.2, abs=1e-9)
    assert blocks.stage1_residue(caps, a, 0, 0, 64, 0, 1) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("a0, k3, vos", [(83.0, 0.05, 1.5e-3), (60.0, -0.02, -2e-3)])
def test_stage1_fit_returns_its_amplifier(a0, k3, vos):
    caps = nominal_caps()
    caps["p_b3"] *= 1.004
    caps["n_cf"] *= 0.997
    residues = [blocks.stage1_residue(caps, a0, k3, vos, *c) for c in blocks.CAL_CONVERSIONS]
    fit = blocks.fit_stage1(caps, blocks.CAL_CONVERSIONS, residues)
    assert fit["a0"] == pytest.approx(a0, rel=1e-6)
    assert fit["k3"] == pytest.approx(k3, abs=1e-8)
    assert fit["vos"] == pytest.approx(vos, abs=1e-9)
    assert fit["rms_v"] < 1e-9


@pytest.mark.parametrize("input_gain", [0.996, 1.003])
def test_stage1_fit_returns_the_input_path_gain(input_gain):
    caps = nominal_caps()
    caps["n_b5"] *= 1.003
    a0, k3, vos = 76.0, 0.002, -1e-3
    residues = [blocks.stage1_residue(caps, a0, k3, vos, *c) for c in blocks.CAL_CONVERSIONS]
    inputs = [(x, int(round(x / 0.2))) for x in blocks.INPUT_CONVERSIONS]
    input_residues = [blocks.stage1_residue(caps, a0, k3, vos, 0, 0, 0,
                                            levels=blocks.input_levels(input_gain * x, decision))
                      for x, decision in inputs]
    fit = blocks.fit_stage1(caps, blocks.CAL_CONVERSIONS, residues, inputs, input_residues)
    assert fit["input_gain"] == pytest.approx(input_gain, rel=1e-7)
    assert fit["a0"] == pytest.approx(a0, rel=1e-6)
    assert fit["k3"] == pytest.approx(k3, abs=1e-8)
    assert fit["rms_v"] < 1e-9
    # Input residues of the wrong sign make no input path.
    with pytest.raises(blocks.BlockError):
        blocks.fit_stage1(caps, blocks.CAL_CONVERSIONS, residues, inputs, [-r for r in input_residues])


def test_input_conversions_sit_inside_their_decisions():
    for x in blocks.INPUT_CONVERSIONS:
        decision = int(round(x / 0.2))
        nearest = min(abs(x - t) for t in blocks.THRESHOLD_NOMINAL)
        assert nearest >= 0.02 and abs(x - 0.2 * decision) <= 0.08


@pytest.mark.parametrize("plates, decision", [
    ([1.3, 1.3, 1.3, 0.5, 0.5, 0.5], 0),
    ([1.3, 1.3, 1.3, 1.3, 1.3, 0.5], 2),
    ([0.5, 0.5, 0.5, 0.5, 0.5, 0.5], -3),
    ([1.31, 1.29, 0.51, 0.49, 0.5, 0.5], -1),
])
def test_applied_decision_counts_the_plates_on_vrefp(plates, decision):
    assert blocks.applied_decision(plates) == decision


@pytest.mark.parametrize("plates", [[1.3, 0.5, 1.3, 0.5, 0.5, 0.5], [1.3, 0.9, 0.5, 0.5, 0.5, 0.5]])
def test_applied_decision_refuses_a_broken_code(plates):
    with pytest.raises(blocks.BlockError):
        blocks.applied_decision(plates)


def test_stage1_fit_catches_a_swapped_sign_and_a_factor_two():
    caps = nominal_caps()
    residues = [blocks.stage1_residue(caps, 83, 0.05, 1e-3, *c) for c in blocks.CAL_CONVERSIONS]
    with pytest.raises(blocks.BlockError):
        blocks.fit_stage1(caps, blocks.CAL_CONVERSIONS, [-r for r in residues])
    halved = dict(caps, p_cf=caps["p_cf"] / 2, n_cf=caps["n_cf"] / 2)
    assert blocks.fit_stage1(halved, blocks.CAL_CONVERSIONS, residues)["a0"] < 20
    doubled = dict(caps, p_cf=caps["p_cf"] * 2, n_cf=caps["n_cf"] * 2)
    with pytest.raises(blocks.BlockError):
        blocks.fit_stage1(doubled, blocks.CAL_CONVERSIONS, residues)


def test_back_end_fit_returns_gain_cubic_and_offset():
    inputs = np.array([-0.75, -0.55, 0.0, 0.55, 0.75])
    decisions = np.array([-1, -1, 0, 1, 1])
    u = inputs - decisions * 0.4
    residues = 1.998 * (u - 0.03 * u ** 3) + 4e-4
    fit = blocks.fit_back_end(inputs, decisions, residues)
    assert fit["gain"] == pytest.approx(1.998, rel=1e-9)
    assert fit["k3"] == pytest.approx(-0.03, abs=1e-9)
    assert fit["vos"] == pytest.approx(4e-4, abs=1e-12)
    swapped = blocks.fit_back_end(inputs, -decisions, residues)
    assert swapped["gain"] < 1


def test_back_end_fit_refuses_bad_decisions():
    with pytest.raises(blocks.BlockError):
        blocks.fit_back_end([0.1, 0.2, 0.3, 0.4], [0, 0, 2, 1], [0, 0, 0, 0])


def test_decisions_in_both_orders():
    assert blocks.stage_decision(1.8, 1.8, 0.9) == 1
    assert blocks.stage_decision(0, 1.8, 0.9) == 0
    assert blocks.stage_decision(1.8, 0, 0.9) == 0
    assert blocks.stage_decision(0, 0, 0.9) == -1


@pytest.mark.parametrize("hd2, hd3", [(2e-3, -4e-3), (-1e-3, 3e-3)])
def test_harmonic_fit_returns_the_polynomial(hd2, hd3):
    amplitude = 0.7
    phases = np.array([2 * math.pi * k / 8 for k in range(8)])
    x = amplitude * np.sin(phases + 0.3)
    samples = 0.98 * (x + hd2 * x ** 2 + hd3 * x ** 3)
    fit = blocks.fit_harmonics(phases, samples, 0.7)
    # The fundamental's own share of hd3 and the gain of 0.98 move the result slightly.
    assert fit["hd2"] == pytest.approx(hd2 / 0.98, rel=0.02)
    assert fit["hd3"] == pytest.approx(hd3 / 0.98 ** 2, rel=0.02)


def test_harmonic_fit_refuses_a_wrong_amplitude():
    phases = np.array([2 * math.pi * k / 8 for k in range(8)])
    with pytest.raises(blocks.BlockError):
        blocks.fit_harmonics(phases, 0.35 * np.sin(phases), 0.7)


def test_parse_reads_every_figure():
    figures = blocks.parse_figures((CASES / "blocks_thresholds.log").read_text(), THRESHOLDS, "t")
    assert figures["xend1"] == pytest.approx(-6.374993e-3)
    assert figures["xend4"] == pytest.approx(2.624995e-3)


@pytest.mark.parametrize("case", ["unfound", "missing", "garbled"])
def test_parse_fails_on_bad_output(case):
    text = (CASES / f"blocks_thresholds_{case}.log").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.parse_figures(text, THRESHOLDS, "t")


def test_log_errors_fail():
    with pytest.raises(blocks.BlockError):
        blocks.check_log("Error: measure  t_array  when(WHEN) : Cannot evaluate half", "t")
    with pytest.raises(blocks.BlockError):
        blocks.check_log(" meas tran t_array when v(p1e)=half fall=1 failed!", "t")
    blocks.check_log("Doing analysis at TEMP = 27.000000", "t")


def test_parameter_file_needs_every_name(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(tmp_path / "p.txt", {"temp_c": 27}, {"corner": "tt", "seed": 0})


def test_input_conversion_has_the_array_gain():
    caps = nominal_caps(x=0)
    high, low = [blocks.stage1_residue(caps, 1e12, 0, 0, 0, 0, 0, levels=blocks.input_levels(x, 0))
                 for x in (0.05, -0.05)]
    assert (high - low) / 0.1 == pytest.approx(4.0, rel=1e-9)
    assert high == pytest.approx(0.2, abs=1e-9)


def test_probe_brings_out_the_summing_nodes():
    netlist = (".subckt brolift_mdac1 pb1 resp vssa\n"
               "X1 sp pb1 sky130_fd_pr__cap_mim_m3_1 l=1.83 w=1.83\n"
               "X2 sn pb1 sky130_fd_pr__cap_mim_m3_1 l=1.83 w=1.83\n"
               "X3 vsum ctl pst nst vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
               ".ends\n")
    probe = blocks.probe_subckt(netlist)
    assert ".subckt brolift_mdac1_probe pb1 resp vssa sp sn vsum ctl pst nst" in probe
    with pytest.raises(blocks.BlockError):
        blocks.probe_subckt(netlist.replace(" ctl ", " ctlx "))
    with pytest.raises(blocks.BlockError):
        blocks.probe_subckt("* empty\n")


def test_input_source_changes_each_level_in_the_clock_before():
    # Conversion 1 of a deck whose first conversion is in clock 4 takes +0.1 V, changed 75 ns into clock 4.
    text = blocks.input_source(1, [0.0, 0.1, 0.1, -0.1], 4)
    assert text == "PWL(0n 0.9 475n 0.9 475.5n 0.95 675n 0.95 675.5n 0.85)"
    assert blocks.input_source(-1, [0.0, 0.1], 4) == "PWL(0n 0.9 475n 0.9 475.5n 0.85)"
