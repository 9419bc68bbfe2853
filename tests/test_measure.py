# ----------------------------------------------------------------------------
# test_measure.py    waveform and loop measurements on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import (MeasurementError, crossings, first_correction_sign, frequency, paired_difference,
                           phase_record, settle_time, slips, step_error_pct, vco_periods_per_feedback)

PS = 1e-12
NS = 1e-9

F_REF      = 125e6
T_REF      = 1 / F_REF
T_VCO      = T_REF / 32
DIVIDER_PS = 500


def first_order_response(step, cycles, cycles_per_tau=4.0):
    return step * (1 - np.exp(-np.arange(cycles) / cycles_per_tau))


def trapezoid(time, period, delay, edge=100 * PS):
    """Square wave from 0 to 1 with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    return np.where(phase < period / 4 * 3, rise - fall, np.clip((phase - period) / edge + 0.5, 0, 1))


# ============================================================================
# Crossings and frequency
# ============================================================================

@pytest.mark.parametrize("phase_deg", [0.0, 70.0, -120.0])
def test_sine_crossings_and_frequency(phase_deg):
    time = np.arange(0, 80 * NS, 1 * PS)
    phase = np.radians(phase_deg)
    value = np.sin(2 * np.pi * F_REF * time + phase)

    first_rise = np.mod(-phase / (2 * np.pi), 1) / F_REF
    first_fall = np.mod(0.5 - phase / (2 * np.pi), 1) / F_REF
    rise, fall = crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")
    assert rise[0] == pytest.approx(first_rise, abs=0.1 * PS)
    assert fall[0] == pytest.approx(first_fall, abs=0.1 * PS)
    assert np.allclose(np.diff(rise), T_REF, atol=0.1 * PS)
    assert crossings(time, value, 0.0, "both").size == rise.size + fall.size
    assert frequency(time, value, 0.0) == pytest.approx(F_REF, rel=1e-6)
    assert frequency(time, value, 0.0, edge="fall") == pytest.approx(F_REF, rel=1e-6)


def test_square_crossings_rise_and_fall_apart():
    time = np.arange(0, 40 * NS, 2 * PS)
    value = 1.8 * trapezoid(time, 1 / 250e6, 1 * NS)

    rise, fall = crossings(time, value, 0.9, "rise"), crossings(time, value, 0.9, "fall")
    assert rise[:3] == pytest.approx([1 * NS, 5 * NS, 9 * NS], abs=0.1 * PS)
    assert fall[:3] == pytest.approx([3 * NS, 7 * NS, 11 * NS], abs=0.1 * PS)
    assert frequency(time, value, 0.9, start=4 * NS, stop=30 * NS) == pytest.approx(250e6, rel=1e-6)


def test_crossings_reject_garbled_waveforms():
    time = np.arange(0, 10 * NS, 10 * PS)
    value = np.sin(2 * np.pi * F_REF * 4 * time)
    with pytest.raises(MeasurementError):
        crossings(time, value[:-1], 0.0)
    with pytest.raises(MeasurementError):
        crossings(time[::-1], value, 0.0)
    with pytest.raises(MeasurementError):
        crossings(time, np.where(time > 5 * NS, np.nan, value), 0.0)
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.0, edge="up")
    with pytest.raises(MeasurementError):
        frequency(time, value, 2.0)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.0, start=9 * NS)


# ============================================================================
# Phase record from crossings
# ============================================================================

@pytest.mark.parametrize("lag_ps", [300.0, -300.0, 1500.0])
def test_phase_record_sign_from_square_waves(lag_ps):
    time = np.arange(0, 60 * NS, 5 * PS)
    reference = crossings(time, 1.8 * trapezoid(time, T_REF, 2 * NS), 0.9)
    feedback = crossings(time, 1.8 * trapezoid(time, T_REF, 2 * NS + lag_ps * PS), 0.9)

    record = phase_record(reference[1:-1], feedback)
    assert record == pytest.approx(np.full(record.size, lag_ps * PS), abs=0.1 * PS)


def test_phase_record_picks_nearest_edge_in_both_orders():
    reference = np.arange(5) * T_REF
    early = phase_record(reference, np.concatenate(([-T_REF], reference - 1 * NS, [5 * T_REF])))
    late = phase_record(reference, np.concatenate(([-T_REF], reference + 1 * NS, [5 * T_REF])))
    assert early == pytest.approx(np.full(5, -1 * NS), abs=1e-3 * PS)
    assert late == pytest.approx(np.full(5, 1 * NS), abs=1e-3 * PS)


def test_phase_record_rejects_bad_edges():
    reference = np.arange(6) * T_REF
    with pytest.raises(MeasurementError):
        phase_record(reference, reference[:3] + 100 * PS)
    with pytest.raises(MeasurementError):
        phase_record(reference, [])
    with pytest.raises(MeasurementError):
        phase_record(reference[::-1], reference)
    with pytest.raises(MeasurementError):
        phase_record(reference, np.where(reference > T_REF, np.nan, reference))
    with pytest.raises(MeasurementError):
        phase_record("garbled", reference)


# ============================================================================
# Paired records (DR-6)
# ============================================================================

def paired_runs(step, cycles, drift_step, drift_plain):
    reference = np.arange(cycles) * T_REF + 2 * NS
    drift = np.arange(cycles) * 1.0
    response = first_order_response(step, cycles)
    fb_step = reference + drift_step * drift + response
    fb_plain = reference + drift_plain * drift
    difference = paired_difference(phase_record(reference, fb_step), phase_record(reference, fb_plain))
    return difference, response


@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_common_drift_cancels(step):
    difference, response = paired_runs(step, 10, 10 * PS, 10 * PS)
    assert first_correction_sign(difference, step) == 1
    assert step_error_pct(difference, response, step) < 1.0


@pytest.mark.parametrize("drift_step, drift_plain", [(10 * PS, 0.0), (0.0, 10 * PS), (-10 * PS, 0.0)])
def test_drift_in_one_run_shows(drift_step, drift_plain):
    difference, response = paired_runs(100 * PS, 10, drift_step, drift_plain)
    assert step_error_pct(difference, response, 100 * PS) == pytest.approx(90.0, abs=0.01)


def test_own_reference_edges_give_phase_error():
    step, cycles = 100 * PS, 10
    reference = np.arange(cycles) * T_REF + 2 * NS
    response = first_order_response(step, cycles)
    error = paired_difference(phase_record(reference + step, reference + response), phase_record(reference, reference))
    assert error == pytest.approx(response - step, abs=1e-3 * PS)
    assert first_correction_sign(error, step) == 1


def test_paired_difference_order_and_bad_input():
    assert paired_difference([3.0, 5.0], [1.0, 1.0]) == pytest.approx([2.0, 4.0])
    assert paired_difference([1.0, 1.0], [3.0, 5.0]) == pytest.approx([-2.0, -4.0])
    for step_record, plain_record in (([1.0, 2.0, 3.0], [1.0, 2.0]), ([1.0, 2.0], [1.0, 2.0, 3.0]),
                                      ([1.0, np.nan], [1.0, 2.0]), ([], []), (None, [1.0]), ([[1.0]], [[1.0]])):
        with pytest.raises(MeasurementError):
            paired_difference(step_record, plain_record)


# ============================================================================
# VCO periods and slips (DR-9)
# ============================================================================

def loop_edges(response, alignment_ps, cycles, dropped_after=None):
    """VCO and FB edges of a loop whose FB edge k moves by response[k], and the
    plain reference edges, alignment_ps after a VCO edge.

    With dropped_after the divider takes one VCO period too few in that FB period.
    """
    knots = np.arange(cycles + 2) * T_REF
    shifts = np.concatenate((response, [response[-1]] * 2))
    vco = np.arange(-40, 32 * (cycles + 2)) * T_VCO
    vco = vco + np.interp(vco, knots, shifts, left=0.0)

    picks = 40 + 32 * np.arange(cycles + 1)
    if dropped_after is not None:
        picks[dropped_after + 1:] -= 1
    delay = 2 * T_VCO + alignment_ps * PS
    reference = np.arange(cycles) * T_REF + delay
    return vco, vco[picks] + delay, reference


@pytest.mark.parametrize("alignment_ps", [50, 140, 160, 240])
@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_no_slips_after_reference_step(alignment_ps, step):
    cycles = 10
    response = first_order_response(step, cycles, 3.0)
    vco, fb, reference = loop_edges(response, alignment_ps, cycles)
    vco_plain, fb_plain, _ = loop_edges(np.zeros(cycles), alignment_ps, cycles)

    assert np.all(vco_periods_per_feedback(fb, vco) == 32)
    difference = paired_difference(phase_record(reference, fb[:cycles]), phase_record(reference, fb_plain[:cycles]))
    assert difference == pytest.approx(response, abs=1e-3 * PS)
    assert slips(fb, vco) == 0
    assert slips(fb, vco, difference=difference, model=response, vco_period=T_VCO) == 0


@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_reference_edge_count_misreads_but_feedback_count_does_not(step):
    cycles = 10
    response = first_order_response(step, cycles, 3.0)
    misread = []
    for alignment_ps in (50, 140, 160, 240):
        vco, fb, reference = loop_edges(response, alignment_ps, cycles)
        stepped = np.concatenate(([reference[0] - T_REF], reference + step))
        misread.append(np.any(vco_periods_per_feedback(stepped, vco) != 32))
        assert slips(fb, vco) == 0
    assert any(misread) and not all(misread)


@pytest.mark.parametrize("alignment_ps", [50, 240])
@pytest.mark.parametrize("dropped_after", [0, 4, 9])
def test_dropped_vco_period_is_one_slip(alignment_ps, dropped_after):
    cycles = 10
    response = first_order_response(100 * PS, cycles, 3.0)
    vco, fb, reference = loop_edges(response, alignment_ps, cycles, dropped_after)

    counts = vco_periods_per_feedback(fb, vco)
    assert counts[dropped_after] == 31 and np.count_nonzero(counts != 32) == 1
    assert slips(fb, vco) == 1

    _, fb_plain, _ = loop_edges(np.zeros(cycles), alignment_ps, cycles)
    difference = paired_difference(phase_record(reference, fb[:cycles]), phase_record(reference, fb_plain[:cycles]))
    departed = cycles - dropped_after - 1
    assert slips(fb, vco, difference=difference, model=response) == 1 + departed


def test_period_counts_in_both_orders():
    vco = np.arange(200) * T_VCO
    assert list(vco_periods_per_feedback(vco[[0, 32, 63, 96, 129]], vco)) == [32, 31, 33, 33]
    assert list(vco_periods_per_feedback(vco[[0, 33, 66, 97, 129]], vco)) == [33, 33, 31, 32]
    assert slips(vco[[0, 32, 63, 96, 129]], vco) == 3
    assert slips(vco[[0, 32, 64, 96, 128]], vco, ratio=16) == 4


def test_departure_limit_is_half_a_vco_period():
    vco = np.arange(200) * T_VCO
    fb = vco[[0, 32, 64, 96]]
    model = np.zeros(6)
    for sign in (1, -1):
        difference = sign * np.array([0.0, 0.49, 0.51, 0.0, 0.0, 0.6]) * T_VCO
        assert slips(fb, vco, difference=difference, model=model) == 2
        assert slips(fb, vco, difference=model, model=difference) == 2
        assert slips(fb, vco, difference=difference, model=model, vco_period=2 * T_VCO) == 0


def test_slips_reject_bad_input():
    vco = np.arange(200) * T_VCO
    fb = vco[[0, 32, 64, 96]]
    with pytest.raises(MeasurementError):
        vco_periods_per_feedback(fb, vco[40:])
    with pytest.raises(MeasurementError):
        vco_periods_per_feedback(fb, vco[:90])
    with pytest.raises(MeasurementError):
        vco_periods_per_feedback(fb[:1], vco)
    with pytest.raises(MeasurementError):
        vco_periods_per_feedback(fb[::-1], vco)
    with pytest.raises(MeasurementError):
        slips(fb, vco, difference=np.zeros(3))
    with pytest.raises(MeasurementError):
        slips(fb, vco, difference=np.zeros(3), model=np.zeros(4))
    with pytest.raises(MeasurementError):
        slips(fb, vco, difference=np.zeros(3), model=np.zeros(3), vco_period=0.0)
    with pytest.raises(MeasurementError):
        slips(fb, vco, difference=[0.0, np.nan], model=np.zeros(2))


# ============================================================================
# First correction and step error
# ============================================================================

@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_first_correction_sign(step):
    towards = first_order_response(step, 8)
    assert first_correction_sign(towards, step) == 1
    assert first_correction_sign(-towards, step) == -1
    assert first_correction_sign(np.concatenate(([0.0, 0.0], towards)), step) == 1
    assert first_correction_sign(np.concatenate(([0.0, -np.sign(step) * 2 * PS], towards)), step) == -1
    assert first_correction_sign(np.concatenate(([0.0, -np.sign(step) * 0.5 * PS], towards)), step) == 1
    assert first_correction_sign(np.zeros(8), step) == 0
    assert first_correction_sign(np.full(8, 40 * PS), step) == 0


def test_first_correction_sign_rejects_bad_input():
    for difference, step in (([0.0], 1.0), ([0.0, np.nan], 1.0), ([0.0, 1.0], 0.0), ([0.0, 1.0], np.inf),
                             ([], 1.0), ([0.0, 1.0], "step")):
        with pytest.raises(MeasurementError):
            first_correction_sign(difference, step)


def test_step_error_picks_worst_cycle_in_both_orders():
    model = first_order_response(100 * PS, 10)
    for cycle, offset in ((1, 5 * PS), (8, -5 * PS), (9, 5 * PS)):
        measured = model.copy()
        measured[cycle] += offset
        measured[5] += 2 * PS
        assert step_error_pct(measured, model, 100 * PS) == pytest.approx(5.0)
        assert step_error_pct(model, measured, -100 * PS) == pytest.approx(5.0)
    assert step_error_pct(model[:6], np.concatenate((model, [1.0])), 100 * PS) == pytest.approx(0.0)


def test_step_error_rejects_bad_input():
    model = first_order_response(100 * PS, 10)
    for measured, reference, step in ((model, model, 0.0), (model, model, np.nan), ([], model, 1.0),
                                      (np.where(model > 50 * PS, np.nan, model), model, 1.0), (model, None, 1.0)):
        with pytest.raises(MeasurementError):
            step_error_pct(measured, reference, step)


# ============================================================================
# Settle time
# ============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    tau = 100 * NS
    time = np.arange(0, 1000 * NS, 1 * NS)
    error = sign * 1 * NS * np.exp(-time / tau)
    expected = tau * np.log(1 * NS / (80 * PS))

    assert settle_time(time, error, 80 * PS) == pytest.approx(expected, abs=0.05 * NS)
    assert settle_time(time, error, 80 * PS, start=100 * NS) == pytest.approx(expected - 100 * NS, abs=0.05 * NS)
    assert settle_time(time, error, 40 * PS) == pytest.approx(expected + tau * np.log(2), abs=0.05 * NS)


def test_settle_time_takes_last_excursion_in_both_orders():
    time = np.arange(0, 1000, 1.0) * NS
    for early, late in ((1 * NS, -50 * PS), (-50 * PS, 1 * NS)):
        error = np.zeros(time.size)
        error[100:200] = early
        error[400:420] = late
        expected = (419 + 1 - 40 * PS / abs(late)) * NS
        assert settle_time(time, error, 40 * PS) == pytest.approx(expected, abs=0.01 * NS)

    error = np.zeros(time.size)
    error[400:420] = 100 * PS
    assert settle_time(time, error, 40 * PS) == pytest.approx(419.6 * NS, abs=0.01 * NS)
    assert settle_time(time, np.zeros(time.size), 40 * PS) == 0.0


def test_settle_time_raises_when_never_settled():
    time = np.arange(0, 1000 * NS, 1 * NS)
    ringing = 200 * PS * np.sin(2 * np.pi * time / (50 * NS))
    with pytest.raises(MeasurementError):
        settle_time(time, ringing, 80 * PS)
    with pytest.raises(MeasurementError):
        settle_time(time, 1 * NS * np.exp(-time / (400 * NS)), 80 * PS)
    with pytest.raises(MeasurementError):
        settle_time(time, 1 * NS * np.exp(-time / (300 * NS)), 80 * PS)
    assert settle_time(time, 1 * NS * np.exp(-time / (300 * NS)), 80 * PS, hold_fraction=0.2) == \
        pytest.approx(300 * NS * np.log(12.5), abs=0.05 * NS)
    with pytest.raises(MeasurementError):
        settle_time(time, ringing, 0.0)
    with pytest.raises(MeasurementError):
        settle_time(time, ringing, 80 * PS, start=2000 * NS)
    with pytest.raises(MeasurementError):
        settle_time(time, ringing[:-1], 80 * PS)
    with pytest.raises(MeasurementError):
        settle_time(time, np.where(time > 500 * NS, np.nan, 0.0), 80 * PS)
