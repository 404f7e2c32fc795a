#!/usr/bin/env python3
"""Largest voltage between two terminals of the devices of the pumped blocks, from the node
voltages of stress.raw and the cell netlists. Devices with a terminal on a pumped node give
max_device_v, and the other devices of those blocks give logic_max_v."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from code_log import InputError, print_figure, run_folder

CELLS = Path("cells")
RAIL_MARGIN_V = 0.2  # beyond a rail by more than this, a node counts as boosted
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")
TWO_TERMINAL = re.compile(r"sky130_fd_pr__(cap_|res_)")
PAIRS = {"mosfet": (("d", "g"), ("g", "s"), ("d", "s")), "two": (("a", "b"),)}
TERMINALS = {"mosfet": ("d", "g", "s", "b"), "two": ("a", "b")}


@dataclass
class Device:
    path: str
    block: str
    kind: str
    nodes: dict
    local: dict


# NETLISTS
def logical_lines(text, source):
    """Lines of a SPICE text with continuations joined and comments removed, lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{source}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def positional(tokens):
    return [token for token in tokens if "=" not in token]


def read_subcircuits(folder):
    """Ports and element lines of every subcircuit in the .spice files of a folder."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise InputError(f"no cell netlists in {folder}")
    subcircuits = {}
    for path in files:
        text = read_input(path).decode("latin-1")
        current = None
        for number, line in logical_lines(text, path):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise InputError(f"{path}:{number}: nested .subckt")
                current = tokens[1]
                subcircuits[current] = {"ports": positional(tokens[2:]), "elements": []}
            elif tokens[0] == ".ends":
                if current is None:
                    raise InputError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif current is not None and not tokens[0].startswith("."):
                subcircuits[current]["elements"].append((f"{path}:{number}", tokens))
        if current is not None:
            raise InputError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def read_input(path):
    """The bytes of an input file, or an InputError that names it."""
    path = Path(path)
    try:
        return path.read_bytes()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def top_elements(deck_path):
    path = Path(deck_path)
    text = read_input(path).decode("latin-1")
    lines = logical_lines(text, path)[1:]  # the title line
    elements = []
    in_control = False
    for number, line in lines:
        tokens = line.split()
        if tokens[0] == ".control":
            in_control = True
        elif tokens[0] == ".endc":
            in_control = False
        elif not in_control and not tokens[0].startswith("."):
            elements.append((f"{path}:{number}", tokens))
    return elements


def flatten(elements, subcircuits, prefix="", mapping=None, block="", devices=None):
    """Devices of every kit model below the elements, named as ngspice names their nodes."""
    mapping = {} if mapping is None else mapping
    devices = [] if devices is None else devices

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, prefix + name)

    for source, tokens in elements:
        name = tokens[0]
        if name[0] == "x":
            fields = positional(tokens[1:])
            model = fields[-1]
            connections = fields[:-1]
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(connections):
                    raise InputError(f"{source}: {len(connections)} nodes for the "
                                     f"{len(ports)} ports of {model}")
                inner = {port: node(net) for port, net in zip(ports, connections)}
                flatten(subcircuits[model]["elements"], subcircuits, f"{prefix}{name}.",
                        inner, model, devices)
            elif MOSFET.match(model):
                if len(connections) != 4:
                    raise InputError(f"{source}: {name} has {len(connections)} terminals")
                local = dict(zip(TERMINALS["mosfet"], connections))
                devices.append(Device(prefix + name, block, "mosfet",
                                      {key: node(net) for key, net in local.items()}, local))
            elif TWO_TERMINAL.match(model):
                local = dict(zip(TERMINALS["two"], connections[:2]))
                devices.append(Device(prefix + name, block, "two",
                                      {key: node(net) for key, net in local.items()}, local))
            else:
                raise InputError(f"{source}: no subcircuit or kit device named {model}")
        elif name[0] in "rc":
            local = dict(zip(TERMINALS["two"], tokens[1:3]))
            devices.append(Device(prefix + name, block, "two",
                                  {key: node(net) for key, net in local.items()}, local))
    return devices


# WAVEFORMS
def read_raw(path):
    """Node voltages of an ngspice raw file, binary or ASCII, by lower-case node name."""
    path = Path(path)
    data = read_input(path)

    binary = data.find(b"\nBinary:\n")
    ascii_values = data.find(b"\nValues:\n")
    marker = binary if binary >= 0 else ascii_values
    if marker < 0:
        raise InputError(f"{path}: no Binary: or Values: section")
    header = data[:marker].decode("latin-1").splitlines()

    def field(key):
        for line in header:
            if line.lower().startswith(key):
                return line.split(":", 1)[1].strip()
        raise InputError(f"{path}: header has no {key}")

    if "complex" in field("flags:"):
        raise InputError(f"{path}: complex data")
    try:
        count = int(field("no. variables:"))
        points = int(field("no. points:"))
    except ValueError:
        raise InputError(f"{path}: unreadable header") from None
    start = next((i for i, line in enumerate(header) if line.lower().startswith("variables:")),
                 None)
    if start is None or len(header) < start + 1 + count:
        raise InputError(f"{path}: variable list is short")
    names, kinds = [], []
    for line in header[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise InputError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())

    if binary >= 0:
        body = data[binary + len(b"\nBinary:\n"):]
        if len(body) < 8 * count * points:
            raise InputError(f"{path}: {len(body) // 8} values, {count * points} expected")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = data[ascii_values + len(b"\nValues:\n"):].decode("latin-1").split()
        try:
            numbers = [float(word) for i, word in enumerate(words) if i % (count + 1) != 0]
        except ValueError:
            raise InputError(f"{path}: unreadable value") from None
        if len(numbers) != count * points:
            raise InputError(f"{path}: {len(numbers)} values, {count * points} expected")
        table = np.array(numbers).reshape(points, count)

    if points < 2 or not np.all(np.isfinite(table)):
        raise InputError(f"{path}: too few points or a value that is not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) < 0):
        raise InputError(f"{path}: first variable is not an increasing time")

    voltages = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage":
            bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            voltages[bare] = table[:, index]
    return table[:, 0], voltages


# STRESS
def device_stress(device, voltages, time):
    """Largest |voltage| over the terminal pairs of one device, its pair and its time."""
    def wave(node):
        if node == "0":
            return np.zeros_like(time)
        if node not in voltages:
            raise InputError(f"no voltage of node {node} (terminal of {device.path})")
        return voltages[node]

    worst = (-1.0, "", 0.0)
    for first, second in PAIRS[device.kind]:
        difference = np.abs(wave(device.nodes[first]) - wave(device.nodes[second]))
        index = int(np.argmax(difference))
        if difference[index] > worst[0]:
            worst = (float(difference[index]), first + second, float(time[index]))
    return worst


def outside_rails(nodes, voltages, supply):
    """Those of the nodes that leave the rails by more than the margin, with their extremes."""
    high = voltages[supply] + RAIL_MARGIN_V
    found = {}
    for node in nodes:
        if node == "0":
            continue
        if node not in voltages:
            raise InputError(f"no voltage of node {node}")
        wave = voltages[node]
        if np.any(wave > high) or np.any(wave < -RAIL_MARGIN_V):
            found[node] = (float(wave.max()), float(wave.min()))
    return found


def parse_pumped(entries):
    """Pumped nodes by block, from BLOCK:NODE,NODE arguments."""
    pumped = {}
    for entry in entries:
        block, _, names = entry.lower().partition(":")
        nodes = {name.strip() for name in names.split(",") if name.strip()}
        if not block or not nodes:
            raise InputError(f"--pumped {entry!r} is not BLOCK:NODE,NODE")
        pumped.setdefault(block, set()).update(nodes)
    return pumped


def is_pumped(device, pumped):
    return any(net in pumped[device.block] for net in device.local.values())


def worst_of(devices, voltages, time):
    worst = None
    for device in devices:
        value, pair, at_time = device_stress(device, voltages, time)
        if worst is None or value > worst[0]:
            worst = (value, device.path, pair, at_time)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="deck whose instances the raw file holds")
    parser.add_argument("--pumped", action="append", required=True, metavar="BLOCK:NODE,NODE",
                        help="cell and the nodes inside it that its pump drives beyond the rails")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cell netlists")
    parser.add_argument("--supply", default="vdda", help="top-level supply node")
    args = parser.parse_args(argv)

    try:
        pumped = parse_pumped(args.pumped)
        subcircuits = read_subcircuits(args.cells)
        for block in pumped:
            if block not in subcircuits:
                raise InputError(f"no subcircuit {block} in {args.cells}")
        devices = flatten(top_elements(args.deck), subcircuits)
        time, voltages = read_raw(run_folder() / "stress.raw")
        if args.supply not in voltages:
            raise InputError(f"no voltage of the supply node {args.supply}")

        groups = {"pumped": [], "logic": []}
        for block, nodes in pumped.items():
            members = [device for device in devices if device.block == block]
            if not members:
                raise InputError(f"the deck holds no device of {block}")
            known = {net for device in members for net in device.local.values()}
            missing = sorted(nodes - known)
            if missing:
                raise InputError(f"{block} has no device on a node {missing[0]}")
            for device in members:
                groups["pumped" if is_pumped(device, pumped) else "logic"].append(device)
        for name, members in groups.items():
            if not members:
                raise InputError(f"no {name} device in {', '.join(sorted(pumped))}")
        worst = {name: worst_of(members, voltages, time) for name, members in groups.items()}

        # A node of a listed block that leaves the rails must be listed as pumped, otherwise
        # its devices would be judged as logic.
        logic_nodes = {device.nodes[terminal]: device for device in groups["logic"]
                       for terminal in TERMINALS[device.kind]}
        stray = outside_rails(logic_nodes, voltages, args.supply)
        if stray:
            node = sorted(stray)[0]
            raise InputError(f"node {node} of {logic_nodes[node].block} spans {stray[node][1]:.3f} "
                             f"to {stray[node][0]:.3f} V but is not listed as pumped")

        others = [device for device in devices if device.block not in pumped]
        other_nodes = {}
        for device in others:
            for terminal in TERMINALS[device.kind]:
                other_nodes.setdefault(device.nodes[terminal], set()).add(device.block)
        listed_nodes = {device.nodes[terminal] for members in groups.values()
                        for device in members for terminal in TERMINALS[device.kind]}
        unlisted = outside_rails(set(other_nodes) - listed_nodes, voltages, args.supply)
    except InputError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    # Nodes of other blocks that leave the rails are listed, so a new boost shows up here.
    for node, (highest, lowest) in sorted(unlisted.items()):
        print(f"stress: node {node} of {', '.join(sorted(other_nodes[node]))} spans {lowest:.3f} "
              f"to {highest:.3f} V, outside the rails", file=sys.stderr)
    for name in ("pumped", "logic"):
        value, path, pair, at_time = worst[name]
        print(f"stress: worst {name} device is {path} {pair[0]}-{pair[1]} at {at_time * 1e9:.2f} ns",
              file=sys.stderr)
    print_figure("max_device_v", worst["pumped"][0])
    print_figure("logic_max_v", worst["logic"][0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
