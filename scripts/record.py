#!/usr/bin/env python3
# ============================================================================
# scripts/record.py          recorded bench runs over corners and frequencies
# ============================================================================

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# "bench corner[ name=value]: figures", or a failure text in place of figures
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")

NETLISTS = {
    "c": "its extracted layout (capacitance only)",
    "wired": ("its extracted layout with wire resistance, each MOS terminal counted\n"
              "once (Magic's \"rc\" netlist with nrd=0 nrs=0, make pex). Its resistors\n"
              "hold the extraction's sheet values at every corner, with no temperature\n"
              "coefficient, so metal reads low at the hot corners and high at the cold ones"),
}

DEFAULT_FIGURES = ["p1db_dbm", "pae_pct", "gain_ss_db", "gain_hi_db", "gain_lo_db",
                   "s11_hi_db", "s11_lo_db", "k_hi", "k_lo", "delta_hi", "delta_lo"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse(output, bench):
    rows = []
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench or match.group(2) == "mismatch":
            continue
        corner, at, body = match.group(2), match.group(3).strip(), match.group(4)
        figures, failure = {}, None
        for item in body.split(", "):
            name, equals, value = item.partition("=")
            if equals and re.fullmatch(r"\w+", name.strip()):
                figures[name.strip()] = value.strip()
            else:
                failure = body
                break
        if not figures:
            failure = body
        rows.append((corner, at, figures, failure))
    return rows


def sim_command(config, bench, corners, at, out, cores):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--samples", "0", "--out", os.path.relpath(out, ROOT), "-j", str(cores)]
    if at:
        command += ["--at", f"freq={','.join(at)}"]
    return command


def run(config, bench, corners, at, out, cores):
    command = sim_command(config, bench, corners, at, out, cores)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = parse(result.stdout, bench)
    seen = {corner for corner, _, _, _ in rows}
    for corner in corners:
        if corner not in seen:
            tail = (result.stdout + result.stderr).strip().splitlines()[-1:]
            rows.append((corner, "", {}, f"no result (exit {result.returncode}): {' '.join(tail)}"))
    return " ".join(command), rows


UNFINISHED = ("not run before the call was stopped", "stopped before its last level")


def collect(config, bench, corners, at, out, cores):
    """Rows read back from the run folders of a call that was stopped."""
    command = sim_command(config, bench, corners, at, out, cores)
    rows = []
    for corner in corners:
        for freq in at or [""]:
            folder = Path(out, "spec", bench, f"{corner}_freq_{freq}" if freq else corner)
            where = f"freq={freq}" if freq else ""
            log = folder / "run.log"
            if not log.exists():
                rows.append((corner, where, {}, UNFINISHED[0]))
                continue
            text = log.read_text()
            figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
            errors = [line.strip() for line in text.splitlines()
                      if re.match(r"\s*error\b|no 1 dB compression", line)]
            if errors:
                rows.append((corner, where, figures, errors[0]))
            elif not figures:
                rows.append((corner, where, {}, UNFINISHED[1]))
            else:
                rows.append((corner, where, figures, None))
    return " ".join(command), rows


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench runs over corners, recorded.")
    parser.add_argument("--config", default="signoff/dievra.toml")
    parser.add_argument("--record", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--at", nargs="*", default=[])
    parser.add_argument("--figures", nargs="*", default=DEFAULT_FIGURES)
    parser.add_argument("--cores", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--collect", action="store_true",
                        help="read the figures back from the run folders of a stopped call")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="c",
                        help="the core's netlist that the configuration simulates")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    stem = Path(arguments.record).stem
    lines, commands, failed, unfinished = [], [], 0, 0

    # benches side by side, the cores shared between them
    share = max(1, arguments.cores // len(arguments.benches))
    task = collect if arguments.collect else run
    with concurrent.futures.ThreadPoolExecutor(len(arguments.benches)) as pool:
        done = [pool.submit(task, arguments.config, bench, arguments.corners, arguments.at,
                            ROOT / "build" / "records" / f"{stem}.{bench}", share)
                for bench in arguments.benches]
    for bench, future in zip(arguments.benches, done):
        command, rows = future.result()
        commands.append(command)
        for corner, at, figures, failure in sorted(rows, key=lambda row: (
                arguments.corners.index(row[0]) if row[0] in arguments.corners else 99, row[1])):
            names = arguments.figures or list(figures)
            shown = [f"{name} {figures[name]}" for name in names if name in figures]
            if failure in UNFINISHED:
                unfinished += 1
                shown.append(f"not finished: {failure}")
            elif failure:
                failed += 1
                shown.append(f"failed: {failure}")
            lines.append((bench, corner, at.replace("freq=", ""), ", ".join(shown)))
            print(f"{bench} {corner} {at}: {lines[-1][3]}", flush=True)

    title = stem.capitalize() + " record"
    text = [title, "=" * len(title), "",
            f"Generated by scripts/record.py on {started}. Benches that instantiate the",
            f"core run {NETLISTS[arguments.netlist]}; the bias block, the coils",
            "and the benches of single leaf blocks run schematics. Each bench was one",
            "``signoff sim`` call:", ""]
    if arguments.collect:
        text[-2:-1] = ["``signoff sim`` call, stopped before every run had finished, and its",
                       "figures are read back from the run folders:"]
    text += [f"* ``{command}``" for command in commands]
    tally = f"{failed} of {len(lines)} runs failed"
    if unfinished:
        tally += f", and {unfinished} did not finish"
    text += ["", tally + ".", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Frequency", "     - Figures"]
    for bench, corner, freq, shown in lines:
        text += [f"   * - {bench}", f"     - {corner}", f"     - {freq}", f"     - {shown}"]
    Path(arguments.record).write_text("\n".join(text) + "\n")
    return 1 if failed or unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
