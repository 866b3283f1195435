# ============================================================================
# measure/modulation.py      DPSK bursts, EVM and adjacent-channel power
# ============================================================================

import math

import numpy as np


class ModulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

# Phase steps of each scheme, in multiples of pi/4, indexed by the Gray-coded
# group of bits
STEPS = {
    "pi4dqpsk": [1, 3, -1, -3],
    "8dpsk":    [0, 1, 3, 2, 7, 6, 4, 5],
}


def dpsk_symbols(scheme, count, seed):
    if scheme not in STEPS:
        raise ModulationError(f"unknown scheme {scheme}")
    steps = np.array(STEPS[scheme])
    generator = np.random.default_rng(seed)
    groups = generator.integers(0, steps.size, size=count)
    phases = np.cumsum(steps[groups] * math.pi / 4.0)
    return np.exp(1j * phases)


# ----------------------------------------------------------------------------
# Pulse shaping
# ----------------------------------------------------------------------------

def root_raised_cosine(rolloff, samples_per_symbol, span_symbols):
    count = span_symbols * samples_per_symbol + 1
    t = (np.arange(count) - (count - 1) / 2.0) / samples_per_symbol
    taps = np.empty(count)
    for index, x in enumerate(t):
        if abs(x) < 1e-12:
            taps[index] = 1.0 - rolloff + 4.0 * rolloff / math.pi
        elif abs(abs(x) - 1.0 / (4.0 * rolloff)) < 1e-9:
            taps[index] = rolloff / math.sqrt(2.0) * (
                (1.0 + 2.0 / math.pi) * math.sin(math.pi / (4.0 * rolloff))
                + (1.0 - 2.0 / math.pi) * math.cos(math.pi / (4.0 * rolloff)))
        else:
            taps[index] = (math.sin(math.pi * x * (1.0 - rolloff))
                           + 4.0 * rolloff * x * math.cos(math.pi * x * (1.0 + rolloff))) / (
                math.pi * x * (1.0 - (4.0 * rolloff * x) ** 2))
    return taps / math.sqrt(np.sum(taps ** 2))


def shape(symbols, taps, samples_per_symbol):
    upsampled = np.zeros(symbols.size * samples_per_symbol, dtype=complex)
    upsampled[::samples_per_symbol] = symbols
    return np.convolve(upsampled, taps)


# ----------------------------------------------------------------------------
# EVM
# ----------------------------------------------------------------------------

def evm_pct(received, symbols, taps, samples_per_symbol, guard_symbols):
    """RMS error vector after the matched filter, against the sent symbols
    scaled by the one complex gain that fits best; guard symbols at each end
    are left out."""
    filtered = np.convolve(received, taps)
    delay = taps.size - 1
    picked = filtered[delay:delay + symbols.size * samples_per_symbol:samples_per_symbol]
    if picked.size != symbols.size:
        raise ModulationError("the received burst is shorter than the symbol stream")
    inner = slice(guard_symbols, symbols.size - guard_symbols)
    reference, measured = symbols[inner], picked[inner]
    if reference.size < 10:
        raise ModulationError("too few symbols left after the guards")
    gain = np.vdot(reference, measured) / np.vdot(reference, reference)
    error = measured - gain * reference
    return 100.0 * math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(gain * reference) ** 2))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def power_spectrum(envelope, sample_rate, segment=1024):
    """Welch average with a Hann window and half overlap; returns offsets in
    Hz and power per bin."""
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.size < 2 * segment:
        raise ModulationError("the burst is shorter than two spectrum segments")
    window = np.hanning(segment)
    total = np.zeros(segment)
    count = 0
    for start in range(0, envelope.size - segment + 1, segment // 2):
        spectrum = np.fft.fftshift(np.fft.fft(envelope[start:start + segment] * window))
        total += np.abs(spectrum) ** 2
        count += 1
    offsets = np.fft.fftshift(np.fft.fftfreq(segment, 1.0 / sample_rate))
    return offsets, total / count


def band_power(offsets, power, centre, width):
    chosen = (offsets >= centre - width / 2.0) & (offsets < centre + width / 2.0)
    if np.count_nonzero(chosen) < 4:
        raise ModulationError("a channel holds fewer than four spectrum bins")
    return float(np.sum(power[chosen]))


def adjacent_dbc(envelope, sample_rate, offset, width=1e6):
    """Worse of the two channels at +-offset against the main channel, all
    width wide."""
    offsets, power = power_spectrum(envelope, sample_rate)
    main = band_power(offsets, power, 0.0, width)
    if main <= 0.0:
        raise ModulationError("no power in the main channel")
    side = max(band_power(offsets, power, sign * offset, width) for sign in (-1, 1))
    return 10.0 * math.log10(max(side, 1e-300) / main)
