#!/usr/bin/env python3
# ============================================================================
# bench/logic/run.py         sequencer bench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

RTL     = ROOT / "rtl" / "ctrl.sv"
MODEL   = ROOT / "model" / "dievra_model.sv"
PARAMS  = ROOT / "model" / "params_tt.txt"

BENCHES = {
    "ctrl_tb":  [RTL, MODEL, HERE / "ctrl_tb.sv"],
    "reset_tb": [RTL, HERE / "reset_tb.sv"],
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def parse_counts(text, names, source):
    # A line that starts like a count but does not read as one is an error,
    # not a line to pass over
    counts = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"\s*{name}\s*=", line):
                continue
            match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
            if not match:
                raise BenchError(f"{source}: unparsed line: {line.strip()}")
            if name in counts:
                raise BenchError(f"{source}: {name} printed twice")
            counts[name] = int(match.group(1))
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    return counts


def summarize(ctrl_text, reset_text):
    ctrl = parse_counts(ctrl_text, ["checks", "failures"], "ctrl_tb")
    reset = parse_counts(reset_text, ["edges", "unknowns"], "reset_tb")
    if ctrl["checks"] == 0:
        raise BenchError("ctrl_tb: no checks were made")
    if ctrl["failures"] > ctrl["checks"]:
        raise BenchError("ctrl_tb: more failures than checks")
    if reset["edges"] == 0:
        raise BenchError("reset_tb: no clock edge was checked")
    return {
        "failures":       ctrl["failures"],
        "checks":         ctrl["checks"],
        "reset_unknowns": reset["unknowns"],
    }


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_tool(command, folder, log):
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{command[0]} exited with {run.returncode}, see {log}")
    return run.stdout


def simulate(name, folder, plusargs):
    for source in BENCHES[name]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), "-s", name] + [str(source) for source in BENCHES[name]],
             folder, folder / f"{name}.compile.log")
    text = run_tool(["vvp", "-n", str(image)] + plusargs, folder, folder / f"{name}.log")
    if re.search(r"^(FATAL|ERROR|dievra_model: error|\w+_tb: error)", text, re.MULTILINE):
        raise BenchError(f"{name} reported an error, see {folder / (name + '.log')}")
    return text


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the sequencer bench and reset test.")
    parser.add_argument("params", nargs="?", default=str(PARAMS),
                        help="model parameter file (default model/params_tt.txt)")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    params = Path(options.params).resolve()

    try:
        if not params.is_file():
            raise BenchError(f"model parameter file {options.params} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        ctrl_text = simulate("ctrl_tb", folder, [f"+model_params={params}"])
        reset_text = simulate("reset_tb", folder, [])
        figures = summarize(ctrl_text, reset_text)
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
