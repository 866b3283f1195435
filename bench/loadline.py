#!/usr/bin/env python3
# ============================================================================
# bench/loadline.py          bank code search on the intrinsic loadline
# ============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.loadline import LoadlineError, analyse, parse_spice_number  # noqa: E402

# ----------------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------------

DBANK_BITS      = 3
PBANK_BITS      = 2
KNEE_V          = 0.8
SWING           = 0.95
PROBE_AMP_V     = 0.02
DRIVE_STEPS     = 3
DRIVE_TOLERANCE = 0.05
SETTLE_NS       = 10.0
PERIODS         = 3
STEP_PS         = 4.0

# A transient operating point is refused too, since C_op would come from it
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|interrupted due to error|timestep too small"
                     r"|singular matrix|too (few|many) parameters|unable to open|no such command"
                     r"|transient op started", re.IGNORECASE)

CORE_CARD = re.compile(r"^\s*\.subckt\s+dievra_core\s", re.IGNORECASE | re.MULTILINE)

# The schematic core and the mirror reference fingers that it instantiates
SCHEMATIC_CORE = [f".include {ROOT / 'ip' / name}" for name in ("dievra_core.sp", "dievra_reference.sp")]

RANGES = {"hi": {"seg_en1": 1}, "lo": {"seg_en1": 0}}


class BenchError(Exception):
    pass


@dataclass
class Trial:
    dbank: int
    pbank: int
    amp: float
    line: object = None


# ----------------------------------------------------------------------------
# Sequencer codes
# ----------------------------------------------------------------------------

