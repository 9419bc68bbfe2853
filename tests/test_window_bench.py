# ----------------------------------------------------------------------------
# test_window_bench.py    flip finding and truth table of the window bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasurementError
from model.ngspice import SimulationError, read_table
from model.window_bench import (ACLK_PERIOD, AMP_TIMELINE, amp_table_errors, amplitude_figures, band_pct,
                                coarse_levels, envelope, fine_levels, flip_point, held_point, logic_levels,
                                ratio_at, table_errors)

EDGE_LOW, CENTRE, EDGE_HIGH = 0.712, 0.803, 0.891
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def ideal(vctrl, edge_low=EDGE_LOW, centre=CENTRE, edge_high=EDGE_HIGH):
    vctrl = np.asarray(vctrl)
    return ((vctrl > edge_high).astype(int), (vctrl > centre).astype(int), (vctrl < edge_low).astype(int))


# ============================================================================
# Logic levels
# ============================================================================

def test_levels_split_at_a_fifth_of_the_supply():
    bits = logic_levels([0.0, 0.3, 0.9, 1.5, 1.8], 1.8)
    assert bits.tolist() == [0, 0, -1, 1, 1]


def test_levels_reject_garbled_input():
    with pytest.raises(MeasurementError):
        logic_levels([0.0, float("nan")], 1.8)
    with pytest.raises(MeasurementError):
        logic_levels([], 1.8)
    with pytest.raises(MeasurementError):
        logic_levels([0.0, 1.8], 0.0)


# ============================================================================
# Flip points
# ============================================================================

def test_rising_flip_lies_between_the_bounding_decisions():
    vctrl = np.arange(0.70, 0.80, 0.01)
    bits = (vctrl > 0.743).astype(int)
    assert flip_point(vctrl, bits, rising=True) == pytest.approx(0.745, abs=1e-9)


def test_falling_flip_and_polarity():
    vctrl = np.arange(0.60, 0.70, 0.002)
    bits = (vctrl < 0.6512).astype(int)
    assert flip_point(vctrl, bits, rising=False) == pytest.approx(0.651, abs=1e-9)
    # read with the wrong polarity, the same output fits no step inside the range
    assert math.isnan(flip_point(vctrl, bits, rising=True))


def test_flip_ignores_decision_order_and_one_noisy_decision():
    vctrl = np.arange(0.80, 0.90, 0.01)
    bits = (vctrl > 0.855).astype(int)
    bits[2] = 1
    order = np.random.default_rng(1).permutation(vctrl.size)
    assert flip_point(vctrl[order], bits[order], rising=True) == pytest.approx(0.855, abs=1e-9)
    assert flip_point(vctrl[::-1], bits[::-1], rising=True) == pytest.approx(0.855, abs=1e-9)


def test_output_that_never_flips_gives_nan():
    vctrl = np.linspace(0.4, 1.4, 11)
    assert math.isnan(flip_point(vctrl, np.zeros(11, dtype=int)))
    assert math.isnan(flip_point(vctrl, np.ones(11, dtype=int), rising=False))


def test_flip_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        flip_point([0.5, 0.6, 0.7], [0, 1])
    with pytest.raises(MeasurementError):
        flip_point([0.5, 0.6], [0, 2])
    with pytest.raises(MeasurementError):
        flip_point([0.5, float("inf")], [0, 1])
    with pytest.raises(MeasurementError):
        flip_point([0.5], [1])


# ============================================================================
# Truth table
# ============================================================================

def test_ideal_window_has_no_errors():
    vctrl = np.arange(0.40, 1.401, 0.005)
    hi, mid, lo = ideal(vctrl)
    assert table_errors(vctrl, hi, mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH) == 0


def test_each_wrong_decision_counts_once():
    vctrl = np.arange(0.40, 1.401, 0.005)
    hi, mid, lo = ideal(vctrl)
    hi[np.argmin(abs(vctrl - 1.2))] = 0
    mid[np.argmin(abs(vctrl - 0.5))] = 1
    lo[np.argmin(abs(vctrl - 0.5))] = 0
    lo[np.argmin(abs(vctrl - 0.75))] = -1
    assert table_errors(vctrl, hi, mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH) == 3


