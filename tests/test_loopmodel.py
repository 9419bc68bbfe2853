# ----------------------------------------------------------------------------
# test_loopmodel.py    loop model against hand results
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.linalg import expm

from model.loopmodel import (BOLTZMANN, LoopParameters, bandwidth_and_margin, continuous_step_response,
                             integrated_jitter, jitter_rms, leeson_dbc, open_loop_gain, output_phase_noise,
                             ref_spur_dbc, sampled_loop_gain, settle_model, step_response, vco_phase_noise_dbc)

# pytest.approx keeps an absolute floor of 1e-12 unless abs is given, which
# would pass any figure in seconds, so small figures set abs=0.
PS = 1e-12

C1 = 14.7e-12
PLAN = dict(icp_a=90e-6, r_ohm=27e3, c1_f=C1, c2_f=C1 / 24, kvco_hz_per_v=180e6, n=32, f_ref_hz=125e6,
            delay_s=1.2e-9)


def plan(**changes):
    return LoopParameters(**{**PLAN, **changes})


def hand_gain(p, f):
    """abs(G) from the pole-zero form, written out apart from the module."""
    w = 2 * math.pi * f
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    return (p.icp_a * p.kvco_hz_per_v / (p.n * (p.c1_f + p.c2_f) * w ** 2)
            * math.hypot(1, w * p.r_ohm * p.c1_f) / math.hypot(1, w * p.r_ohm * series))


def hand_margin(p, f):
    w = 2 * math.pi * f
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    return math.degrees(math.atan(w * p.r_ohm * p.c1_f) - math.atan(w * p.r_ohm * series)
                        - w * (p.delay_s + 0.5 / p.f_ref_hz))


# ============================================================================
# Bandwidth and phase margin
# ============================================================================

def test_plan_bandwidth_and_margin():
    p = plan()
    f_unity, margin = bandwidth_and_margin(p)

    assert f_unity == pytest.approx(2.08e6, rel=0.01)
    assert margin == pytest.approx(63.5, abs=0.3)
    assert hand_gain(p, f_unity) == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(hand_margin(p, f_unity), abs=1e-6)
    assert abs(open_loop_gain(p, f_unity)) == pytest.approx(1.0, rel=1e-6)


def test_delay_takes_its_phase():
    f_unity, margin = bandwidth_and_margin(plan())
    f_bare, margin_bare = bandwidth_and_margin(plan(delay_s=0.0))

    assert f_bare == pytest.approx(f_unity, rel=1e-9)
    assert margin_bare - margin == pytest.approx(360 * f_unity * 1.2e-9, abs=1e-6)
    assert margin_bare == pytest.approx(67.4 - 360 * f_unity * 4e-9, abs=0.1)


@pytest.mark.parametrize("changes", [dict(icp_a=45e-6), dict(kvco_hz_per_v=90e6)])
def test_half_gain_roughly_halves_bandwidth(changes):
    f_unity = bandwidth_and_margin(plan())[0]
    f_half = bandwidth_and_margin(plan(**changes))[0]

    # Below 5 fz the zero lifts the gain, so the ratio sits above one half.
    assert f_half / f_unity == pytest.approx(0.530, abs=0.005)
    assert hand_gain(plan(**changes), f_half) == pytest.approx(1.0, rel=1e-6)


def test_double_gain_and_double_n_cancel():
    assert bandwidth_and_margin(plan(icp_a=180e-6, n=64))[0] == pytest.approx(bandwidth_and_margin(plan())[0])


# ============================================================================
# Step response
# ============================================================================

@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_step_response_ends_at_step(step):
    response = step_response(plan(), step, 400)

    assert response[0] == 0.0
    assert np.sign(response[1]) == np.sign(step)
    assert response[-1] == pytest.approx(step, rel=1e-4, abs=0)
    assert response == pytest.approx(-step_response(plan(), -step, 400), rel=1e-9, abs=0)


