# ============================================================================
# tests/test_im3_check.py    two-tone figures of the transistor IM3 check
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import im3_check  # noqa: E402
import model  # noqa: E402


def two_tone_wave(tone_peak, product_peak):
    """Tones at +-20 MHz and their third-order products at +-60 MHz about
    2.44 GHz, on the bench's own schedule and step."""
    _, stop = im3_check.two_tone_source(1.0)
    step = 1.0 / (model.FREQ + 1.5 * model.TONE_SPACING) / 32.0
    time = np.append(np.arange(0.0, stop, step), stop)
    value = np.zeros_like(time)
    for order, peak in ((-3, product_peak), (-1, tone_peak), (1, tone_peak), (3, product_peak)):
        freq = model.FREQ + order * model.TONE_SPACING / 2.0
        value += peak * np.sin(2 * math.pi * freq * time + 0.3 * order)
    return time, value


def test_known_tones_and_products():
    # 0 dBm a tone into 50 ohm is 0.3162 V peak; products 30 dB below
    tone_peak = math.sqrt(2 * 50 * 1e-3)
    time, value = two_tone_wave(tone_peak, tone_peak * 10 ** (-30 / 20))
    tone_dbm, im3_dbc = im3_check.transistor_two_tone(time, value)
    assert tone_dbm == pytest.approx(0.0, abs=0.05)
    assert im3_dbc == pytest.approx(-30.0, abs=0.1)


def test_source_places_the_tones_about_the_carrier():
    lines, stop = im3_check.two_tone_source(0.5)
    assert stop == pytest.approx(im3_check.SETTLE_S + im3_check.RECORD_S)
    assert "2.42e+09" in lines[1] and "2.46e+09" in lines[2]
