#!/usr/bin/env python3
# ============================================================================
# scripts/drive_split.py     P1dB with the real pre-driver and a stiff drive
# ============================================================================

import argparse
import cmath
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PREDRIVER = re.compile(r"^(Xpre\s+rf_in\s+)rfd(\s+.*dievra_predriver)\s*$", re.MULTILINE | re.IGNORECASE)
SEGMENT_LOAD = "0.8p"


class SplitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def schematic_runs(corner, freq):
    out = ROOT / "build" / "records" / "drive_split"
    command = ["signoff", "sim", "signoff/dievra.toml", "pout_hi", "pout_lo", "--corner", corner,
               "--at", f"freq={freq}", "--schematic", "--samples", "0", "--out", os.path.relpath(out, ROOT), "-j", "2"]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = {}
    for bench in ("pout_hi", "pout_lo"):
        folders = sorted((out / "spec" / bench).glob(f"{corner}_freq_{freq}"))
        if not folders or not (folders[0] / "run.sp").exists():
            raise SplitError(f"{bench}: signoff sim wrote no deck under {out}")
        runs[bench] = folders[0]
        # ngspice reads its start-up file from the run folder when run by hand
        start = out / "spice" / ".spiceinit"
        if not start.exists():
            raise SplitError(f"no {start}")
        (folders[0] / ".spiceinit").write_text(start.read_text())
    return " ".join(command), runs


def cut_predriver(text, load):
    # The pre-driver stays on rf_in, so the source sees the same input, and
    # drives only a copy of the segment gates' capacitance
    text, count = PREDRIVER.subn(rf"\1rfd_pd\2\n{load}", text)
    if count != 1:
        raise SplitError("no single pre-driver instance on rfd in the deck")
    return text


def with_control(text, control):
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[:start] + control + text[end:]


def run_deck(folder, name, text, cells):
    # Each variant gets its own copy of the cells, where the core lives
    stem = name.rsplit(".", 1)[0]
    (folder / f"cells_{stem}.spice").write_text(cells)
    text = text.replace(".include cells.spice", f".include cells_{stem}.spice")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    return log


# ----------------------------------------------------------------------------
# Pre-driver Thevenin equivalent
# ----------------------------------------------------------------------------

def thevenin(folder, freq):
    text = (folder / "run.sp").read_text()
    text = text.replace("Vrf   src 0 dc 0 sin(", "Vrf   src 0 dc 0 ac {ac_in} sin(")
    load = "Iinj vss rfd_pd dc 0 ac {ac_out}"
    cells = cut_predriver((folder / "cells.spice").read_text(), load)
    control = "\n".join([
        ".control", "set num_threads=1",
        f"alterparam ac_in = 1", "alterparam ac_out = 0", "reset",
        f"ac lin 1 {freq} {freq}",
        "let gain = v(xdut.xcore.rfd_pd)/v(rf_in)",
        "let gr = real(gain)", 'echo "av_re = $&gr"', "let gi = imag(gain)", 'echo "av_im = $&gi"',
        "alterparam ac_in = 0", "alterparam ac_out = 1", "reset",
        f"ac lin 1 {freq} {freq}",
        "let zout = v(xdut.xcore.rfd_pd)",
        "let zr = real(zout)", "let zi = imag(zout)",
        'echo "zout_re = $&zr"', 'echo "zout_im = $&zi"', ".endc"])
    text = with_control(text, ".param ac_in = 1 ac_out = 0\n" + control)
    log = run_deck(folder, "thevenin.sp", text, cells)
    values = dict(re.findall(r"^(av_re|av_im|zout_re|zout_im) = ([-+0-9.eE]+)", log, re.MULTILINE))
    if len(values) != 4:
        raise SplitError(f"Thevenin run gave {sorted(values)}, see {folder / 'thevenin.sp.log'}")
    gain = complex(float(values["av_re"]), float(values["av_im"]))
    impedance = complex(float(values["zout_re"]), float(values["zout_im"]))
    return gain, impedance


def stiff_deck(folder, gain, impedance, freq):
    # A linear copy of the pre-driver: its open-circuit gain behind its output
    # impedance, the reactance as a series capacitor or inductor
    omega = 2 * cmath.pi * float(freq.rstrip("G")) * 1e9
    if impedance.imag < 0:
        reactive = f"Cdrv rfd_x rfd {-1 / (omega * impedance.imag):.6g}"
    else:
        reactive = f"Ldrv rfd_x rfd {impedance.imag / omega:.6g}"
    load = "\n".join([f"Cpd rfd_pd vss {SEGMENT_LOAD}",
                      f"Edrv rfd_s vss rf_in vss {abs(gain):.6g}",
                      f"Rdrv rfd_s rfd_x {max(impedance.real, 1e-3):.6g}",
                      reactive])
    return cut_predriver((folder / "cells.spice").read_text(), load)


def p1db(log):
    match = re.search(r"^p1db_dbm = ([-+0-9.eE]+)", log, re.MULTILINE)
    return float(match.group(1)) if match else None


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="P1dB with the real and a stiff drive.")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--freq", default="2.44G")
    parser.add_argument("--record", default="doc/drive_split.rst")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command, runs = schematic_runs(arguments.corner, arguments.freq)
    rows = []
    for bench, folder in runs.items():
        gain, impedance = thevenin(folder, arguments.freq)
        # The schematic has no flat cascode-node name, so that probe is dropped
        real = (folder / "run.sp").read_text()
        real = re.sub(r"^\s*meas tran xmax .*$", "", real, flags=re.MULTILINE)
        real = real.replace(" v(xdut.xcore.xseg_a_x)", "")
        real = real.replace("let node_max = xmax", "let node_max = 0")
        cells = (folder / "cells.spice").read_text()
        stiff_cells = stiff_deck(folder, gain, impedance, arguments.freq)
        with ThreadPoolExecutor(max_workers=2) as pool:
            logs = list(pool.map(lambda item: run_deck(folder, *item),
                                 [("real.sp", real, cells), ("stiff.sp", real, stiff_cells)]))
        rows.append((bench, abs(gain), impedance, p1db(logs[0]), p1db(logs[1])))
        print(f"{bench}: |Av| {abs(gain):.3f}, Zout {impedance:.1f} ohm, "
              f"P1dB {rows[-1][3]} dBm real, {rows[-1][4]} dBm stiff", flush=True)

    text = ["Drive split record", "==================", "",
            f"Generated by scripts/drive_split.py on {started}, on the schematic at",
            f"{arguments.corner}, {arguments.freq}, from the decks of ``{command}``.",
            "Each range is swept twice: with the real pre-driver, and with the pre-driver",
            "cut from the segments and replaced by its small-signal Thevenin copy (its",
            "open-circuit gain behind its output impedance), the pre-driver itself",
            f"kept on rf_in with {SEGMENT_LOAD} in place of the segment gates.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Bench", "     - Open-circuit gain", "     - Output impedance (ohm)",
            "     - P1dB, real drive (dBm)", "     - P1dB, stiff drive (dBm)"]
    failed = 0
    for bench, gain, impedance, real, stiff in rows:
        failed += real is None or stiff is None
        text += [f"   * - {bench}", f"     - {gain:.3f}",
                 f"     - {impedance.real:.1f} {'+' if impedance.imag >= 0 else '-'} j{abs(impedance.imag):.1f}",
                 f"     - {'failed' if real is None else f'{real:.2f}'}",
                 f"     - {'failed' if stiff is None else f'{stiff:.2f}'}"]
    Path(arguments.record).write_text("\n".join(text) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
