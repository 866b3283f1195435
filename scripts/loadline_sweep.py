#!/usr/bin/env python3
# ============================================================================
# scripts/loadline_sweep.py  loadline code search over corners and band edges
# ============================================================================

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
EDGES   = ("2.40G", "2.48G")
RANGES  = ("hi", "lo")

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def knee_volts():
    # The record names the knee that the bench aims at, read from the bench
    text = (ROOT / "bench" / "loadline.py").read_text()
    match = re.search(r"^KNEE_V\s*=\s*([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise SystemExit("loadline_sweep: no KNEE_V in bench/loadline.py")
    return match.group(1)


def run_bench(config, bench, corner, edge):
    out = ROOT / "build" / "records" / f"{bench}.{corner}.{edge}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"freq={edge}",
               "--out", os.path.relpath(out, ROOT), "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr

    # signoff prints one line for the run: "loadline CORNER freq=F: a=1, b=2" or its failure
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}")]
    if run.returncode != 0 and not lines:
        return {}, f"signoff sim exited with {run.returncode}: {output.strip()[-300:]}"
    if not lines:
        return {}, "no result line from signoff sim"
    text = lines[-1].split(":", 1)[1].strip()
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if "code_room" not in figures:
        return figures, text
    return figures, None


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def format_row(corner, edge, name, figures):
    def value(key, digits):
        return f"{figures[key]:.{digits}f}" if key in figures else "-"

    return [corner, edge, name,
            f"{value(f'dbank_{name}', 0)} / {value(f'pbank_{name}', 0)}",
            value(f"r_{name}_ohm", 0), value(f"vmin_{name}_v", 2), value(f"vmax_{name}_v", 2),
            value(f"imax_{name}_ma", 1), value(f"loop_{name}", 3), value("code_room", 0)]


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule]


def write_record(path, command, started, results, netlists):
    head = ["Corner", "Edge", "Range", "dbank / pbank", "R (ohm)", "Vmin (V)", "Vmax (V)",
            "Imax (mA)", "Loop", "Room"]
    rows, failures = [], []
    for (corner, edge), (figures, failure) in results.items():
        if failure:
            failures.append(f"- {corner} at {edge}: {failure}")
            continue
        rows += [format_row(corner, edge, name, figures) for name in RANGES]

    text = [
        "Loadline code search",
        "====================",
        "",
        "1. Run",
        "------",
        "",
        "The bank codes are searched on the intrinsic loadline of the output stage at each",
        "corner and band edge. In each range every drain-bank and port-bank code is simulated.",
        "The drain-bank code that gives the least loop area is kept for each port-bank code,",
        f"and of those the one whose resistance is nearest the Cripps line from a {knee_volts()} V knee",
        "is chosen. The record below was written by the command",
        f"``{command}`` on {started:%Y-%m-%d}, on {netlists}.",
        "",
        "2. Results",
        "----------",
        "",
        "The table gives the chosen codes and the line at the drive that swings the",
        "intrinsic current to 95% of its quiescent value. Room is the least distance of a",
        "chosen code from either end of its bank.",
        "",
    ]
    text += rst_table(head, rows) if rows else ["No run gave a result."]
    text += ["", "3. Failures", "-----------", ""]
    text += failures if failures else ["Every run gave a result."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loadline code search over corners and band edges.")
    parser.add_argument("--config", default="signoff/dievra.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--edges", nargs="+", default=list(EDGES))
    parser.add_argument("--bench", default="loadline")
    parser.add_argument("--record", default="doc/loadline.rst")
    # Each bench call runs both ranges at once, so two ngspice threads a job
    parser.add_argument("--jobs", type=int, default=max(1, ((os.cpu_count() or 2) - 1) // 2))
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc)
    command = "python3 scripts/loadline_sweep.py"
    if arguments.config != "signoff/dievra.toml":
        command += f" --config {arguments.config}"
    if arguments.bench != "loadline":
        command += f" --bench {arguments.bench} --record {arguments.record}"
    if arguments.corners != list(CORNERS):
        command += " --corners " + " ".join(arguments.corners)
    if arguments.edges != list(EDGES):
        command += " --edges " + " ".join(arguments.edges)

    # Each corner and edge is its own sign-off call in its own folder
    pairs = [(corner, edge) for corner in arguments.corners for edge in arguments.edges]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda pair: run_bench(arguments.config, arguments.bench, *pair), pairs))
    results = dict(zip(pairs, outcomes))
    for (corner, edge), (figures, failure) in results.items():
        print(f"{corner} {edge}: {failure or ', '.join(f'{k}={v:g}' for k, v in figures.items())}",
              flush=True)

    netlists = "the schematic netlists" if arguments.bench == "loadline" else \
        "the drawn core extracted with capacitance, the bias block and the coils as schematics"
    write_record(ROOT / arguments.record, command, started, results, netlists)
    return 1 if any(failure for _, failure in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
