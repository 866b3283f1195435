# ============================================================================
# tests/test_modulation.py   DPSK bursts, EVM and adjacent-channel power
# ============================================================================

import math

import numpy as np
import pytest

from measure.modulation import (
    ModulationError,
    adjacent_dbc,
    dpsk_symbols,
    evm_pct,
    root_raised_cosine,
    shape,
)

SAMPLES = 16
RATE = 16e6


def burst(scheme="pi4dqpsk", count=600, seed=1):
    symbols = dpsk_symbols(scheme, count, seed)
    taps = root_raised_cosine(0.4, SAMPLES, 16)
    return symbols, taps, shape(symbols, taps, SAMPLES)


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

def test_phase_steps_of_each_scheme():
    for scheme, allowed in (("pi4dqpsk", {1, 3, 5, 7}), ("8dpsk", set(range(8)))):
        symbols = dpsk_symbols(scheme, 400, 7)
        steps = np.round(np.angle(symbols[1:] / symbols[:-1]) / (math.pi / 4)) % 8
        assert set(steps.astype(int)) == allowed


def test_symbol_stream_is_fixed_by_its_seed():
    assert np.array_equal(dpsk_symbols("8dpsk", 50, 3), dpsk_symbols("8dpsk", 50, 3))
    assert not np.array_equal(dpsk_symbols("8dpsk", 50, 3), dpsk_symbols("8dpsk", 50, 4))


def test_unknown_scheme_fails():
    with pytest.raises(ModulationError):
        dpsk_symbols("nokit", 10, 1)


# ----------------------------------------------------------------------------
# EVM
# ----------------------------------------------------------------------------

def test_evm_of_a_clean_burst_is_small():
    symbols, taps, wave = burst()
    assert evm_pct(wave, symbols, taps, SAMPLES, 20) < 0.5


def test_evm_ignores_gain_and_phase():
    symbols, taps, wave = burst()
    assert evm_pct(3.0 * np.exp(0.7j) * wave, symbols, taps, SAMPLES, 20) < 0.5


def test_evm_of_a_known_error():
    # 5% rms error on every symbol, added after the matched filter's peak
    symbols, taps, wave = burst(count=2000)
    generator = np.random.default_rng(5)
    noise = 0.05 * (generator.normal(size=symbols.size) + 1j * generator.normal(size=symbols.size)) / math.sqrt(2)
    assert evm_pct(shape(symbols + noise, taps, SAMPLES), symbols, taps, SAMPLES, 20) == pytest.approx(5.0, rel=0.1)


def test_evm_refuses_a_short_burst():
    symbols, taps, wave = burst()
    with pytest.raises(ModulationError):
        evm_pct(wave[: wave.size // 3], symbols, taps, SAMPLES, 20)


# ----------------------------------------------------------------------------
# Adjacent channels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", [-1, 1])
def test_adjacent_channel_finds_a_tone_on_either_side(side):
    time = np.arange(16384) / RATE
    wave = np.exp(2j * math.pi * 0.1e6 * time) + 0.1 * np.exp(2j * math.pi * side * 1.1e6 * time)
    assert adjacent_dbc(wave, RATE, 1e6) == pytest.approx(-20.0, abs=0.3)
    assert adjacent_dbc(wave, RATE, 2e6) < -50


def test_adjacent_channel_of_the_shaped_burst():
    # root-raised cosine 0.4 at 1 Msym/s spills into the 1 MHz channels only
    symbols, taps, wave = burst(count=2000)
    first = adjacent_dbc(wave, RATE, 1e6)
    assert -30 < first < -10
    assert adjacent_dbc(wave, RATE, 2e6) < first - 20


def test_adjacent_channel_refuses_a_short_record():
    with pytest.raises(ModulationError):
        adjacent_dbc(np.ones(100, complex), RATE, 1e6)
