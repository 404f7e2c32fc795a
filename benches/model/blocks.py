#!/usr/bin/env python3
"""Block simulations that set the parameters of the pipeline model."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent

VREFP = 1.3
VREFN = 0.5
VREF = VREFP - VREFN
LSB10 = VREF / 512
PERIOD = 100e-9

# Groups of one stage-1 array side, with their units and the plate net on the p side
GROUPS = [
    ("b1", 16), ("b2", 16), ("b3", 16), ("b4", 16), ("b5", 16), ("b6", 16), ("b7", 16),
    ("c8", 8), ("c4", 4), ("c2", 2), ("c1", 1), ("c0", 1), ("st", 4), ("cf", 32),
]
UNIT_FF = 7.8

# Sampling capacitance a side of stages 2 to 7
BACK_END_CS = {2: 250e-15, 3: 125e-15, 4: 60e-15, 5: 60e-15, 6: 60e-15, 7: 60e-15}

THRESHOLD_NOMINAL = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]

# Stage-1 calibration conversions: level j, forced decision D1, step (0, +1 raises, -1 lowers).
# The reference loop of the stage-1 CMFB starts from its replica after PRESET and moved the
# residue of the first conversions by up to 1.8 mV, so mid-scale conversions lead the set.
# Levels 1 and 127 with their steps put residues at +-0.51 and +-0.70 V; levels 56 and 72 at
# D1 = 0 put two at +-0.37 V, the edge of the range that conversions use, so that the amplifier
# curve is fitted there as well as at the ends.
WARMUP_CONVERSIONS = [(64, 0, 0)] * 3
CAL_CONVERSIONS = [(1, -3, 0), (1, -3, 1), (64, 0, 0), (127, 3, 0), (127, 3, -1), (56, 0, 0), (72, 0, 0)]

# Conversions of DC differential inputs through the bootstraps, the comparators deciding: 75 mV
# either side of the middle of decision 0, 25 mV inside the nominal thresholds. They follow the
# calibration conversions, and their residues (+-0.28 V) give the gain of the input path against
# the reference path's. A conversion of the input costs more than twice the CPU of a calibration
# conversion, because the bootstraps track.
INPUT_CONVERSIONS = [0.075, -0.075]

SAMPLER_PHASES = 8
SAMPLER_FREQUENCY = 4.9e6
SAMPLER_AMPLITUDE = 0.7130  # differential peak, -1 dBFS

PARAMETER_NAMES = (
    ["temp_c", "vref"]
    + [f"s1_c_{side}_{name}" for side in "pn" for name in
       ["b1", "b2", "b3", "b4", "b5", "b6", "b7", "c8", "c4", "c2", "c1", "c0", "cf", "st", "x"]]
    + ["s1_a0", "s1_k3", "s1_vos", "s1_input_gain"]
    + [f"s1_thr_{k}" for k in range(1, 7)]
    + ["s1_skew_ps", "s1_noise_uv"]
    + [f"s{k}_{name}" for k in range(2, 8) for name in ["gain", "k3", "vos", "cs", "noise_uv"]]
    + ["samp_hd2", "samp_hd3", "seed"]
)


class BlockError(Exception):
    pass


# PARSING

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, expected, source):
    """The `name = number` lines of an ngspice log; every expected name must be there once,
    finite and not the deck's unfound marker."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"{source}: unreadable value in {line.strip()!r}") from None
        # A measure echoes its result in six digits, and the deck prints it again in ten.
        if name in figures and abs(figures[name] - number) > 1e-5 * max(abs(number), 1e-12):
            raise BlockError(f"{source}: {name} printed twice with different values")
        figures[name] = number
    for name in expected:
        if name not in figures:
            raise BlockError(f"{source}: no value for {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} is not finite")
        if abs(value) >= 1e29:
            raise BlockError(f"{source}: the measure of {name} found no value")
    return figures


def check_log(text, source):
    """ngspice reports errors in its log even where it exits with 0."""
    for line in text.splitlines():
        lower = line.lower()
        if (lower.startswith("error") or "fatal" in lower or "singular matrix" in lower
                or "timestep too small" in lower or "measurement failed" in lower
                or re.search(r"\bmeas\S*\b.*\bfailed\b", lower)):
            raise BlockError(f"{source}: {line.strip()}")


# STAGE 1 CHARGE EQUATION

def plate_levels(level, decision, step):
    """Sampling and amplification references (+1 VREFP, -1 VREFN) of every p-side group for a
    calibration conversion of level j with decision D1; the n side is the mirror."""
    if not 0 <= level <= 127 or not -3 <= decision <= 3 or step not in (-1, 0, 1):
        raise ValueError("conversion outside the calibration range")
    sample = {}
    for index, name in enumerate(["b1", "b2", "b3", "b4", "b5", "b6", "b7"]):
        sample[name] = 1 if level >= 16 * (index + 1) else -1
    for bit, name in zip([3, 2, 1, 0], ["c8", "c4", "c2", "c1"]):
        sample[name] = 1 if (level >> bit) & 1 else -1
    sample["c0"] = -1
    amplify = {}
    for index, name in enumerate(["b1", "b2", "b3", "b4", "b5", "b6"]):
        amplify[name] = 1 if index < decision + 3 else -1
    amplify["b7"] = 1
    for name in ["c8", "c4", "c2", "c1", "c0"]:
        amplify[name] = -1
    # A lowering step is sampled on VREFN and amplified on VREFP, a raising one the reverse.
    sample["st"], amplify["st"] = {0: (1, 1), -1: (-1, 1), 1: (1, -1)}[step]
    return sample, amplify


def input_levels(x, decision, vref=VREF):
    """Plate levels, in half Vref from VCM, of a conversion of the differential input x."""
    _, amplify = plate_levels(64, decision, 0)
    sample = {name: x / vref for name, _ in GROUPS if name not in ("st", "cf")}
    sample["st"] = 1
    return sample, amplify


def charge_terms(caps, level, decision, step, vref=VREF, levels=None):
    """Summing-node difference of the conversion as a + b * vout: a from the plates that move
    between the phases and b from CF, with vout split evenly about VCM."""
    sample, amplify = levels if levels else plate_levels(level, decision, step)
    a = 0.0
    b = 0.0
    # The n side mirrors both the plates and the output, so its terms add to the p side's.
    for side in "pn":
        total = sum(caps[f"{side}_{name}"] for name, _ in GROUPS) + caps[f"{side}_x"]
        moved = sum(caps[f"{side}_{name}"] * (amplify[name] - sample[name]) for name in sample)
        a += moved * vref / 2 / total
        b += caps[f"{side}_cf"] / total / 2
    return a, b


def input_terms(caps, x, decision, vref=VREF):
    """Charge terms of a conversion of the differential input x with decision D1 as a + c + b vout,
    where c is the input's part, linear in x."""
    a, b = charge_terms(caps, 0, 0, 0, vref=vref, levels=input_levels(0.0, decision, vref))
    a_x, _ = charge_terms(caps, 0, 0, 0, vref=vref, levels=input_levels(x, decision, vref))
    return a, a_x - a, b


