# ----------------------------------------------------------------------------
# test_tuning.py    band, AM-FM and window figures on known curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import tuning

GHZ = 1e9


# ============================================================================
# Bank coverage
# ============================================================================

def test_equal_bands_overlap_half_a_step():
    bottom = np.array([4.4, 4.3, 4.2, 4.1]) * GHZ
    result = tuning.band_edges(bottom, bottom + 0.15 * GHZ)
    assert result["f_low"] == pytest.approx(4.1 * GHZ)
    assert result["f_high"] == pytest.approx(4.55 * GHZ)
    assert result["overlap_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("narrow, code", [(1, 0), (2, 1)])
def test_least_overlap_is_picked_from_either_end(narrow, code):
    bottom = np.array([4.4, 4.3, 4.2]) * GHZ
    width = np.full(3, 0.15 * GHZ)
    width[narrow] = 0.12 * GHZ
    result = tuning.band_edges(bottom, bottom + width)
    step = 0.5 * (0.1 + (0.1 + 0.03 if narrow == code + 1 else 0.1 - 0.03)) * GHZ
    expected = 100 * ((bottom[code + 1] + width[code + 1]) - bottom[code]) / step
    assert result["overlap_code"] == code
    assert result["overlap_pct"] == pytest.approx(expected)
    assert result["overlap_pct"] < 30


def test_bands_that_do_not_meet_give_negative_overlap():
    bottom = np.array([4.4, 4.2]) * GHZ
    result = tuning.band_edges(bottom, bottom + 0.1 * GHZ)
    assert result["overlap_pct"] == pytest.approx(-50.0)


def test_bank_step_takes_the_larger_neighbour():
    bottom = np.array([4.5, 4.4, 4.2]) * GHZ
    top = bottom + 0.1 * GHZ
    expected = 0.5 * (4.4 / 4.2 + 4.5 / 4.3) - 1
    assert tuning.step_fraction(bottom, top, 1) == pytest.approx(expected)
    assert tuning.step_fraction(bottom, top, 0) == pytest.approx(0.5 * (4.5 / 4.4 + 4.6 / 4.5) - 1)


@pytest.mark.parametrize("bottom, top", [
    ([4.3e9, 4.4e9], [4.45e9, 4.55e9]),              # code 1 faster than code 0
    ([4.4e9, 4.3e9], [4.3e9, 4.45e9]),               # a band falling with VCTRL
    ([4.4e9, 4.3e9, 4.2e9], [4.5e9, 4.4e9]),         # lengths differ
    ([4.4e9, float("nan")], [4.5e9, 4.4e9]),
    ([4.4e9], [4.5e9]),
    (["fast", "slow"], [4.5e9, 4.4e9]),
    (None, [4.5e9, 4.4e9]),
])
def test_garbled_bands_raise(bottom, top):
    with pytest.raises(tuning.TuningError):
        tuning.band_edges(bottom, top)


# ============================================================================
# AM-FM and crossing
# ============================================================================

VCTRL = np.array([0.6, 0.7, 0.8, 0.9, 1.0])
NOMINAL = np.full(5, 4.0 * GHZ)


def test_linear_drift_is_removed():
    drift = 4e6 * np.arange(5)
    segments = [[frequency + shift] for frequency, shift in zip((4.0e9, 3.998e9, 4.0e9, 4.001e9, 4.0e9), drift)]
    minus, nominal, plus = (values[0] for values in tuning.drift_corrected(*segments))
    assert nominal == pytest.approx(4.008e9)
    assert minus / nominal - 1 == pytest.approx(-2e-3 / 4.004, rel=1e-3)
    assert plus / nominal - 1 == pytest.approx(1e-3 / 4.012, rel=1e-3)


def test_drift_with_missing_segment_raises():
    with pytest.raises(tuning.TuningError):
        tuning.drift_corrected([4e9, 4e9], [4e9, 4e9], [4e9], [4e9, 4e9], [4e9, 4e9])


def test_am_fm_counts_only_points_inside_the_window():
    minus = NOMINAL * (1 - np.array([5e-4, 2e-4, 1e-4, 3e-4, 9e-4]))
    plus = NOMINAL * (1 + np.array([6e-4, 1e-4, 1e-4, 1e-4, 8e-4]))
    assert tuning.am_fm_pct(VCTRL, NOMINAL, minus, plus, 0.7, 0.9) == pytest.approx(0.03)


@pytest.mark.parametrize("minus_change, plus_change, expected", [(4e-4, 1e-4, 0.04), (1e-4, 4e-4, 0.04)])
def test_am_fm_takes_the_larger_of_either_step(minus_change, plus_change, expected):
    minus = NOMINAL * (1 - minus_change)
    plus = NOMINAL * (1 + plus_change)
    assert tuning.am_fm_pct(VCTRL, NOMINAL, minus, plus, 0.6, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_of_straight_curves(sign):
    spread = sign * 1e-3 * (VCTRL - 0.85)
    assert tuning.crossing(VCTRL, NOMINAL * (1 - spread), NOMINAL, NOMINAL * (1 + spread), 0.8) == pytest.approx(0.85)


def test_crossing_nearest_the_centre_of_two():
    spread = (VCTRL - 0.65) * (VCTRL - 0.95)
    for near, expected in ((0.7, 0.65), (0.9, 0.95)):
        assert tuning.crossing(VCTRL, NOMINAL * (1 - spread), NOMINAL, NOMINAL * (1 + spread), near) == \
            pytest.approx(expected, abs=0.02)


def test_curves_that_never_cross_raise():
    with pytest.raises(tuning.TuningError):
        tuning.crossing(VCTRL, NOMINAL * (1 - 1e-4), NOMINAL, NOMINAL * (1 + 1e-4), 0.8)


@pytest.mark.parametrize("edges", [(0.9, 0.7), (0.71, 0.79)])
def test_am_fm_with_a_bad_window_raises(edges):
    with pytest.raises(tuning.TuningError):
        tuning.am_fm_pct(VCTRL, NOMINAL, NOMINAL, NOMINAL, *edges)


def test_am_fm_with_falling_or_missing_points_raises():
    with pytest.raises(tuning.TuningError):
        tuning.am_fm_pct(VCTRL[::-1], NOMINAL, NOMINAL, NOMINAL, 0.7, 0.9)
    with pytest.raises(tuning.TuningError):
        tuning.am_fm_pct(VCTRL, NOMINAL[:4], NOMINAL, NOMINAL, 0.7, 0.9)


# ============================================================================
# Slope, lock point and window
# ============================================================================

LINE = 4.0 * GHZ + 200e6 * (VCTRL - 0.8)


def test_slope_of_a_line_and_a_parabola():
    assert tuning.slope(VCTRL, LINE, 0.8) == pytest.approx(200e6)
    parabola = 4.0 * GHZ + 300e6 * VCTRL ** 2
    assert tuning.slope(VCTRL, parabola, 0.75) == pytest.approx(450e6)


def test_lock_point_on_a_line():
    assert tuning.vctrl_at(VCTRL, LINE, 4.01 * GHZ) == pytest.approx(0.85)
    with pytest.raises(tuning.TuningError):
        tuning.vctrl_at(VCTRL, LINE, 4.1 * GHZ)
    with pytest.raises(tuning.TuningError):
        tuning.vctrl_at(VCTRL, LINE[::-1], 4.01 * GHZ)


def test_window_width_in_bank_steps():
    assert tuning.window_steps(VCTRL, LINE, 0.7, 0.9, 20e6) == pytest.approx(2.0)
    assert tuning.window_steps(VCTRL, LINE, 0.7, 0.8, 40e6) == pytest.approx(0.5)


@pytest.mark.parametrize("edges, step", [((0.9, 0.7), 20e6), ((0.5, 0.9), 20e6), ((0.7, 0.9), 0.0)])
def test_bad_window_or_step_raises(edges, step):
    with pytest.raises(tuning.TuningError):
        tuning.window_steps(VCTRL, LINE, *edges, step)


# ----------------------------------------------------------------------------
# The lock band's ranged search, as pll_trim_search makes it
# ----------------------------------------------------------------------------

def amplitude_reader(per_unit, low=0.95, high=1.05):
    """Flags of an amplitude per_unit * range * (24 + code), against a band of low to high."""
    scales = {0: 1.0, tuning.RANGE_LO: 0.5, tuning.RANGE_HI: 1.5}

    def read(word):
        amplitude = per_unit * scales[word & 0x60] * (24 + (word & 0x1F))
        return bool(amplitude > high), bool(amplitude < low)
    return read


def test_ranged_search_keeps_the_middle_range_inside():
    word, trials = tuning.ranged_trim_search(amplitude_reader(1 / 40))
    assert word == 16 and len(trials) == 1


def test_ranged_search_steps_up_for_a_weak_coil():
    # 66 units needed: past the 55 of the middle range, 44 of the high one
    word, trials = tuning.ranged_trim_search(amplitude_reader(1 / 66))
    assert word & 0x60 == tuning.RANGE_HI and 17 <= word & 0x1F <= 23
    assert trials[4][0] == 31 and trials[5][0] == tuning.RANGE_HI | 16


def test_ranged_search_steps_down_for_a_strong_coil():
    # 21.6 units: under the 24 of the middle range, 43 of the low one
    word, _ = tuning.ranged_trim_search(amplitude_reader(1 / 21.6))
    assert word & 0x60 == tuning.RANGE_LO and 16 <= word & 0x1F <= 22


def test_ranged_search_ends_at_an_end_code_out_of_every_range():
    word, trials = tuning.ranged_trim_search(amplitude_reader(1 / 200))
    assert word == tuning.RANGE_HI | 31 and len(trials) == 10
    word, _ = tuning.ranged_trim_search(amplitude_reader(1 / 5))
    assert word == tuning.RANGE_LO | 0


def test_tracking_steps_one_lsb_then_the_range():
    assert tuning.track_step(30, False, True) == 31
    assert tuning.track_step(31, False, True) == tuning.RANGE_HI | 13
    assert tuning.track_step(tuning.RANGE_HI | 31, False, True) is None
    assert tuning.track_step(tuning.RANGE_HI | 0, True, False) == 12
    assert tuning.track_step(0, True, False) == tuning.RANGE_LO | 24
    assert tuning.track_step(tuning.RANGE_LO | 0, True, False) is None
    assert tuning.track_step(tuning.RANGE_LO | 31, False, True) == 4
    assert tuning.track_step(12, False, False) is None


@pytest.mark.parametrize("word", [31, tuning.RANGE_HI | 0, 0, tuning.RANGE_LO | 31])
def test_range_remap_keeps_the_tail_within_one_unit(word):
    scales = {0: 1.0, tuning.RANGE_LO: 0.5, tuning.RANGE_HI: 1.5}
    high = (word & 0x1F) == 0
    following = tuning.track_step(word, high, not high)
    before = scales[word & 0x60] * (24 + (word & 0x1F))
    after = scales[following & 0x60] * (24 + (following & 0x1F))
    assert abs(after - before) <= 1.0
