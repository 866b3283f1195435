#!/usr/bin/env python3
# ============================================================================
# scripts/netlist_ctrl.py    Yosys JSON to sky130_fd_sc_hd SPICE subcircuit
# ============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "dievra_ctrl"

PORTS = ("clk", "rst_n", "tx_en", "range_hi", "bias_en", "seg_en0", "seg_en1",
         "dbank0", "dbank1", "dbank2", "pbank0", "pbank1", "ready")

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Wire load estimate of a placed sky130_fd_sc_hd net
WIRE_BASE_FF = 1.0
WIRE_PIN_FF  = 1.0


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit subcircuit pin orders
# ----------------------------------------------------------------------------

def read_pin_orders(kit_spice):
    orders = {}
    with open(kit_spice) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        raise NetlistError(f"no .subckt lines in {kit_spice}")
    return orders


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def port_pin_name(name, offset, width):
    # seg_en[1] becomes seg_en1, whether or not splitnets renamed the port
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if match:
        return match.group(1) + match.group(2)
    return name if width == 1 else f"{name}{offset}"


def name_port_nets(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        base = port.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            pin = port_pin_name(name, base + index, len(bits))
            if bit in names and names[bit] != pin:
                raise NetlistError(f"ports {names[bit]} and {pin} share one net")
            names[bit] = pin
    return names


def name_internal_nets(module, names):
    # Named internal nets keep their RTL names to ease probing
    taken = set(names.values())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = re.sub(r"\W+", "_", name).strip("_")
            if len(bits) > 1:
                label += f"_{net.get('offset', 0) + index}"
            if label in taken or re.fullmatch(r"n\d+", label):
                continue
            names[bit] = label
            taken.add(label)
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        raise NetlistError(f"constant {bit!r} on a cell pin; map it with hilomap")
    return names.setdefault(bit, f"n{bit}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def build(design, orders, source):
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} is missing")
    module = design["modules"][TOP]

    names = name_port_nets(module)
    missing = [pin for pin in PORTS if pin not in names.values()]
    extra = sorted(set(names.values()) - set(PORTS))
    if missing or extra:
        raise NetlistError(f"port mismatch: missing {missing}, unexpected {extra}")
    name_internal_nets(module, names)

    lines = []
    pins_on = {}
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in orders:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit's SPICE")
        connections = cell["connections"]
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
                node = net_of(bits[0], names)
                pins_on[node] = pins_on.get(node, 0) + 1
                nodes.append(node)
            elif cell["port_directions"].get(pin) == "output" or pin in ("HI", "LO"):
                nodes.append(f"open_{index}_{pin.lower()}")
            else:
                raise NetlistError(f"cell {cell_name} input {pin} is not connected")
        unknown = set(connections) - set(orders[kind])
        if unknown:
            raise NetlistError(f"cell {cell_name} has pins {sorted(unknown)} unknown to the kit")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")

    if not lines:
        raise NetlistError(f"module {TOP} has no cells")

    # The kit's cell netlists carry no wiring, so every net gets its estimate
    lines.append("")
    for number, node in enumerate(sorted(pins_on), 1):
        load = WIRE_BASE_FF + WIRE_PIN_FF * pins_on[node]
        lines.append(f"cw{number} {node} vss {load:g}f")

    header = [
        f"* {TOP}, generated by scripts/netlist_ctrl.py from {source}",
        "* Generated file, do not edit: rebuild it from rtl/ctrl.sv",
        "",
        f".subckt {TOP} " + " ".join(PORTS) + " vdd vss",
    ]
    return "\n".join(header + lines + [f".ends {TOP}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit-spice", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/nonexistent"))
                        / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    arguments = parser.parse_args()

    try:
        orders = read_pin_orders(arguments.kit_spice)
        with open(arguments.json) as handle:
            design = json.load(handle)
        text = build(design, orders, arguments.json.name)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_ctrl: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
