#!/usr/bin/env python3
# ============================================================================
# layout/wired_netlist.py    "rc" netlist with MOS terminals counted once
# ============================================================================
# Magic's "rc" netlist draws every source and drain strip with its diffusion
# and contacts, and the kit's FET subcircuits add rsh times their default nrd
# and nrs on top. Every MOS instance gets nrd=0 nrs=0, so the strips count
# once, from the drawn geometry, and the model keeps its rdsw term.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Garbled(Exception):
    pass


def is_number(word):
    return NUMBER.fullmatch(word) is not None


def instance(words, number):
    """Nodes, model and parameters of an X line."""
    models = [index for index, word in enumerate(words) if "=" not in word][1:]
    if not models:
        raise Garbled(f"line {number}: instance without a model")
    model = models[-1]
    nodes, parameters = words[1:model], words[model + 1:]
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        if not key or not is_number(value):
            raise Garbled(f"line {number}: parameter {parameter!r}")
    return nodes, words[model], parameters


def counted_once(text):
    """The netlist with nrd=0 nrs=0 on every MOS instance, and its counts."""
    lines = text.splitlines()
    output = []
    depth, subckts, resistors, devices = 0, 0, 0, 0

    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            output.append(line)
            continue
        head = words[0].lower()

        # subcircuit frame
        if head == ".subckt":
            if depth:
                raise Garbled(f"line {number}: nested .subckt")
            depth, subckts = 1, subckts + 1
            output.append(line)
            continue
        if head == ".ends":
            if not depth:
                raise Garbled(f"line {number}: .ends without .subckt")
            depth = 0
            output.append(line)
            continue
        if not depth:
            raise Garbled(f"line {number}: element outside a .subckt")

        # parasitic resistors and capacitors
        if head[0] in "rc":
            if len(words) != 4 or not is_number(words[3]):
                raise Garbled(f"line {number}: {words[0]} is not two nodes and a value")
            resistors += head[0] == "r"
            output.append(line)
            continue

        # kit devices
        if head[0] == "x":
            nodes, model, parameters = instance(words, number)
            if MOS.fullmatch(model):
                if len(nodes) != 4:
                    raise Garbled(f"line {number}: MOS instance with {len(nodes)} pins")
                kept = [word for word in parameters if word.split("=")[0].lower() not in ("nrd", "nrs")]
                output.append(" ".join([words[0], *nodes, model, *kept, "nrd=0", "nrs=0"]))
                devices += 1
            else:
                output.append(line)
            continue

        raise Garbled(f"line {number}: unread line {line.strip()[:40]!r}")

    if depth:
        raise Garbled("a .subckt is not closed")
    if not subckts:
        raise Garbled("no .subckt")
    if not devices:
        raise Garbled("no MOS instances")
    if not resistors:
        raise Garbled("no resistors: not a netlist extracted with wire resistance")
    return "\n".join(output) + "\n", {"devices": devices, "resistors": resistors}


def main():
    parser = argparse.ArgumentParser(description="Set nrd=0 nrs=0 on every MOS of an \"rc\" netlist.")
    parser.add_argument("netlist", help="Magic's netlist extracted with wire resistance")
    parser.add_argument("output")
    arguments = parser.parse_args()

    source = Path(arguments.netlist)
    try:
        text, counts = counted_once(source.read_text())
    except (Garbled, OSError) as error:
        sys.exit(f"{source}: {error}")

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"{arguments.output}: nrd=0 nrs=0 on {counts['devices']} MOS instances, "
          f"{counts['resistors']} wiring resistors kept")


if __name__ == "__main__":
    main()
