#!/usr/bin/env python3
# ============================================================================
# scripts/model_records.py   two-tone and modulation records of the model
# ============================================================================

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model as bench  # noqa: E402
from measure.envelope import dbm_to_peak  # noqa: E402
from measure.modulation import (  # noqa: E402
    ModulationError,
    adjacent_dbc,
    dpsk_symbols,
    evm_pct,
    root_raised_cosine,
    shape,
)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TONE_TARGETS_DBM = list(range(-10, 7))
SPACINGS = [("40 MHz", 40e6), ("1 MHz", 1e6)]
IM3_TARGET_DBC = -30.0

# Bluetooth EDR burst
SYMBOL_RATE = 1e6
SAMPLES_PER_SYMBOL = 16
ROLLOFF = 0.4
SPAN_SYMBOLS = 16
SYMBOLS = 2000
GUARD_SYMBOLS = 20
SCHEMES = [("pi/4-DQPSK", "pi4dqpsk", 11), ("8DPSK", "8dpsk", 12)]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Model bench at every corner
# ----------------------------------------------------------------------------

NEEDED = {"model": "im3_dbc", "model_lo": "p1db_err_lo_db", "im3_check": "im3_transistor_dbc"}


def run_bench(out, cores, name="model"):
    command = ["signoff", "sim", "signoff/dievra.toml", name, "--corner", ",".join(CORNERS),
               "--samples", "0", "--out", os.path.relpath(out, ROOT), "-j", str(cores)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "signoff_sim.log").write_text(result.stdout + result.stderr)
    runs = {}
    for corner in CORNERS:
        folder = out / "spec" / name / corner
        log = folder / "command.log"
        params = folder / "params.txt"
        figures = {}
        if log.exists():
            for line in log.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
        failure = None
        needed = NEEDED[name]
        if (name != "im3_check" and not params.exists()) or needed not in figures:
            tail = log.read_text().strip().splitlines()[-1:] if log.exists() else ["no log"]
            failure = f"no result (exit {result.returncode}): {' '.join(tail)}"
        runs[corner] = {"folder": folder, "params": params, "figures": figures, "failure": failure}
    return " ".join(command), runs


# ----------------------------------------------------------------------------
# Two-tone sweep
# ----------------------------------------------------------------------------

def im3_sweep(runner, params, range_name):
    gain = params[range_name]["gain"]
    tau_s = params[range_name]["tau_ns"] * 1e-9
    inputs = [dbm_to_peak(target) / gain for target in TONE_TARGETS_DBM]
    rows = []
    for label, spacing in SPACINGS:
        tone_dbm, products = bench.two_tone_sweep(runner, inputs, spacing, tau_s, bench.RANGES[range_name],
                                                  f"im3_{range_name}_{spacing / 1e6:g}mhz")
        rows.append((label, tone_dbm, products))
    return rows


def power_at_im3(tone_dbm, products, target=IM3_TARGET_DBC):
    for index in range(1, len(products)):
        if products[index - 1] <= target < products[index]:
            weight = (target - products[index - 1]) / (products[index] - products[index - 1])
            return tone_dbm[index - 1] + weight * (tone_dbm[index] - tone_dbm[index - 1])
    return None


# ----------------------------------------------------------------------------
# Modulated bursts
# ----------------------------------------------------------------------------