def test_decisions_at_the_resolution_of_an_edge_are_not_judged():
    vctrl = np.array([0.690, 0.700, 0.700, 0.702, 0.710, 0.806, 0.900])
    hi = np.array([0, 0, 0, 0, 0, 0, 1])
    mid = np.array([0, 0, 0, 0, 0, 1, 1])
    lo = np.array([1, 0, 1, 0, 0, 0, 0])
    assert table_errors(vctrl, hi, mid, lo, 0.700, CENTRE, EDGE_HIGH, tolerance=0.001) == 0
    assert table_errors(vctrl, hi, mid, lo, 0.700, CENTRE, EDGE_HIGH) == 1
    lo[3] = 1
    assert table_errors(vctrl, hi, mid, lo, 0.700, CENTRE, EDGE_HIGH, tolerance=0.001) == 1
    with pytest.raises(MeasurementError):
        table_errors(vctrl, hi, mid, lo, 0.700, CENTRE, EDGE_HIGH, tolerance=float("nan"))


def test_swapped_edges_are_caught():
    vctrl = np.arange(0.40, 1.401, 0.005)
    hi, mid, lo = ideal(vctrl, edge_low=EDGE_HIGH, edge_high=EDGE_LOW)
    found = [flip_point(vctrl, lo, rising=False), flip_point(vctrl, mid), flip_point(vctrl, hi)]
    assert found == pytest.approx([0.8925, 0.8025, 0.7125], abs=1e-6)
    assert table_errors(vctrl, hi, mid, lo, *found) == 1
    assert table_errors(vctrl, hi, mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH) == 36


def test_window_of_twice_the_width_is_off_the_table():
    vctrl = np.arange(0.40, 1.401, 0.005)
    hi, mid, lo = ideal(vctrl, edge_low=CENTRE - 0.18, edge_high=CENTRE + 0.18)
    errors = table_errors(vctrl, hi, mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH)
    assert errors == 2 * 18


def test_output_that_never_flips_adds_one():
    vctrl = np.arange(0.40, 1.401, 0.005)
    hi, mid, lo = ideal(vctrl)
    stuck = np.zeros_like(hi)
    high = flip_point(vctrl, stuck)
    assert math.isnan(high)
    # one for the missing flip and one for the order that can't hold without it
    assert table_errors(vctrl, stuck, mid, lo, EDGE_LOW, CENTRE, high) == 2
    assert table_errors(vctrl, stuck, mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH) == np.count_nonzero(hi)


def test_table_rejects_garbled_input():
    vctrl = np.arange(0.40, 1.401, 0.1)
    hi, mid, lo = ideal(vctrl)
    with pytest.raises(MeasurementError):
        table_errors(vctrl, hi[:-1], mid, lo, EDGE_LOW, CENTRE, EDGE_HIGH)
    with pytest.raises(MeasurementError):
        table_errors(vctrl, hi, mid * 3, lo, EDGE_LOW, CENTRE, EDGE_HIGH)


# ============================================================================
# Levels of the two runs
# ============================================================================

def test_coarse_levels_span_the_control_range():
    levels = coarse_levels(1.8)
    assert levels[0] == pytest.approx(0.40) and levels[-1] == pytest.approx(1.40)
    assert np.allclose(np.diff(levels), 0.02)


def test_fine_levels_surround_each_flip_in_ascending_order():
    levels = fine_levels([0.89, float("nan"), 0.71], 1.8)
    assert levels.size == 2 * 15
    assert levels[0] == levels[1] == pytest.approx(0.698)
    assert levels[2:15] == pytest.approx(np.arange(0.698, 0.7221, 0.002))
    assert levels[-1] == pytest.approx(0.902)
    assert fine_levels([float("nan")], 1.8).size == 0


# ============================================================================
# Amplitude comparators
# ============================================================================



def amplitude_record(edges, flip_high, flip_low, swap=False):
    """AMP_HI and AMP_LO as a latch would hold them after each clock edge."""
    time = np.linspace(0.0, edges[-1] + ACLK_PERIOD, 4001)
    ratio = ratio_at(edges)
    hi = (ratio > flip_high).astype(float) * VDD
    lo = (ratio < flip_low).astype(float) * VDD
    if swap:
        hi, lo = lo, hi
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 1)
    held_hi = np.where(time >= edges[0], hi[index], 0.0)
    held_lo = np.where(time >= edges[0], lo[index], 0.0)
    return {"time": time, "amp_hi": held_hi, "amp_lo": held_lo}


def bench_edges():
    stop = AMP_TIMELINE[-1][1]
    return 2e-9 + ACLK_PERIOD * np.arange(int((stop - 2e-9) / ACLK_PERIOD))


