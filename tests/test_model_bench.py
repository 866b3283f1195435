# ============================================================================
# tests/test_model_bench.py  model bench: waveforms, fit and Icarus runs
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model as bench  # noqa: E402
from measure.envelope import EnvelopeError, Rapp, Saleh, Step, dbm_to_peak, p1db, peak_to_dbm  # noqa: E402

def synthetic_waveform(rapp, saleh, folder):
    """v(rf_out) of a memoryless stage with known curves on the bench's own
    schedule, written as ngspice's wrdata would."""
    windows, edge, points, stop = bench.schedule()
    time = np.arange(0.0, stop, 1.0 / bench.FREQ / 32.0)
    emf = np.interp(time, [t for t, _ in points], [v for _, v in points])
    r_in = emf / 2.0
    value = rapp(r_in) * np.sin(2 * math.pi * bench.FREQ * time + saleh(r_in))
    path = folder / "sweep.txt"
    np.savetxt(path, np.column_stack([time, value]))
    return path


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1\n1e-12 not-a-number\n")
    with pytest.raises(bench.BenchError):
        bench.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_waveform(tmp_path / "sweep.txt")


def test_truncated_sweep_fails(tmp_path):
    path = synthetic_waveform(Rapp(18.0, 1.6, 1.4), Saleh(0.0, 0.0), tmp_path)
    time, value = bench.read_waveform(path)
    # cut inside the last level's window, ahead of the step response
    windows, *_ = bench.schedule()
    kept = time < windows[-1][1] + 0.5 * (windows[-1][2] - windows[-1][1])
    with pytest.raises(EnvelopeError):
        bench.sweep_points(time[kept], value[kept])


# ----------------------------------------------------------------------------
# Fit of a known stage
# ----------------------------------------------------------------------------

def test_known_stage_is_recovered(tmp_path):
    rapp, saleh = Rapp(18.0, 1.6, 1.4), Saleh(-20.0, 10.0)
    time, value = bench.read_waveform(synthetic_waveform(rapp, saleh, tmp_path))
    result = bench.characterise("hi", time, value)
    # 32 points a period read as straight segments lose 0.3% of amplitude,
    # as the simulator's own output does
    assert result["rapp"].gain == pytest.approx(18.0, rel=5e-3)
    assert result["rapp"].sat == pytest.approx(1.6, rel=0.03)
    assert result["rapp"].smooth == pytest.approx(1.4, rel=0.05)
    assert result["saleh"].alpha == pytest.approx(-20.0, rel=0.05)
    # a memoryless stage answers the step at once
    assert abs(result["step"].start / result["step"].final - 1.0) < 1e-3


def test_twice_the_saturation_is_seen(tmp_path):
    first = bench.characterise("hi", *bench.read_waveform(
        synthetic_waveform(Rapp(18.0, 0.8, 1.4), Saleh(0.0, 0.0), tmp_path)))
    second = bench.characterise("hi", *bench.read_waveform(
        synthetic_waveform(Rapp(18.0, 1.6, 1.4), Saleh(0.0, 0.0), tmp_path)))
    assert second["rapp"].sat / first["rapp"].sat == pytest.approx(2.0, rel=0.05)
    assert second["p1db_dbm"] - first["p1db_dbm"] == pytest.approx(6.02, abs=0.3)


# ----------------------------------------------------------------------------
# SystemVerilog model against the fitted curves
# ----------------------------------------------------------------------------

def known_results():
    results = {}
    for name, gain, sat in (("hi", 18.0, 1.6), ("lo", 10.0, 0.9)):
        results[name] = {"rapp": Rapp(gain, sat, 1.4), "saleh": Saleh(-20.0, 10.0),
                         "step": Step(30e-9, 1.0, 1.0), "memory": 0.0}
    return results


