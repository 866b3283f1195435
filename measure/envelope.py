# ============================================================================
# measure/envelope.py        tone, compression and model fits
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

Z0 = 50.0


class EnvelopeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def dbm_to_peak(dbm, impedance=Z0):
    return math.sqrt(2.0 * impedance * 1e-3 * 10.0 ** (dbm / 10.0))


def peak_to_dbm(volts, impedance=Z0):
    if volts <= 0.0:
        raise EnvelopeError(f"no signal ({volts:.3g} V) where a power is wanted")
    return 10.0 * math.log10(volts ** 2 / (2.0 * impedance) / 1e-3)


# ----------------------------------------------------------------------------
# Fundamental of a sampled waveform
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise EnvelopeError("waveform columns are missing or of unequal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise EnvelopeError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise EnvelopeError("waveform time runs backwards")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise EnvelopeError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, value


def phasor(time, value, freq, start, stop, points_per_period=64):
    """Complex amplitude A of v = Re(A exp(j w t)) + dc, by least squares over
    the window, after resampling the simulator's uneven steps."""
    time, value = _window(time, value, start, stop)
    periods = (stop - start) * freq
    count = max(int(round(periods * points_per_period)), 16)
    grid = np.linspace(start, stop, count, endpoint=False)
    samples = np.interp(grid, time, value)
    omega = 2.0 * math.pi * freq
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)])
    (c, s, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(c, -s)


def period_amplitudes(time, value, freq, start, stop):
    """Amplitude of each whole period from start; returns mid times and
    amplitudes."""
    period = 1.0 / freq
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 3:
        raise EnvelopeError("fewer than three periods in the step window")
    mids, amplitudes = [], []
    for index in range(count):
        begin = start + index * period
        mids.append(begin + period / 2.0)
        amplitudes.append(abs(phasor(time, value, freq, begin, begin + period)))
    return np.array(mids), np.array(amplitudes)


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def p1db(pin_dbm, pout_dbm):
    """Output power where the gain first falls 1 dB below that of the first
    point, interpolated between levels. Returns (p1db_dbm, gain_db)."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size < 3 or pin.shape != pout.shape:
        raise EnvelopeError("a power sweep needs three or more points of input and output")
    if np.any(np.diff(pin) <= 0):
        raise EnvelopeError("sweep input levels must rise")
    gain = pout - pin
    reference = gain[0]
    for index in range(1, pin.size):
        if gain[index] < reference - 1.0:
            above = gain[index - 1] - reference + 1.0
            below = gain[index] - reference + 1.0
            weight = above / (above - below)
            return pout[index - 1] + weight * (pout[index] - pout[index - 1]), reference
    raise EnvelopeError("the sweep never compresses by 1 dB")


# ----------------------------------------------------------------------------
# AM-AM, Rapp
# ----------------------------------------------------------------------------

@dataclass
class Rapp:
    gain: float     # V/V
    sat: float      # V at the output
    smooth: float   # p

    def __call__(self, r):
        r = np.asarray(r, dtype=float)
        linear = self.gain * r
        return linear / (1.0 + (linear / self.sat) ** (2.0 * self.smooth)) ** (1.0 / (2.0 * self.smooth))


def _golden(function, low, high, steps=60):
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2.0


def fit_rapp(r_in, r_out, max_compression_db=4.0):
    """Saturation and smoothness by least squares in dB over the points up to
    max_compression_db; for each pair the gain is the one that puts the curve
    through the first, smallest point exactly."""
    r_in = np.asarray(r_in, dtype=float)
    r_out = np.asarray(r_out, dtype=float)
    if r_in.size < 4 or r_in.shape != r_out.shape:
        raise EnvelopeError("an AM-AM fit needs four or more points")
    if np.any(r_in <= 0) or np.any(r_out <= 0) or not np.all(np.isfinite(r_out)):
        raise EnvelopeError("an AM-AM point has no signal")
    first_gain = r_out[0] / r_in[0]
    compression = 20.0 * np.log10(first_gain * r_in / r_out)
    used = compression <= max_compression_db
    if np.count_nonzero(compression[used] > 0.5) < 2:
        raise EnvelopeError("the sweep holds fewer than two compressed points")
    x, y = r_in[used], r_out[used]

    def gain_through_first(sat, smooth):
        ratio = (y[0] / sat) ** (2.0 * smooth)
        if ratio >= 1.0:
            return math.inf
        return y[0] / (1.0 - ratio) ** (1.0 / (2.0 * smooth)) / x[0]

    def error(sat, smooth):
        gain = gain_through_first(sat, smooth)
        if not math.isfinite(gain):
            return math.inf
        model = Rapp(gain, sat, smooth)(x)
        return float(np.sum((20.0 * np.log10(model / y)) ** 2))

    best = None
    for smooth in np.exp(np.linspace(math.log(0.4), math.log(12.0), 120)):
        sat = math.exp(_golden(lambda value: error(math.exp(value), smooth),
                               math.log(0.8 * y.max()), math.log(4.0 * y.max())))
        candidate = (error(sat, smooth), sat, smooth)
        if best is None or candidate[0] < best[0]:
            best = candidate
    return Rapp(gain_through_first(best[1], best[2]), best[1], best[2])


# ----------------------------------------------------------------------------
# AM-PM, Saleh
# ----------------------------------------------------------------------------

@dataclass
class Saleh:
    alpha: float    # rad/V^2
    beta: float     # 1/V^2

    def __call__(self, r):
        r = np.asarray(r, dtype=float)
        return self.alpha * r ** 2 / (1.0 + self.beta * r ** 2)


def unwrap_relative(phases):
    phases = np.unwrap(np.asarray(phases, dtype=float))
    return phases - phases[0]


def fit_saleh(r_in, phase):
    """alpha by linear least squares for each beta on a grid, phase relative
    to the first point."""
    r_in = np.asarray(r_in, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if r_in.size < 3 or r_in.shape != phase.shape or not np.all(np.isfinite(phase)):
        raise EnvelopeError("an AM-PM fit needs three or more points")
    best = None
    scale = 1.0 / max(r_in.max() ** 2, 1e-30)
    for beta in np.concatenate([[0.0], scale * np.exp(np.linspace(math.log(1e-3), math.log(1e3), 200))]):
        shape = r_in ** 2 / (1.0 + beta * r_in ** 2)
        alpha = float(np.dot(shape, phase) / np.dot(shape, shape))
        residual = float(np.sum((alpha * shape - phase) ** 2))
        if best is None or residual < best[0]:
            best = (residual, alpha, beta)
    return Saleh(best[1], float(best[2]))


# ----------------------------------------------------------------------------
# Envelope step
# ----------------------------------------------------------------------------

@dataclass
class Step:
    tau_s: float
    start: float    # amplitude just after the step
    final: float    # settled amplitude


def fit_step(time, amplitude):
    """a(t) = final + (start - final) exp(-t/tau), t from the step; tau on a
    log grid, the two amplitudes by linear least squares for each."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.size < 6 or time.shape != amplitude.shape or not np.all(np.isfinite(amplitude)):
        raise EnvelopeError("a step fit needs six or more amplitudes")
    span = time[-1] - time[0]
    best = None
    for tau in np.exp(np.linspace(math.log(span / 200.0), math.log(span * 3.0), 400)):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        (final, change), *_ = np.linalg.lstsq(basis, amplitude, rcond=None)
        residual = float(np.sum((basis @ np.array([final, change]) - amplitude) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, final + change, final)
    return Step(best[1], best[2], best[3])


def memory_coefficient(step, r_before, r_after):
    """Gain change per V^2 of unsettled bias state: a(0+)/a(inf) - 1 =
    memory * (r_before^2 - r_after^2)."""
    spread = r_before ** 2 - r_after ** 2
    if spread == 0.0 or step.final <= 0.0:
        raise EnvelopeError("the envelope step has no size")
    return (step.start / step.final - 1.0) / spread


# ----------------------------------------------------------------------------
# Two-tone intermodulation on a complex envelope
# ----------------------------------------------------------------------------

def tone_power(envelope, sample_rate, offset):
    """Power (W into 50 ohm) of the envelope's component at offset Hz, by a
    single-bin DFT; the record must hold a whole number of its periods."""
    envelope = np.asarray(envelope, dtype=complex)
    count = envelope.size
    cycles = offset * count / sample_rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise EnvelopeError(f"the record does not hold whole periods of {offset:.4g} Hz")
    index = np.arange(count)
    amplitude = np.sum(envelope * np.exp(-2j * math.pi * offset * index / sample_rate)) / count
    return abs(amplitude) ** 2 / (2.0 * Z0)


def im3_dbc(envelope, sample_rate, spacing):
    """Worse third-order product against the mean of the two tones, tones at
    +-spacing/2 about the carrier."""
    half = spacing / 2.0
    tones = [tone_power(envelope, sample_rate, offset) for offset in (-half, half)]
    products = [tone_power(envelope, sample_rate, offset) for offset in (-3 * half, 3 * half)]
    mean = sum(tones) / 2.0
    if mean <= 0.0:
        raise EnvelopeError("no tone power at the output")
    worst = max(products)
    if worst <= 0.0:
        return -300.0
    return 10.0 * math.log10(worst / mean)
