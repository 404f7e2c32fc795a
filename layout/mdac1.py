#!/usr/bin/env python3

import math
import os
import re
import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# PRIMITIVES
# rect -> DBox drawn; via_stack -> {metal: DBox of its pad}; mosfet -> dict of DBox on met1
# (gate, source, drain, bulk when tapped) plus box, the device's outline; mim_unit -> {top: met4 DBox,
# bottom: met3 DBox, capm: DBox}; tap -> met1 DBox; label -> None.
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y):
    # Text on the label purpose and a small pin shape under it, so both readers see the port
    x, y = snap(x), snap(y)
    number = LAYERS[name][0]
    text_layer = cell.layout().layer(number, LABEL_PURPOSE)
    pin_layer = cell.layout().layer(number, PIN_PURPOSE)
    cell.shapes(text_layer).insert(db.DText(text, x, y))
    cell.shapes(pin_layer).insert(db.DText(text, x, y))
    cell.shapes(pin_layer).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


# Cut size, and the pad each metal needs around it (also big enough for the metal's minimum area)
CUT_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
PAD_SIZE = {"li1": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}


def via_stack(cell, x, y, bottom, top):
    low, high = METALS.index(bottom), METALS.index(top)
    pads = {}
    for name in METALS[low:high + 1]:
        pads[name] = square(cell, name, x, y, PAD_SIZE[name])
    for name in METALS[low:high]:
        cut = CUTS[name]
        square(cell, cut, x, y, CUT_SIZE[cut])
    return pads


