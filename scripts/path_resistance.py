#!/usr/bin/env python3
# ============================================================================
# scripts/path_resistance.py effective path resistances of the extracted core
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parents[1]

NMOS_5V = "sky130_fd_pr__nfet_g5v0d10v5"
NMOS_18 = "sky130_fd_pr__nfet_01v8"

# name, device model, net that a device must touch, net of the path, pin,
# budget in ohm; the path runs from the device terminals on that net to the pin
PATHS = (
    ("M2 drains to the drain pin",        NMOS_5V, "xseg_[ab]_g2", "drain", "drain", 0.3),
    ("M1 sources to the vss pin",         NMOS_18, "xseg_[ab]_g1", "vss",   "vss",   0.5),
    ("Drain bank return, db0",            NMOS_5V, "xdb0_bp",      "vss",   "vss",   0.5),
    ("Drain bank return, db1",            NMOS_5V, "xdb1_bp",      "vss",   "vss",   0.5),
    ("Drain bank return, db2",            NMOS_5V, "xdb2_bp",      "vss",   "vss",   0.5),
    ("Port bank return, pb0",             NMOS_5V, "xpb0_bp",      "vss",   "vss",   0.5),
    ("Port bank return, pb1",             NMOS_5V, "xpb1_bp",      "vss",   "vss",   0.5),
)


class NetlistError(Exception):
    pass


def base(node):
    return node.split("__", 1)[0]


def parse(path):
    resistors, devices = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        head = words[0][0].lower()
        if head == "r":
            if len(words) < 4:
                raise NetlistError(f"line {number}: resistor with {len(words)} fields")
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise NetlistError(f"line {number}: resistance {words[3]!r}") from None
        elif head == "x" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
            devices.append((words[5], words[1:5]))
    if not resistors:
        raise NetlistError(f"{path}: no resistors; extract with wire resistance")
    return resistors, devices


def effective_resistance(resistors, terminals, pin, net):
    """Mean terminal voltage over the total current, with the current shared
    equally among the terminals and the pin held at 0 V."""
    edges = [(a, b, ohm) for a, b, ohm in resistors if base(a) == net and base(b) == net]
    nodes = sorted({node for a, b, _ in edges for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    if pin not in index:
        raise NetlistError(f"pin {pin} is not on the resistor network of {net}")
    missing = [node for node in terminals if node not in index]
    if missing:
        raise NetlistError(f"{len(missing)} terminals of {net} are off its resistor network")

    count = len(nodes)
    rows, cols, values = [], [], []
    for a, b, ohm in edges:
        if ohm <= 0:
            continue
        i, j = index[a], index[b]
        g = 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, cols)), shape=(count, count)).tocsr()
    keep = np.array([number for number in range(count) if number != index[pin]])
    current = np.zeros(count)
    for node in terminals:
        current[index[node]] += 1.0 / len(terminals)
    voltage = spsolve(matrix[keep][:, keep].tocsc(), current[keep])
    full = np.zeros(count)
    full[keep] = voltage
    return float(np.mean([full[index[node]] for node in terminals]))


def path_terminals(devices, model, touch, net):
    pattern = re.compile(touch + "$")
    terminals = set()
    for name, (drain, gate, source, _) in devices:
        if name != model:
            continue
        nets = [base(drain), base(gate), base(source)]
        if not any(pattern.match(item) for item in nets):
            continue
        terminals.update(node for node in (drain, source) if base(node) == net)
    return sorted(terminals)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Path resistances of an extracted core.")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "dievra_core.spice"))
    arguments = parser.parse_args(argv)
    try:
        resistors, devices = parse(arguments.netlist)
        print(f"{'Path':<38} {'Terminals':>9} {'R (ohm)':>9} {'Budget':>7}")
        for name, model, touch, net, pin, budget in PATHS:
            terminals = path_terminals(devices, model, touch, net)
            if not terminals:
                raise NetlistError(f"{name}: no device terminals found")
            ohm = effective_resistance(resistors, terminals, pin, net)
            print(f"{name:<38} {len(terminals):>9} {ohm:>9.3f} {budget:>7.2f}")
    except NetlistError as error:
        print(f"path_resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
