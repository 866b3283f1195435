#!/usr/bin/env python3
# ============================================================================
# bench/model.py             model fit and agreement against the transistors
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.envelope import (  # noqa: E402
    EnvelopeError,
    dbm_to_peak,
    fit_rapp,
    fit_saleh,
    fit_step,
    im3_dbc,
    memory_coefficient,
    p1db,
    peak_to_dbm,
    period_amplitudes,
    phasor,
    tone_power,
    unwrap_relative,
)

# ----------------------------------------------------------------------------
# Sweep and step schedule
# ----------------------------------------------------------------------------

FREQ       = 2.44e9
LEVELS_DBM = [-36, -20, -17, -15, -14, -13, -12, -11, -10, -9]
SETTLE_S   = 10e-9
DWELL_S    = 6e-9
EDGE_S     = 1e-9
WINDOW     = 4                  # periods taken at the end of each level
STEP_FROM  = -20                # dBm, held STEP_HOLD_S before the step
STEP_TO    = -12
STEP_HOLD_S  = 70e-9
STEP_WATCH_S = 80e-9
STEP_SKIP    = 8                # periods of network settling after the edge

RANGES = {"hi": 1, "lo": 0}

# Two-tone runs of the model
TONE_OUT_DBM = 0.0
TONE_SPACING = 40e6
SPACINGS = {"im3_dbc": 40e6, "im3_1mhz_dbc": 1e6}
TONE_STEPS_DB = list(range(-2, 13))

FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|interrupted due to error|timestep too small"
                     r"|singular matrix|too (few|many) parameters|unable to open|no such command",
                     re.IGNORECASE)


class BenchError(Exception):
    pass


def schedule():
    """Level windows as (level, start, stop) of the measured periods, the step
    edge, and the amplitude breakpoints of the source (time, peak EMF)."""
    period = 1.0 / FREQ
    points, windows = [], []
    time = 0.0
    for index, level in enumerate(LEVELS_DBM):
        emf = 2.0 * dbm_to_peak(level)
        hold = (SETTLE_S if index == 0 else DWELL_S) + WINDOW * period
        if index:
            points.append((time + EDGE_S, emf))
            time += EDGE_S
        else:
            points.append((0.0, emf))
        time += hold
        points.append((time, emf))
        windows.append((level, time - WINDOW * period, time))
    for level, hold in ((STEP_FROM, STEP_HOLD_S), (STEP_TO, STEP_WATCH_S)):
        emf = 2.0 * dbm_to_peak(level)
        points.append((time + EDGE_S, emf))
        time += EDGE_S
        if level == STEP_TO:
            edge = time - EDGE_S / 2.0
        time += hold
        points.append((time, emf))
    return windows, edge, points, time


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

def stepped_source():
    windows, edge, points, stop = schedule()
    pwl = " ".join(f"{time:.6g} {emf:.6g}" for time, emf in points)
    return [
        "* Stepped tone, 50 ohm source",
        f"Vamp amp 0 pwl({pwl})",
        f"Brf  src 0 v = v(amp)*sin(2*pi*{FREQ:.6g}*time)",
    ], stop