def contact_column(cell, x, y0, y1):
    # Licons centred on x between y0 and y1, li strip, mcons and met1 strip
    pitch = 0.36
    count = max(1, int((y1 - y0 - 0.17) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch + 0.17
    start = (y0 + y1) / 2 - span / 2
    for i in range(count):
        cy = start + i * pitch + 0.085
        square(cell, "licon", x, cy, 0.17)
        square(cell, "mcon", x, cy, 0.17)
    rect(cell, "li1", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
    return rect(cell, "met1", x - 0.115, start - 0.06, x + 0.115, start + span + 0.06)


SD = 0.36        # source or drain region along the channel, contact centred
ENDCAP = 0.13    # poly past diffusion
BAR_GAP = 0.2    # diffusion to the gate bar
BAR = 0.33       # gate bar height, licon with 0.08 poly each side
STRAP = 0.3      # met1 straps


def mosfet(cell, x, y, kind, w, l, nf=1, vt="svt", bulk=False, gate_side="left"):
    # Diffusion's lower-left corner at (x, y), fingers along x, gate bar and drain strap above,
    # source strap below, optional bulk tap strap below that. Drain on odd regions, source on even.
    # The gate contact sits at the end of the bar, on gate_side.
    finger = snap(w / nf)
    if abs(finger * nf - w) > 0.01 * w:
        raise ValueError(f"width {w} does not split into {nf} fingers on the grid")
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    top = y + finger
    rect(cell, "diff", x, y, x + length, top)

    # gates and bar
    bar0 = top + BAR_GAP
    for i in range(nf):
        gx = x + SD + i * pitch
        rect(cell, "poly", gx, y - ENDCAP, gx + l, bar0 + BAR)
    if gate_side == "left":
        gate_x = x - 0.35
        rect(cell, "poly", gate_x - 0.165, bar0, x + length - SD, bar0 + BAR)
    else:
        gate_x = x + length + 0.35
        rect(cell, "poly", x + SD, bar0, gate_x + 0.165, bar0 + BAR)
    gate_y = bar0 + BAR / 2
    square(cell, "licon", gate_x, gate_y, 0.17)
    square(cell, "npc", gate_x, gate_y, 0.37)
    square(cell, "li1", gate_x, gate_y, 0.33)
    square(cell, "mcon", gate_x, gate_y, 0.17)
    gate = square(cell, "met1", gate_x, gate_y, 0.32)

    # source and drain
    source_y0 = y - 0.3 - STRAP
    drain_y0 = bar0 + BAR + 0.2
    sources, drains = [], []
    for i in range(nf + 1):
        cx = x + SD / 2 + i * pitch
        strip = contact_column(cell, cx, y + 0.04, top - 0.04)
        if i % 2 == 0:
            rect(cell, "met1", cx - 0.115, source_y0, cx + 0.115, strip.top)
            sources.append(cx)
        else:
            rect(cell, "met1", cx - 0.115, strip.bottom, cx + 0.115, drain_y0 + STRAP)
            drains.append(cx)
    source = rect(cell, "met1", sources[0] - 0.115, source_y0, sources[-1] + 0.115, source_y0 + STRAP)
    drain = rect(cell, "met1", drains[0] - 0.115, drain_y0, drains[-1] + 0.115, drain_y0 + STRAP)

    # implants, well and threshold
    nmos = kind == "nfet"
    rect(cell, "nsdm" if nmos else "psdm", x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    x0, x1 = min(gate_x - 0.3, x - 0.3), max(gate_x + 0.3, x + length + 0.3)
    y0, y1 = source_y0 - 0.1, drain_y0 + STRAP + 0.1
    if vt == "lvt":
        rect(cell, "lvtn", x - 0.18, y - 0.31, x + length + 0.18, top + 0.31)
    result = {"gate": gate, "source": source, "drain": drain}
    if bulk:
        tap_y1 = source_y0 - 0.2
        result["bulk"] = tap(cell, x, tap_y1 - 0.41, x + length, tap_y1, "p" if nmos else "n", well=False)
        y0 = tap_y1 - 0.41 - 0.3
    if not nmos:
        rect(cell, "nwell", min(x0, x - 0.18), y0, max(x1, x + length + 0.18), y1)
    result["box"] = db.DBox(x0, y0, x1, y1)
    return result


def tap(cell, x0, y0, x1, y1, kind="p", well=True):
    # Tap diffusion x0..x1, y0..y1 (at least 0.41 high) with its contacts on a met1 strap;
    # kind "n" is an n-well tap and draws its well unless well=False
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n" and well:
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    count = max(1, int((x1 - x0 - 0.29) / 0.36) + 1)
    span = (count - 1) * 0.36
    start = (x0 + x1) / 2 - span / 2
    cy = (y0 + y1) / 2
    for i in range(count):
        square(cell, "licon", start + i * 0.36, cy, 0.17)
        square(cell, "mcon", start + i * 0.36, cy, 0.17)
    rect(cell, "li1", start - 0.165, cy - 0.085, start + span + 0.165, cy + 0.085)
    return rect(cell, "met1", start - 0.145, cy - 0.15, start + span + 0.145, cy + 0.15)


CAPM_M3 = 0.14      # met3 around capm
CAPM_VIA = 0.2      # capm around each via3
MIM_CUT_PITCH = 0.4


def mim_unit(cell, x, y, w=1.83, l=1.83):
    # capm's lower-left corner at (x, y): met3 bottom plate, capm, via3 array, met4 top plate
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - CAPM_M3, y - CAPM_M3, x + w + CAPM_M3, y + l + CAPM_M3)
    for cx in cut_positions(x, x + w):
        for cy in cut_positions(y, y + l):
            square(cell, "via3", cx, cy, 0.2)
    top = rect(cell, "met4", x, y, x + w, y + l)
    return {"top": top, "bottom": bottom, "capm": capm}


def cut_positions(lo, hi):
    count = int((hi - lo - 2 * CAPM_VIA - 0.2) / MIM_CUT_PITCH + 1e-9) + 1
    span = (count - 1) * MIM_CUT_PITCH
    start = (lo + hi) / 2 - span / 2
    return [start + i * MIM_CUT_PITCH for i in range(count)]


def primitive_sample(layout):
    # One device of each kind, for checking the primitives alone
    cell = layout.create_cell("brolift_primitives")
    n = mosfet(cell, 0, 0, "nfet", 2.0, 0.15, nf=2, bulk=True)
    p = mosfet(cell, 0, 6, "pfet", 2.0, 0.35, nf=2, vt="lvt", bulk=True)
    for device, supply in ((n, "vssa"), (p, "vdda")):
        source, bulk = device["source"], device["bulk"]
        rect(cell, "met1", source.left, bulk.bottom, source.left + 0.3, source.top)
        label(cell, "met1", supply, source.center().x, source.center().y)
    label(cell, "met1", "gn", n["gate"].center().x, n["gate"].center().y)
    label(cell, "met1", "dn", n["drain"].center().x, n["drain"].center().y)
    label(cell, "met1", "gp", p["gate"].center().x, p["gate"].center().y)
    label(cell, "met1", "dp", p["drain"].center().x, p["drain"].center().y)
    unit = mim_unit(cell, 6, 0)
    rect(cell, "met3", unit["bottom"].right, 0, unit["bottom"].right + 1.0, 0.5)
    label(cell, "met3", "cb", unit["bottom"].right + 0.7, 0.25)
    label(cell, "met4", "ct", unit["top"].center().x, unit["top"].center().y)
    via_stack(cell, 4, 2, "li1", "met4")
    tap(cell, 4, -2, 6, -1.59, "p")
    return cell


# ARRAY
# Units on a square pitch, the active 12 x 14 field with its corners cut, and a ring of dummies. Each
# column holds at most three nets, so one tab per unit and three met1 tracks in the gap to its right
# take every bottom plate down to the met2 buses under the array. Columns 7 to 13 repeat columns 6 to 0
# turned by 180 degrees about the centre, which puts every net's centroid at the centre.
UNIT = 1.83
PITCH = 3.7
ROWS, COLUMNS = 12, 14
BUS_NETS = ["b1", "b2", "b3", "b4", "b5", "b6", "b7", "c8", "c4", "c2", "c1", "c0", "st", "cf"]
BUS_PITCH = 0.6
BUS_TOP = -PITCH - CAPM_M3 - 0.5
TRACK_OFFSETS = [0.5, 1.03, 1.56]
EXIT_ROW = 10

# units of each net in columns 0 to 6, spread evenly down the column
COLUMN_COUNTS = [
    {"b1": 4, "b2": 4, "c4": 2},
    {"b3": 4, "b4": 4, "b5": 4},
    {"b7": 8, "b6": 4},
    {"b4": 4, "b5": 4, "b6": 4},
    {"b1": 4, "b2": 4, "b3": 4},
    {"cf": 9, "st": 2, "c2": 1},
    {"cf": 7, "c8": 4, "c1": 1},
]


def array_plan():
    plan = {}
    for column, counts in enumerate(COLUMN_COUNTS):
        rows = [r for r in range(ROWS) if not is_cut(r, column)]
        spots = []
        for order, (net, count) in enumerate(counts.items()):
            spots += [((i + 0.5) * len(rows) / count, order, net) for i in range(count)]
        for row, (_, _, net) in zip(rows, sorted(spots)):
            plan[row, column] = net
            plan[ROWS - 1 - row, COLUMNS - 1 - column] = "c0" if net == "c1" else net
    return plan


def is_cut(row, column):
    return row in (0, ROWS - 1) and column in (0, COLUMNS - 1)


def is_dummy(row, column):
    if not (-1 <= row <= ROWS and -1 <= column <= COLUMNS):
        return False
    ring = row in (-1, ROWS) or column in (-1, COLUMNS)
    return ring or is_cut(row, column)


def build_array(layout):
    cell = layout.create_cell("brolift_s1_array")
    plan = array_plan()
    assert len(plan) == 164 and sum(net == "cf" for net in plan.values()) == 32

    # units
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            mim_unit(cell, column * PITCH, row * PITCH, UNIT, UNIT)

    # dummy ring, both plates on vssa
    exit_gap = ((EXIT_ROW, COLUMNS), (EXIT_ROW + 1, COLUMNS))
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            if not is_dummy(row, column):
                continue
            for other in ((row, column + 1), (row + 1, column)):
                if not is_dummy(*other):
                    continue
                x0, y0 = column * PITCH - CAPM_M3, row * PITCH - CAPM_M3
                x1, y1 = other[1] * PITCH + UNIT + CAPM_M3, other[0] * PITCH + UNIT + CAPM_M3
                rect(cell, "met3", x0, y0, x1, y1)
                if ((row, column), other) == exit_gap:
                    continue
                rect(cell, "met4", x0, y0, x1, y1)
                square(cell, "via3", (x0 + x1) / 2, (y0 + y1) / 2, 0.2)

    # bottom plates to the tracks
    tracks = {}
    for (row, column), net in sorted(plan.items()):
        nets = list(dict.fromkeys(plan[r, column] for r in range(ROWS) if (r, column) in plan))
        gap = column * PITCH + UNIT
        track_x = gap + TRACK_OFFSETS[nets.index(net)]
        y = row * PITCH
        rect(cell, "met3", gap, y + 0.05, gap + 0.465, y + 0.5)
        square(cell, "via2", gap + 0.3, y + 0.275, 0.2)
        rect(cell, "met2", gap + 0.155, y + 0.09, track_x + 0.16, y + 0.46)
        square(cell, "via", track_x, y + 0.275, 0.15)
        top = tracks.get((track_x, net), -1e9)
        tracks[track_x, net] = max(top, y + 0.275 + 0.16)

    # tracks to the buses
    left, right = -PITCH - CAPM_M3, COLUMNS * PITCH + UNIT + CAPM_M3
    for (track_x, net), top in tracks.items():
        bus_y = BUS_TOP - BUS_NETS.index(net) * BUS_PITCH - 0.16
        rect(cell, "met1", track_x - 0.13, bus_y - 0.16, track_x + 0.13, top)
        square(cell, "via", track_x, bus_y, 0.15)
    for index, net in enumerate(BUS_NETS):
        y = BUS_TOP - index * BUS_PITCH
        rect(cell, "met2", left, y - 0.32, right, y)
        label(cell, "met2", net, left + 0.3, y - 0.16)

    # top plate: a strip over each column, joined by a bar through the ring
    bar_y = EXIT_ROW * PITCH + UNIT + (PITCH - UNIT) / 2
    for column in range(COLUMNS):
        rows = [r for r in range(ROWS) if (r, column) in plan]
        x = column * PITCH
        rect(cell, "met4", x, min(min(rows) * PITCH, bar_y - 0.4), x + UNIT,
             max(max(rows) * PITCH + UNIT, bar_y + 0.4))
    rect(cell, "met4", 0, bar_y - 0.4, right, bar_y + 0.4)
    label(cell, "met4", "top", right - 0.4, bar_y)
    label(cell, "met3", "vssa", left + 0.3, EXIT_ROW * PITCH)
    return cell


# SWITCHES AND DRIVERS
# A row of stripes, one per DAC slice and one each for the summing switches and the reset. A stripe
# stacks its NMOS and then its PMOS devices in one column and straps every terminal on met1 to the
# right into a channel of vertical met2 tracks, one track segment per net. The bus lines under the
# stripes continue the array buses: each line is cut at its slice, the left part to the p array and
# the right part to the n array. Nets shared by stripes run on met3 rails above them, and every
# other outside net ends in a met2 pin on the top edge. The devices come from the schematic, so the
# drawing holds exactly its devices and sizes.
SWITCH_SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells",
                                "brolift_s1_switch.spice")
TRACK_PITCH = 0.56
DEVICE_GAP = 0.35
GROUP_GAP = 0.6
RAIL_WIDTH = {"vssa": 1.4}
STRIPE_ORDER = ["b1", "b2", "b3", "b4", "b5", "b6", "sum", "reset", "b7", "c8", "c4", "c2", "c1", "c0st"]
RAIL_NETS = ["vdda", "vssa", "vrefp", "en", "vrefn", "enb"]
DECODE_NETS = ["en", "enb", "sumb", "rsta"]
# Tracks of the summing switches and of the reset in a fixed order, so that the two sides of the
# amplifier see the same neighbours
STRIPE_TRACKS = {
    "sum": ["sumb", "sum", "vdda", "sp", "vsum", "sn", "vssa"],
    "reset": ["rsta", "rst", "rstb", "vdda", "resp", "vcm", "resn", "vssa"],
}
SWITCH_PINS = {}


def read_devices(path):
    # A device netlisted as its fingers (XMname_f1, XMname_f2, ...) is drawn as one device of that
    # many fingers; the fingers must share their nets, model, width and length.
    devices = []
    by_name = {}
    for line in open(path).read().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        device = {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
                  "w": float(values["w"]), "l": float(values["l"])}
        unit = re.fullmatch(r"(XM\w+)_f\d+", name)
        if unit:
            device["name"] = unit.group(1)
            first = by_name.get(device["name"])
            if first:
                same = all(first[k] == device[k] for k in ("d", "g", "s", "b", "model", "l"))
                if not same or abs(first["finger"] - device["w"]) > 1e-9:
                    raise ValueError(f"{name} differs from the other fingers of {device['name']}")
                first["w"] += device["w"]
                first["nf"] += 1
                continue
            device.update(finger=device["w"], nf=1)
            by_name[device["name"]] = device
        devices.append(device)
    return devices


def stripe_of(name):
    if name.startswith("XMsum"):
        return "sum"
    if name.startswith("XMrst"):
        return "reset"
    if re.search(r"st(_|$)", name) or re.search(r"c0$", name):
        return "c0st"
    return re.search(r"(b[1-7]|c[1-8])(_|$)", name).group(1)


def finger_count(w):
    # Fingers of 2 um, or 4 um on the wide reset gates
    limit = 4.0 if w > 10 else 2.0
    count = max(1, math.ceil(w / limit - 1e-9))
    while abs(snap(w / count) * count - w) > 1e-6:
        count += 1
    return count


def bus_line(net):
    # Array bus that a plate net continues, and the side it leaves on
    if net in ("resp", "resn"):
        return "cf", "p" if net == "resp" else "n"
    match = re.fullmatch(r"([pn])(b[1-7]|c[0-8]|st)", net)
    return (match.group(2), match.group(1)) if match else (None, None)


def stripe_tiers(devices):
    # NMOS, then PMOS, then the NMOS gated by the decode outputs, which come from the rails above.
    # Within a group a device sits higher the fewer gates lie between it and the decode outputs, so
    # each logic net stays short and the decode outputs stay near the top.
    steps = {}
    reached = set(DECODE_NETS) | {d["g"] for d in devices if d["g"].startswith("h_")}
    for step in range(4):
        stage = [d for d in devices if d["g"] in reached and d["name"] not in steps]
        for device in stage:
            steps[device["name"]] = step
        reached = {d["d"] for d in stage}

    def height(device):
        return -steps.get(device["name"], 4)

    nmos = sorted((d for d in devices if "nfet" in d["model"]), key=height)
    pmos = sorted((d for d in devices if "pfet" in d["model"]), key=height)
    tiers = [("nfet", [d for d in nmos if steps.get(d["name"]) != 0]), ("pfet", pmos),
             ("nfet", [d for d in nmos if steps.get(d["name"]) == 0])]
    return [(kind, group) for kind, group in tiers if group]


def stripe(cell, x, y, devices, outside, order=None):
    # Devices in a column from (x, y) up; returns the column's top and, per net, its track segments.
    # order, when given, sets one track per net in that order, each over the same span.
    column = []
    cursor = y + 1.21 + 0.6
    for kind, group in stripe_tiers(devices):
        top_of_group = cursor
        for device in group:
            count = device.get("nf") or finger_count(device["w"])
            vt = "lvt" if device["model"].endswith("lvt") else "svt"
            shapes = mosfet(cell, x + 0.65, cursor, kind, device["w"], device["l"], nf=count, vt=vt,
                            bulk=True, gate_side="right")
            column.append((device, shapes))
            cursor = shapes["drain"].top + DEVICE_GAP + 1.21
        if group and kind == "pfet":
            left = min(s["box"].left for d, s in column if "pfet" in d["model"])
            right = max(s["box"].right for d, s in column if "pfet" in d["model"])
            well_top = cursor - 1.21 - DEVICE_GAP + 0.1
            rect(cell, "nwell", left - 0.2, top_of_group - 1.51, right + 0.2, well_top)
        cursor += GROUP_GAP
    top = cursor - 1.21 - GROUP_GAP + 0.4
    channel = max(s["box"].right for d, s in column) + 0.3

    # net segments, then tracks by the left-edge rule
    stubs = {}
    for device, shapes in column:
        for terminal, key in (("d", "drain"), ("g", "gate"), ("s", "source"), ("b", "bulk")):
            stubs.setdefault(device[terminal], []).append(shapes[key])
    spans = {}
    for net, boxes in stubs.items():
        low = min(b.center().y for b in boxes) - 0.2
        high = max(b.center().y for b in boxes) + 0.2
        line, side = bus_line(net)
        if line:
            low = y
        if net in outside and (not line or line == "cf"):
            high = top
        spans[net] = (low, high)
    tracks = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        for track in tracks:
            if spans[track[-1]][1] + 0.3 < spans[net][0]:
                track.append(net)
                break
        else:
            tracks.append([net])
    tracks.sort(key=lambda t: 0 if any(bus_line(n)[1] == "p" for n in t) else
                2 if any(bus_line(n)[1] == "n" for n in t) else 1)
    if order:
        assert sorted(order) == sorted(spans)
        low, high = min(s[0] for s in spans.values()), max(s[1] for s in spans.values())
        spans = {net: (low, high) for net in order}
        tracks = [[net] for net in order]

    result = {}
    for index, track in enumerate(tracks):
        track_x = channel + 0.13 + index * TRACK_PITCH
        for net in track:
            low, high = spans[net]
            rect(cell, "met2", track_x - 0.13, low, track_x + 0.13, high)
            for box in stubs[net]:
                rect(cell, "met1", box.left, box.bottom, track_x + 0.16, box.top)
                square(cell, "via", track_x, box.center().y, 0.15)
            result[net] = (track_x, low, high)
    return top, channel + len(tracks) * TRACK_PITCH, result


def build_switch(layout):
    cell = layout.create_cell("brolift_s1_switch")
    devices = read_devices(SWITCH_SCHEMATIC)
    text = open(SWITCH_SCHEMATIC).read().replace("\n+", " ")
    ports = next(line for line in text.splitlines() if line.lower().startswith(".subckt")).split()[2:]
    groups = {}
    for device in devices:
        groups.setdefault(stripe_of(device["name"]), []).append(device)
    assert sorted(groups) == sorted(STRIPE_ORDER)

    # stripes
    base = BUS_TOP + 0.6
    x = 0.0
    placed = {}
    for name in STRIPE_ORDER:
        top, right, nets = stripe(cell, x, base, groups[name], ports, STRIPE_TRACKS.get(name))
        placed[name] = (top, nets)
        x = right + 0.8
    width = x
    height = max(top for top, nets in placed.values())

    # bus lines under the stripes, cut at their slice
    cuts = {}
    for name, (top, nets) in placed.items():
        for net, (track_x, low, high) in nets.items():
            line, side = bus_line(net)
            if line:
                line_y = BUS_TOP - BUS_NETS.index(line) * BUS_PITCH - 0.16
                square(cell, "via", track_x, low + 0.16, 0.15)
                rect(cell, "met1", track_x - 0.13, line_y - 0.16, track_x + 0.13, low + 0.32)
                square(cell, "via", track_x, line_y, 0.15)
                cuts.setdefault(line, {})[side] = (track_x, net)
    for line, sides in cuts.items():
        y = BUS_TOP - BUS_NETS.index(line) * BUS_PITCH
        (p_x, p_net), (n_x, n_net) = sides["p"], sides["n"]
        assert p_x + 0.5 < n_x
        rect(cell, "met2", 0, y - 0.32, p_x + 0.2, y)
        rect(cell, "met2", n_x - 0.2, y - 0.32, width, y)
        label(cell, "met2", p_net, 0.3, y - 0.16)
        label(cell, "met2", n_net, width - 0.3, y - 0.16)

    # rails and pins above the stripes
    # The wide vssa rail shields the stripes from the top-plate wires run above it.
    rail_y, y = {}, height + 0.6
    for net in RAIL_NETS:
        rail_y[net] = y + RAIL_WIDTH.get(net, 0.4) / 2
        y += RAIL_WIDTH.get(net, 0.4) + 0.5
    pin_y = y + 0.3
    for net, y in rail_y.items():
        half = RAIL_WIDTH.get(net, 0.4) / 2
        rect(cell, "met3", 0, y - half, width, y + half)
        label(cell, "met3", net, 0.4, y)
    for name, (top, nets) in placed.items():
        for net, (track_x, low, high) in nets.items():
            if net not in ports or (bus_line(net)[0] and net not in ("resp", "resn")):
                continue
            if net in rail_y:
                rect(cell, "met2", track_x - 0.13, high - 0.1, track_x + 0.13, rail_y[net] + 0.2)
                rect(cell, "met2", track_x - 0.14, rail_y[net] - 0.185, track_x + 0.14, rail_y[net] + 0.185)
                square(cell, "via2", track_x, rail_y[net], 0.2)
            else:
                rect(cell, "met2", track_x - 0.13, high - 0.1, track_x + 0.13, pin_y)
                if net not in ("resp", "resn"):
                    label(cell, "met2", net, track_x, pin_y - 0.2)
                SWITCH_PINS[net] = (track_x, pin_y)
    SWITCH_PINS.update(width=width, rails=rail_y)
    return cell


# AMPLIFIER
# Rows from the bottom: capacitors, resistors, NMOS switches with the bias and logic, PMOS switches
# and logic, input pair and cascodes, PMOS replicas, loads and cascodes, headers. Each terminal
# rises on met2 to the channel just above its row, where each net runs on met3; met4 trunks join a
# net's runs in different channels, and two met2 spines at the right edge take vssa and vdda to the
# tap rails. build_ota fills OTA_PINS with (layer, x, y) of each pin, in the cell's own um.
# Pins of the 85.12 x 128.08 um cell, from its lower-left corner:
#   left edge x = 0, met3: vsum 28.02, senp 28.66, senn 29.30, outp 45.87, outn 46.51, vcm 54.42,
#   inp 85.31, inn 85.95
#   top edge y = 128.08: met4 p1 6, preset 11, p2 12, pd 21, vctl 32, vref 40, ib 42; met2 vssa 83.92,
#   vdda 84.92
LAYERS.update(polyres=(66, 13), rpm=(86, 20))
OTA_PINS = {}
OTA_LEFT_PORTS = ["inp", "inn", "outp", "outn", "senp", "senn", "vsum", "vcm"]
OTA_TOP_PORTS = ["vctl", "vref", "p1", "p2", "preset", "pd", "ib"]
OTA_SUPPLY = {"nfet": "vssa", "pfet": "vdda"}

OTA_X0 = 1.5          # left end of every row
OTA_STUB = 0.2        # met2 stub width
OTA_TRACK = 0.34      # met3 run width, enclosing via2 and via3 with no pad
OTA_TRACK_PITCH = 0.64
OTA_RUN_END = 0.2     # run past its last via
OTA_MARGIN = 0.3      # channel to the rows on either side
OTA_TRUNK_PITCH = 1.0
OTA_TAP_DROP = 1.5    # row base above the bottom of its tap rail


def ota_units(names, pattern, kind, vt, w, l, nf, nets):
    # Units of a matched pair in the order of pattern, each its own device
    count = {}
    units = []
    for letter in pattern:
        count[letter] = count.get(letter, 0) + 1
        units.append((f"{names[letter]}_{count[letter]}", kind, vt, w, l, nf, *nets[letter]))
    return units


def ota_rows():
    nsw = [("XMes1", "hs", "shr", "cmx"), ("XMes7", "hs", "preset", "vcm"), ("XMes3", "ein", "chg", "hs"),
           ("XMes5", "ein", "shr", "vcm"), ("XMst1", "vref", "preset", "vrd"), ("XMa1n", "sap", "chg", "vcm"),
           ("XMa2n", "san", "chg", "vcm"), ("XMb1n", "sbp", "chg", "vref"), ("XMb2n", "sbn", "chg", "vref"),
           ("XMc1n", "sap", "shr", "senp"), ("XMc2n", "san", "shr", "senn"), ("XMd1n", "sbp", "shr", "vctl"),
           ("XMd2n", "sbn", "shr", "vctl"), ("XMe1n", "vctl", "chg", "vref")]
    psw = [("XMes2", "hs", "shrb", "cmx"), ("XMes8", "hs", "presetb", "vcm"), ("XMes4", "ein", "chgb", "hs"),
           ("XMes6", "ein", "shrb", "vcm"), ("XMst2", "vref", "presetb", "vrd"), ("XMa1p", "sap", "chgb", "vcm"),
           ("XMa2p", "san", "chgb", "vcm"), ("XMb1p", "sbp", "chgb", "vref"), ("XMb2p", "sbn", "chgb", "vref"),
           ("XMc1p", "sap", "shrb", "senp"), ("XMc2p", "san", "shrb", "senn"), ("XMd1p", "sbp", "shrb", "vctl"),
           ("XMd2p", "sbn", "shrb", "vctl"), ("XMe1p", "vctl", "chgb", "vref")]

    # switches and the pull-downs of power-down
    switches_n = [(name, "nfet", "lvt", 1, 0.15, 1, d, g, s) for name, d, g, s in nsw]
    switches_n += [("XMpd3", "nfet", "svt", 1, 0.15, 1, "vsum", "pd", "vssa"),
                   ("XMpd5", "nfet", "svt", 1, 0.15, 1, "ib", "pd", "vssa")]

    # bias sinks, error amplifier pair and NMOS logic
    bias = [("XMbc", "nfet", "lvt", 3.6, 0.15, 1, "vsum", "ib", "xb"),
            ("XMbias", "nfet", "svt", 3, 0.15, 1, "xb", "vsum", "vssa"),
            ("XMsinkr", "nfet", "svt", 6, 0.15, 2, "sr", "vsum", "vssa"),
            ("XMsinkrc", "nfet", "lvt", 7.2, 0.15, 2, "vrd", "ib", "sr"),
            ("XMsinkp", "nfet", "svt", 6, 0.15, 2, "sp2", "vsum", "vssa"),
            ("XMsinkpc", "nfet", "lvt", 7.2, 0.15, 2, "vbp", "ib", "sp2"),
            ("XMet1", "nfet", "svt", 1.8, 0.15, 1, "etm", "vsum", "vssa"),
            ("XMet2", "nfet", "svt", 1.8, 0.15, 1, "et", "vsum", "etm"),
            ("XMea1", "nfet", "lvt", 4, 3, 1, "ea1", "ein", "et"),
            ("XMea2", "nfet", "lvt", 4, 3, 1, "vref", "vcm", "et")]
    logic_n = [("XMi2", 0.5, "pdb", "pd", "vssa"), ("XMi4", 0.5, "presetb", "preset", "vssa"),
               ("XMc3", 0.5, "chgb", "p1", "vssa"), ("XMc4", 0.5, "chgb", "preset", "vssa"),
               ("XMc6", 0.5, "chg", "chgb", "vssa"), ("XMs3", 1, "shrb", "p2", "shrb_m"),
               ("XMs4", 1, "shrb_m", "presetb", "vssa"), ("XMs6", 0.5, "shr", "shrb", "vssa")]
    bias += [(name, "nfet", "svt", w, 0.25, 1, d, g, s) for name, w, d, g, s in logic_n]

    # input pair between the halves of its tail, and those between the halves of the cascodes
    pair = ota_units({"A": "XM1", "B": "XM2"}, "ABBAABBAABBA", "nfet", "lvt", 10, 0.15, 2,
                     {"A": ("xn", "inp", "xs"), "B": ("xp", "inn", "xs")})
    tail = ota_units({"T": "XMt"}, "T" * 8, "nfet", "svt", 17.5, 0.15, 2, {"T": ("xs", "vsum", "vssa")})
    cascodes = ota_units({"A": "XM3", "B": "XM4"}, "ABBAABBA", "nfet", "lvt", 9, 0.15, 2,
                         {"A": ("outn", "ib", "xn"), "B": ("outp", "ib", "xp")})
    input_row = cascodes[:4] + tail[:4] + pair + tail[4:] + cascodes[4:]

    # loads and PMOS cascodes
    loads = ota_units({"A": "XM7", "B": "XM8"}, "ABBABAABAB", "pfet", "lvt", 20, 0.35, 2,
                      {"A": ("yn", "vctl", "vh"), "B": ("yp", "vctl", "vh")})
    loads += ota_units({"A": "XM5", "B": "XM6"}, "ABBABAABAB", "pfet", "lvt", 20, 0.35, 2,
                       {"A": ("outn", "vbp", "yn"), "B": ("outp", "vbp", "yp")})

    # headers and the error amplifier mirror
    # Fingers stay near 10 um so that all p-diffusion lies within 15 um of the tap rail (LU.3)
    headers = [(f"XMhd{i}", "pfet", "svt", 30, 0.25, 3, "vh", "pd", "vdda") for i in range(1, 11)]
    headers += [(f"XMhdr{i}", "pfet", "svt", 30, 0.25, 3, "vhr", "pd", "vdda") for i in (1, 2)]
    headers += [("XMep1", "pfet", "lvt", 64, 2, 5, "ea1", "ea1", "vdda"),
                ("XMep2", "pfet", "lvt", 64, 2, 5, "vref", "ea1", "vdda")]

    # replicas, PMOS switches, logic and power-down pull-ups
    replicas = [("XMref", "pfet", "lvt", 10, 0.35, 2, "vrd", "vrd", "vhr"),
                ("XMpb", "pfet", "lvt", 20, 0.35, 2, "vpb", "vpb", "vhr")]
    top = []
    logic_p = [("XMi1", 1, "pdb", "pd", "vdda"), ("XMi3", 1, "presetb", "preset", "vdda"),
               ("XMc1", 2, "chgb_m", "p1", "vdda"), ("XMc2", 2, "chgb", "preset", "chgb_m"),
               ("XMc5", 1, "chg", "chgb", "vdda"), ("XMs1", 1, "shrb", "p2", "vdda"),
               ("XMs2", 1, "shrb", "presetb", "vdda"), ("XMs5", 1, "shr", "shrb", "vdda")]
    top += [(name, "pfet", "svt", w, 0.25, 1, d, g, s) for name, w, d, g, s in logic_p]
    top += [(name, "pfet", "lvt", 1, 0.35, 1, d, g, s) for name, d, g, s in psw]
    top += [("XMpd1", "pfet", "svt", 0.42, 1, 1, "vctl", "pdb", "vdda"),
            ("XMpd2", "pfet", "svt", 1, 0.15, 1, "vrd", "pdb", "vdda"),
            ("XMpd6", "pfet", "svt", 0.42, 1, 1, "vref", "pdb", "vdda"),
            ("XMpd4", "pfet", "svt", 1, 0.15, 1, "vbp", "pdb", "vdda")]
    return [bias[10:] + switches_n + bias[:6], top, input_row + bias[6:10], replicas + loads, headers]


def ota_mosfet_row(cell, y0, devices):
    # Devices side by side on a tap rail; returns the terminals, the rail and the row's top
    kind = devices[0][1]
    supply = OTA_SUPPLY[kind]
    base = y0 + OTA_TAP_DROP
    x = OTA_X0 + 0.65
    terminals, top = [], base
    for _, kind, vt, w, l, nf, drain, gate, source in devices:
        device = mosfet(cell, x, base, kind, w, l, nf, vt)
        source_x = device["source"].left + 0.115
        drain_x = device["drain"].left + 0.115
        terminals.append((drain, drain_x, device["drain"].center().y))
        terminals.append((gate, device["gate"].center().x, device["gate"].center().y))
        if source == supply:
            strap = device["source"]
            rect(cell, "met1", strap.left, y0 + 0.2, strap.left + min(0.3, strap.width()), strap.top)
        else:
            terminals.append((source, source_x, device["source"].center().y))
        top = max(top, device["box"].top)
        x = device["box"].right + 0.1 + 0.65
    right = x - 0.65
    rail = tap(cell, OTA_X0, y0 + 0.3, right, y0 + 0.71, "n" if kind == "pfet" else "p", well=False)
    if kind == "pfet":
        rect(cell, "nwell", OTA_X0 - 0.3, y0, right + 0.3, top + 0.1)
    for _, tx, ty in terminals:
        via_stack(cell, tx, ty, "met1", "met2")
    return terminals, (supply, rail), top + 0.1, right


def ota_resistor(cell, x, y, w, length, segments):
    # A res_high_po as equal straight segments stacked upwards, joined end to end by li1, so that
    # LVS merges them in series; returns the met1 straps of its two ends, its top and right end
    head = 2.08
    pitch = w + 0.95
    heads = []
    part = length / segments
    for i in range(segments):
        y0 = y + i * pitch
        x1 = x + part + 2 * head
        rect(cell, "poly", x, y0, x1, y0 + w)
        rect(cell, "polyres", x + head, y0, x1 - head, y0 + w)
        cy = y0 + w / 2
        ends = []
        for hx in (x, x1 - head - 0.08):
            rect(cell, "licon", hx + 0.08, cy - 0.095, hx + 2.08, cy + 0.095)
            rect(cell, "li1", hx, y0, hx + 2.16, y0 + w)
            for k in range(6):
                square(cell, "mcon", hx + 0.18 + k * 0.36, cy, 0.17)
            ends.append(rect(cell, "met1", hx + 0.03, cy - 0.13, hx + 2.13, cy + 0.13))
        heads.append(ends)
        if i:
            # join to the previous segment at the right end for odd i, the left end for even i
            hx = x1 - head - 0.08 if i % 2 else x
            rect(cell, "li1", hx + 0.5, y0 - pitch + w, hx + 1.6, y0)
    first = heads[0][0]
    last = heads[-1][0] if segments % 2 == 0 else heads[-1][1]
    x1 = x + part + 2 * head
    top = y + (segments - 1) * pitch + w
    return first, last, top, x1


def ota_resistor_block(cell, x, y, w, entries):
    # Resistors stacked in one implant block; entries are (start net, end net, length, segments)
    terminals, yy, right = [], y, x
    slots = [x + 0.3, x + 0.85, x + 1.4, x + 1.95]
    slot = 0
    for start, end, length, segments in entries:
        first, last, top, x1 = ota_resistor(cell, x, yy, w, length, segments)
        for net, strap in ((start, first), (end, last)):
            terminals.append([net, strap])
        yy = top + 0.95
        right = max(right, x1)
    # nets that meet at adjacent heads share one strap
    merged = []
    for net, strap in terminals:
        if merged and merged[-1][0] == net:
            previous = merged[-1][1]
            rect(cell, "li1", previous.left + 0.5, previous.top, previous.left + 1.6, strap.bottom)
            continue
        merged.append((net, strap))
    result = []
    for net, strap in merged:
        sx = slots[slot] if strap.left < x + 1 else strap.right - 0.3
        slot += strap.left < x + 1
        via_stack(cell, sx, strap.center().y, "met1", "met2")
        result.append((net, sx, strap.center().y))
    top = yy - 0.95
    margin = 0.46 if w < 0.5 else 0.29
    rect(cell, "psdm", x - 0.11, y - 0.11, right + 0.11, top + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)
    rect(cell, "rpm", x - 0.2, y - margin, right + 0.2, top + margin)
    return result, top + margin, right + 0.2


def ota_mim(cell, x, y, size, top_net, bottom_net, inset):
    # The top plate widens upwards to a via stack above the capacitor, and the bottom plate widens
    # downwards to a via whose stub rises under it. Plates stay plain rectangles, because a narrow
    # tab on a plate wider than 3 um trips the huge-metal spacing of KLayout's sky130A.lydrc. The
    # top plate's met3 pad keeps 1.34 um from capm and 1.2 um from the bottom plate (capm.11, capm.2b).
    mim_unit(cell, x, y, size, size)
    pad_y = y + size + 1.7
    rect(cell, "met4", x, y + size - 0.5, x + size, pad_y + 0.25)
    via_stack(cell, x + inset, pad_y, "met2", "met4")
    rect(cell, "met3", x - 0.14, y - 1.0, x + size + 0.14, y)
    via_stack(cell, x + size - inset, y - 0.6, "met2", "met3")
    terminals = [(top_net, x + inset, pad_y), (bottom_net, x + size - inset, y - 0.6)]
    return terminals, pad_y + 0.25


def ota_turned(cell, x, y, draw):
    # Draws with draw(cell) in a cell of its own, then places that turned by 90 degrees with its
    # lower-left corner at (x, y) and flattens it; returns the terminals in place and the box
    layout = cell.layout()
    temporary = layout.create_cell("ota_turned")
    terminals = draw(temporary)[0]
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    box = temporary.dbbox().transformed(turn)
    place = db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom) * turn
    cell.insert(db.DCellInstArray(temporary.cell_index(), place)).flatten()
    layout.delete_cell(temporary.cell_index())
    moved = [(net, place * db.DPoint(tx, ty)) for net, tx, ty in terminals]
    return [(net, point.x, point.y) for net, point in moved], box.transformed(place * turn.inverted())


def ota_margin(k):
    # The first channel keeps the trunks' ends clear of the capacitors' met4
    return 0.6 if k == 0 else OTA_MARGIN


def ota_via2(cell, x, y):
    # via2 inside a met3 run, on a met2 pad 0.085 past the cut along the stub
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def ota_pack(intervals):
    # Left-edge packing of the runs of one channel onto tracks; returns {net: track index}
    tracks, placed = [], {}
    for net, (a, b) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 0.3 + 2 * OTA_RUN_END <= a:
                tracks[index] = b
                placed[net] = index
                break
        else:
            tracks.append(b)
            placed[net] = len(tracks) - 1
    return placed, len(tracks)


def ota_draw_rows(cell, bases):
    # Draws every row on its base; returns per row its terminals, top, right end and tap rail
    rows = []

    # capacitors in columns, where the stubs of a lower one pass under the bottom plate of the one
    # above, which is on the same node or on vctl for both sides alike
    columns = [[(22, "vref", "vdda")], [(10, "vsum", "vssa"), (10, "hs", "vssa")],
               [(4.3, "sap", "sbp"), (6.2, "senp", "vctl")], [(4.3, "san", "sbn"), (6.2, "senn", "vctl")]]
    x, terminals, top = OTA_X0 + 0.2, [], bases[0]
    for column in columns:
        y = bases[0] + 1.0
        for tier, (size, top_net, bottom_net) in enumerate(column):
            found, row_top = ota_mim(cell, x, y, size, top_net, bottom_net, 0.6 * (tier + 1))
            terminals += found
            top = max(top, row_top)
            y += size + 4.3
        x += max(size for size, _, _ in column) + 1.6

    # bias resistors beside them, turned upright
    bias = [("ib", "vsum", 45, 4), ("vpb", "vbp", 28, 2)]
    found, box = ota_turned(cell, x, bases[0] + 0.6, lambda turned: ota_resistor_block(turned, 0, 0, 0.69, bias))
    rows.append({"terminals": terminals + found, "top": max(top, box.top), "right": box.right, "rail": None})

    # output resistors
    shunt = [("outp", "cmx", 203, 4), ("cmx", "outn", 203, 4)]
    found, top_a, right_a = ota_resistor_block(cell, OTA_X0 + 0.5, bases[1] + 0.6, 0.35, shunt)
    rows.append({"terminals": found, "top": top_a, "right": right_a, "rail": None})

    # transistors
    for base, devices in zip(bases[2:], ota_rows()):
        terminals, rail, top, right = ota_mosfet_row(cell, base, devices)
        rows.append({"terminals": terminals, "top": top, "right": right, "rail": rail})
    for row in rows:
        xs = sorted(x for _, x, _ in row["terminals"])
        assert all(b - a > 0.5 for a, b in zip(xs, xs[1:])), "stubs too close"
    return rows


def ota_plan(rows):
    # Trunks, edge and spine extensions, then the tracks of each channel
    width = max(row["right"] for row in rows) + 0.5
    spines = {"vssa": width + 0.5, "vdda": width + 1.5}
    channels = []
    for row in rows:
        spans = {}
        for net, x, _ in row["terminals"]:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
        channels.append(spans)

    # a trunk for each net in more than one channel, near the middle of its stubs; the trunks of
    # the control ports go on up to the top edge
    trunks = {}
    nets = sorted({net for spans in channels for net in spans if net not in spines})
    reach = {net: [k for k, spans in enumerate(channels) if net in spans] for net in nets}
    for net in OTA_TOP_PORTS:
        reach[net].append(len(channels))
    slots = [OTA_X0 + 0.5 + i * OTA_TRUNK_PITCH for i in range(int((width - OTA_X0) / OTA_TRUNK_PITCH))]
    for net in sorted(nets, key=lambda n: reach[n][0] - reach[n][-1]):
        low, high = reach[net][0], reach[net][-1]
        if low == high:
            continue
        xs = [x for row in rows for n, x, _ in row["terminals"] if n == net]
        middle = sum(xs) / len(xs)
        for slot in sorted(slots, key=lambda s: abs(s - middle)):
            clash = any(abs(slot - x) < OTA_TRUNK_PITCH - 1e-6 and lo <= high and low <= hi
                        for x, lo, hi in trunks.values())
            if not clash:
                trunks[net] = (slot, low, high)
                break
        else:
            raise ValueError(f"no trunk slot for {net}")

    # runs: stubs, trunk, spine, and the lowest run of each left port to the edge
    for k, spans in enumerate(channels):
        for net, (a, b) in list(spans.items()):
            if net in trunks:
                a, b = min(a, trunks[net][0]), max(b, trunks[net][0])
            if net in spines:
                b = max(b, spines[net])
            spans[net] = (a, b)
    for net in OTA_LEFT_PORTS:
        k = reach[net][0]
        channels[k][net] = (0.0, channels[k][net][1])
    tracks = [ota_pack(spans) for spans in channels]
    return {"channels": channels, "tracks": tracks, "trunks": trunks, "spines": spines}


def build_ota(layout):
    # Drawn twice: apart in a scratch layout to learn each row's height and stubs, then for real
    # with each channel as high as its tracks
    count = 2 + len(ota_rows())
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    spaced = [300.0 * k for k in range(count)]
    rows = ota_draw_rows(scratch.create_cell("trial"), spaced)
    plan = ota_plan(rows)
    bases = [0.0]
    for k in range(count - 1):
        height = rows[k]["top"] - spaced[k]
        tracks = plan["tracks"][k][1]
        channel = tracks * OTA_TRACK_PITCH - OTA_TRACK_PITCH + OTA_TRACK
        bases.append(round(bases[k] + height + ota_margin(k) + channel + OTA_MARGIN, 2))

    cell = layout.create_cell("brolift_s1_ota")
    rows = ota_draw_rows(cell, bases)
    plan = ota_plan(rows)
    spines, trunks = plan["spines"], plan["trunks"]
    track_y = {}

    # stubs and runs
    for k, row in enumerate(rows):
        placed, count = plan["tracks"][k]
        first = row["top"] + ota_margin(k) + OTA_TRACK / 2
        for net, index in placed.items():
            track_y[k, net] = first + index * OTA_TRACK_PITCH
        for net, x, y in row["terminals"]:
            ty = track_y[k, net]
            rect(cell, "met2", x - OTA_STUB / 2, y, x + OTA_STUB / 2, ty)
            ota_via2(cell, x, ty)
        for net, (a, b) in plan["channels"][k].items():
            ty = track_y[k, net]
            end = max(OTA_RUN_END, (0.75 - (b - a)) / 2)
            rect(cell, "met3", a - end if a > 0 else 0, ty - OTA_TRACK / 2, b + end, ty + OTA_TRACK / 2)
            if a == 0:
                label(cell, "met3", net, 0.25, ty)
                OTA_PINS[net] = ("met3", 0.0, round(ty, 3))
            if net in spines:
                ota_via2(cell, spines[net], ty)

    # trunks, and the control pins at their top ends
    top_edge = max(track_y.values()) + OTA_TRACK / 2 + OTA_MARGIN
    for net, (x, low, high) in trunks.items():
        y0 = track_y[low, net]
        y1 = top_edge - 0.25 if high == len(rows) else track_y[high, net]
        rect(cell, "met4", x - 0.25, y0 - 0.25, x + 0.25, y1 + 0.25)
        if high == len(rows):
            label(cell, "met4", net, x, top_edge - 0.25)
            OTA_PINS[net] = ("met4", round(x, 3), round(top_edge, 3))
        for k in range(low, high + 1):
            if (k, net) in track_y:
                square(cell, "via3", x, track_y[k, net], 0.2)

    # supply spines and tap rails
    ends = {net: [] for net in spines}
    for k, row in enumerate(rows):
        for net in spines:
            if (k, net) in track_y:
                ends[net].append(track_y[k, net])
        if row["rail"]:
            net, rail = row["rail"]
            ry = rail.center().y
            rect(cell, "met1", rail.right - 0.1, rail.bottom, spines[net] + 0.16, rail.top)
            via_stack(cell, spines[net], ry, "met1", "met2")
            ends[net].append(ry)
    for net, x in spines.items():
        rect(cell, "met2", x - 0.2, min(ends[net]) - 0.2, x + 0.2, top_edge)
        label(cell, "met2", net, x, top_edge - 0.25)
        OTA_PINS[net] = ("met2", round(x, 3), round(top_edge, 3))
    return cell


# TOP
# The p array left of the switch cell and the n array mirrored on its right, so that every array bus
# runs straight into its bus line. The amplifier sits above the switch cell, turned by 90 degrees so
# that its array side faces down, with its inputs over the middle of the switch cell. The switch pins
# leave on staggered met3 jogs and rise on met4 to the amplifier pins. Each top plate climbs the gap
# beside its array and runs on met4 over the supply rails to its amplifier input, so both take the
# same path mirrored.
ARRAY_GAP = 1.6
FAN_PITCH = 0.8
# switch net and the amplifier pin it feeds, one jog each
FAN = [("sp", "inn"), ("sn", "inp"), ("vsum", "vsum"), ("resp", "outp"), ("resp", "senp"),
       ("resn", "outn"), ("resn", "senn"), ("vcm", "vcm")]
SUPPLY_X = {"vssa": -6.0, "vdda": -7.5}


def build_top(layout):
    cell = layout.create_cell("brolift_mdac1")
    array = layout.cell("brolift_s1_array")
    switch = layout.cell("brolift_s1_switch")
    ota = layout.cell("brolift_s1_ota")
    width = SWITCH_PINS["width"]
    right = array.dbbox().right
    p_shift, n_shift = -ARRAY_GAP - right, width + ARRAY_GAP + right
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(p_shift, 0)))
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DTrans.M90, n_shift, 0)))
    cell.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(0, 0)))

    # amplifier, inputs over the middle of the switch cell
    pin_y = SWITCH_PINS["sp"][1]
    ota_bottom = pin_y + 0.5 + len(FAN) * FAN_PITCH + 1.5
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    middle = turn * db.DPoint(0, (OTA_PINS["inp"][2] + OTA_PINS["inn"][2]) / 2)
    bottom = ota.dbbox().transformed(turn).bottom
    place = db.DCplxTrans(1, 90, False, width / 2 - middle.x, ota_bottom - bottom)
    cell.insert(db.DCellInstArray(ota.cell_index(), place))
    pins = {net: (value[0], place * db.DPoint(value[1], value[2])) for net, value in OTA_PINS.items()}

    # array buses into the bus lines
    for index, net in enumerate(BUS_NETS):
        y = BUS_TOP - index * BUS_PITCH
        rect(cell, "met2", -ARRAY_GAP - 0.1, y - 0.32, 0.1, y)
        rect(cell, "met2", width - 0.1, y - 0.32, width + ARRAY_GAP + 0.1, y)

    # switch pins to the amplifier
    # Risers of 0.33 um on the pins' own pitch, which must leave 0.3 um of met3 and met4 between them
    edge = sorted(pins[pin][1].x for net, pin in FAN)
    assert min(b - a for a, b in zip(edge, edge[1:])) > 0.62, "amplifier pins closer than 0.63 um"
    rails = SWITCH_PINS["rails"]
    plate_y = rails["vssa"]
    risers = {}
    for level, (net, pin) in enumerate(FAN):
        x, _ = SWITCH_PINS[net]
        y = pin_y + 0.5 + level * FAN_PITCH
        target = pins[pin][1].x
        rect(cell, "met2", x - 0.13, pin_y - 0.2, x + 0.13, y + 0.185)
        rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        square(cell, "via2", x, y, 0.2)
        rect(cell, "met3", min(x, target) - 0.25, y - 0.25, max(x, target) + 0.25, y + 0.25)
        square(cell, "via3", target, y, 0.2)
        bottom = plate_y - 0.4 if net in ("sp", "sn") else y - 0.25
        rect(cell, "met4", target - 0.165, bottom, target + 0.165, ota_bottom - 0.5)
        square(cell, "via3", target, ota_bottom - 0.75, 0.2)
        rect(cell, "met3", target - 0.16, ota_bottom - 1.0, target + 0.16, ota_bottom + 0.3)
        risers[pin] = target

    # top plates
    exit_y = EXIT_ROW * PITCH + UNIT + (PITCH - UNIT) / 2
    for net, pin, gap_x in (("sp", "inn", -ARRAY_GAP / 2), ("sn", "inp", width + ARRAY_GAP / 2)):
        x = risers[pin]
        side = -1 if net == "sp" else 1
        rect(cell, "met4", gap_x, exit_y - 0.4, gap_x + side * (ARRAY_GAP / 2 + 0.1), exit_y + 0.4)
        rect(cell, "met4", gap_x - 0.4, exit_y - 0.4, gap_x + 0.4, plate_y + 0.4)
        rect(cell, "met4", gap_x, plate_y - 0.4, x - side * 0.165, plate_y + 0.4)

    # dummy rings and amplifier supplies to the switch rails
    ring_y = ROWS * PITCH + UNIT / 2
    rect(cell, "met3", p_shift - PITCH, rails["vssa"] - 0.2, n_shift + PITCH, rails["vssa"] + 0.2)
    rect(cell, "met3", SUPPLY_X["vdda"] - 1.0, rails["vdda"] - 0.2, 0.1, rails["vdda"] + 0.2)
    for x in (p_shift - PITCH + UNIT / 2, n_shift + PITCH - UNIT / 2):
        rect(cell, "met4", x - 0.4, ring_y, x + 0.4, rails["vssa"] + 0.4)
        square(cell, "via3", x, rails["vssa"], 0.2)
    for net, x in SUPPLY_X.items():
        layer_name, pin = pins[net]
        end = pin.x - 0.8
        rect(cell, layer_name, end, pin.y - 0.14, pin.x, pin.y + 0.14)
        via_stack(cell, end, pin.y, layer_name, "met4")
        square(cell, "via3", x, rails[net], 0.2)
        rect(cell, "met4", x - 0.3, rails[net] - 0.3, x + 0.3, pin.y + 0.3)
        rect(cell, "met4", x - 0.3, pin.y - 0.3, end, pin.y + 0.3)

    # ports
    for index, net in enumerate(BUS_NETS):
        y = BUS_TOP - index * BUS_PITCH - 0.16
        p_net, n_net = ("resp", "resn") if net == "cf" else ("p" + net, "n" + net)
        if net != "st":
            label(cell, "met2", p_net, -ARRAY_GAP / 2, y)
            label(cell, "met2", n_net, width + ARRAY_GAP / 2, y)
    for net, y in rails.items():
        label(cell, "met3", net, 0.4, y)
    for net, value in SWITCH_PINS.items():
        if net.startswith("h_") or net in ("sumb", "rsta", "vcm"):
            label(cell, "met2", net, value[0], value[1] - 0.2)
    # Amplifier pins end on its edge, so their labels move 0.3 um inside.
    box = ota.dbbox().transformed(place)
    for net in ("p1", "p2", "preset", "pd", "ib"):
        layer_name, pin = pins[net]
        x = pin.x + (0.3 if abs(pin.x - box.left) < 0.01 else -0.3 if abs(pin.x - box.right) < 0.01 else 0)
        y = pin.y + (0.3 if abs(pin.y - box.bottom) < 0.01 else -0.3 if abs(pin.y - box.top) < 0.01 else 0)
        label(cell, layer_name, net, x, y)
    return cell


# MAIN
# python3 layout/mdac1.py GDS [--cell NAME | --primitives]: the three children and the top cell, or
# only NAME and what it holds, or the sample of the primitives.
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    if "--primitives" in sys.argv:
        primitive_sample(layout)
    else:
        for build in (build_array, build_switch, build_ota, build_top):
            build(layout)
    if "--cell" in sys.argv:
        keep = layout.cell(sys.argv[sys.argv.index("--cell") + 1])
        options = db.SaveLayoutOptions()
        options.select_cell(keep.cell_index())
        layout.write(path, options)
    else:
        layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