def fit_stage1(caps, conversions, residues, inputs=(), input_residues=(), vref=VREF):
    """a0, k3 and the output offset vos from residues of calibration conversions, and the gain of
    the input path from residues of input conversions (x, D1): for each residue r, with
    v = r - vos, a + g c + b v = -(v / a0 + k3 v^3), c the input's charge term and g the input-path
    gain, which is 1 where no input conversion is given."""
    rows = [charge_terms(caps, *conversion, vref=vref) for conversion in conversions]
    terms = [(a, 0.0, b) for a, b in rows] + [input_terms(caps, x, decision, vref) for x, decision in inputs]
    terms = np.array(terms)
    residues = np.asarray(list(residues) + list(input_residues), dtype=float)
    if len(residues) != len(terms) or len(rows) < 4 or len(input_residues) != len(inputs):
        raise BlockError("stage-1 fit needs at least four conversions with a residue each")
    with_inputs = len(inputs) > 0
    if with_inputs and len(inputs) < 2:
        raise BlockError("the input-path gain needs at least two input conversions")
    inverse_gain, k3, vos, input_gain = 0.0, 0.0, 0.0, 1.0
    for _ in range(30):
        v = residues - vos
        error = terms[:, 0] + input_gain * terms[:, 1] + terms[:, 2] * v + inverse_gain * v + k3 * v ** 3
        columns = [v, v ** 3, -(terms[:, 2] + inverse_gain + 3 * k3 * v ** 2)]
        if with_inputs:
            columns.append(terms[:, 1])
        delta, *_ = np.linalg.lstsq(np.column_stack(columns), -error, rcond=None)
        inverse_gain += delta[0]
        k3 += delta[1]
        vos += delta[2]
        if with_inputs:
            input_gain += delta[3]
        if np.max(np.abs(delta)) < 1e-12:
            break
    else:
        raise BlockError("stage-1 fit did not converge")
    if inverse_gain <= 0:
        raise BlockError(f"stage-1 fit gives a non-positive 1/a0 of {inverse_gain:.3g}")
    if not 0.9 < input_gain < 1.1:
        raise BlockError(f"stage-1 fit gives an input-path gain of {input_gain:.4g}")
    v = residues - vos
    scatter = terms[:, 0] + input_gain * terms[:, 1] + terms[:, 2] * v + inverse_gain * v + k3 * v ** 3
    return {"a0": 1 / inverse_gain, "k3": k3, "vos": vos, "input_gain": input_gain,
            "rms_v": float(np.sqrt(np.mean((scatter / (terms[:, 2] + inverse_gain)) ** 2)))}


def stage1_residue(caps, a0, k3, vos, level, decision, step, vref=VREF, levels=None):
    """Residue that the charge equation and the inverse curve give, the model's own solution."""
    a, b = charge_terms(caps, level, decision, step, vref=vref, levels=levels)
    v = -a / (b + 1 / a0)
    for _ in range(40):
        f = a + b * v + v / a0 + k3 * v ** 3
        v -= f / (b + 1 / a0 + 3 * k3 * v ** 2)
    return v + vos


# BACK END

