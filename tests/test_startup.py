# ----------------------------------------------------------------------------
# test_startup.py    start-up margin and growth readings of the oscillator bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import measure, vco_bench

L_TANK = 1e-9
C_TANK = 1.6e-12


def sweep(loss, gm, points=57):
    frequency = np.linspace(2.8e9, 5.6e9, points)
    omega = 2 * np.pi * frequency
    admittance = loss - 0.5 * gm + 1j * (omega * C_TANK - 1 / (omega * L_TANK))
    return frequency, admittance.real, admittance.imag


def test_margin_is_half_gm_over_loss():
    margin, resonance = vco_bench.resonance_margin(*sweep(3e-3, 12e-3), 12e-3)
    assert margin == pytest.approx(2.0, rel=1e-9)
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(L_TANK * C_TANK)), rel=2e-3)


def test_margin_under_one_is_read():
    margin, _ = vco_bench.resonance_margin(*sweep(4e-3, 6e-3), 6e-3)
    assert margin == pytest.approx(0.75, rel=1e-9)


def test_no_resonance_in_sweep_fails():
    frequency, real, imaginary = sweep(3e-3, 12e-3)
    with pytest.raises(measure.MeasurementError):
        vco_bench.resonance_margin(frequency, real, -np.abs(imaginary) - 1e-3, 12e-3)


def test_loss_below_zero_fails():
    frequency, real, imaginary = sweep(3e-3, 12e-3)
    with pytest.raises(measure.MeasurementError):
        vco_bench.resonance_margin(frequency, real, imaginary, 2e-3)


def envelope_run(envelope):
    time = np.arange(0.0, 25e-9, 5e-12)
    return time, envelope(time) * np.sin(2 * np.pi * 4e9 * time)


def test_growth_time_of_a_logistic_envelope():
    final, kick, rate = 0.38, 1e-3, 1e9
    envelope = lambda time: final / (1 + (final / kick - 1) * np.exp(-rate * time))
    time, half = envelope_run(envelope)
    reading = vco_bench.envelope_growth(time, half, 0.25e-9)
    expected = np.log(4 * (final / kick - 1)) / rate
    assert reading["final_v"] == pytest.approx(final, rel=5e-3)
    assert kick <= reading["kick_v"] <= kick * np.exp(rate * 0.35e-9)
    assert reading["time_s"] == pytest.approx(expected, abs=0.6e-9)


def test_ringing_that_dies_never_grows():
    time, half = envelope_run(lambda time: 1e-3 * np.exp(-time / 5e-9))
    assert vco_bench.envelope_growth(time, half, 0.25e-9)["time_s"] is None


def test_flat_envelope_reads_flat():
    final, kick, rate = 0.38, 1e-3, 1e9
    time, half = envelope_run(lambda time: final / (1 + (final / kick - 1) * np.exp(-rate * time)))
    assert abs(vco_bench.envelope_growth(time, half, 0.25e-9)["flat"]) < 0.005


def test_growing_envelope_is_not_flat():
    time, half = envelope_run(lambda time: 1e-3 * np.exp(time / 4e-9))
    assert vco_bench.envelope_growth(time, half, 0.25e-9)["flat"] > vco_bench.STARTUP_FLAT


def test_kicked_run_not_flat_runs_to_full_length(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_bench, "STARTUP_SHORT", 13e-9)
    time = np.arange(0.0, vco_bench.STARTUP_SHORT, 5e-12)
    half = 1e-3 * np.exp(time / 2e-9) * np.sin(2 * np.pi * 4e9 * time)
    monkeypatch.setattr(vco_bench, "tank_deck", lambda *arguments: "")
    monkeypatch.setattr(vco_bench, "_spice", lambda *arguments: {})
    monkeypatch.setattr(vco_bench, "_table", lambda folder, stop: {"time": time, "outp": half, "outn": -half})
    monkeypatch.setattr(vco_bench, "startup_growth_full", lambda corner, folder, *rest: {"full": str(folder)})
    reading = vco_bench.startup_growth(None, tmp_path, 31, 0.4, 16)
    assert reading == {"full": str(tmp_path / "full")}


def test_kicked_run_at_full_length_is_not_run_again(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_bench, "STARTUP_SHORT", vco_bench.STARTUP_STOP)
    time = np.arange(0.0, vco_bench.STARTUP_STOP, 5e-12)
    half = 1e-3 * np.exp(time / 2e-9) * np.sin(2 * np.pi * 4e9 * time)
    monkeypatch.setattr(vco_bench, "tank_deck", lambda *arguments: "")
    monkeypatch.setattr(vco_bench, "_spice", lambda *arguments: {})
    monkeypatch.setattr(vco_bench, "_table", lambda folder, stop: {"time": time, "outp": half, "outn": -half})
    monkeypatch.setattr(vco_bench, "startup_growth_full", lambda *arguments: pytest.fail("run twice"))
    reading = vco_bench.startup_growth(None, tmp_path, 31, 0.4, 16)
    assert reading["final_v"] > 0


def test_en_vco_source_high_low_and_rising():
    assert vco_bench.en_vco_source(1.8).split()[-1] == "1.8"
    assert vco_bench.en_vco_source(1.8, float("inf")).split()[-1] == "0"
    rising = vco_bench.en_vco_source(1.8, 0.0)
    assert rising.startswith("VENVCO ENVCO  0       PWL(0 0 ") and rising.endswith(" 1.8)")