def test_step_response_first_cycles_by_hand():
    p = plan(delay_s=0.0)
    response = step_response(p, 100 * PS, 3)

    # A short pulse puts Icp x step on C2 at the edge. VCTRL then relaxes
    # towards the shared value with R Cs, and the FB edge moves by the
    # integral of Kvco T / N times VCTRL over one period.
    kick = p.icp_a * 100 * PS
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    shared = kick / (p.c1_f + p.c2_f)
    relax = p.r_ohm * series
    period = 1 / p.f_ref_hz
    area = shared * period + (kick / p.c2_f - shared) * relax * (1 - math.exp(-period / relax))
    assert response[1] == pytest.approx(p.kvco_hz_per_v * period / p.n * area, rel=1e-9, abs=0)


@pytest.mark.parametrize("delay_s", [0.0, 1.2e-9, 9.2e-9])
def test_slow_loop_matches_continuous(delay_s):
    p = plan(icp_a=9e-6, c1_f=10 * C1, c2_f=10 * C1 / 24, delay_s=delay_s)
    sampled = step_response(p, 100 * PS, 400)
    continuous = continuous_step_response(p, 100 * PS, 400)

    assert bandwidth_and_margin(p)[0] == pytest.approx(208e3, rel=0.01)
    assert np.max(np.abs(sampled - continuous)) < 1 * PS


def test_plan_loop_near_continuous():
    sampled = step_response(plan(), 100 * PS, 100)
    continuous = continuous_step_response(plan(), 100 * PS, 100)
    assert np.max(np.abs(sampled - continuous)) < 10 * PS


def test_sampled_gain_carries_no_hold():
    f = np.array([1e5, 1e6, 2.08e6, 4e6])
    for delay_s in (1.2e-9, 9.2e-9):
        p = plan(delay_s=delay_s)
        ratio = sampled_loop_gain(p, f) / open_loop_gain(p, f)
        assert np.abs(ratio) == pytest.approx(np.ones(f.size), abs=2e-3)
        assert np.degrees(np.angle(ratio)) == pytest.approx(360 * f * 4e-9, abs=0.15)


def event_driven(p, cycles, reference_shift, vctrl_error_v, phase_error_s):
    """FB edge shifts of a loop whose pump conducts for the whole phase error,
    with FB edges found from the VCO phase rather than sampled."""
    period = 1 / p.f_ref_hz
    a = np.array([[-1 / (p.r_ohm * p.c1_f), 1 / (p.r_ohm * p.c1_f), 0, 0],
                  [1 / (p.r_ohm * p.c2_f), -1 / (p.r_ohm * p.c2_f), 0, 1 / p.c2_f],
                  [0, p.kvco_hz_per_v / p.n, 0, 0],
                  [0, 0, 0, 0]])

    def advance(state, current, duration):
        return (expm(a * duration) @ np.append(state, current))[:3] if duration > 0 else state

    # state: C1 and VCTRL voltages, FB phase lead in cycles
    state, now, shifts = np.array([vctrl_error_v, vctrl_error_v, -phase_error_s / period]), 0.0, []
    for cycle in range(cycles):
        edge = cycle * period - state[2] * period
        for _ in range(4):
            edge = cycle * period - advance(state, 0.0, edge - now)[2] * period
        shifts.append(edge - cycle * period)

        reference = cycle * period + reference_shift
        start, stop = min(reference, edge) + p.delay_s, max(reference, edge) + p.delay_s
        state = advance(state, 0.0, start - now)
        state = advance(state, p.icp_a if edge > reference else -p.icp_a, stop - start)
        now = stop
    return np.array(shifts)


@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_step_response_matches_real_pulse_widths(step):
    assert step_response(plan(), step, 20) == pytest.approx(event_driven(plan(), 20, step, 0.0, 0.0), abs=0.1 * PS)


def test_settle_model_matches_real_pulse_widths():
    # A 1 ns pulse is far from an impulse, so the model trails by a few ps.
    assert settle_model(plan(), 1e-9, -0.02, 20) == pytest.approx(event_driven(plan(), 20, 0.0, -0.02, 1e-9),
                                                                  abs=5 * PS)


def test_settle_model_by_linearity():
    p = plan()
    phase = settle_model(p, 1e-9, 0.0, 400)
    assert phase == pytest.approx(1e-9 - step_response(p, 1e-9, 400), abs=1e-18)
    assert abs(phase[-1]) < 1 * PS


