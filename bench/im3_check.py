#!/usr/bin/env python3
# ============================================================================
# bench/im3_check.py         model IM3 against a two-tone transistor run
# ============================================================================

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from measure.envelope import EnvelopeError, phasor  # noqa: E402

# ----------------------------------------------------------------------------
# Two-tone schedule
# ----------------------------------------------------------------------------
# The record holds one period of the 20 MHz grid that the tones and their
# third-order products lie on. The settling time is 2.3 times the longest
# memory time constant that the model bench fits (43 ns at ss_cold).

SETTLE_S = 100e-9
RECORD_S = 50e-9


def two_tone_source(tone_emf):
    lines = ["* Two tones, 50 ohm source"]
    lines.append(f"Vrf1 src mid sin(0 {tone_emf:.6g} {model.FREQ - model.TONE_SPACING / 2:.6g})")
    lines.append(f"Vrf2 mid 0 sin(0 {tone_emf:.6g} {model.FREQ + model.TONE_SPACING / 2:.6g})")
    return lines, SETTLE_S + RECORD_S


def transistor_two_tone(time, value):
    """Output power a tone (dBm) and IM3 (dBc) of the transistor run, from
    the phasors of the tones and products over the record."""
    start = SETTLE_S
    stop = start + RECORD_S
    power = {}
    for order in (-3, -1, 1, 3):
        freq = model.FREQ + order * model.TONE_SPACING / 2.0
        power[order] = abs(phasor(time, value, freq, start, stop)) ** 2 / 100.0
    tone = (power[-1] + power[1]) / 2.0
    return 10.0 * math.log10(tone / 1e-3), 10.0 * math.log10(max(power[-3], power[3]) / tone)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "im3_check")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise model.BenchError(f"{name} is not set; run the bench through signoff")

    # The model is the parameter set of this corner that make model commits,
    # so the fit of the model bench is not repeated here
    params = ROOT / "model" / f"params_{corner}.txt"
    if not params.exists():
        raise model.BenchError(f"{params} does not exist; make model writes it")
    hi = model.read_params(params)["hi"]
    runner = model.ModelRunner(folder, params)
    im3_model, tone_input = model.im3_at_output(runner, hi["gain"], hi["tau_ns"] * 1e-9,
                                                model.TONE_SPACING)

    # Transistors at the model's input for 0 dBm a tone
    source, stop = two_tone_source(2.0 * tone_input)
    tone_dbm, im3_transistor = transistor_two_tone(
        *model.simulate("two_tone_hi", "transistor two-tone", "hi", source, stop, folder))

    figures = {
        "tone_input_v": tone_input,
        "im3_model_dbc": im3_model,
        "tone_transistor_dbm": tone_dbm,
        "im3_transistor_dbc": im3_transistor,
        "im3_err_db": abs(im3_model - im3_transistor),
    }
    print(f"parameters: {params.relative_to(ROOT)}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, EnvelopeError, OSError, KeyError) as error:
        print(f"im3 check: error: {error}", file=sys.stderr)
        sys.exit(1)