def deck_text(title, range_name, source, stop, waveform):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    step = 1.0 / (FREQ + 1.5 * TONE_SPACING) / 32.0
    seg1 = RANGES[range_name]
    lines = [
        f"* model bench, {title}, {range_name} range",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'dievra_analog.sp'}",
        f".include {ROOT / 'build' / 'ctrl' / 'codes.inc'}",
        ".options klu",
        "",
        "* Supplies",
        "Vdd  vdd    0 {vdd}",
        "Vpa  vdd_pa 0 {vdd_pa}",
        "",
        "* Reference current, 1 Mohm source resistance",
        "Iref 0 iref dc 100u",
        "Rref iref 0 1Meg",
        "",
        "* Logic pins at the sequencer's codes, through 1 kohm",
    ]
    levels = {
        "bias_en": "vdd",
        "seg_en0": "vdd",
        "seg_en1": f"vdd*{seg1}",
        "dbank0": f"vdd*dbank_{range_name}0",
        "dbank1": f"vdd*dbank_{range_name}1",
        "dbank2": f"vdd*dbank_{range_name}2",
        "pbank0": f"vdd*pbank_{range_name}0",
        "pbank1": f"vdd*pbank_{range_name}1",
    }
    for pin, level in levels.items():
        lines.append(f"Vl_{pin:<8} l_{pin:<8} 0 dc {{{level}}}")
        lines.append(f"Rl_{pin:<8} l_{pin:<8} {pin} 1k")
    lines += [
        "",
        "* Pads",
        "Cpin  rf_in  0 100f",
        "Cpout rf_out 0 100f",
        "",
        "Xdut rf_in rf_out iref bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2 pbank0",
        "+ pbank1 vdd vdd_pa 0 dievra_analog",
        "",
        *source,
        "Rsrc src rf_in 50",
        "Rload rf_out 0 50",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set noaskquit",
        "option noinit",
        "save v(rf_out)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {waveform} v(rf_out)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(tag, title, range_name, source, stop, folder):
    deck = folder / f"{tag}.sp"
    waveform = folder / f"{tag}.txt"
    log = folder / f"{tag}.log"
    deck.write_text(deck_text(title, range_name, source, stop, waveform))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad or not waveform.exists():
        raise BenchError(f"ngspice failed on {deck}: {bad[:3] or result.returncode}")
    return read_waveform(waveform)


def read_waveform(path):
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path}: unread waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 100:
        raise BenchError(f"{path}: expected two columns of time and v(rf_out)")
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Transistor figures
# ----------------------------------------------------------------------------

def sweep_points(time, value):
    windows, edge, points, stop = schedule()
    r_in, r_out, phase, pin = [], [], [], []
    for level, start, end in windows:
        output = phasor(time, value, FREQ, start, end)
        # The source is a sine, so the input phasor is -j times its amplitude
        r_in.append(dbm_to_peak(level))
        r_out.append(abs(output))
        phase.append(np.angle(output) + math.pi / 2.0)
        pin.append(level)
    return np.array(pin, float), np.array(r_in), np.array(r_out), unwrap_relative(phase)


def step_response(time, value):
    """Fit of the answer to the envelope step, and the drift of the level
    before it over its last 20 ns, which shows how far it had settled."""
    windows, edge, points, stop = schedule()
    period = 1.0 / FREQ
    start = edge + EDGE_S / 2.0 + STEP_SKIP * period
    mids, amplitudes = period_amplitudes(time, value, FREQ, start, stop)
    before = edge - EDGE_S / 2.0
    early = abs(phasor(time, value, FREQ, before - 20e-9 - WINDOW * period, before - 20e-9))
    late = abs(phasor(time, value, FREQ, before - WINDOW * period, before))
    return fit_step(mids - edge, amplitudes), 100.0 * (late / early - 1.0)


def characterise(range_name, time, value):
    pin, r_in, r_out, phase = sweep_points(time, value)
    pout = np.array([peak_to_dbm(r) for r in r_out])
    p1db_dbm, gain_db = p1db(pin, pout)
    rapp = fit_rapp(r_in, r_out)
    used = 20.0 * np.log10(rapp.gain * r_in / r_out) <= 4.0
    residual = float(np.sqrt(np.mean((20.0 * np.log10(rapp(r_in[used]) / r_out[used])) ** 2)))
    saleh = fit_saleh(r_in, phase)
    step, drift = step_response(time, value)
    memory = memory_coefficient(step, dbm_to_peak(STEP_FROM), dbm_to_peak(STEP_TO))
    return {
        "range": range_name, "pin": pin, "pout": pout, "phase": phase,
        "p1db_dbm": p1db_dbm, "gain_db": gain_db,
        "rapp": rapp, "saleh": saleh, "step": step, "memory": memory, "drift": drift,
        "residual": residual,
    }


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

PARAM_KEYS = ("gain", "sat", "smooth", "pm_alpha", "pm_beta", "tau_ns", "memory")