def modulated(runner, params, tone_dbm_at_target):
    """A burst whose mean output power equals that of the two tones at the
    IM3 target (one tone's power plus 3 dB), high range."""
    gain = params["hi"]["gain"]
    taps = root_raised_cosine(ROLLOFF, SAMPLES_PER_SYMBOL, SPAN_SYMBOLS)
    sample_rate = SYMBOL_RATE * SAMPLES_PER_SYMBOL
    mean_out = dbm_to_peak(tone_dbm_at_target + 10.0 * math.log10(2.0))
    rows = []
    for label, scheme, seed in SCHEMES:
        symbols = dpsk_symbols(scheme, SYMBOLS, seed)
        wave = shape(symbols, taps, SAMPLES_PER_SYMBOL)
        wave = wave * (mean_out / gain) / math.sqrt(np.mean(np.abs(wave[: SYMBOLS * SAMPLES_PER_SYMBOL]) ** 2))
        output = runner.run(f"burst_{scheme}", wave, 1.0 / sample_rate, 1)
        rows.append({
            "label": label,
            "seed": seed,
            "evm_in": evm_pct(wave, symbols, taps, SAMPLES_PER_SYMBOL, GUARD_SYMBOLS),
            "evm_out": evm_pct(output, symbols, taps, SAMPLES_PER_SYMBOL, GUARD_SYMBOLS),
            "acp1_in": adjacent_dbc(wave, sample_rate, 1e6),
            "acp1_out": adjacent_dbc(output, sample_rate, 1e6),
            "acp2_in": adjacent_dbc(wave, sample_rate, 2e6),
            "acp2_out": adjacent_dbc(output, sample_rate, 2e6),
        })
    return rows


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records over corners.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "model.rst")
    parser.add_argument("--cores", type=int, default=4)
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = arguments.out.resolve()
    runs_folder = out / "runs"
    runs_folder.mkdir(parents=True, exist_ok=True)
    command, runs = run_bench(runs_folder, arguments.cores)
    lo_command, lo_runs = run_bench(runs_folder, arguments.cores, "model_lo")
    command = f"{command}``, then ``{lo_command}"

    # Committed parameter files, one a corner, each range from its own bench
    for corner, run in runs.items():
        lo_run = lo_runs[corner]
        if run["failure"] is None and lo_run["failure"] is not None:
            run["failure"] = f"model_lo {lo_run['failure']}"
        if run["failure"] is not None:
            continue
        run["figures"].update(lo_run["figures"])
        merged = run["folder"] / "params_merged.txt"
        hi, lo = bench.read_params(run["params"]), bench.read_params(lo_run["params"])
        bench.write_params(merged, {}, corner, {"hi": hi["hi"], "lo": lo["lo"]},
                           "the model and model_lo bench runs")
        run["params"] = merged
        (ROOT / "model" / f"params_{corner}.txt").write_text(
            f"# Copied by scripts/model_records.py from the model and model_lo bench runs at {corner}.\n"
            + merged.read_text())

    # Two-tone transistor runs against the parameters just committed
    check_folder = out / "im3_check"
    check_folder.mkdir(parents=True, exist_ok=True)
    check_command, checks = run_bench(check_folder, arguments.cores, "im3_check")
    command = f"{command}``, then ``{check_command}"
    for corner, run in runs.items():
        if run["failure"] is None:
            if checks[corner]["failure"] is not None:
                run["failure"] = f"im3_check {checks[corner]['failure']}"
            else:
                run["figures"]["im3_transistor_dbc"] = checks[corner]["figures"]["im3_transistor_dbc"]

    sweeps, bursts, failures = {}, {}, []
    for corner, run in runs.items():
        if run["failure"] is not None:
            failures.append(f"{corner}: {run['failure']}")
            continue
        params = bench.read_params(run["params"])
        runner = bench.ModelRunner(run["folder"], run["params"])
        sweeps[corner] = {name: im3_sweep(runner, params, name) for name in ("hi", "lo")}
        label, tone_dbm, products = sweeps[corner]["hi"][0]
        level = power_at_im3(tone_dbm, products)
        if level is None:
            failures.append(f"{corner}: IM3 at 40 MHz never crosses {IM3_TARGET_DBC:g} dBc "
                            f"between {tone_dbm[0]:.1f} and {tone_dbm[-1]:.1f} dBm a tone")
            continue
        try:
            bursts[corner] = (level, modulated(runner, params, level))
        except ModulationError as error:
            failures.append(f"{corner}: modulated record failed ({error})")

    # Plot data at tt
    if "tt" in sweeps:
        lines = ["range,pout_tone_dbm,im3_40mhz_dbc,im3_1mhz_dbc"]
        for name in ("hi", "lo"):
            (_, tone_dbm, im3_40), (_, _, im3_1) = sweeps["tt"][name]
            for power, first, second in zip(tone_dbm, im3_40, im3_1):
                lines.append(f"{name},{power:.4f},{first:.4f},{second:.4f}")
        (out / "im3_sweep.csv").write_text("\n".join(lines) + "\n")

    write_record(arguments.record, started, command, runs, sweeps, bursts, failures)
    print(f"wrote {arguments.record}")
    return 1 if failures else 0


