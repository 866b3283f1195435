# ============================================================================
# tests/test_envelope.py     tone, compression and model fits
# ============================================================================

import math

import numpy as np
import pytest

from measure.envelope import (
    EnvelopeError,
    Rapp,
    Saleh,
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
)

FREQ = 2.44e9


def uneven_sine(amplitude, phase, periods=6, dc=0.3, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, size=periods * 64) / (64 * FREQ)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time, dc + amplitude * np.cos(2 * math.pi * FREQ * time + phase)


# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

def test_phasor_recovers_amplitude_and_phase():
    time, value = uneven_sine(0.7, math.radians(30))
    result = phasor(time, value, FREQ, time[-1] - 4 / FREQ, time[-1])
    assert abs(result) == pytest.approx(0.7, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(30, abs=0.3)


def test_phasor_sign_of_phase():
    time, value = uneven_sine(0.7, math.radians(-30))
    result = phasor(time, value, FREQ, time[-1] - 4 / FREQ, time[-1])
    assert math.degrees(np.angle(result)) == pytest.approx(-30, abs=0.3)


def test_phasor_refuses_garbled_waveforms():
    time, value = uneven_sine(0.7, 0.0)
    value[10] = np.nan
    with pytest.raises(EnvelopeError):
        phasor(time, value, FREQ, 0.0, 4 / FREQ)
    with pytest.raises(EnvelopeError):
        phasor(time[:-5], value, FREQ, 0.0, 4 / FREQ)
    time, value = uneven_sine(0.7, 0.0)
    with pytest.raises(EnvelopeError):
        phasor(time, value, FREQ, 0.0, time[-1] + 1 / FREQ)


def test_period_amplitudes_follow_a_step():
    time = np.linspace(0, 20 / FREQ, 20 * 256)
    envelope = np.where(time < 10 / FREQ, 0.2, 0.5)
    _, amplitudes = period_amplitudes(time, envelope * np.sin(2 * math.pi * FREQ * time), FREQ,
                                      0.0, time[-1])
    assert amplitudes[:9] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[11:] == pytest.approx(0.5, rel=1e-3)


# ----------------------------------------------------------------------------
# Compression point and AM-AM
# ----------------------------------------------------------------------------

def rapp_sweep(gain=18.0, sat=1.5, smooth=2.0):
    levels = np.array([-36, -26, -20, -17, -15, -14, -13, -12, -11, -10, -9, -8, -7], float)
    r_in = np.array([dbm_to_peak(level) for level in levels])
    r_out = Rapp(gain, sat, smooth)(r_in)
    return levels, r_in, r_out


def rapp_p1db(gain, sat, smooth):
    # Closed form: compression of 1 dB where (G r / sat)^(2p) = 10^(2p/20) - 1
    linear = sat * (10 ** (2 * smooth / 20) - 1) ** (1 / (2 * smooth))
    return peak_to_dbm(linear / 10 ** (1 / 20))


def test_p1db_of_a_known_curve():
    levels, _, r_out = rapp_sweep()
    pout = np.array([peak_to_dbm(r) for r in r_out])
    found, gain = p1db(levels, pout)
    assert gain == pytest.approx(20 * math.log10(18.0), abs=1e-3)
    assert found == pytest.approx(rapp_p1db(18.0, 1.5, 2.0), abs=0.1)


def test_p1db_moves_with_twice_the_saturation():
    levels, _, low = rapp_sweep(sat=0.75)
    _, _, high = rapp_sweep(sat=1.5)
    first, _ = p1db(levels, [peak_to_dbm(r) for r in low])
    second, _ = p1db(levels, [peak_to_dbm(r) for r in high])
    assert second - first == pytest.approx(6.02, abs=0.3)


def test_p1db_refuses_a_sweep_without_compression():
    levels = np.arange(-30, -20, 1.0)
    with pytest.raises(EnvelopeError):
        p1db(levels, levels + 20)
    with pytest.raises(EnvelopeError):
        p1db(levels[::-1], levels + 20)


@pytest.mark.parametrize("sat, smooth", [(1.5, 2.0), (3.0, 2.0), (1.5, 4.0), (0.75, 1.0)])
def test_rapp_fit_recovers_its_parameters(sat, smooth):
    levels, r_in, r_out = rapp_sweep(gain=18.0, sat=sat, smooth=smooth)
    if sat > 2:
        r_in = r_in * 2
        r_out = Rapp(18.0, sat, smooth)(r_in)
    fitted = fit_rapp(r_in, r_out)
    assert fitted.gain == pytest.approx(18.0, rel=1e-3)
    assert fitted.sat == pytest.approx(sat, rel=0.03)
    assert fitted.smooth == pytest.approx(smooth, rel=0.05)


def test_rapp_fit_refuses_a_garbled_sweep():
    _, r_in, r_out = rapp_sweep()
    with pytest.raises(EnvelopeError):
        fit_rapp(r_in[:3], r_out[:3])
    bad = r_out.copy()
    bad[4] = np.nan
    with pytest.raises(EnvelopeError):
        fit_rapp(r_in, bad)
    with pytest.raises(EnvelopeError):
        fit_rapp(r_in[:4], 18 * r_in[:4])


# ----------------------------------------------------------------------------
# AM-PM
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, beta", [(0.4, 2.0), (-0.4, 2.0), (0.8, 4.0)])
def test_saleh_fit_recovers_its_parameters(alpha, beta):
    r_in = np.linspace(0.01, 0.3, 12)
    fitted = fit_saleh(r_in, Saleh(alpha, beta)(r_in))
    assert fitted.alpha == pytest.approx(alpha, rel=0.05)
    assert fitted.beta == pytest.approx(beta, rel=0.1)


# ----------------------------------------------------------------------------
# Envelope step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, final", [(0.9, 1.0), (1.1, 1.0)])
def test_step_fit_recovers_time_constant(start, final):
    time = np.linspace(3e-9, 80e-9, 180)
    amplitude = final + (start - final) * np.exp(-time / 17e-9)
    step = fit_step(time, amplitude)
    assert step.tau_s == pytest.approx(17e-9, rel=0.03)
    assert step.start == pytest.approx(start, rel=1e-3)
    assert step.final == pytest.approx(final, rel=1e-3)


def test_memory_coefficient_sign_and_size():
    time = np.linspace(3e-9, 80e-9, 180)
    step = fit_step(time, 1.0 + 0.1 * np.exp(-time / 17e-9))
    # a step up that starts 10% high means the settled bias lowers the gain
    assert memory_coefficient(step, 0.02, 0.05) == pytest.approx(0.1 / (0.02 ** 2 - 0.05 ** 2), rel=1e-2)
    with pytest.raises(EnvelopeError):
        memory_coefficient(step, 0.05, 0.05)


def test_step_fit_refuses_too_few_points():
    with pytest.raises(EnvelopeError):
        fit_step(np.arange(4.0), np.ones(4))


# ----------------------------------------------------------------------------
# Two-tone intermodulation
# ----------------------------------------------------------------------------

def test_im3_of_a_cubic():
    # y = x - c x |x|^2 on two tones of amplitude a gives products of c a^3
    # beside tones of a - 3 c a^3
    sample_rate, spacing, amplitude, cubic = 32 * 40e6, 40e6, 0.1, 2.0
    index = np.arange(256)
    x = amplitude * 2 * np.cos(math.pi * spacing * index / sample_rate)
    y = x - cubic * x * np.abs(x) ** 2
    expected = 20 * math.log10(cubic * amplitude ** 3 / (amplitude - 3 * cubic * amplitude ** 3))
    assert im3_dbc(y, sample_rate, spacing) == pytest.approx(expected, abs=0.01)


def test_im3_needs_whole_periods():
    sample_rate, spacing = 32 * 40e6, 40e6
    x = np.ones(100, complex)
    with pytest.raises(EnvelopeError):
        im3_dbc(x, sample_rate, spacing)
