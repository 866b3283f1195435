#!/usr/bin/env python3
# ============================================================================
# scripts/short_contacts.py  extracted netlist without MOS terminal contacts
# ============================================================================

import argparse
import sys
from pathlib import Path


class Garbled(Exception):
    pass


def is_mos(words):
    return any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words)


def parse(text):
    """Lines of the netlist, its resistors (index, a, b, ohm) and the MOS source and drain nodes."""
    lines = text.splitlines()
    resistors, terminals = [], set()
    depth = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
            continue
        if head == ".ends":
            depth -= 1
            if depth < 0:
                raise Garbled(f"line {index + 1}: .ends without .subckt")
            continue
        if head.startswith("+"):
            raise Garbled(f"line {index + 1}: continuation lines are not read")
        if head[0] == "r":
            if len(words) != 4:
                raise Garbled(f"line {index + 1}: resistor without exactly two nodes and a value")
            try:
                ohm = float(words[3])
            except ValueError:
                raise Garbled(f"line {index + 1}: resistor value {words[3]!r}") from None
            resistors.append((index, words[1], words[2], ohm))
        elif head[0] == "x" and is_mos(words):
            if len(words) < 6:
                raise Garbled(f"line {index + 1}: MOS instance with fewer than four pins")
            terminals.update((words[1], words[3]))
    if depth != 0:
        raise Garbled("a .subckt is not closed")
    if not resistors:
        raise Garbled("no resistors: not a netlist extracted with wire resistance")
    if not terminals:
        raise Garbled("no MOS instances")
    return lines, resistors, terminals


def components(edges, nodes):
    """Number of connected groups of nodes under the given edges."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    return len({root(node) for node in nodes})


def short(text):
    """Join every MOS source and drain node to its nearest wiring node; returns the text and counts."""
    lines, resistors, terminals = parse(text)

    # wiring nodes reach another non-terminal node, or carry a net's own name
    wiring = {node for _, a, b, _ in resistors for node in (a, b)
              if "__" not in node and node not in terminals}
    for _, a, b, _ in resistors:
        if a not in terminals and b not in terminals:
            wiring.update((a, b))

    # nearest wiring node of each terminal
    nearest = {}
    for _, a, b, ohm in resistors:
        for terminal, other in ((a, b), (b, a)):
            if terminal in terminals and other in wiring:
                if terminal not in nearest or ohm < nearest[terminal][1]:
                    nearest[terminal] = (other, ohm)

    # merged nodes keep a bare net or pin name where one takes part
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(node, other):
        first, second = root(node), root(other)
        if first == second:
            return
        if "__" not in first:
            parent[second] = first
        else:
            parent[first] = second

    for terminal, (other, _) in nearest.items():
        join(terminal, other)

    # nodes that only met terminals go with their nearest joined terminal
    merged = set(nearest)
    strays = {}
    for _, a, b, ohm in resistors:
        for node, other in ((a, b), (b, a)):
            if node not in terminals and node not in wiring and other in merged:
                if node not in strays or ohm < strays[node][1]:
                    strays[node] = (other, ohm)
    for node, (other, _) in strays.items():
        join(node, other)

    # drop the terminal resistors and rename what remains
    removed = merged | set(strays)
    dropped = set()
    for index, a, b, _ in resistors:
        ends = {a, b}
        if ends & removed and not ends & (terminals - merged):
            dropped.add(index)
    output = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            output.append(line)
            continue
        kind = words[0][0].lower()
        if kind in "rc":
            ends = [root(words[1]), root(words[2])]
            if kind == "r" and ends[0] == ends[1]:
                dropped.add(index)
                continue
            output.append(" ".join([words[0], *ends, *words[3:]]))
        elif kind == "x":
            nodes = [root(word) if "=" not in word and not word.startswith("sky130_") else word
                     for word in words[1:]]
            output.append(" ".join([words[0], *nodes]))
        else:
            output.append(line)

    # every net must hold together as before
    nodes = {node for _, a, b, _ in resistors for node in (a, b)}
    before = components([(a, b) for _, a, b, _ in resistors], nodes)
    after = components([(root(a), root(b)) for index, a, b, _ in resistors if index not in dropped],
                       {root(node) for node in nodes})
    if after != before:
        raise Garbled(f"joining the terminals split the wiring into {after} pieces, not {before}")
    counts = {"terminals": len(terminals), "joined": len(merged),
              "kept": len(terminals - merged), "dropped": len(dropped)}
    return "\n".join(output) + "\n", counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="netlist extracted with wire resistance")
    parser.add_argument("output")
    args = parser.parse_args()

    source = Path(args.netlist)
    try:
        text, counts = short(source.read_text())
    except Garbled as error:
        sys.exit(f"{source}: {error}")
    note = (f"* Written by scripts/short_contacts.py from {source.name}: MOS source and drain\n"
            f"* nodes joined to their nearest wiring node, because the kit's FET models hold their\n"
            f"* own source and drain resistance.\n")
    Path(args.output).write_text(note + text)
    print(f"{counts['terminals']} MOS source and drain nodes, {counts['joined']} joined to their "
          f"wiring, {counts['kept']} with no wiring kept, {counts['dropped']} resistors dropped")


if __name__ == "__main__":
    main()
