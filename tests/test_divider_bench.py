# ----------------------------------------------------------------------------
# test_divider_bench.py    edge counting and judgement of the divider bench
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model.divider_bench import (chain_deck, causal_delay, capacitance, divides, duty_and_edges, edge_delay,
                                 input_periods_per_feedback, last_good, read_chain)
from model.measure import MeasurementError

CASES  = Path(__file__).parent / "cases"
PERIOD = 250e-12


def feedback_record(ratio=32, periods=9, delay=80e-12, period=PERIOD):
    inputs = np.arange(ratio * (periods + 2)) * period
    feedback = inputs[ratio // 2::ratio][:periods + 1] + delay
    return inputs, feedback


# ============================================================================
# Period counting
# ============================================================================

def test_counts_thirty_two_per_feedback_period():
    inputs, feedback = feedback_record()
    assert list(input_periods_per_feedback(feedback, inputs)) == [32] * 9


def test_counts_sixteen_when_feedback_runs_twice_as_fast():
    inputs, feedback = feedback_record(ratio=16)
    assert list(input_periods_per_feedback(feedback, inputs)) == [16] * 9


def test_counts_a_dropped_pulse():
    inputs, feedback = feedback_record()
    feedback = np.delete(feedback, 4)
    counts = input_periods_per_feedback(feedback, inputs)
    assert list(counts) == [32, 32, 32, 64, 32, 32, 32, 32]


def test_feedback_edge_on_an_input_edge_counts_once():
    inputs = np.arange(100) * PERIOD
    feedback = np.array([inputs[10], inputs[42], inputs[74]])
    assert list(input_periods_per_feedback(feedback, inputs)) == [32, 32]


@pytest.mark.parametrize("feedback, inputs", [
    ([1e-9, np.nan, 3e-9], np.arange(100) * PERIOD),
    ([3e-9, 2e-9, 4e-9], np.arange(100) * PERIOD),
    ([1e-9, 2e-9], []),
    ([1e-9, 2e-9], [[0.0, 1.0], [2.0, 3.0]]),
    ([1e-9, 40e-9], np.arange(100) * PERIOD),
    (["a", "b"], np.arange(100) * PERIOD),
])
def test_counting_garbled_edges_raises(feedback, inputs):
    with pytest.raises((MeasurementError, ValueError)):
        input_periods_per_feedback(feedback, inputs)


# ============================================================================
# Division verdict
# ============================================================================

def test_divides_when_every_period_holds_thirty_two():
    assert divides([31] + [32] * 6)


@pytest.mark.parametrize("counts", [
    [32] + [16] + [32] * 6,
    [32] * 7 + [16],
    [32] * 4 + [33] + [32] * 3,
    [32] + [64] * 6,
    [32] * 6,
    [],
])
def test_does_not_divide(counts):
    assert not divides(counts)


@pytest.mark.parametrize("counts", [[32, -1, 32], [[32, 32]], [32.0, 32.0, 32.0], ["32"]])
def test_garbled_counts_raise(counts):
    with pytest.raises(MeasurementError):
        divides(counts)


# ============================================================================
# Ladder
# ============================================================================

def test_ladder_stops_at_the_first_failure_in_either_order():
    rungs = [4.0e9, 4.2e9, 4.4e9, 4.6e9]
    assert last_good(rungs, [True, True, False, True]) == (4.2e9, 4.4e9)
    assert last_good(rungs, [True, False, True, True]) == (4.0e9, 4.2e9)
    assert last_good(rungs, [True, True, True, True]) == (4.6e9, None)
    assert last_good(rungs, [False, True, True, True]) == (None, 4.0e9)
    assert last_good(rungs, [False, True, True, True], good=3.9e9) == (3.9e9, 4.0e9)


@pytest.mark.parametrize("rungs, verdicts", [
    ([4e9, 5e9], [True]),
    ([], []),
    ([4e9, 5e9], [1, 0]),
    ([4e9, 4e9], [True, True]),
])
def test_ladder_garbled_raises(rungs, verdicts):
    with pytest.raises(MeasurementError):
        last_good(rungs, verdicts)


# ============================================================================
# Delay
# ============================================================================

def test_delay_modulo_the_input_period():
    inputs, feedback = feedback_record(delay=PERIOD + 80e-12)
    assert edge_delay(inputs, feedback, PERIOD) == pytest.approx(80e-12, abs=0.1e-12)


def test_delay_close_to_a_whole_period_is_not_split():
    inputs, feedback = feedback_record(delay=245e-12)
    feedback = feedback + np.where(np.arange(feedback.size) % 2, 8e-12, -8e-12)
    assert edge_delay(inputs, feedback, PERIOD) == pytest.approx(245e-12, abs=1e-12)


def test_scattered_delay_raises():
    inputs, feedback = feedback_record()
    feedback = feedback + np.where(np.arange(feedback.size) % 2, 0.0, 100e-12)
    with pytest.raises(MeasurementError):
        edge_delay(inputs, feedback, PERIOD)


def test_full_delay_walks_back_through_the_stages():
    inputs = np.arange(400) * PERIOD
    div2 = inputs[::2] + 40e-12
    middle = div2[::2] + 300e-12
    feedback = middle[::8] + 200e-12
    assert causal_delay([inputs, div2, middle, feedback]) == pytest.approx(540e-12, abs=0.1e-12)
    assert edge_delay(inputs, feedback[1:], PERIOD) == pytest.approx(40e-12, abs=0.1e-12)


def test_full_delay_without_a_cause_raises():
    inputs = np.arange(100) * PERIOD + 5e-9
    with pytest.raises(MeasurementError):
        causal_delay([inputs, np.array([1e-9, 2e-9, 3e-9])], skipped=0)


def test_full_delay_that_wanders_raises():
    inputs = np.arange(400) * PERIOD
    feedback = inputs[::32] + np.where(np.arange(13) % 2, 100e-12, 200e-12)
    with pytest.raises(MeasurementError):
        causal_delay([inputs, feedback])


@pytest.mark.parametrize("stages", [[np.arange(10) * PERIOD], [[0.0, np.nan], [1e-9]], [[0.0, 1e-9], []]])
def test_full_delay_garbled_raises(stages):
    with pytest.raises(MeasurementError):
        causal_delay(stages)


@pytest.mark.parametrize("inputs, feedback, period", [
    (np.arange(10) * PERIOD, [], PERIOD),
    (np.arange(10) * PERIOD, [1e-9], 0.0),
    (np.arange(10) * PERIOD + 1e-9, [0.5e-9], PERIOD),
    ([0.0, np.inf], [1e-9], PERIOD),
])
def test_delay_garbled_raises(inputs, feedback, period):
    with pytest.raises(MeasurementError):
        edge_delay(inputs, feedback, period)


# ============================================================================
# Duty, transitions and capacitance
# ============================================================================

def clock(duty, rise, fall, period=PERIOD, cycles=12, vdd=1.8):
    """Trapezoid whose 0-100 % edges last rise and fall, high for duty of the period between mid-rail points."""
    corners_t, corners_v = [], []
    for k in range(cycles):
        start = k * period
        corners_t += [start, start + rise, start + duty * period + (rise - fall) / 2,
                      start + duty * period + (rise + fall) / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.linspace(0, cycles * period, 20001)
    return time, np.interp(time, corners_t, corners_v)


def test_duty_and_transitions_known_answer():
    time, value = clock(duty=0.4, rise=50e-12, fall=100e-12)
    duty, rise, fall = duty_and_edges(time, value, 0.0, 1.8, start=2 * PERIOD)
    assert duty == pytest.approx(0.4, abs=0.002)
    assert rise == pytest.approx(30e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


def test_duty_of_the_complement():
    time, value = clock(duty=0.4, rise=50e-12, fall=100e-12)
    duty, rise, fall = duty_and_edges(time, 1.8 - value, 0.0, 1.8, start=2 * PERIOD)
    assert duty == pytest.approx(0.6, abs=0.002)
    assert rise == pytest.approx(60e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)


def test_duty_of_a_flat_line_raises():
    time = np.linspace(0, 3e-9, 1000)
    with pytest.raises(MeasurementError):
        duty_and_edges(time, np.full_like(time, 0.2), 0.0, 1.8, start=0.0)


def test_capacitance_known_answer_beside_a_resistor():
    frequency = 4e9
    time = np.linspace(0, 10 / frequency, 4001)
    omega = 2 * np.pi * frequency
    voltage = 1.8 + 0.25 * np.sin(omega * time)
    current = 12e-15 * 0.25 * omega * np.cos(omega * time) + (voltage - 1.8) / 2e3
    assert capacitance(time, voltage, current, frequency, 0.0) == pytest.approx(12e-15, rel=0.01)
    assert capacitance(time, voltage, -current, frequency, 0.0) == pytest.approx(-12e-15, rel=0.01)


def test_capacitance_without_a_whole_cycle_raises():
    time = np.linspace(0, 0.5e-9, 100)
    with pytest.raises(MeasurementError):
        capacitance(time, np.sin(time * 1e10), np.cos(time * 1e10), 1e9, 0.0)


# ============================================================================
# Simulator output
# ============================================================================

def test_chain_record_is_read(tmp_path):
    time = np.linspace(0, 8e-9, 8001)
    vin = np.sin(2 * np.pi * 4e9 * time - 0.3)
    fb = np.where(np.mod(time, 2e-9) < 1e-9, 0.0, 1.8)
    columns = [vin, fb, 1.8 + 0.25 * vin, 1e-4 * vin, vin, fb, fb, fb, fb]
    np.savetxt(tmp_path / "chain.txt", np.column_stack([part for column in columns for part in (time, column)]))
    inputs, feedback = read_chain(tmp_path, 1.8)
    assert inputs.size == 32
    assert feedback == pytest.approx([3e-9, 5e-9, 7e-9], abs=2e-12)
    stages = read_chain(tmp_path, 1.8, stages=True)
    assert len(stages) == 7
    assert stages[1].size == 24


def test_garbled_chain_record_raises():
    with pytest.raises(ValueError):
        read_chain(CASES / "divider_garbled", 1.8)


def test_missing_chain_record_raises(tmp_path):
    with pytest.raises(OSError):
        read_chain(tmp_path, 1.8)


# ============================================================================
# Bias of the chain deck
# ============================================================================

def _corner():
    from model import ngspice
    return ngspice.Corner(name="ss_cold", process="ss", vdd=1.71, temp=-40, res="high", cap="high",
                          header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))


def test_chain_deck_takes_its_bias_from_pll_bias():
    text = chain_deck(_corner(), 4.2e9, 0.36, 8, bias=True)
    assert "pll_bias" in text
    assert "xdiv2  vdd2  0 ckp ckn d2p d2n ib pll_div2" in text
    assert not any(line.split()[:1] == ["iib"] for line in text.splitlines())


def test_chain_deck_default_keeps_the_fixed_reference():
    text = chain_deck(_corner(), 4.2e9, 0.36, 8)
    assert "pll_bias" not in text
    assert any(line.split()[:3] == ["iib", "vddi", "ib"] for line in text.splitlines())
