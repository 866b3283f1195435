#!/usr/bin/env python3
# ============================================================================
# scripts/network_record.py  output network record over corners
# ============================================================================

import argparse
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from record import run  # noqa: E402

EDGES = ("240", "244", "248")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Network bench over corners, recorded.")
    parser.add_argument("--config", default="bench/records.toml")
    parser.add_argument("--record", default="doc/network.rst")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = ROOT / "build" / "records" / "network"
    command, rows = run(arguments.config, "network", arguments.corners, [], out, 1)
    command = command.replace(str(out), "build/records/network")

    codes, ports, failures = [], [], []
    for corner, _, _, failure in rows:
        if failure:
            failures.append(f"- {corner}: {failure}")
            continue
        # The summary line is cut short, so the figures come from the run's log
        log = out / "spec" / "network" / corner / "command.log"
        figures = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}
        if not figures:
            failures.append(f"- {corner}: no figures in {log.relative_to(ROOT)}")
            continue
        for name in ("hi", "lo"):
            for edge in EDGES:
                tag = f"{name}_{edge}"
                codes.append([corner, name, f"{int(edge) / 100:.2f}", figures[f"r_{tag}_ohm"],
                              figures[f"loss_{tag}_db"], figures[f"loss_nochoke_{tag}_db"],
                              figures[f"c_dev_{tag}_ff"], figures[f"tune_{tag}"]])
            for code in range(4):
                tag = f"{name}_p{code}"
                ports.append([corner, name, str(code), figures[f"r_{tag}_ohm"], figures[f"loss_{tag}_db"],
                              figures[f"tune_{tag}"]])

    text = [
        "Output network record",
        "=====================",
        "",
        "1. Run",
        "------",
        "",
        "The network bench drives the drain node with a 1 A AC current while an",
        "ammeter joins the M2 drains to it, so that one AC run splits the node's",
        "admittance into the devices' part and the network's part (choke, drain bank,",
        "Cblk, series coil, port bank, the 100 fF pad and the 50 ohm port). The core",
        "is the drawn layout extracted with capacitance, the bias block and the coils",
        "are schematics, and the stage is biased in the range under test. This file",
        f"was written by scripts/network_record.py on {started} from the command",
        f"``{command}``.",
        "",
        "2. At the sequencer's codes",
        "---------------------------",
        "",
        "The table gives the resistance at the drain (choke included), the loss from",
        "the drain to the port with and without the choke's share, the devices'",
        "capacitance, and the drain code at which the node's small-signal",
        "susceptance crosses zero at the sequencer's port code.",
        "",
    ]
    head = ["Corner", "Range", "GHz", "R (ohm)", "Loss (dB)", "Without choke (dB)",
            "Devices (fF)", "Tuned at code"]
    text += rst_table(head, codes) if codes else ["No run gave a result."]
    text += [
        "",
        "3. Every port code",
        "------------------",
        "",
        "The table gives the same figures at 2.44 GHz for each port code, with the",
        "drain bank at the sequencer's code.",
        "",
    ]
    head = ["Corner", "Range", "Port code", "R (ohm)", "Loss (dB)", "Tuned at code"]
    text += rst_table(head, ports) if ports else ["No run gave a result."]
    text += ["", "4. Failures", "-----------", ""]
    text += failures if failures else ["Every run gave a result."]
    Path(ROOT / arguments.record).write_text("\n".join(text) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