def fit_back_end(inputs, decisions, residues, vref=VREF):
    """gain g, k3 and offset of res = g (u + k3 u^3) + vos with u = Vin - D Vref/2."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if not len(inputs) == len(decisions) == len(residues) or len(inputs) < 4:
        raise BlockError("back-end fit needs at least four conversions")
    if np.any(~np.isin(decisions, [-1, 0, 1])):
        raise BlockError("back-end decision outside -1, 0, 1")
    u = inputs - decisions * vref / 2
    if np.ptp(u) < 0.2:
        raise BlockError("back-end inputs do not span the residue range")
    matrix = np.column_stack([u, u ** 3, np.ones_like(u)])
    (g, gk3, vos), *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    scatter = residues - matrix @ np.array([g, gk3, vos])
    return {"gain": g, "k3": gk3 / g, "vos": vos, "rms_v": float(np.sqrt(np.mean(scatter ** 2)))}


def stage_decision(high, low, half):
    return int(high > half) + int(low > half) - 1


# SAMPLING NETWORK

def fit_harmonics(phases, samples, amplitude_hint):
    """hd2 and hd3 of vs = x + hd2 x^2 + hd3 x^3 that give the 2nd and 3rd harmonics of the
    samples of a sine taken at the given input phases; each keeps the sign of its in-phase part."""
    phases = np.asarray(phases, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if len(phases) != len(samples) or len(phases) < 8:
        raise BlockError("harmonic fit needs at least eight samples")
    columns = [np.ones_like(phases)]
    for k in (1, 2, 3):
        columns += [np.sin(k * phases), np.cos(k * phases)]
    matrix = np.column_stack(columns)
    if np.linalg.cond(matrix) > 100:
        raise BlockError("sample phases do not separate the harmonics")
    coefficients, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    first = complex(coefficients[1], coefficients[2])
    amplitude = abs(first)
    if abs(amplitude / amplitude_hint - 1) > 0.1:
        raise BlockError(f"fundamental of {amplitude:.4g} V, {amplitude_hint:.4g} V applied")
    phase = math.atan2(first.imag, first.real)
    # Harmonic k referred to the phase of the fundamental: x = A sin(t) gives
    # x^2 = A^2/2 (1 - cos 2t) and x^3 = A^3/4 (3 sin t - sin 3t).
    second = complex(coefficients[3], coefficients[4]) * np.exp(-2j * phase)
    third = complex(coefficients[5], coefficients[6]) * np.exp(-3j * phase)
    hd2 = -math.copysign(abs(second), second.imag) * 2 / amplitude ** 2
    hd3 = -math.copysign(abs(third), third.real) * 4 / amplitude ** 3
    return {"hd2": hd2, "hd3": hd3, "amplitude": amplitude}


# DECKS

def probe_subckt(netlist_text):
    """The extracted stage-1 MDAC as brolift_mdac1_probe, with its summing nodes, vsum, the
    CMFB control and the step plates brought out, so that a deck can hold and drive them."""
    match = re.search(r"^\.subckt brolift_mdac1 (.*?)^\.ends", netlist_text, re.M | re.S)
    if not match:
        raise BlockError("the netlist holds no brolift_mdac1")
    body = match.group(0)
    first, rest = body.split("\n", 1)
    if first.strip().endswith("\\") or rest.lstrip().startswith("+"):
        raise BlockError("brolift_mdac1 ports continue on a second line")
    for net in ["sp", "sn", "vsum", "ctl", "pst", "nst"]:
        if not re.search(rf"\s{net}(\s|$)", rest):
            raise BlockError(f"the extracted brolift_mdac1 has no net {net}")
    first = first.replace(".subckt brolift_mdac1 ", ".subckt brolift_mdac1_probe ", 1)
    return f"* Generated by benches/model/blocks.py from the extracted brolift_mdac1.\n{first} sp sn vsum ctl pst nst\n{rest}\n"


def fingerprint_devices(probe_text, count=6):
    """MIM instances of the probe spread over its netlist; their drawn values identify a sample."""
    names = re.findall(r"^(X\S+) \S+ \S+ sky130_fd_pr__cap_mim_m3_1 ", probe_text, re.M)
    if len(names) < count:
        raise BlockError("too few MIM capacitors in the extracted brolift_mdac1")
    step = len(names) // count
    return [names[k * step].lower() for k in range(count)]


def fingerprint_lines(devices):
    lines = []
    for index, device in enumerate(devices):
        lines.append(f"let fp{index} = @c.xmd.{device}.c1[capacitance] * 1e15")
        lines.append(f"print fp{index}")
    return "\n".join(lines)


MDAC = """\
Xmd pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 resp resn vrefp vrefn vcm
+ p1 p2 preset pd ib1 sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda 0 sp sn vsum ctl pst nst brolift_mdac1_probe
Cwrp resp 0 30f $ wire, as in brolift_stage1
Cwrn resn 0 30f $ wire, as in brolift_stage1"""

DECODE = """\
Xdec trk sumb rsta en enb h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st
+ p1 p1b p1e p2 preset pd cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_s1_decode"""

SUPPLY = """\
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25"""


def driven(name, value):
    """A control line from a bench source through 50 ohm."""
    return f"V{name} {name}_s 0 {value}\nR{name} {name}_s {name} 50"


def plate_net(side, group):
    if group == "cf":
        return f"res{side}"
    return f"{side}{group}"


def amplifier_deck(paths, devices):
    """Stage 1 held in its amplify phase: the capacitance of each group to the summing nodes
    by AC, then the amplifier's output noise."""
    lines = ["Brolift stage-1 capacitor groups and amplifier noise",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {paths['probe']}", "",
             "* STAGE-1 MDAC, EXTRACTED",
             "* It is the first instance, so a mismatch sample draws it as the conversion deck does.",
             MDAC, "", "* SUPPLY, REFERENCES AND BIAS", SUPPLY,
             "Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias", "",
             "* STATIC AMPLIFY PHASE, D1 = 0, CALIBRATION OFF"]
    for name, value in [("p1", 0), ("p1b", "{vdd}"), ("p1e", 0), ("p2", "{vdd}"), ("p2b", 0),
                        ("p2e", "{vdd}"), ("p2eb", 0), ("preset", 0), ("pd", 0), ("hi", "{vdd}"),
                        ("lo", 0)]:
        lines.append(driven(name, value))
    lines += [DECODE.replace("cal cal_step cal_down", "lo lo lo")
              .replace("cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0",
                       "lo lo lo lo lo lo lo")
              .replace("cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0", "lo lo lo lo lo lo")
              .replace("d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda", "lo lo lo hi hi hi vdda"), ""]
    lines += ["* STAGE-2 SAMPLING NETWORK",
              "* 250 fF a side on the residue, as stage 2 holds it while p2 is high"]
    for side in "pn":
        lines += [
            f"XMl{side}n res{side} p2 l{side} 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2",
            f"XMl{side}p res{side} p2b l{side} vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2",
            f"XCl{side} m{side} l{side} sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF",
            f"XMl{side}s m{side} p2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2",
            f"XMl{side}t m{side} p2eb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2",
            f"Cl{side}c res{side} 0 10f $ wire and comparator gates"]
    lines += ["", "* OPERATING-POINT FIXTURES",
              "* The summing nodes hold their level by charge in the amplify phase. Each is tied",
              "* through 100 Mohm to vsum, moved by the differential output so that the outputs sit",
              "* near zero despite the offset, and a servo on the CMFB control puts their common mode",
              "* on VCM. Their corners lie near 1 kHz, under the 100 kHz where the noise integration",
              "* starts. They belong to the testbench only."]
    for side, sign in (("p", "+"), ("n", "-")):
        lines += [f"Eq{side} q{side} 0 value={{v(vsum) {sign} 0.5 * (v(resp) - v(resn))}}",
                  f"Rq{side} s{side} q{side} 100Meg"]
    lines += ["Ectl qctl 0 value={v(ctl) + 0.01 * ((v(resp) + v(resn)) / 2 - v(vcm))}",
              "Rctl ctl qctl 10Meg", "",
              "* CAPACITANCE FIXTURES",
              "* Open through 1 Tohm for the noise. For the capacitances the drivers are disabled, every",
              "* plate and output sits on its own probe source at its amplify-phase level, and each",
              "* summing node on a probe source at vsum."]
    _, amplify = plate_levels(64, 0, 0)
    for side, sign in (("p", 1), ("n", -1)):
        for group, _ in GROUPS:
            level = 0.9 if group == "cf" else 0.9 + sign * amplify[group] * VREF / 2
            lines += [f"Ra{side}{group} {plate_net(side, group)} a{side}{group} 1e12",
                      f"Va{side}{group} a{side}{group} 0 dc {level:g} ac 0"]
        lines += [f"Rd{side} s{side} d{side} 1e12",
                  f"Vd{side} d{side} h{side} dc 0 ac 0",
                  f"Eh{side} h{side} 0 value={{v(vsum)}}"]
    lines.append("")

    control = [".control", "set num_threads=1", "", "* SAMPLE", fingerprint_lines(devices), "",
               "* NOISE",
               "* A .noise estimate: the output noise of the amplifier in its amplify network, from",
               "* 100 kHz to 10 GHz, the band that the settling residue sees.",
               "noise v(resp, resn) vdp dec 20 100k 10g",
               "let s1_noise_uv = abs(onoise_total) * 1e6",
               "print s1_noise_uv", "",
               "* CAPACITANCES",
               "* With the p summing node on 1 V and the n one on j V, the current into each plate",
               "* probe is j w C times its node's voltage, and the current of a summing node's own",
               "* probe gives its whole capacitance. The outputs carry the amplifier's current, so",
               "* CF is read the other way, from the charge that the held summing nodes take while",
               "* the outputs are driven.",
               "alter vp2 dc = 0", "alter rdp = 1e-3", "alter rdn = 1e-3"]
    for side in "pn":
        for group, _ in GROUPS:
            control.append(f"alter ra{side}{group} = 1e-3")
    omega = f"{2 * math.pi * 1e6:.10g}"
    # The p side is driven in phase and the n side in quadrature.
    part = {"p": "imag", "n": "-real"}
    own = {"p": "-imag", "n": "real"}
    control += ["alter @vdp[acmag] = 1", "alter @vdn[acmag] = 1", "alter @vdn[acphase] = 90",
                "ac lin 1 1e6 1e6"]
    for side in "pn":
        for group, _ in GROUPS:
            if group != "cf":
                control += [f"let cap_{side}_{group} = {part[side]}(i(va{side}{group})) / {omega} * 1e15",
                            f"print cap_{side}_{group}"]
        control += [f"let cap_{side}_all = {own[side]}(i(vd{side})) / {omega} * 1e15",
                    f"print cap_{side}_all"]
    control += ["alter @vdp[acmag] = 0", "alter @vdn[acmag] = 0",
                "alter @vapcf[acmag] = 1", "alter @vancf[acmag] = 1", "alter @vancf[acphase] = 90",
                "ac lin 1 1e6 1e6"]
    for side in "pn":
        control += [f"let cap_{side}_cf = {part[side]}(i(vd{side})) / {omega} * 1e15",
                    f"print cap_{side}_cf"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points) + ")"


def logic_pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.6g}n {'{vdd}' if v else 0}" for t, v in points) + ")"


def held_levels(values, change_times, start_value):
    """PWL points of a level that takes each value at its change time, with 0.5 ns edges."""
    points = [(0, start_value)]
    level = start_value
    for value, time in zip(values, change_times):
        if value != level:
            points += [(time, level), (time + 0.5e-9, value)]
            level = value
    return points


def calibration_controls(conversions, first_clock):
    """Levels of every calibration input for conversions in successive clocks from first_clock,
    changed 1.5 ns before PHI1 rises and held for the clock. A conversion given as None is a
    conversion of the input, with every calibration input low."""
    names = (["cal", "cal_step", "cal_down"] + [f"cal_level{k}" for k in range(7)]
             + [f"cal_d1_{k}" for k in range(6)])
    bits = {name: [] for name in names}
    for conversion in conversions:
        if conversion is None:
            for name in names:
                bits[name].append(0)
            continue
        level, decision, step = conversion
        bits["cal"].append(1)
        bits["cal_step"].append(int(step != 0))
        bits["cal_down"].append(int(step < 0))
        for k in range(7):
            bits[f"cal_level{k}"].append((level >> k) & 1)
        for k in range(6):
            bits[f"cal_d1_{k}"].append(int(k < decision + 3))
    times = [(first_clock + index) * PERIOD - 1.5e-9 for index in range(len(conversions))]
    return {name: held_levels(values, times, 0) for name, values in bits.items()}