def write_record(path, started, command, runs, sweeps, bursts, failures):
    lines = [
        "..",
        "   Generated by scripts/model_records.py (make model); do not edit.",
        "",
        "Behavioural model records",
        "=========================",
        "",
        f"Run of {started}: ``{command}``, then the fitted model in Icarus Verilog "
        "(model/dievra_model.sv through bench/model_tb.sv). Each corner's parameters "
        "were fitted by the model bench to its own transistor sweep and envelope step "
        "on the extracted core (capacitance only) at 2.44 GHz, and are committed as "
        "model/params_CORNER.txt. Every figure below except those of section 1 comes from the model.",
        "",
        "1. Fit and agreement",
        "--------------------",
        "",
        "The table gives the model bench's figures at each corner. P1dB and gain "
        "are those of the transistor sweep and of the model on the same stepped "
        "drive, tau is the time constant fitted to the envelope step from -20 to "
        "-12 dBm input, and the step change is the output's first answer against "
        "its settled value. IM3 is that of two tones 40 MHz apart in the high "
        "range at the input where the model gives 0 dBm a tone, from the model "
        "and from one transient of the transistors at the same input.",
        "",
    ]
    header = ["Corner", "Range", "P1dB tr. dBm", "P1dB model dBm", "Gain tr. dB", "Gain model dB",
              "tau ns", "Step change %", "IM3 tr. dBc", "IM3 model dBc"]
    rows = []
    for corner, run in runs.items():
        figures = run["figures"]
        if run["failure"] is not None:
            rows.append([corner, "", "failed", "", "", "", "", "", "", ""])
            continue
        for name, suffix in (("hi", ""), ("lo", "_lo")):
            rows.append([corner, name,
                         f"{figures[f'p1db_transistor{suffix}_dbm']:.2f}",
                         f"{figures[f'p1db_model{suffix}_dbm']:.2f}",
                         f"{figures[f'gain_transistor{suffix}_db']:.2f}",
                         f"{figures[f'gain_model{suffix}_db']:.2f}",
                         f"{figures[f'tau{suffix}_ns']:.1f}",
                         f"{figures[f'step_change{suffix}_pct']:.2f}",
                         f"{figures['im3_transistor_dbc']:.2f}" if name == "hi" else "",
                         f"{figures['im3_dbc']:.2f}" if name == "hi" else ""])
    lines += table(header, rows) + [""]

    lines += [
        "2. Two-tone intermodulation",
        "---------------------------",
        "",
        "Two tones of equal input power drive the model, 40 MHz apart (2.42 and "
        "2.46 GHz) or 1 MHz apart about 2.44 GHz. The input steps are set so that "
        "the small-signal gain would give -10 to +6 dBm a tone at the output; the "
        "tables give the output power a tone that the model reaches and the worse "
        "third-order product against the mean tone.",
        "",
    ]
    for corner, ranges in sweeps.items():
        for name in ("hi", "lo"):
            (label_a, tone_a, im3_a), (label_b, tone_b, im3_b) = ranges[name]
            lines += [f"Corner {corner}, {'high' if name == 'hi' else 'low'} range:", ""]
            rows = [[f"{first_tone:.2f}", f"{first:.1f}", f"{second_tone:.2f}", f"{second:.1f}"]
                    for first_tone, first, second_tone, second in zip(tone_a, im3_a, tone_b, im3_b)]
            lines += table(["Tone dBm (40 MHz)", "IM3 dBc (40 MHz)", "Tone dBm (1 MHz)", "IM3 dBc (1 MHz)"],
                           rows) + [""]

    lines += [
        "3. Modulated bursts",
        "-------------------",
        "",
        f"Bursts of {SYMBOLS} symbols at 1 Msym/s, root-raised-cosine shaped "
        f"(roll-off {ROLLOFF}, {SPAN_SYMBOLS} symbols long), {SAMPLES_PER_SYMBOL} samples a symbol, "
        "pass through the model in the high range. The mean output power is "
        "that of the two 40 MHz tones where IM3 is -30 dBc (one tone's power plus "
        "3 dB). EVM is the RMS error after the matched filter against the sent "
        f"symbols, with one complex gain fitted and {GUARD_SYMBOLS} symbols left "
        "out at each end; it is not the differential EVM of the Bluetooth test "
        "specification. Adjacent-channel power is the worse of the two 1 MHz "
        "channels at the offset, against the 1 MHz main channel, from a "
        "Hann-windowed average spectrum. The input columns are the burst before "
        "the model, so that the regrowth is their difference. Note that at 1 MHz "
        "the channel takes in the burst's own spectrum, which reaches 0.7 MHz, "
        "so there the input and output agree and the 2 MHz channel is the one "
        "that shows distortion.",
        "",
    ]
    rows = []
    for corner, (level, results) in bursts.items():
        for result in results:
            rows.append([corner, result["label"], str(result["seed"]), f"{level + 3.01:.2f}",
                         f"{result['evm_in']:.2f}", f"{result['evm_out']:.2f}",
                         f"{result['acp1_in']:.1f}", f"{result['acp1_out']:.1f}",
                         f"{result['acp2_in']:.1f}", f"{result['acp2_out']:.1f}"])
    lines += table(["Corner", "Scheme", "Seed", "Pout dBm", "EVM in %", "EVM out %",
                    "ACP 1 MHz in dBc", "ACP 1 MHz out dBc", "ACP 2 MHz in dBc", "ACP 2 MHz out dBc"],
                   rows) + [""]

    lines += ["4. Failures", "-----------", ""]
    if failures:
        lines += ["The following runs failed and have no figures above:", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every run of this record completed.")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