@pytest.mark.parametrize("name", ["hi", "lo"])
def test_model_follows_its_parameters(tmp_path, name):
    params = tmp_path / "params.txt"
    bench.write_params(params, known_results(), "test")
    runner = bench.ModelRunner(tmp_path, params)
    model_p1db, model_gain = bench.model_sweep(runner, name)

    rapp = known_results()[name]["rapp"]
    windows, _, _, _ = bench.schedule()
    levels = np.array([level for level, _, _ in windows], float)
    expected = p1db(levels, [peak_to_dbm(rapp(dbm_to_peak(level))) for level in levels])
    assert model_p1db == pytest.approx(expected[0], abs=0.01)
    assert model_gain == pytest.approx(expected[1], abs=0.01)


@pytest.mark.parametrize("fitted, kept", [("hi", "lo"), ("lo", "hi")])
def test_range_not_fitted_is_copied(tmp_path, fitted, kept):
    # unequal values in the two ranges, so a swap of the copied lines shows
    committed = tmp_path / "committed.txt"
    bench.write_params(committed, known_results(), "test")
    values = bench.read_params(committed)
    values[kept]["gain"] = 7.0

    params = tmp_path / "params.txt"
    fit = {fitted: dict(known_results()[fitted], rapp=Rapp(25.0, 1.2, 1.4))}
    bench.write_params(params, fit, "test", values, "committed.txt")
    written = bench.read_params(params)
    assert written[fitted]["gain"] == pytest.approx(25.0)
    assert written[kept]["gain"] == pytest.approx(7.0)
    assert written[kept]["tau_ns"] == pytest.approx(30.0)
    assert f"The {kept} range lines are copied from committed.txt" in params.read_text()


def test_range_not_fitted_needs_its_lines(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.write_params(tmp_path / "params.txt", {"hi": known_results()["hi"]}, "test")


def test_model_refuses_a_missing_parameter(tmp_path):
    params = tmp_path / "params.txt"
    bench.write_params(params, known_results(), "test")
    params.write_text("\n".join(line for line in params.read_text().splitlines()
                                if "tau_ns" not in line or not line.startswith("lo")) + "\n")
    runner = bench.ModelRunner(tmp_path, params)
    with pytest.raises(bench.BenchError):
        bench.model_sweep(runner, "hi")


def test_cubic_two_tone_through_the_model(tmp_path):
    # A soft Rapp stage well below saturation: IM3 rises 2 dB for each dB of tone
    params = tmp_path / "params.txt"
    bench.write_params(params, known_results(), "test")
    runner = bench.ModelRunner(tmp_path, params)
    inputs = [dbm_to_peak(level) / 18.0 for level in (-14.0, -12.0)]
    tones, products = bench.two_tone_sweep(runner, inputs, 40e6, 30e-9, 1, "cubic")
    assert tones[1] - tones[0] == pytest.approx(2.0, abs=0.1)
    assert products[1] - products[0] == pytest.approx(4.0, abs=0.2)


@pytest.mark.parametrize("interval_ns", [3.0, 30.0])
def test_bias_lag_on_a_power_ramp(tmp_path, interval_ns):
    # With r^2 rising at a constant rate k, the settled bias state lags by
    # tau k, so the gain sits m tau k low whatever the sample interval
    results = known_results()
    results["hi"]["memory"] = 2.0
    params = tmp_path / "params.txt"
    bench.write_params(params, results, "test")
    runner = bench.ModelRunner(tmp_path, params)
    tau, rate = 30e-9, 0.02 / 3e-6
    times = np.arange(0.0, 3e-6, interval_ns * 1e-9)
    r = np.sqrt(rate * times)
    output = runner.run(f"ramp_{interval_ns:g}", r.astype(complex), interval_ns * 1e-9, 1)
    late = times > 20 * tau
    change = np.abs(output[late]) / results["hi"]["rapp"](r[late]) - 1.0
    assert change == pytest.approx(-2.0 * tau * rate, rel=0.02)
