# ----------------------------------------------------------------------------
# test_band_choice.py    shared band choice and pll_top bias comparison
# ----------------------------------------------------------------------------

import pytest

from model import vco_bench


def entry(band, vlock):
    return {"band": band, "vctrl_v": vlock, "points_v": [], "frequency_hz": []}


# ============================================================================
# Nearest band
# ============================================================================

@pytest.mark.parametrize("order", [(9, 10, 11), (11, 10, 9)])
def test_nearest_band_in_either_order(order):
    locks = {9: 0.95, 10: 0.87, 11: 0.79}
    measured = {band: entry(band, locks[band]) for band in order}
    assert vco_bench.nearest_band(measured, 0.86) == (10, None)


def test_nearest_band_at_an_end_asks_for_the_next():
    measured = {band: entry(band, vlock) for band, vlock in ((9, 0.99), (10, 0.93), (11, 0.88))}
    assert vco_bench.nearest_band(measured, 0.83) == (11, 12)
    assert vco_bench.nearest_band(measured, 1.02) == (9, 8)


def test_nearest_band_stops_at_the_codes_ends():
    measured = {band: entry(band, vlock) for band, vlock in ((29, 0.99), (30, 0.93), (31, 0.88))}
    assert vco_bench.nearest_band(measured, 0.80) == (31, None)


def test_bands_without_a_lock_point_are_passed_over():
    measured = {9: entry(9, None), 10: entry(10, 0.90), 11: entry(11, None)}
    assert vco_bench.nearest_band(measured, 0.86) == (10, None)
    assert vco_bench.nearest_band({9: entry(9, None)}, 0.86) == (None, None)


# ============================================================================
# Choice
# ============================================================================

def fake_bands(monkeypatch, locks, seen):
    def lock_point(corner, folder, band, vcen, trim):
        seen.append(band)
        return entry(band, locks.get(band))
    monkeypatch.setattr(vco_bench, "band_lock_point", lock_point)


@pytest.mark.parametrize("guess", [12, 14, 16])
def test_choice_does_not_depend_on_the_guess(monkeypatch, guess):
    # lock points 76 mV apart, falling with the band code
    locks = {band: 0.90 - 0.076 * (band - 14) for band in range(32)}
    seen = []
    fake_bands(monkeypatch, locks, seen)
    chosen = vco_bench.choose_band(None, "unused", 0.88, 16, guess)
    assert chosen["band"] == 14
    assert chosen["vctrl_v"] == pytest.approx(0.90)
    assert chosen["vcen_v"] == 0.88 and chosen["steps_per_cycle"] == vco_bench.BAND_STEPS
    assert len(seen) == len(set(seen))


def test_choice_with_no_lock_point_raises(monkeypatch):
    fake_bands(monkeypatch, {}, [])
    with pytest.raises(vco_bench.BenchError):
        vco_bench.choose_band(None, "unused", 0.88, 16, 14)


# ============================================================================
# pll_top against the bench's deck
# ============================================================================

NAMES = vco_bench.BIAS_OUTPUTS


def own_and_top(scale=None):
    own = {f"ib_{name}": 20e-6 for name in NAMES}
    own.update(vcen_op=0.8700, vb_op=1.4400)
    top = {f"top_ib_{name}": 20e-6 * (scale or {}).get(name, 1.0) for name in NAMES}
    top.update(top_vcen=0.8685, top_vb=1.4430)
    return own, top


def test_top_differences_known_answer():
    own, top = own_and_top({"win": 0.97, "aux": 1.01})
    result = vco_bench.top_differences(own, top)
    assert result["top_vcen_diff_mv"] == pytest.approx(1.5)
    assert result["top_vb_diff_mv"] == pytest.approx(3.0)
    assert result["top_bias_diff_pct"] == pytest.approx(3.0)
    assert result["top_bias_worst"] == "win"


@pytest.mark.parametrize("first, second", [("cp", "aux"), ("aux", "cp")])
def test_top_differences_takes_the_worst_current_in_either_order(first, second):
    own, top = own_and_top({first: 1.05, second: 0.98})
    result = vco_bench.top_differences(own, top)
    assert (result["top_bias_worst"], result["top_bias_diff_pct"]) == (first, pytest.approx(5.0))


def test_top_differences_missing_output_raises():
    own, top = own_and_top()
    del top["top_ib_win"]
    with pytest.raises(KeyError):
        vco_bench.top_differences(own, top)


# ============================================================================
# Trim read as the logic reads it
# ============================================================================

@pytest.mark.parametrize("reset, level", [(True, "0.0"), (False, "1.8")])
def test_divider_reset_holds_rstb(tmp_path, reset, level):
    from types import SimpleNamespace

    corner = SimpleNamespace(vdd=1.8, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    text = vco_bench.deck(corner, 16, [(0.0, 0.9)], [(0.0, 0.0)], 10e-9, 40, divider_reset=reset)
    rstb = [line.split() for line in text.splitlines() if line.startswith("VRSTB")]
    assert rstb == [["VRSTB", "RSTB", "0", level]]