def search_source(index, nominal, start_clock, decisions):
    """Threshold search of comparator index: after each decision its input moves against
    the decision by a step that halves every clock, 24 mV first."""
    corners = [(0, 0)]
    for k in range(decisions):
        begin = (start_clock + k) * PERIOD + 60.5e-9
        step = 0.024 / 2 ** k
        corners += [(begin, 0), (begin + 0.5e-9, step), (begin + 10e-9, step), (begin + 10.5e-9, 0)]
    arguments = ", ".join(f"{t * 1e9:.6g}n, {v:.6g}" for t, v in corners)
    return f"""Bs{index} 0 x{index} I={{1p / 10n * steps(time) * ((v(q{index}) > vdd / 2) ? -1 : 1)}}
Cx{index} x{index} 0 1p
Rx{index} x{index} 0 1e12
Bp{index} thp{index}_s 0 V=0.9 + ({nominal:g} + v(x{index})) / 2
Bn{index} thn{index}_s 0 V=0.9 - ({nominal:g} + v(x{index})) / 2
Rp{index} thp{index}_s thp{index} 25
Rn{index} thn{index}_s thn{index} 25""", arguments


THRESHOLD_TAPS = [("t065", "t115"), ("t075", "t105"), ("t085", "t095"),
                  ("t095", "t085"), ("t105", "t075"), ("t115", "t065")]

# Both bootstraps on the input pins, each driving the bottom plates of its side's array.
BOOTSTRAPS = """\
Xbootp vinp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 trk pd vdda 0 brolift_bootstrap
Xbootn vinn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 trk pd vdda 0 brolift_bootstrap"""

# The six comparators on the input pins, driving the decision lines of the decode.
SUB_ADC = [f"Xcmp{index} vinp vinn {refp} {refn} vcm p1 p1b p2 cka d1_{index} d1_{index}b vdda 0 brolift_s1_comparator"
           for index, (refp, refn) in enumerate(THRESHOLD_TAPS)]


def clock_sources(preset_end):
    return "\n".join([
        "Vphi1 phi1_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 47.5n 100n)",
        "Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)",
        "Rphi1 phi1_s phi1 50", "Rphi2 phi2_s phi2 50",
        "Vpd pd_s 0 0", "Rpd pd_s pd 50",
        f"Vpre pre_s 0 PWL(0 {{vdd}} {preset_end * 1e9:g}n {{vdd}} {preset_end * 1e9 + 0.5:g}n 0)",
        "Rpre pre_s preset 50",
        "Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen",
        "Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias",
        "Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder"])


def mim_load(capacitance):
    width = math.sqrt(capacitance / 2e-15) - 0.15
    return f"sky130_fd_pr__cap_mim_m3_1 w={width:.4g} l={width:.4g} $ {capacitance * 1e15:g} fF that the next stage samples"


STAGE2 = """\
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2h d2l vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ 125 fF that stage 3 samples
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ 125 fF that stage 3 samples"""

# The bias starts within 0.17 us, and the CMFB capacitors take their charge from PRESET after it,
# as the logic's eight clocks give them. PRESET ends where the first conversion starts.
FIRST_CLOCK = 4
PRESET_END = FIRST_CLOCK * PERIOD + 0.5e-9
READ_AMPLIFIED_ODD = 97.5e-9   # 0.5 ns before PHI2 falls at the pins
READ_AMPLIFIED_EVEN = 47.5e-9  # 0.5 ns before PHI1 falls, in the next clock


def back_end_times(stage, index):
    """Input change, input read and output read of conversion index of a back-end stage that
    its own source drives."""
    clock = (FIRST_CLOCK + index) * PERIOD
    # Inputs are read well inside the sampling phase, where they have long settled, so that no
    # time step reaching over the next edge bends the interpolation.
    if stage % 2:
        return clock - 25e-9, clock + 40e-9, clock + READ_AMPLIFIED_ODD
    return clock + 25e-9, clock + 90e-9, clock + PERIOD + READ_AMPLIFIED_EVEN


def input_source(sign, levels, first_clock):
    """PWL of one input side: VCM plus sign x/2 for the differential input x of each conversion,
    changed 75 ns into the clock before it, while the previous conversion amplifies."""
    points = [(0, 0.9)]
    level = 0.0
    for index, x in enumerate(levels):
        if x != level:
            time = (first_clock + index - 1) * PERIOD + 75e-9
            points += [(time, 0.9 + sign * level / 2), (time + 0.5e-9, 0.9 + sign * x / 2)]
            level = x
    return pwl(points)


DECISION_PLATES = ["pb1", "pb2", "pb3", "pb4", "pb5", "pb6"]