def test_envelope_and_ratio_follow_the_timeline():
    points = envelope()
    assert points[0] == (0.0, AMP_TIMELINE[0][2])
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    start, stop, first, last, _ = AMP_TIMELINE[1]
    assert ratio_at(0.5 * (start + stop)) == pytest.approx(0.5 * (first + last), abs=1e-3)
    with pytest.raises(ValueError):
        envelope(((0.0, 1e-7, 0.9, 0.9, "below"), (5e-8, 2e-7, 1.0, 1.0, "inside")))


def test_held_points_skip_ramps_and_settling():
    names = held_point([10e-9, 30e-9, 100e-9, 230e-9, 300e-9, 420e-9])
    assert names == [None, "below", None, "inside", None, "above"]


def test_band_pct_sign_and_scale():
    assert band_pct(1.035) == pytest.approx(3.5)
    assert band_pct(0.965) == pytest.approx(-3.5)
    assert math.isnan(band_pct(float("nan")))


def test_figures_of_an_ideal_pair_of_comparators():
    edges = bench_edges()
    figures = amplitude_figures(amplitude_record(edges, 1.03, 0.96), edges, VDD)
    assert figures["amp_table_errors"] == 0
    step = 0.06 / 7
    assert figures["amp_hi_pct"] == pytest.approx(3.0, abs=100 * step / 2 + 1e-6)
    assert figures["amp_lo_pct"] == pytest.approx(-4.0, abs=100 * step / 2 + 1e-6)


def test_unequal_thresholds_in_both_orders():
    edges = bench_edges()
    narrow = amplitude_figures(amplitude_record(edges, 1.02, 0.98), edges, VDD)
    wide = amplitude_figures(amplitude_record(edges, 1.05, 0.95), edges, VDD)
    assert narrow["amp_hi_pct"] < wide["amp_hi_pct"]
    assert narrow["amp_lo_pct"] > wide["amp_lo_pct"]


def test_swapped_outputs_break_the_truth_table():
    edges = bench_edges()
    figures = amplitude_figures(amplitude_record(edges, 1.03, 0.96, swap=True), edges, VDD)
    assert figures["amp_table_errors"] >= 4
    assert math.isnan(figures["amp_hi_pct"]) and math.isnan(figures["amp_lo_pct"])


def test_table_errors_count_each_wrong_held_decision():
    ratios = np.array([0.90, 0.90, 1.00, 1.10])
    points = ["below", "below", "inside", "above"]
    hi = np.array([0, 0, 0, 1])
    lo = np.array([1, 1, 0, 0])
    assert amp_table_errors(ratios, hi, lo, points, 1.035, 0.965) == 0
    lo[2] = 1
    assert amp_table_errors(ratios, hi, lo, points, 1.035, 0.965) == 1
    assert amp_table_errors(ratios, hi, lo, points, 0.965, 1.035) == 2
    assert amp_table_errors(ratios, hi, lo, points, float("nan"), 0.965) == 2
    assert amp_table_errors(ratios[:3], hi[:3], lo[:3], points[:3], 1.035, 0.965) == 2


def test_table_errors_reject_garbled_input():
    with pytest.raises(MeasurementError):
        amp_table_errors([0.9, 1.1], [0, 1], [1], ["below", "above"], 1.035, 0.965)
    with pytest.raises(MeasurementError):
        amp_table_errors([0.9, 1.1], [0, 1], [1, 0], ["below"], 1.035, 0.965)


def test_record_that_stops_early_fails():
    edges = bench_edges()
    record = amplitude_record(edges, 1.03, 0.96)
    short = {name: values[: values.size // 2] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        amplitude_figures(short, edges, VDD)


def test_output_between_levels_fails():
    edges = bench_edges()
    record = amplitude_record(edges, 1.03, 0.96)
    record["amp_hi"] = np.full(record["time"].size, 0.5 * VDD)
    figures = amplitude_figures(record, edges, VDD)
    assert figures["amp_table_errors"] > 0


def test_garbled_amplitude_file_fails():
    with pytest.raises((SimulationError, ValueError)):
        read_table(CASES / "amplitude_short_row.txt", ("amp_hi", "amp_lo", "ib"))
    with pytest.raises((SimulationError, OSError)):
        read_table(CASES / "amplitude_missing.txt", ("amp_hi", "amp_lo", "ib"))
