#!/usr/bin/env python3
# ============================================================================
# bench/chain.py             whole IP after its enable sequence, one range
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from loadline import CORE_CARD, FAILURE, BenchError, sequencer_codes  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
# The schematic core and the reference fingers that it instantiates
CORE_INCLUDE = re.compile(r"^\.include\s+\$ROOT/ip/dievra_(core|reference)\.sp\s*$", re.MULTILINE)

# Figures of each deck; the chain's must all be printed for the run to count
CHAIN_FIGURES = ("ready_ns", "ichoke_ma", "codes_ok", "started", "idle_mv", "idle_step_ps",
                 "idle_after_ready_ns", "gain_db")
REFERENCE_FIGURES = ("gain_ref_db",)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The sequenced IP and the analog top held at the same codes run as two decks,
# so the long power-up with the sequencer carries one core, not two.

def range_params(name, codes):
    dbank, pbank = codes[name]
    rhi = 1 if name == "hi" else 0
    return [
        f".param rhi = {rhi}",
        f".param dcode = {dbank} pcode = {pbank}",
        f".param dbit0 = {dbank & 1} dbit1 = {(dbank >> 1) & 1} dbit2 = {(dbank >> 2) & 1}",
        f".param pbit0 = {pbank & 1} pbit1 = {(pbank >> 1) & 1}",
    ]


def deck_text(title, body, params, header, netlist):
    text = (ROOT / "bench" / body).read_text()
    # The configuration's netlist carries the drawn core where it lists it
    if CORE_CARD.search(Path(netlist).read_text()):
        text = CORE_INCLUDE.sub("", text)
    text = text.replace("$ROOT", str(ROOT))
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *params, text,
                      ".end", ""])


def run_deck(folder, tag, text, expected):
    deck = folder / f"{tag}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{tag}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed ({errors[0] if errors else run.returncode})")
    return read_figures(output, expected, deck.name)


def read_figures(output, expected, source):
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} = {value!r} is not a number") from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return {name: figures[name] for name in expected}


def gain_error(chain, reference):
    return abs(chain["gain_db"] - reference["gain_ref_db"])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in ("hi", "lo"):
        print("chain: usage: chain.py hi|lo", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"chain: {missing.args[0]} is not set; run through signoff sim", file=sys.stderr)
        return 2

    name = argv[0]
    try:
        params = range_params(name, sequencer_codes())
        decks = {
            "chain": (deck_text(f"chain bench, {name} range", "chain.inc", params, header, netlist),
                      CHAIN_FIGURES),
            "reference": (deck_text(f"chain reference, {name} range", "chain_ref.inc", params, header,
                                    netlist), REFERENCE_FIGURES),
        }
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            jobs = {tag: pool.submit(run_deck, folder, tag, *deck) for tag, deck in decks.items()}
            results = {tag: job.result() for tag, job in jobs.items()}
    except BenchError as error:
        print(f"chain: error: {error}", file=sys.stderr)
        return 1

    figures = {**results["chain"], **results["reference"]}
    figures["gain_err_db"] = gain_error(results["chain"], results["reference"])
    for key, value in figures.items():
        print(f"{key:<20} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