def conversion_deck(paths, devices):
    """The whole stage 1 with stage 2 as its load: the calibration conversions, then conversions
    of DC inputs through the bootstraps with the comparators deciding."""
    conversions = WARMUP_CONVERSIONS + CAL_CONVERSIONS + [None] * len(INPUT_CONVERSIONS)
    inputs = [0.0] * len(WARMUP_CONVERSIONS + CAL_CONVERSIONS) + INPUT_CONVERSIONS
    count = len(conversions)
    end = (FIRST_CLOCK + count) * PERIOD
    lines = ["Brolift stage-1 calibration and input conversions",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {paths['probe']}", f".include {paths['root']}/cells/brolift_stage15.spice",
             "",
             "* STAGE-1 MDAC, EXTRACTED",
             "* It is the first instance, so a mismatch sample draws it as the capacitance deck does.",
             MDAC, "", "* SUPPLY AND REFERENCES", SUPPLY, "",
             "* CLOCKS, BIAS AND LADDER", clock_sources(PRESET_END), "",
             "* INPUT",
             "* At VCM through the calibration conversions, then one DC level a conversion, through",
             "* 25 ohm a side.",
             f"Vinp inp_s 0 {input_source(1, inputs, FIRST_CLOCK)}",
             f"Vinn inn_s 0 {input_source(-1, inputs, FIRST_CLOCK)}",
             "Rinp inp_s vinp 25", "Rinn inn_s vinn 25", "",
             "* CALIBRATION CONTROLS",
             "* One conversion a clock from the second, the first ones at mid-scale while the reference",
             "* loop of the CMFB settles, then calibration off for the input conversions."]
    for name, points in calibration_controls(conversions, FIRST_CLOCK).items():
        lines += [f"V{name} {name}_s 0 {logic_pwl(points)}",
                  f"R{name} {name}_s {name} 50"]
    lines += ["", "* REST OF STAGE 1",
              BOOTSTRAPS,
              DECODE]
    lines += SUB_ADC
    lines += ["", "* STAGE 2", "* The real stage 2 loads the residue.", STAGE2, ""]

    saves = ["resp", "resn", "p1e", "cka", "vdda"] + DECISION_PLATES
    control = [".control", "set num_threads=1", "option klu", "", "* SAMPLE", fingerprint_lines(devices),
               "", "save " + " ".join(saves), f"tran 0.5n {end * 1e9:g}n 0 2n",
               "let s1res = v(resp) - v(resn)"]

    def read(name, expression, time):
        control.extend([f"let {name} = 1e30", f"meas tran {name} find {expression} at={time * 1e9:.6g}n",
                        f"print {name}"])

    control += ["", "* RESIDUES",
                "* Each is read 0.5 ns before PHI2 falls, which is where stage 2 takes it. For an input",
                "* conversion the p-side plates b1 to b6 give the decision that the array applied."]
    first_input = len(WARMUP_CONVERSIONS + CAL_CONVERSIONS)
    for k in range(count):
        clock = (FIRST_CLOCK + k) * PERIOD
        read(f"res1_{k}", "s1res", clock + READ_AMPLIFIED_ODD)
        if k >= first_input:
            for plate in DECISION_PLATES:
                read(f"{plate}_{k}", f"v({plate})", clock + READ_AMPLIFIED_ODD)
    control += ["", "* SKEW",
                "* Comparator edge cka rising against the array's p1e falling, in the third clock"]
    third = (FIRST_CLOCK + 2) * PERIOD
    control += ["let half = v(vdda)[0] / 2",
                "let t_array = 1e30", "let t_comparator = 1e30",
                f"meas tran t_array when v(p1e)=half fall=1 from={third * 1e9 + 40:g}n to={third * 1e9 + 60:g}n",
                f"meas tran t_comparator when v(cka)=half rise=1 from={third * 1e9 + 40:g}n to={third * 1e9 + 60:g}n",
                "print t_array", "print t_comparator", "print half", ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(line for line in control if line != "") + "\n"


def applied_decision(plates):
    """D1 from the levels of the p-side plates b1 to b6 in the amplify phase: a plate on VREFP
    carries a decision bit, and the bits fill from b1 up."""
    bits = []
    for value in plates:
        if abs(value - VREFP) < 0.1:
            bits.append(1)
        elif abs(value - VREFN) < 0.1:
            bits.append(0)
        else:
            raise BlockError(f"a decision plate sits at {value:.3f} V, on neither reference")
    if bits != sorted(bits, reverse=True):
        raise BlockError(f"decision plates {bits} are not a thermometer code")
    return sum(bits) - 3


SEARCH_DECISIONS = 7


def threshold_deck(paths):
    """The six stage-1 comparators on the ladder and clock generator, each halving its way to
    its own threshold, one decision a clock."""
    end = (FIRST_CLOCK + SEARCH_DECISIONS) * PERIOD
    lines = ["Brolift stage-1 thresholds with comparator offset",
             f".include {paths['header']}", f".include {paths['netlist']}", "",
             "* SUPPLY AND REFERENCES", SUPPLY, "", "* CLOCKS AND LADDER",
             clock_sources(PRESET_END).replace(
                 "Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias\n", ""), "",
             "* THRESHOLD SEARCH",
             "* After each decision the differential input moves against it by a step that halves",
             "* every clock, 24 mV first. The searching sources belong to the testbench only, and",
             "* read the steps as a function of time, which is far faster than as a node."]
    arguments = None
    for index, ((refp, refn), nominal) in enumerate(zip(THRESHOLD_TAPS, THRESHOLD_NOMINAL), 1):
        text, arguments = search_source(index, nominal, FIRST_CLOCK, SEARCH_DECISIONS)
        lines += [text,
                  f"Xthr{index} thp{index} thn{index} {refp} {refn} vcm p1 p1b p2 cka q{index} qb{index} vdda 0 brolift_s1_comparator",
                  f"Cq{index} q{index} 0 10f $ wire and select logic",
                  f"Cqb{index} qb{index} 0 10f $ wire and select logic"]
    lines.insert(lines.index("* THRESHOLD SEARCH"),
                 f".func steps(t) {{pwl(t, {arguments}, {end * 1e9:g}n, 0)}}")
    corners = arguments.replace(",", "").split()
    lines.append(f"Vstep step 0 PWL({' '.join(corners)}) $ places time points on the corners of the steps")
    control = [".control", "set num_threads=1", "option klu",
               "save " + " ".join(f"x{k}" for k in range(1, 7)),
               f"tran 0.5n {end * 1e9:g}n 0 2n"]
    for index in range(1, 7):
        control += [f"let xend{index} = 1e30",
                    f"meas tran xend{index} find v(x{index}) at={(end - 1e-9) * 1e9:g}n",
                    f"print xend{index}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


BACK_END_STAGES = {2: (250e-15, 125e-15), 3: (125e-15, 60e-15), 4: (60e-15, 60e-15)}
NOISE_STAGES = {2: (250e-15, 125e-15), 3: (125e-15, 60e-15), 4: (60e-15, 60e-15)}
# The levels alternate in sign, as residues do in conversion, because a Miller stage keeps
# about 0.2% of its last residue, and a run of like levels would put that into the gain. The
# last conversion is not fitted: in a run that ended with -0.75 V the even stages read their
# input 1 to 2 mV off, which we have not traced.
BACK_END_LEVELS = [0.0, 0.75, -0.55, 0.55, -0.75, 0.0]
BACK_END_CONVERSIONS = len(BACK_END_LEVELS)
BACK_END_FITTED = 5


def back_end_deck(paths):
    """A Miller stage at each sampling capacitor, each from its own source through 25 ohm and
    loaded by what the next stage samples, through six conversions."""
    end = (FIRST_CLOCK + BACK_END_CONVERSIONS) * PERIOD + 50e-9
    lines = ["Brolift back-end residues at each sampling capacitor",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {paths['root']}/cells/brolift_stage15.spice", "",
             "* SUPPLY AND REFERENCES", SUPPLY, "", "* CLOCKS, BIAS AND LADDER",
             clock_sources(PRESET_END), ""]
    for stage, (csample, load) in BACK_END_STAGES.items():
        changes = [back_end_times(stage, k)[0] for k in range(BACK_END_CONVERSIONS)]
        points = held_levels(BACK_END_LEVELS, changes, 0.0)
        phases = ("p1 p1b p1e p1eb p2 p2b cka" if stage % 2 else "p2 p2b p2e p2eb p1 p1b ckb")
        lines += [f"* STAGE {stage}",
                  f"Vi{stage}p i{stage}p_s 0 {pwl([(t, 0.9 + v / 2) for t, v in points])}",
                  f"Vi{stage}n i{stage}n_s 0 {pwl([(t, 0.9 - v / 2) for t, v in points])}",
                  f"Ri{stage}p i{stage}p_s i{stage}p 25", f"Ri{stage}n i{stage}n_s i{stage}n 25",
                  f"Xs{stage} i{stage}p i{stage}n o{stage}p o{stage}n vrefp vrefn vcm t080 t100 {phases} "
                  f"pd preset ib{stage} d{stage}h d{stage}l vdda 0 brolift_stage15 csample={csample * 1e15:g}f",
                  f"XL{stage}p o{stage}p 0 {mim_load(load)}",
                  f"XL{stage}n o{stage}n 0 {mim_load(load)}", ""]
    saves = []
    for stage in BACK_END_STAGES:
        saves += [f"i{stage}p", f"i{stage}n", f"o{stage}p", f"o{stage}n", f"d{stage}h", f"d{stage}l"]
    control = [".control", "set num_threads=1", "option klu", "save " + " ".join(saves),
               f"tran 0.5n {end * 1e9:g}n 0 2n"]
    for stage in BACK_END_STAGES:
        control += [f"let s{stage}in = v(i{stage}p) - v(i{stage}n)",
                    f"let s{stage}res = v(o{stage}p) - v(o{stage}n)"]
        for k in range(BACK_END_FITTED):
            _, read_in, read_out = back_end_times(stage, k)
            for name, expression, time in [(f"in{stage}_{k}", f"s{stage}in", read_in),
                                           (f"res{stage}_{k}", f"s{stage}res", read_out),
                                           (f"dh{stage}_{k}", f"v(d{stage}h)", read_out),
                                           (f"dl{stage}_{k}", f"v(d{stage}l)", read_out)]:
                control += [f"let {name} = 1e30",
                            f"meas tran {name} find {expression} at={time * 1e9:.6g}n",
                            f"print {name}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def back_end_noise_deck(paths):
    """Each Miller stage in its amplify network under static clocks, D = 0, its input on VCM
    and loaded by what the next stage samples; .noise of its differential residue."""
    lines = ["Brolift back-end amplifier noise",
             f".include {paths['header']}", f".include {paths['netlist']}", "",
             "* SUPPLY, REFERENCES AND BIAS", SUPPLY,
             "Vpd pd 0 0",
             "Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias", "",
             "* STATIC AMPLIFY PHASE"]
    for name, value in [("hi", "{vdd}"), ("lo", 0)]:
        lines.append(driven(name, value))
    for stage, (csample, load) in NOISE_STAGES.items():
        cs = f"{csample * 1e15:g}f"
        lines += [f"* STAGE {stage}",
                  f"Xa{stage} vcm vcm s{stage}p s{stage}n o{stage}p o{stage}n v{stage} vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample={cs}",
                  f"Xo{stage} s{stage}n s{stage}p o{stage}p o{stage}n c{stage} c{stage} v{stage} vcm lo hi hi lo lo 0 ib{stage} vdda 0 brolift_ota_miller csample={cs}",
                  f"XL{stage}p o{stage}p 0 {mim_load(load)}",
                  f"XL{stage}n o{stage}n 0 {mim_load(load)}",
                  "* The summing nodes hold their level by charge. They are tied through 100 Mohm to",
                  "* vsum, moved by the differential output so that the outputs stay near zero",
                  "* despite the offset, and a servo through 1 Mohm sets the CMFB node where the",
                  "* output common mode is VCM. They belong to the testbench and act far below 100 kHz.",
                  f"Eq{stage}p q{stage}p 0 value={{v(v{stage}) + 0.5 * (v(o{stage}p) - v(o{stage}n))}}",
                  f"Eq{stage}n q{stage}n 0 value={{v(v{stage}) - 0.5 * (v(o{stage}p) - v(o{stage}n))}}",
                  f"Rf{stage}p s{stage}p q{stage}p 100Meg", f"Rf{stage}n s{stage}n q{stage}n 100Meg",
                  f"Ec{stage} e{stage} 0 value={{v(c{stage}) + 0.01 * ((v(o{stage}p) + v(o{stage}n)) / 2 - v(vcm))}}",
                  f"Rc{stage} c{stage} e{stage} 1Meg", ""]
    lines.append("Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k")
    control = [".control", "set num_threads=1",
               "* A .noise estimate: output noise from 100 kHz to 10 GHz, the band the settling sees."]
    for stage in NOISE_STAGES:
        control += [f"noise v(o{stage}p, o{stage}n) vnin dec 10 100k 10g",
                    f"let noise_{stage} = abs(onoise_total) * 1e6", f"print noise_{stage}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


SAMPLER_WARMUP = 2


def sampler_phases():
    """Input phase at each sampling instant, spread evenly over one cycle. They come in
    opposite pairs, because at 4.9 MHz each sample follows one of nearly opposite value, and
    the bootstrap carries some of the last sample into the next."""
    half = SAMPLER_PHASES // 2
    phases = []
    for k in range(half):
        phases += [math.pi * k / half, math.pi * k / half + math.pi]
    return phases


def sampler_phase_steps():
    """Phase that the 4.9 MHz input adds in each clock, so that its sample falls on the next
    of the evenly spread phases. It ramps over 25 ns of the hold, while the switches are open."""
    omega = 2 * math.pi * SAMPLER_FREQUENCY
    corners = []
    for k, phase in enumerate(sampler_phases()):
        instant = (SAMPLER_WARMUP + k) * PERIOD + SAMPLE_INSTANT
        offset = math.remainder(phase - omega * instant, 2 * math.pi)
        if not corners:
            corners.append((0, offset))
            continue
        begin = instant - PERIOD + 12e-9
        corners += [(begin, corners[-1][1]), (begin + 25e-9, offset)]
    end = (SAMPLER_WARMUP + SAMPLER_PHASES) * PERIOD
    corners.append((end, corners[-1][1]))
    return corners


def sampler_input(sign):
    """The input behind its 25 ohm: a 4.9 MHz sine whose phase steps once a clock."""
    arguments = ", ".join(f"{t * 1e9:.6g}n, {v:.9g}" for t, v in sampler_phase_steps())
    return (f"V = 0.9 + {sign * SAMPLER_AMPLITUDE / 2:.6g} * sin({2 * math.pi * SAMPLER_FREQUENCY:.9g} * time"
            f" + pwl(time, {arguments}))")


SAMPLE_INSTANT = 48e-9  # p1e falls at the pins' PHI1 edge plus the clock generator's delay


def sampler_deck(paths):
    """The stage-1 sampling network on its own, as in the sampler testbench, through one
    conversion for each input phase."""
    end = (SAMPLER_WARMUP + SAMPLER_PHASES) * PERIOD
    lines = ["Brolift stage-1 sampling network, short form",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {paths['root']}/cells/brolift_s1_ota.spice",
             f".include {paths['root']}/cells/brolift_s1_array.spice",
             f".include {paths['root']}/cells/brolift_s1_switch.spice", "",
             "* The amplifier only supplies vsum, its inputs on vsum, and CF's bottom plates stay on",
             "* VCM with D1 = 0, so in the hold the summing nodes see only linear capacitors to fixed",
             "* levels and their difference reads the sampled charge.", "",
             "* SUPPLY AND REFERENCES", SUPPLY, "",
             "* INPUT",
             "* A 4.9 MHz sine whose phase steps in each hold, so that every sample falls on a new",
             "* phase. The sources belong to the testbench.",
             f"Binp inp_s 0 {sampler_input(1)}", f"Binn inn_s 0 {sampler_input(-1)}",
             "Rinp inp_s vinp 25", "Rinn inn_s vinn 25", "",
             "* CLOCKS, BIAS AND LADDER", clock_sources(2 * PERIOD + 0.5e-9), "",
             "Vhi hi_s 0 {vdd}", "Rhi hi_s hi 50", "Vlo lo_s 0 0", "Rlo lo_s lo 50", "",
             "* SAMPLING NETWORK",
             BOOTSTRAPS,
             "Xarrp sp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst vcm 0 brolift_s1_array",
             "Xarrn sn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst vcm 0 brolift_s1_array",
             DECODE.replace("cal cal_step cal_down", "lo lo lo")
             .replace("cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0",
                      "lo lo lo lo lo lo lo")
             .replace("cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0", "lo lo lo lo lo lo")
             .replace("d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda", "lo lo lo hi hi hi vdda"),
             "Xsw sp sn resp resn vcm vsum vrefp vrefn",
             "+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst",
             "+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst sumb rsta en enb",
             "+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda 0 brolift_s1_switch",
             "Xota vsum vsum resp resn resp resn vcm vsum ctl cref p1 p2 preset pd ib1 vdda 0 brolift_s1_ota",
             "Cwsp sp 0 20f $ wire", "Cwsn sn 0 20f $ wire", "Cwrp resp 0 30f $ wire",
             "Cwrn resn 0 30f $ wire", "Cwsum vsum 0 10f $ wire", "",
             "* SUB-ADC ON THE INPUT PINS"]
    for index, (refp, refn) in enumerate(THRESHOLD_TAPS):
        lines += [f"Xcmp{index} vinp vinn {refp} {refn} vcm p1 p1b p2 cka q{index} qb{index} vdda 0 brolift_s1_comparator",
                  f"Cq{index} q{index} 0 10f $ wire and select logic"]
    control = [".control", "set num_threads=1", "option klu",
               "* The held charge scatters by a few hundred microvolts at the default tolerance.",
               "option reltol=1e-4", "save sp sn", f"tran 0.5n {end * 1e9:g}n 0 1n",
               "let vtop = v(sp) - v(sn)"]
    for k in range(SAMPLER_PHASES):
        time = (SAMPLER_WARMUP + k) * PERIOD + 97.5e-9
        control += [f"let hold{k} = 1e30", f"meas tran hold{k} find vtop at={time * 1e9:g}n",
                    f"print hold{k}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


GAIN_INPUTS = [0.05, -0.05] * 4


def transistor_gain_deck(paths, devices):
    """The whole stage 1 with its bootstraps and sub-ADC, inputs of +50 and -50 mV through 25
    ohm in turn, all with D1 = 0. The stage1 testbench reads the gain in the second and third
    clocks after PRESET; the gain that the stage holds in conversion is read in the eighth and
    ninth, after the reference loop of the CMFB has settled."""
    lines = ["Brolift stage-1 gain on transistors",
             f".include {paths['header']}", f".include {paths['netlist']}",
             f".include {paths['probe']}", f".include {paths['root']}/cells/brolift_stage15.spice", "",
             "* STAGE-1 MDAC, EXTRACTED",
             "* It is the first instance, so a mismatch sample draws it as the capacitance deck does.",
             MDAC, "", "* SUPPLY AND REFERENCES", SUPPLY, "",
             "* INPUT",
             "* +50 mV in even clocks and -50 mV in odd ones from clock 2 to 9, changed 75 ns into the",
             "* clock before.",
             f"Vinp inp_s 0 {input_source(1, GAIN_INPUTS, 2)}",
             f"Vinn inn_s 0 {input_source(-1, GAIN_INPUTS, 2)}",
             "Rinp inp_s vinp 25", "Rinn inn_s vinn 25", "",
             "* CLOCKS, BIAS AND LADDER", clock_sources(PERIOD + 0.5e-9), "",
             "* REST OF STAGE 1",
             BOOTSTRAPS,
             "Vlo lo_s 0 0", "Rlo lo_s lo 50",
             DECODE.replace("cal cal_step cal_down", "lo lo lo")
             .replace("cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0",
                      "lo lo lo lo lo lo lo")
             .replace("cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0", "lo lo lo lo lo lo")]
    lines += SUB_ADC
    lines += ["", "* STAGE 2", STAGE2]
    control = [".control", "set num_threads=1", "option klu", fingerprint_lines(devices),
               "save resp resn", f"tran 0.5n {(2 + len(GAIN_INPUTS)) * PERIOD * 1e9:g}n 0 2n",
               "let vres = v(resp) - v(resn)"]
    last = 2 + len(GAIN_INPUTS) - 1
    for name, clock in [("res_gp_preset", 2), ("res_gn_preset", 3), ("res_gp", last - 1), ("res_gn", last)]:
        time = clock * PERIOD + READ_AMPLIFIED_ODD
        control += [f"let {name} = 1e30", f"meas tran {name} find vres at={time * 1e9:g}n", f"print {name}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# RUNS

def run_decks(folder, decks, expected, jobs=2):
    """Runs each deck with plain ngspice, jobs at a time, and returns its figures and the CPU
    seconds of each run."""
    from concurrent.futures import ThreadPoolExecutor

    cpu = {}

    def run(name):
        deck = folder / f"{name}.sp"
        deck.write_text(decks[name])
        with open(folder / f"{name}.log", "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu[name] = usage.ru_utime + usage.ru_stime
        log = (folder / f"{name}.log").read_text()
        if process.returncode != 0:
            raise BlockError(f"{name}: ngspice exited with {process.returncode}")
        check_log(log, name)
        return parse_figures(log, expected[name], name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run, name) for name in decks}
        return {name: future.result() for name, future in futures.items()}, cpu


def expected_figures(devices, transistor_gain):
    count = len(WARMUP_CONVERSIONS + CAL_CONVERSIONS)
    fingerprint = [f"fp{k}" for k in range(len(devices))]
    expected = {
        "amplifier": fingerprint + ["s1_noise_uv"]
        + [f"cap_{side}_{group}" for side in "pn" for group, _ in GROUPS]
        + ["cap_p_all", "cap_n_all"],
        "conversion": fingerprint + ["t_array", "t_comparator"]
        + [f"res1_{k}" for k in range(count + len(INPUT_CONVERSIONS))]
        + [f"{plate}_{k}" for k in range(count, count + len(INPUT_CONVERSIONS)) for plate in DECISION_PLATES],
        "thresholds": [f"xend{k}" for k in range(1, 7)],
        "back_end": [f"{name}{stage}_{k}" for stage in BACK_END_STAGES
                     for k in range(BACK_END_FITTED) for name in ["in", "res", "dh", "dl"]],
        "back_end_noise": [f"noise_{stage}" for stage in NOISE_STAGES],
        "sampler": [f"hold{k}" for k in range(SAMPLER_PHASES)],
    }
    if transistor_gain:
        expected["transistor_gain"] = fingerprint + ["res_gp", "res_gn", "res_gp_preset", "res_gn_preset"]
    return expected


def same_sample(first, second, count):
    for k in range(count):
        if abs(first[f"fp{k}"] - second[f"fp{k}"]) > 1e-9 * abs(first[f"fp{k}"]):
            return False
    return True


SEARCH_REACH = 0.047
SAMPLE_SCALE = -1.304  # summing-node difference to input: 164 Cu and the wire over 128 Cu, inverted


def derive_parameters(figures, environment, devices):
    """Every parameter of the model file from the deck figures."""
    amplifier = figures["amplifier"]
    conversion = figures["conversion"]
    for other in [name for name in figures if name in ("conversion", "transistor_gain")]:
        if not same_sample(amplifier, figures[other], len(devices)):
            raise BlockError(f"the {other} deck drew other capacitors than the capacitance deck")
    parameters = {"temp_c": environment["temp"], "vref": VREF}
    notes = {}

    caps = {}
    for side in "pn":
        total = amplifier[f"cap_{side}_all"]
        for group, units in GROUPS:
            value = amplifier[f"cap_{side}_{group}"]
            # The kit's capacitor corners move the MIM density by about 22% either way, and a
            # drawn group may hold a unit more or less than its name, which the model then
            # carries. The bounds only catch a measurement that failed.
            if not 0.4 * units * UNIT_FF < value < 2.5 * units * UNIT_FF:
                raise BlockError(f"group {side} {group} measures {value:.4g} fF for {units} units")
            caps[f"{side}_{group}"] = value
        caps[f"{side}_x"] = total - sum(caps[f"{side}_{group}"] for group, _ in GROUPS)
        if not 0 < caps[f"{side}_x"] < 0.5 * total:
            raise BlockError(f"summing node {side} leaves {caps[f'{side}_x']:.4g} fF outside its groups")
    for key, value in caps.items():
        side, group = key.split("_")
        parameters[f"s1_c_{side}_{group}"] = value
    parameters["s1_noise_uv"] = amplifier["s1_noise_uv"]

    first = len(WARMUP_CONVERSIONS)
    count = first + len(CAL_CONVERSIONS)
    residues = [conversion[f"res1_{k}"] for k in range(first, count)]
    inputs, input_residues = [], []
    for index, x in enumerate(INPUT_CONVERSIONS, count):
        decision = applied_decision([conversion[f"{plate}_{index}"] for plate in DECISION_PLATES])
        inputs.append((x, decision))
        input_residues.append(conversion[f"res1_{index}"])
        notes[f"input_decision_{index - count}"] = decision
    farads = {key: value * 1e-15 for key, value in caps.items()}
    fit = fit_stage1(farads, CAL_CONVERSIONS, residues, inputs, input_residues)
    parameters.update(s1_a0=fit["a0"], s1_k3=fit["k3"], s1_vos=fit["vos"], s1_input_gain=fit["input_gain"])
    notes["s1_fit_rms_uv"] = fit["rms_v"] * 1e6
    swing = [stage1_residue(farads, fit["a0"], fit["k3"], fit["vos"], 0, 0, 0,
                            levels=input_levels(fit["input_gain"] * x, 0)) for x in (0.05, -0.05)]
    notes["charge_equation_gain"] = (swing[0] - swing[1]) / 0.1
    plain = {conversion_key[:2]: residue for conversion_key, residue in zip(CAL_CONVERSIONS, residues)
             if conversion_key[2] == 0}
    span = (plain[(127, 3)] - plain[(1, -3)]) / (2 * (63 / 64 * VREF - 3 * VREF / 4))
    notes["s1_span_gain"] = span
    for index, (level, decision, step) in enumerate(CAL_CONVERSIONS):
        if step:
            difference = residues[index] - plain[(level, decision)]
            notes[f"step_residue_v_level{level}"] = difference
            notes[f"step_lsb_level{level}"] = abs(difference) / span / LSB10

    half = environment["vdd"] / 2
    stage_fits = {}
    back_end = figures["back_end"]
    for stage in BACK_END_STAGES:
        inputs = [back_end[f"in{stage}_{k}"] for k in range(BACK_END_FITTED)]
        decisions = [stage_decision(back_end[f"dh{stage}_{k}"], back_end[f"dl{stage}_{k}"], half)
                     for k in range(BACK_END_FITTED)]
        outputs = [back_end[f"res{stage}_{k}"] for k in range(BACK_END_FITTED)]
        stage_fits[stage] = fit_back_end(inputs, decisions, outputs)
    noise = figures["back_end_noise"]
    for stage in range(2, 8):
        source = min(stage, 4)
        parameters[f"s{stage}_gain"] = stage_fits[source]["gain"]
        parameters[f"s{stage}_k3"] = stage_fits[source]["k3"]
        parameters[f"s{stage}_vos"] = stage_fits[source]["vos"]
        parameters[f"s{stage}_cs"] = BACK_END_CS[stage] * 1e15
        parameters[f"s{stage}_noise_uv"] = noise[f"noise_{source}"]
    for stage, stage_fit in stage_fits.items():
        notes[f"s{stage}_fit_rms_uv"] = stage_fit["rms_v"] * 1e6

    search = figures["thresholds"]
    for index, nominal in enumerate(THRESHOLD_NOMINAL, 1):
        offset = search[f"xend{index}"]
        if abs(offset) > SEARCH_REACH:
            raise BlockError(f"threshold {index} search ended against its reach")
        parameters[f"s1_thr_{index}"] = nominal + offset
    parameters["s1_skew_ps"] = (conversion["t_comparator"] - conversion["t_array"]) * 1e12

    if "sampler" in figures:
        samples = [SAMPLE_SCALE * figures["sampler"][f"hold{k}"] for k in range(SAMPLER_PHASES)]
        harmonics = fit_harmonics(sampler_phases(), samples, SAMPLER_AMPLITUDE)
        parameters["samp_hd2"] = harmonics["hd2"]
        parameters["samp_hd3"] = harmonics["hd3"]
        notes["sample_amplitude_v"] = harmonics["amplitude"]
    else:
        parameters["samp_hd2"] = 0.0
        parameters["samp_hd3"] = 0.0
    parameters["seed"] = environment["seed"]

    if "transistor_gain" in figures:
        gain = figures["transistor_gain"]
        notes["transistor_gain"] = (gain["res_gp"] - gain["res_gn"]) / 0.1
        notes["transistor_gain_after_preset"] = (gain["res_gp_preset"] - gain["res_gn_preset"]) / 0.1
    return parameters, notes


def write_parameters(path, parameters, environment, sampler=True):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    lines = [f"# Generated by benches/model/blocks.py at {environment['corner']}, seed {environment['seed']}"]
    if not sampler:
        lines.append("# The sampling network was not simulated in this run, so samp_hd2 and samp_hd3 are zero.")
    for name in PARAMETER_NAMES:
        value = parameters[name]
        text = str(int(value)) if name == "seed" else f"{value:.10g}"
        lines.append(f"{name} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def environment_from(variables):
    try:
        folder = Path(variables["SIGNOFF_DIR"])
        header = Path(variables["SIGNOFF_HEADER"])
        netlist = Path(variables["SIGNOFF_NETLIST"])
        temp = float(variables["SIGNOFF_TEMP"])
        vdd = float(variables["SIGNOFF_VDD"])
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BlockError(f"unreadable run setting: {error}") from None
    seed_text = variables.get("SIGNOFF_SEED", "")
    try:
        seed = int(seed_text) if seed_text else 0
    except ValueError:
        raise BlockError(f"unreadable SIGNOFF_SEED {seed_text!r}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    return {"folder": folder, "header": header, "netlist": netlist, "temp": temp, "vdd": vdd,
            "seed": seed, "corner": variables.get("SIGNOFF_CORNER", "unknown")}


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params_out", help="parameter file to write")
    parser.add_argument("--transistor-gain", action="store_true",
                        help="also convert +50 and -50 mV on the whole stage 1")
    parser.add_argument("--jobs", type=int, default=2, help="decks run at once")
    parser.add_argument("--no-sampler", action="store_true",
                        help="leave the sampling network out and write its harmonics as zero")
    args = parser.parse_args(argv)

    try:
        environment = environment_from(os.environ)
        folder = environment["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        probe = probe_subckt(environment["netlist"].read_text())
        probe_path = folder / "brolift_mdac1_probe.spice"
        probe_path.write_text(probe)
        devices = fingerprint_devices(probe)
        paths = {"header": environment["header"], "netlist": environment["netlist"],
                 "probe": probe_path, "root": DECKS.parents[1]}
        decks = {"conversion": conversion_deck(paths, devices),
                 "sampler": sampler_deck(paths),
                 "amplifier": amplifier_deck(paths, devices),
                 "back_end": back_end_deck(paths),
                 "thresholds": threshold_deck(paths),
                 "back_end_noise": back_end_noise_deck(paths)}
        if args.transistor_gain:
            decks["transistor_gain"] = transistor_gain_deck(paths, devices)
        expected = expected_figures(devices, args.transistor_gain)
        if args.no_sampler:
            del decks["sampler"], expected["sampler"]
        figures, cpu = run_decks(folder, decks, expected, max(1, args.jobs))
        for name, seconds in cpu.items():
            print(f"blocks: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
        parameters, notes = derive_parameters(figures, environment, devices)
        write_parameters(args.params_out, parameters, environment, sampler=not args.no_sampler)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name in PARAMETER_NAMES:
        if name not in ("temp_c", "vref", "seed") and not (args.no_sampler and name.startswith("samp_")):
            print(f"{name} = {parameters[name]:.8g}")
    for name, value in notes.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