def sequencer_codes(path=ROOT / "build" / "ctrl" / "codes.inc"):
    """(dbank, pbank) of each range, as the sequencer applies them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", text, re.MULTILINE))
    codes = {}
    for name in RANGES:
        try:
            codes[name] = (int(values[f"dbank_{name}"]), int(values[f"pbank_{name}"]))
        except KeyError as missing:
            raise BenchError(f"{path}: no {missing.args[0]}") from None
        if not (0 <= codes[name][0] < 1 << DBANK_BITS and 0 <= codes[name][1] < 1 << PBANK_BITS):
            raise BenchError(f"{path}: {name} codes {codes[name]} lie outside the banks")
    return codes


# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------

def spice_cards(path):
    cards = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:].strip()
        else:
            cards.append(text.strip())
    return cards


def split_analog(path=ROOT / "ip" / "dievra_analog.sp"):
    # Copy the analog top with the core's drain and dtune pins on two nets, so
    # that every block and coil of the product stays exactly as it is wired there
    cards = spice_cards(path)
    try:
        first = next(index for index, card in enumerate(cards)
                     if card.lower().startswith(".subckt dievra_analog "))
        last = next(index for index in range(first, len(cards))
                    if cards[index].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError(f"{path}: no .subckt dievra_analog") from None
    pins = [token for token in cards[first].split()[2:] if "=" not in token]

    body = []
    drain_net = None
    for card in cards[first + 1:last]:
        tokens = card.split()
        nodes = [token for token in tokens[1:] if "=" not in token]
        if card[0] in "xX" and nodes and nodes[-1].lower() == "dievra_core":
            drain_net = tokens[3]
            tokens[3], tokens[4] = "split_drain", "split_dtune"
        body.append(tokens)
    if drain_net is None:
        raise BenchError(f"{path}: dievra_analog has no dievra_core instance")

    lines = [".subckt dievra_analog_split " + " ".join(pins + ["split_drain", "split_dtune"])]
    for tokens in body:
        if not tokens[0].startswith("."):
            tokens = [tokens[0]] + ["split_dtune" if token == drain_net else token
                                    for token in tokens[1:]]
        lines.append(" ".join(tokens))
    lines.append(".ends dievra_analog_split")
    return pins, lines


def deck_text(tag, seg_en1, trials, freq, folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stop = SETTLE_NS * 1e-9 + PERIODS / freq
    keep = stop - (PERIODS + 0.5) / freq
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    pins, analog = split_analog()
    nets = {"vss": "0"}

    # The schematic core, unless the configuration lists the drawn core
    core = [] if CORE_CARD.search(Path(netlist).read_text()) else SCHEMATIC_CORE

    lines = [
        f"* loadline bench, {tag.replace('_', ' ')}",
        f".include {header}",
        f".include {netlist}",
        *core,
        ".options klu",
        "",
        "* Analog top with the core's drain and dtune apart",
        *analog,
        "",
        "* Supplies",
        "Vdd   vdd    0 {vdd}",
        "Vpa   vdd_pa 0 {vdd_pa}",
        "",
        "* Reference current, 1 Mohm source resistance",
        "Iref  0 iref dc 100u",
        "Rref  iref 0 1Meg",
        "",
        "* Logic pins, static, through 1 kohm",
    ]
    logic = ["bias_en", "seg_en0", "seg_en1"] + [f"dbank{bit}" for bit in range(DBANK_BITS)] \
        + [f"pbank{bit}" for bit in range(PBANK_BITS)]
    levels = {"bias_en": 1, "seg_en0": 1, "seg_en1": seg_en1}
    for pin in logic:
        lines.append(f"Vl_{pin:<8} l_{pin:<8} 0 dc {{vdd*{levels.get(pin, 0)}}}")
        lines.append(f"Rl_{pin:<8} l_{pin:<8} {pin} 1k")
    lines += [
        "",
        "* RF source and load, 50 ohm with 100 fF pads",
        f"Vrf   src 0 dc 0 sin(0 {PROBE_AMP_V} {freq:.6g})",
        "Rsrc  src rf_in 50",
        "Cpin  rf_in 0 100f",
        "Cpout rf_out 0 100f",
        "Rload rf_out 0 50",
        "",
        "Xdut " + " ".join(nets.get(pin, pin) for pin in pins) + " drain dtune dievra_analog_split",
        "",
        "* Ammeter between -C_op and +C_op",
        "* V_term carries the only AC stimulus, so the AC run gives the drain pin's own",
        "* admittance at the operating point whatever the network beyond it.",
        "V_term drain dint dc 0 ac 1",
        "C_neg  dint  0    -1f",
        "V_amm  dint  dtune dc 0",
        "C_pos  dtune 0    1f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set noaskquit",
        "let omega = 2*pi*" + f"{freq:.6g}",
    ]
    for index, trial in enumerate(trials):
        lines += [
            "",
            f"* trial {index}: dbank {trial.dbank}, pbank {trial.pbank}, amplitude {trial.amp:.4g} V",
        ]
        for bit in range(DBANK_BITS):
            lines.append(f"alter Vl_dbank{bit} dc = {vdd * ((trial.dbank >> bit) & 1):.4g}")
        for bit in range(PBANK_BITS):
            lines.append(f"alter Vl_pbank{bit} dc = {vdd * ((trial.pbank >> bit) & 1):.4g}")
        lines += [
            f"alter @Vrf[sin] = [ 0 {trial.amp:.6g} {freq:.6g} ]",
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            "let c_drain = imag(-i(v_term)/v(drain))/omega",
            "let c_neg_value = -c_drain",
            "echo c_op_trial = $&c_drain",
            "alter C_neg = $&c_neg_value",
            "alter C_pos = $&c_drain",
            "set c_op_value = $&c_drain",
            f"tran {STEP_PS}p {stop:.6g} {keep:.6g} {STEP_PS}p",
            "let v_drain = v(dint)",
            "let i_term  = i(v_term)",
            "let i_amm   = i(v_amm)",
            "let c_op    = 0*time + $c_op_value",
            f"wrdata {waveform_file(folder, tag, trial)} v_drain i_term i_amm c_op",
            "destroy all",
        ]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def waveform_file(folder, tag, trial):
    return folder / f"{tag}_d{trial.dbank}_p{trial.pbank}.dat"


def simulate(folder, tag, seg_en1, trials, freq):
    deck = folder / f"{tag}.sp"
    deck.write_text(deck_text(tag, seg_en1, trials, freq, folder))
    for trial in trials:
        waveform_file(folder, tag, trial).unlink(missing_ok=True)

    log = folder / f"{tag}.log"
    # No wall-clock limit here: the bench's own minutes in the configuration
    # bound the whole search, so a loaded machine cannot fail a good run.
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    errors = [line.strip() for line in (run.stdout + run.stderr).splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed ({errors[0] if errors else run.returncode}),"
                         f" see {log}")

    for trial in trials:
        waves = waveform_file(folder, tag, trial)
        try:
            trial.line = analyse(waves, freq, PERIODS)
        except LoadlineError as error:
            raise BenchError(f"{tag}, dbank {trial.dbank}, pbank {trial.pbank}: {error}") from None
    return trials


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def resistance_error(line):
    target = (line.vdc - KNEE_V) / line.idc
    return abs(line.r_ohm - target) / target


def drive_for_swing(folder, name, freq, codes):
    plan = RANGES[name]
    dbank, pbank = codes

    def swing_at(step, amp):
        line = simulate(folder, f"{name}_drive{step}", plan["seg_en1"],
                        [Trial(dbank, pbank, amp)], freq)[0].line
        return line, (line.imax - line.imin) / 2

    # Small-signal gain first, then steps towards the swing of the quiescent current
    quiescent, swing = swing_at(0, PROBE_AMP_V)
    if not swing > 0:
        raise BenchError(f"{name}: no drain current swing at {PROBE_AMP_V * 1e3:.0f} mV drive")
    target = SWING * quiescent.idc
    amp = PROBE_AMP_V * target / swing
    best = (0.0, PROBE_AMP_V)
    for step in range(1, DRIVE_STEPS + 1):
        line, swing = swing_at(step, amp)
        if swing > best[0]:
            best = (swing, amp)
        if abs(swing / target - 1) < DRIVE_TOLERANCE:
            return amp
        amp *= min(max(target / swing, 0.5), 2.0) if swing > 0 else 0.5

    # The stage compresses before the full swing: keep the largest swing seen
    print(f"loadline: {name}: current swing {best[0] * 1e3:.1f} mA at best, "
          f"{target * 1e3:.1f} mA wanted", file=sys.stderr)
    return best[1]


def search_range(folder, name, freq, codes):
    plan = RANGES[name]
    top_d = (1 << DBANK_BITS) - 1
    top_p = (1 << PBANK_BITS) - 1
    amp = drive_for_swing(folder, name, freq, codes)

    trials = [Trial(dbank, pbank, amp) for pbank in range(top_p + 1) for dbank in range(top_d + 1)]
    simulate(folder, f"{name}_grid", plan["seg_en1"], trials, freq)

    # Closed line for each port code, then the port code nearest the Cripps resistance
    closed = [min((trial for trial in trials if trial.pbank == pbank), key=lambda trial: trial.line.loop)
              for pbank in range(top_p + 1)]
    best = min(closed, key=lambda trial: resistance_error(trial.line))

    room = min(best.dbank, top_d - best.dbank, best.pbank, top_p - best.pbank)
    return best, room, len(trials), {}


def drain_room(loops, sequencer_code, top=(1 << DBANK_BITS) - 1):
    """Room of the intrinsic loop's closure over the drain bank: the least of its
    distance from either end of the bank and of 2 less its distance from the
    sequencer's drain code. Below 1 where the least loop sits at an end code or
    two or more codes from the sequencer's."""
    if set(loops) != set(range(top + 1)):
        missing = sorted(set(range(top + 1)) - set(loops))
        raise BenchError(f"drain codes {missing or sorted(set(loops) - set(range(top + 1)))}"
                         f" missing from the loop table or outside the bank")
    for code, loop in loops.items():
        if not isinstance(loop, (int, float)) or not math.isfinite(loop) or loop < 0:
            raise BenchError(f"drain code {code}: loop {loop!r} is not a finite area")
    if not 0 <= sequencer_code <= top:
        raise BenchError(f"sequencer drain code {sequencer_code} lies outside the bank")

    closure = min(loops, key=lambda code: (loops[code], abs(code - sequencer_code)))
    return closure, min(closure, top - closure, 2 - abs(closure - sequencer_code))