@pytest.mark.parametrize("vctrl_error_v", [0.02, -0.02])
def test_settle_model_from_vctrl_offset(vctrl_error_v):
    p = plan()
    phase = settle_model(p, 0.0, vctrl_error_v, 400)

    # A faster VCO moves FB earlier over the first period before any pump pulse.
    period = 1 / p.f_ref_hz
    assert phase[1] == pytest.approx(-p.kvco_hz_per_v * vctrl_error_v * period ** 2 / p.n, rel=1e-9, abs=0)
    assert abs(phase[-1]) < 0.1 * PS


# ============================================================================
# Garbled parameters
# ============================================================================

@pytest.mark.parametrize("name", ["icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "f_ref_hz"])
@pytest.mark.parametrize("value", [-1.0, 0.0, float("nan"), float("inf"), "90u"])
def test_bad_parameter_raises(name, value):
    with pytest.raises(ValueError):
        plan(**{name: value})


@pytest.mark.parametrize("changes", [dict(delay_s=-1e-9), dict(delay_s=float("nan")), dict(n=32.5)])
def test_bad_delay_or_ratio_raises(changes):
    with pytest.raises(ValueError):
        plan(**changes)


def test_bad_call_raises():
    for call in (lambda: step_response(plan(), float("nan"), 10), lambda: step_response(plan(), 1e-10, 0),
                 lambda: step_response(plan(), 1e-10, 2.5), lambda: continuous_step_response(plan(), np.nan, 10),
                 lambda: open_loop_gain(plan(), [1e6, -1.0]),
                 lambda: settle_model(plan(), 1e-9, float("inf"), 10), lambda: open_loop_gain(plan(), [np.nan])):
        with pytest.raises(ValueError):
            call()


def test_loop_without_crossing_raises():
    with pytest.raises(ValueError):
        bandwidth_and_margin(plan(icp_a=1.0))


# ============================================================================
# Noise and spur estimates
# ============================================================================

def test_phase_noise_asymptotes():
    p = plan()
    low, high = np.array([1e4]), np.array([60e6])
    pump = 4e-23
    at_low = output_phase_noise(p, low, -106.0, pump, temperature_k=300.0, ref_pn_dbc=-150.0)
    at_high = output_phase_noise(p, high, -106.0, pump, temperature_k=300.0, ref_pn_dbc=-150.0)

    assert at_low["reference"][0] == pytest.approx(2e-15 * 32 ** 2, rel=0.01, abs=0)
    assert at_low["pump"][0] == pytest.approx(pump * (2 * math.pi * 32 / 90e-6) ** 2, rel=0.01, abs=0)
    resistor = 4 * BOLTZMANN * 300 * 27e3 * (2 * math.pi * C1 * 32 * 2 * math.pi * 1e4 / 90e-6) ** 2
    assert at_low["resistor"][0] == pytest.approx(resistor, rel=0.02, abs=0)
    assert at_high["vco"][0] == pytest.approx(2 * 10 ** -10.6 * (1e6 / 60e6) ** 2, rel=0.01, abs=0)
    assert at_low["vco"][0] < 1e-3 * 2 * 10 ** -10.6 * (1e6 / 1e4) ** 2


def test_integrated_jitter_known_densities():
    f = np.linspace(1e4, 1e6, 101)
    assert integrated_jitter(f, np.full(f.size, 1e-12), 4e9) == pytest.approx(
        math.sqrt(1e-12 * (1e6 - 1e4)) / (2 * math.pi * 4e9), rel=1e-9, abs=0)

    f = np.geomspace(1e6, 1e8, 4000)
    density = 2e-11 * (1e6 / f) ** 2
    assert integrated_jitter(f, density, 4e9) == pytest.approx(
        math.sqrt(2e-11 * 1e12 * (1e-6 - 1e-8)) / (2 * math.pi * 4e9), rel=1e-3, abs=0)


def test_jitter_adds_sources_in_power():
    p = plan()
    f = np.geomspace(10e3, 62.5e6, 4000)
    parts = output_phase_noise(p, f, -106.0, 1e-24)
    each = [integrated_jitter(f, density, 4e9) for density in parts.values()]
    total = jitter_rms(p, -106.0, 1e-24)

    assert total == pytest.approx(math.sqrt(sum(x ** 2 for x in each)), rel=1e-9, abs=0)
    assert 0.2 * PS < total < 1.0 * PS


def test_jitter_rejects_bad_input():
    for call in (lambda: jitter_rms(plan(), float("nan"), 1e-24), lambda: jitter_rms(plan(), -106.0, -1e-24),
                 lambda: jitter_rms(plan(), -106.0, 1e-24, f1_hz=1e6, f2_hz=1e5),
                 lambda: integrated_jitter([1e4, 1e5], [1.0], 4e9),
                 lambda: integrated_jitter([1e5, 1e4], [1.0, 1.0], 4e9)):
        with pytest.raises(ValueError):
            call()


def test_reference_spur():
    p = plan()
    assert ref_spur_dbc(p, ripple_v=0.011) == pytest.approx(20 * math.log10(180e6 * 0.011 / 250e6), abs=1e-9)
    assert ref_spur_dbc(p, ripple_v=0.011) == pytest.approx(-42.0, abs=0.1)
    assert ref_spur_dbc(p, ripple_v=0.022) - ref_spur_dbc(p, ripple_v=0.011) == pytest.approx(6.02, abs=0.01)

    charge = 2.25e-15
    ripple = 2 * charge * 125e6 / (2 * math.pi * 125e6 * C1 / 24)
    assert ref_spur_dbc(p, charge_per_cycle_c=charge) == pytest.approx(ref_spur_dbc(p, ripple_v=ripple), abs=0.05)
    assert ref_spur_dbc(p, charge_per_cycle_c=-charge) == ref_spur_dbc(p, charge_per_cycle_c=charge)

    for arguments in (dict(), dict(ripple_v=0.01, charge_per_cycle_c=1e-15), dict(ripple_v=0.0),
                      dict(ripple_v=float("nan"))):
        with pytest.raises(ValueError):
            ref_spur_dbc(p, **arguments)


def test_vco_phase_noise_matches_leeson_for_bare_tank():
    # Tank resistor noise alone, with the sine ISF of an ideal LC tank.
    capacitance, amplitude, resistance, f0 = 1.58e-12, 0.25, 275.0, 4e9
    noise = 4 * BOLTZMANN * 300 / resistance
    isf = 1 / math.sqrt(2)
    hajimiri = vco_phase_noise_dbc(1e6, isf, noise, capacitance, amplitude)
    leeson = leeson_dbc(1e6, f0, 2 * math.pi * f0 * resistance * capacitance, amplitude ** 2 / (2 * resistance), 1.0)

    assert hajimiri == pytest.approx(leeson, abs=0.01)
    assert hajimiri == pytest.approx(-116.1, abs=0.2)
    assert vco_phase_noise_dbc(1e6, 2 * isf, noise, capacitance, amplitude) - hajimiri == pytest.approx(6.02, abs=0.01)
    assert vco_phase_noise_dbc(1e6, [isf, isf], [noise, noise], capacitance, amplitude) - hajimiri == \
        pytest.approx(3.01, abs=0.01)
    assert vco_phase_noise_dbc(2e6, isf, noise, capacitance, amplitude) - hajimiri == pytest.approx(-6.02, abs=0.01)


def test_vco_phase_noise_rejects_bad_input():
    for call in (lambda: vco_phase_noise_dbc(1e6, [0.5, 0.5], [1e-23], 1e-12, 0.25),
                 lambda: vco_phase_noise_dbc(1e6, 0.5, -1e-23, 1e-12, 0.25),
                 lambda: vco_phase_noise_dbc(1e6, 0.0, 1e-23, 1e-12, 0.25),
                 lambda: vco_phase_noise_dbc(1e6, 0.5, 1e-23, 0.0, 0.25),
                 lambda: vco_phase_noise_dbc(0.0, 0.5, 1e-23, 1e-12, 0.25),
                 lambda: vco_phase_noise_dbc(1e6, float("nan"), 1e-23, 1e-12, 0.25),
                 lambda: leeson_dbc(1e6, 4e9, 0.0, 1e-4, 1.0)):
        with pytest.raises(ValueError):
            call()