def write_params(path, results, corner, kept=None, kept_from=None):
    """Fitted parameters of the ranges in results; a range that this run did
    not fit is copied from kept, the values read from kept_from."""
    lines = [
        f"# Dievra model parameters at {corner}, fitted by bench/model.py to the",
        "# transistor sweep and envelope step at 2.44 GHz. Generated file.",
    ]
    copied = [name for name in ("hi", "lo") if name not in results]
    if copied:
        lines.append(f"# The {' and '.join(copied)} range lines are copied from {kept_from}.")
    lines.append("# range  key       value")
    for name in ("hi", "lo"):
        if name in results:
            result = results[name]
            values = dict(zip(PARAM_KEYS, (
                result["rapp"].gain, result["rapp"].sat, result["rapp"].smooth,
                result["saleh"].alpha, result["saleh"].beta,
                result["step"].tau_s * 1e9, result["memory"])))
        elif kept and name in kept:
            values = kept[name]
        else:
            raise BenchError(f"no {name} range parameters for {path}")
        for key in PARAM_KEYS:
            lines.append(f"{name:<8} {key:<9} {values[key]:.8g}")
    path.write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {"hi": {}, "lo": {}}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        range_name, key, value = line.split()
        values[range_name][key] = float(value)
    return values


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

class ModelRunner:
    def __init__(self, folder, params):
        self.folder = folder
        self.params = params
        self.binary = folder / "model_tb.vvp"
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(self.binary),
             str(ROOT / "bench" / "model_tb.sv"), str(ROOT / "model" / "dievra_model.sv")],
            capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip()}")

    def run(self, tag, envelope, period_s, range_hi):
        stimulus = self.folder / f"{tag}.in"
        response = self.folder / f"{tag}.out"
        envelope = np.asarray(envelope, dtype=complex)
        np.savetxt(stimulus, np.column_stack([envelope.real, envelope.imag]), fmt="%.9e")
        result = subprocess.run(
            ["vvp", "-n", str(self.binary), f"+stimulus={stimulus}", f"+response={response}",
             f"+period_ns={period_s * 1e9:.9g}", f"+range_hi={range_hi}",
             f"+model_params={self.params}"],
            cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{tag}.log").write_text(text)
        if result.returncode != 0 or "error" in text.lower() or f"samples = {envelope.size}" not in text:
            raise BenchError(f"model run {tag} failed: {text.strip()[-300:]}")
        data = np.loadtxt(response, ndmin=2)
        if data.shape != (envelope.size, 2):
            raise BenchError(f"model run {tag}: {data.shape[0]} samples back for {envelope.size}")
        return data[:, 0] + 1j * data[:, 1]


def model_sweep(runner, range_name):
    """The transistor schedule through the model: the source's available
    power as a matched input wave, sampled every 0.25 ns."""
    windows, edge, points, stop = schedule()
    period_s = 0.25e-9
    times = np.arange(0.0, stop, period_s)
    point_times = np.array([time for time, _ in points])
    point_emf = np.array([emf for _, emf in points])
    wave = np.interp(times, point_times, point_emf) / 2.0
    output = runner.run(f"sweep_{range_name}", -1j * wave, period_s, RANGES[range_name])
    pin, pout = [], []
    for level, start, end in windows:
        chosen = (times >= start) & (times < end)
        pin.append(level)
        pout.append(peak_to_dbm(float(np.mean(np.abs(output[chosen])))))
    return p1db(np.array(pin, float), np.array(pout))


def two_tone_sweep(runner, tone_inputs, spacing, tau_s, range_hi, tag):
    """Output power a tone (dBm) and IM3 (dBc) for each input amplitude a
    tone, tones at +-spacing/2, each level settled from the one below. The
    sample interval is at most a tenth of tau."""
    sample_rate = 32.0 * spacing * max(1, math.ceil(10.0 / (tau_s * 32.0 * spacing)))
    record = int(round(4.0 / spacing * sample_rate))
    settle = int(math.ceil(max(10.0 * tau_s, 2.0 / spacing) * sample_rate))
    index = np.arange(settle + record)
    beat = np.cos(math.pi * spacing * index / sample_rate)
    stimulus = np.concatenate([2.0 * amplitude * beat for amplitude in tone_inputs])
    output = runner.run(tag, stimulus, 1.0 / sample_rate, range_hi)

    tone_dbm, products = [], []
    size = settle + record
    for number in range(len(tone_inputs)):
        piece = output[number * size + settle:(number + 1) * size]
        power = 0.5 * sum(tone_power(piece, sample_rate, offset) for offset in (-spacing / 2, spacing / 2))
        tone_dbm.append(10.0 * math.log10(power / 1e-3))
        products.append(im3_dbc(piece, sample_rate, spacing))
    return tone_dbm, products


def im3_at_output(runner, gain, tau_s, spacing):
    """IM3 where each output tone is TONE_OUT_DBM, high range, interpolated
    over input steps about the small-signal estimate."""
    estimate = dbm_to_peak(TONE_OUT_DBM) / gain
    inputs = [estimate * 10.0 ** (step / 20.0) for step in TONE_STEPS_DB]
    tone_dbm, products = two_tone_sweep(runner, inputs, spacing, tau_s, 1,
                                        f"two_tone_{spacing / 1e6:g}mhz")
    if not tone_dbm[0] <= TONE_OUT_DBM <= tone_dbm[-1]:
        raise BenchError(f"two-tone steps give {tone_dbm[0]:.2f} to {tone_dbm[-1]:.2f} dBm a tone, "
                         f"not {TONE_OUT_DBM} dBm")
    level = np.interp(TONE_OUT_DBM, tone_dbm, 20.0 * np.log10(inputs))
    return float(np.interp(TONE_OUT_DBM, tone_dbm, products)), float(10.0 ** (level / 20.0))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(RANGES), help="range to sweep and fit")
    parser.add_argument("--params", type=Path, help="copy the fitted parameter file here")
    args = parser.parse_args()
    name = args.range

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            raise BenchError(f"{variable} is not set; run the bench through signoff")

    # Transistor sweep of this range
    source, stop = stepped_source()
    wave = simulate(f"sweep_{name}", "transistor sweep", name, source, stop, folder)
    results = {name: characterise(name, *wave)}

    # The model loads both ranges, so the other one comes from the committed file
    committed = ROOT / "model" / f"params_{corner}.txt"
    if not committed.exists():
        raise BenchError(f"{committed} is missing")
    params = folder / "params.txt"
    write_params(params, results, corner, read_params(committed), committed.relative_to(ROOT))
    if args.params:
        args.params.write_text(params.read_text())

    runner = ModelRunner(folder, params)
    figures = {}
    result = results[name]
    model_p1db, model_gain = model_sweep(runner, name)
    suffix = "" if name == "hi" else "_lo"
    for key, value in (
        (f"p1db_transistor{suffix}_dbm", result["p1db_dbm"]),
        (f"p1db_model{suffix}_dbm", model_p1db),
        (f"gain_transistor{suffix}_db", result["gain_db"]),
        (f"gain_model{suffix}_db", model_gain),
        (f"p1db_err{suffix}_db", abs(model_p1db - result["p1db_dbm"])),
        (f"gain_err{suffix}_db", abs(model_gain - result["gain_db"])),
        (f"tau{suffix}_ns", result["step"].tau_s * 1e9),
        (f"step_change{suffix}_pct", 100.0 * (result["step"].start / result["step"].final - 1.0)),
        (f"step_drift{suffix}_pct", result["drift"]),
        (f"fit_rms{suffix}_db", result["residual"]),
    ):
        figures[key] = value

    # Two-tone runs of the model, high range
    if name == "hi":
        for key, spacing in SPACINGS.items():
            figures[key], _ = im3_at_output(runner, result["rapp"].gain, result["step"].tau_s, spacing)

    for name, result in results.items():
        print(f"{name}: gain {result['rapp'].gain:.4g} V/V, sat {result['rapp'].sat:.4g} V, "
              f"smooth {result['rapp'].smooth:.3g}, alpha {result['saleh'].alpha:.4g}, "
              f"beta {result['saleh'].beta:.4g}, tau {result['step'].tau_s * 1e9:.3g} ns, "
              f"memory {result['memory']:.4g} /V^2")
        for level, power, phase in zip(result["pin"], result["pout"], result["phase"]):
            print(f"  point {level:g} dBm in, {power:.4f} dBm out, phase {math.degrees(phase):.3f} deg")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, EnvelopeError, OSError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
