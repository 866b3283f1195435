#!/usr/bin/env python3
# ============================================================================
# bench/network.py           output network's resistance, loss and tuning
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from loadline import (  # noqa: E402
    CORE_CARD, DBANK_BITS, FAILURE, PBANK_BITS, SCHEMATIC_CORE, BenchError, sequencer_codes,
    split_analog)

FREQS = (2.40e9, 2.44e9, 2.48e9)
ROW = re.compile(r"^row (hi|lo) (\d) (\d) (\d) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# A 1 A AC current is injected at dtune while an ammeter joins the M2 drains
# to it, so one run splits the node's admittance into the network's part
# (choke, drain bank, Cblk, coil, port bank, port) and the devices' part.

def deck_text():
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    pins, analog = split_analog()
    core = [] if CORE_CARD.search(Path(netlist).read_text()) else SCHEMATIC_CORE
    logic = ["bias_en", "seg_en0", "seg_en1"] + [f"dbank{bit}" for bit in range(DBANK_BITS)] \
        + [f"pbank{bit}" for bit in range(PBANK_BITS)]

    lines = [
        "* network bench, both ranges, every bank code",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        *core,
        "",
        *analog,
        "",
        "Vdd   vdd    0 {vdd}",
        "Vpa   vdd_pa 0 {vdd_pa}",
        "Iref  0 iref dc 100u",
        "Rref  iref 0 1Meg",
    ]
    for pin in logic:
        level = 1 if pin in ("bias_en", "seg_en0") else 0
        lines.append(f"Vl_{pin:<8} l_{pin:<8} 0 dc {{vdd*{level}}}")
        lines.append(f"Rl_{pin:<8} l_{pin:<8} {pin} 1k")
    lines += [
        "",
        "Rsrc  rf_in 0 50",
        "Cpin  rf_in 0 100f",
        "Cpout rf_out 0 100f",
        "Rload rf_out 0 50",
        "Xdut " + " ".join("0" if pin == "vss" else pin for pin in pins) + " drain dtune dievra_analog_split",
        "V_term drain dtune dc 0",
        "I_inj  0 dtune dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "option noinit",
        "let rdc_choke = @r.xdut.xchoke.rdc[resistance]",
    ]
    for name, seg_en1 in (("hi", 1), ("lo", 0)):
        lines.append(f"alter Vl_seg_en1 dc = {vdd * seg_en1:.4g}")
        for pbank in range(1 << PBANK_BITS):
            for bit in range(PBANK_BITS):
                lines.append(f"alter Vl_pbank{bit} dc = {vdd * ((pbank >> bit) & 1):.4g}")
            for dbank in range(1 << DBANK_BITS):
                for bit in range(DBANK_BITS):
                    lines.append(f"alter Vl_dbank{bit} dc = {vdd * ((dbank >> bit) & 1):.4g}")
                lines += [
                    f"ac lin {len(FREQS)} {FREQS[0]:.6g} {FREQS[-1]:.6g}",
                    "let vt = v(dtune)",
                    "let yn = (1 + i(v_term))/vt",
                    "let yd = -i(v_term)/vt",
                    "let gn = real(yn)",
                    "let bn = imag(yn)",
                    "let bd = imag(yd)",
                    "let pn = gn*mag(vt)^2/2",
                    "let pp = mag(v(rf_out))^2/100",
                    "let lossv = 10*log10(pn/pp)",
                    "let ich = (vt - v(xdut.xchoke.m))/rdc_choke",
                    "let pch = (real(vt)*real(ich) + imag(vt)*imag(ich))/2",
                    "let lossx = 10*log10((pn - pch)/pp)",
                ]
                for index in range(len(FREQS)):
                    for vector in ("gn", "bn", "bd", "lossv", "lossx", "frequency"):
                        lines.append(f"let {vector}_at = {vector}[{index}]")
                    lines.append(f"echo row {name} {pbank} {dbank} {index} $&gn_at $&bn_at"
                                 f" $&bd_at $&lossv_at $&lossx_at $&frequency_at")
                lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

def simulate(folder):
    deck = folder / "network.sp"
    deck.write_text(deck_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / "network.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({errors[0] if errors else run.returncode})")
    return parse_rows(output)


def parse_rows(output):
    rows = {}
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if match:
            name, pbank, dbank, index = match.group(1), *map(int, match.group(2, 3, 4))
            gn, bn, bd, loss, series, freq = map(float, match.group(5, 6, 7, 8, 9, 10))
            rows[(name, pbank, dbank, index)] = (gn, bn, bd, loss, series, freq)
    expected = 2 * (1 << PBANK_BITS) * (1 << DBANK_BITS) * len(FREQS)
    if len(rows) != expected:
        raise BenchError(f"{len(rows)} of {expected} admittance rows read")
    return rows


def tuning_code(rows, name, pbank, index):
    """Fractional drain code at which the node's susceptance crosses zero, or
    -1 or 8 where every code leaves it on one side."""
    top = (1 << DBANK_BITS) - 1
    total = [rows[(name, pbank, dbank, index)][1] + rows[(name, pbank, dbank, index)][2]
             for dbank in range(top + 1)]
    if total[0] >= 0:
        return -1.0
    for dbank in range(top):
        if total[dbank] < 0 <= total[dbank + 1]:
            return dbank + total[dbank] / (total[dbank] - total[dbank + 1])
    return float(top + 1)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"network: {missing.args[0]} is not set; run through signoff sim", file=sys.stderr)
        return 2
    try:
        chosen = sequencer_codes()
        rows = simulate(folder)
    except BenchError as error:
        print(f"network: error: {error}", file=sys.stderr)
        return 1

    for name, (dbank, pbank) in chosen.items():
        for index, freq in enumerate(FREQS):
            tag = f"{name}_{freq / 1e7:.0f}"
            gn, bn, bd, loss, series, _ = rows[(name, pbank, dbank, index)]
            print(f"{'r_' + tag + '_ohm':<18} = {1 / gn:.5g}")
            print(f"{'loss_' + tag + '_db':<18} = {loss:.4g}")
            print(f"{'loss_nochoke_' + tag + '_db':<18} = {series:.4g}")
            print(f"{'c_dev_' + tag + '_ff':<18} = {bd / (2 * 3.141592653589793 * FREQS[index]) * 1e15:.4g}")
            print(f"{'tune_' + tag:<18} = {tuning_code(rows, name, pbank, index):.3g}")
        for code in range(1 << PBANK_BITS):
            gn, _, _, loss, _, _ = rows[(name, code, dbank, 1)]
            print(f"{'r_' + name + '_p' + str(code) + '_ohm':<18} = {1 / gn:.5g}")
            print(f"{'loss_' + name + '_p' + str(code) + '_db':<18} = {loss:.4g}")
            print(f"{'tune_' + name + '_p' + str(code):<18} = {tuning_code(rows, name, code, 1):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