def least_room(rooms):
    """The least room of the ranges; a range without a number fails."""
    if not rooms:
        raise BenchError("no range gave a room")
    for name, room in rooms.items():
        if not isinstance(room, int):
            raise BenchError(f"{name}: room {room!r} is not a code count")
    return min(rooms.values())


def code_trials(codes, amp):
    """Every drain code at the sequencer's port code."""
    pbank = codes[1]
    return {f"d{code}": Trial(code, pbank, amp) for code in range(1 << DBANK_BITS)}


def check_range(folder, name, freq, codes):
    # The loop over the whole drain bank, on the drive that swings the current
    # at the sequencer's codes
    amp = drive_for_swing(folder, name, freq, codes)
    trials = code_trials(codes, amp)
    simulate(folder, f"{name}_codes", RANGES[name]["seg_en1"], list(trials.values()), freq)

    loops = {trial.dbank: trial.line.loop for trial in trials.values()}
    closure, room = drain_room(loops, codes[0])
    chosen = trials[f"d{codes[0]}"]
    printed = {label: trial.line.loop for label, trial in trials.items()}
    printed["closure"] = closure
    return chosen, room, len(trials), printed


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def bench_frequency():
    text = os.environ.get("SIGNOFF_FREQ") or os.environ.get("LOADLINE_FREQ") or "2.44G"
    try:
        return parse_spice_number(text)
    except LoadlineError as error:
        raise BenchError(f"frequency: {error}") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"loadline: {missing.args[0]} is not set; run through signoff sim", file=sys.stderr)
        return 2

    search = "--search" in sys.argv[1:]
    try:
        freq = bench_frequency()
        codes = sequencer_codes()

        # Both ranges at once, one ngspice run each
        measure = search_range if search else check_range
        with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
            jobs = {name: pool.submit(measure, folder, name, freq, codes[name]) for name in RANGES}
            results = {name: job.result() for name, job in jobs.items()}
    except BenchError as error:
        print(f"loadline: error: {error}", file=sys.stderr)
        return 1

    for name, (best, room, runs, extra) in results.items():
        line = best.line
        figures = {
            f"dbank_{name}":    best.dbank,
            f"pbank_{name}":    best.pbank,
            f"r_{name}_ohm":    line.r_ohm,
            f"vmin_{name}_v":   line.vmin,
            f"vmax_{name}_v":   line.vmax,
            f"imax_{name}_ma":  line.imax * 1e3,
            f"loop_{name}":     line.loop,
            f"c_op_{name}_ff":  line.c_op * 1e15,
            f"drive_{name}_mv": best.amp * 1e3,
            f"runs_{name}":     runs,
        }
        for label, value in extra.items():
            key = f"{label}_{name}" if label == "closure" else f"loop_{name}_{label}"
            figures[key] = value
        for key, value in figures.items():
            print(f"{key:<22} = {value:.6g}")
    print(f"{'code_room':<22} = {least_room({name: result[1] for name, result in results.items()})}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
