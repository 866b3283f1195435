#!/usr/bin/env python3
# ============================================================================
# scripts/readme_table.py    README results table from sign-off reports
# ============================================================================

import json
import re
import sys
from pathlib import Path

# run from the project's root, or from the clean clone that CI ran in
ROOT = Path.cwd()
ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\)(?: at (?P<where>[^;\[]*))?"
                  r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+))?")


# netlist of each row, by the bench that it reads
SCHEMATIC = ("seq_", "predriver_match", "bias_power", "knee_", "choke_rdc")

# rows that the specification states at the typical corner alone: their figure
# bounds no other corner, so Where says so
TYPICAL_ONLY = ("pdc_quiescent",)


def where(name, text):
    text = (text or "").strip()
    if name not in TYPICAL_ONLY:
        return text
    if text != "tt":
        raise SystemExit(f"{name}: judged at {text or 'no corner'!r}, not at tt alone")
    return "tt only"


def source(name, config):
    if config == "core":
        return "wired"
    if name.startswith(("model_", "im3_")):
        return "model"
    if name in ("logic_bench", "logic_reset"):
        return "RTL"
    if name.startswith("logic_"):
        return "routed"
    if name.startswith(SCHEMATIC):
        return "schematic"
    return "extracted"


def pending():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def rows(report, open_items):
    for item in report["checks"].get("spec", {}).get("items", []):
        if item["name"] == "corners":
            continue
        match = ITEM.match(item["text"])
        if not match:
            raise SystemExit(f"{item['name']}: unread item {item['text']!r}")
        spread = (f"{match['least']} to {match['greatest']} ({match['count']})"
                  if match["count"] else "")
        yield (item["name"], match["limit"], f"{match['value']} {match['unit'] or ''}".strip(),
               where(item["name"], match["where"]), spread, source(item["name"], report["name"]),
               "open" if f"{report['name']}:spec:{item['name']}" in open_items else item["status"])


def main(names, rst=False):
    open_items = pending()
    header = ("Row", "Limit", "Worst", "Where", "Values (count)", "Source", "Status")
    table = []
    for name in names:
        report = json.loads((ROOT / "build" / "signoff" / name / "report.json").read_text())
        table += [row if name != "core" or rst is False else (f"{row[0]} (core.toml)", *row[1:])
                  for row in rows(report, open_items)]
    if not rst:
        print("| " + " | ".join(header) + " |")
        print("|---" * len(header) + "|")
        for row in table:
            print("| " + " | ".join(row) + " |")
        return

    # datasheet form, a simple table
    widths = [max(len(row[index]) for row in [header, *table]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in table:
        print("  ".join((text or "..").ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--rst"]
    main(arguments or ["dievra", "core"], rst="--rst" in sys.argv[1:])
