#!/usr/bin/env python3
# ============================================================================
# scripts/finger_resistance.py  terminal resistance of one extracted finger
# ============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FLOOR = 1e-6


def net_of(node):
    return node.split("__", 1)[0]


def read(path):
    resistors, devices = [], []
    inside = False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt dievra_core"):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
        if not inside or not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise SystemExit(f"unreadable resistor: {line}")
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model and "fet" in model:
                index = words.index(model)
                devices.append({"name": words[0], "pins": words[1:index], "model": model})
    if not resistors or not devices:
        raise SystemExit(f"{path}: no resistors or devices in dievra_core")
    return resistors, devices


def solve(resistors, nets, sources, grounds):
    """Node voltages for currents into sources (node: amps) with grounds held at 0 V."""
    kept = [(a, b, value) for a, b, value in resistors if net_of(a) in nets and net_of(b) in nets]
    lines = ["* resistor network"]
    nodes = {}

    def name(node):
        return nodes.setdefault(node, f"n{len(nodes) + 1}")

    for index, (a, b, value) in enumerate(kept):
        lines.append(f"R{index} {name(a)} {name(b)} {max(value, FLOOR)}")
    for index, node in enumerate(grounds):
        lines.append(f"Vg{index} {name(node)} 0 0")
    for index, (node, amps) in enumerate(sources.items()):
        lines.append(f"Is{index} 0 {name(node)} {amps}")
    probes = list(sources)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo \"probe {index} $&v({nodes[node]})\"" for index, node in enumerate(probes)]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "network.sp")
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    found = dict(re.findall(r"^probe (\d+) (\S+)", done.stdout, re.M))
    if done.returncode != 0 or len(found) != len(probes):
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit("ngspice did not solve the network")
    return {node: float(found[str(index)]) for index, node in enumerate(probes)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted core with wire resistance")
    parser.add_argument("--nets", default="xseg_a_x,xseg_b_x", help="drain nets of the fingers, with commas")
    parser.add_argument("--model", default="sky130_fd_pr__nfet_01v8")
    parser.add_argument("--device", help="instance to report, default the middle finger")
    args = parser.parse_args()

    resistors, devices = read(args.netlist)
    nets = set(args.nets.split(","))

    # fingers and their terminals
    fingers = [device for device in devices if device["model"] == args.model
               and nets & {net_of(device["pins"][0]), net_of(device["pins"][2])}]
    if not fingers:
        raise SystemExit(f"no {args.model} finger on {args.nets}")
    for finger in fingers:
        d, _, s, _ = finger["pins"]
        finger["drain"], finger["source"] = (d, s) if net_of(d) in nets else (s, d)
    fingers.sort(key=lambda finger: finger["drain"])
    chosen = next((f for f in fingers if f["name"] == args.device), None) if args.device else fingers[len(fingers) // 2]
    if chosen is None:
        raise SystemExit(f"{args.device} is not a finger on {args.nets}")
    source_net = net_of(chosen["source"])

    # drain side returns at the cascode devices' sources, source side at its pin
    returns = sorted({pin for device in devices if device["model"] != args.model
                      for pin in device["pins"][:3:2] if net_of(pin) in nets})
    if not returns:
        raise SystemExit(f"no other device terminal on {args.nets}")
    pin = source_net
    if not any(pin in (a, b) for a, b, _ in resistors):
        raise SystemExit(f"no resistor reaches the pin {pin}")

    count = len(fingers)
    rows = []
    for side, side_nets, grounds in (("drain", nets, returns), ("source", {source_net}, [pin])):
        alone = solve(resistors, side_nets, {chosen[side]: 1.0}, grounds)[chosen[side]]
        currents = {}
        for finger in fingers:
            currents[finger[side]] = currents.get(finger[side], 0.0) + 1.0 / count
        shared = solve(resistors, side_nets, currents, grounds)
        mean = sum(shared[finger[side]] for finger in fingers) / count
        rows.append((side, alone, mean * count, mean))

    print(f"finger {chosen['name']} of {count} on {args.nets}, {args.model}")
    print(f"{'side':8s} {'alone ohm':>10s} {'shared ohm':>11s} {'path ohm':>9s}")
    for side, alone, per_finger, path in rows:
        print(f"{side:8s} {alone:10.2f} {per_finger:11.2f} {path:9.4f}")


if __name__ == "__main__":
    main()
