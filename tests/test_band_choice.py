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
    best, distance = vco_bench.nearest_band(measured, 0.86)
    assert best == 10 and distance == pytest.approx(0.01)


def test_nearest_band_tie_takes_the_lower_code():
    measured = {band: entry(band, vlock) for band, vlock in ((11, 0.90), (10, 0.82))}
    assert vco_bench.nearest_band(measured, 0.86)[0] == 10


def test_bands_without_a_lock_point_are_passed_over():
    measured = {9: entry(9, None), 10: entry(10, 0.90), 11: entry(11, None)}
    assert vco_bench.nearest_band(measured, 0.86)[0] == 10
    assert vco_bench.nearest_band({9: entry(9, None)}, 0.86) == (None, None)


# ============================================================================
# Lock point of a shifted curve
# ============================================================================

POINTS = [0.78, 0.88, 0.98]


def parabola(vctrl):
    return 3.96e9 + 0.2e9 * (vctrl - 0.88) - 0.05e9 * (vctrl - 0.88) ** 2


def test_shifted_lock_point_known_answer():
    frequency = [parabola(v) for v in POINTS]
    assert vco_bench.shifted_lock_point(POINTS, frequency, 1.0, 3.96e9) == pytest.approx(0.88, abs=1e-9)
    # the same curve 0.5 % faster reaches 4.0 GHz lower down
    vlock = vco_bench.shifted_lock_point(POINTS, frequency, 1.005, 4.0e9)
    assert parabola(vlock) * 1.005 == pytest.approx(4.0e9, rel=1e-9)
    assert vlock < vco_bench.shifted_lock_point(POINTS, frequency, 1.0, 4.0e9)


def test_shifted_lock_point_out_of_reach_or_garbled():
    flat_top = [4.0e9 - 1e9 * (v - 0.88) ** 2 - 1e8 for v in POINTS]
    assert vco_bench.shifted_lock_point(POINTS, flat_top, 1.0, 4.0e9) is None
    with pytest.raises(vco_bench.BenchError):
        vco_bench.shifted_lock_point(POINTS[:2], [3.9e9, 4.1e9], 1.0)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.shifted_lock_point(POINTS, [3.9e9, float("nan"), 4.1e9], 1.0)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.shifted_lock_point(POINTS, [3.9e9, 4.0e9, 4.1e9], -1.0)


# ============================================================================
# Choice
# ============================================================================

def fake_bank(monkeypatch, runs, ratio=0.995):
    """Bands whose frequency falls by ratio a code, 4.0 GHz at 0.90 V on band 14, 200 MHz/V."""
    def rows(corner, folder, band, voltages, trim, cache):
        for vctrl in voltages:
            if (band, vctrl) not in cache:
                runs.append((band, vctrl))
                cache[band, vctrl] = (4.0e9 * ratio ** (band - 14) * (1 + 0.05 * (vctrl - 0.90)), 0.38)
        return vco_bench.np.array([cache[band, vctrl] for vctrl in voltages])
    monkeypatch.setattr(vco_bench, "_band_rows", rows)


@pytest.mark.parametrize("guess", [11, 13, 14, 15, 17])
def test_choice_does_not_depend_on_the_guess(monkeypatch, guess):
    runs = []
    fake_bank(monkeypatch, runs)
    chosen = vco_bench.choose_band_full(None, "unused", 0.88, 16, guess)
    # lock points 0.90 + 0.1 (band - 14) V; band 14 at 20 mV is nearest 0.88 V
    assert chosen["band"] == 14
    assert chosen["vctrl_v"] == pytest.approx(0.90, abs=1e-6)
    assert chosen["vcen_v"] == 0.88 and chosen["steps_per_cycle"] == vco_bench.BAND_STEPS
    assert len(runs) == len(set(runs))


def test_choice_right_first_time_costs_five_runs(monkeypatch):
    runs = []
    fake_bank(monkeypatch, runs)
    vco_bench.choose_band_full(None, "unused", 0.88, 16, 14)
    assert len(runs) == 5


def test_choice_with_no_lock_point_raises(monkeypatch):
    def rows(corner, folder, band, voltages, trim, cache):
        for vctrl in voltages:
            cache[band, vctrl] = (3.0e9 + 1e6 * vctrl, 0.38)
        return vco_bench.np.array([cache[band, vctrl] for vctrl in voltages])
    monkeypatch.setattr(vco_bench, "_band_rows", rows)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.choose_band_full(None, "unused", 0.88, 16, 14)


# ============================================================================
# In-lock tracking at the lock point
# ============================================================================

@pytest.mark.parametrize("start, expected, path", [(16, 16, [16]), (14, 17, [14, 15, 16, 17]), (20, 17, [20, 19, 18, 17])])
def test_tracking_steps_toward_the_band(monkeypatch, start, expected, path):
    # inside the band at 17 only; low below it, high above
    def read(corner, folder, band, vctrl, code, *args, **kwargs):
        return {"amp_hi": int(code > 17), "amp_lo": int(code < 17)}
    monkeypatch.setattr(vco_bench, "read_trim", read)
    if start == 16:
        monkeypatch.setattr(vco_bench, "read_trim", lambda *args, **kwargs: {"amp_hi": 0, "amp_lo": 0})
    corner = type("Corner", (), {"vdd": 1.8})()
    assert vco_bench.track_trim_full(corner, "unused", 15, 0.9, start) == (expected, path)


def test_tracking_stops_where_it_would_step_back(monkeypatch):
    # a band narrower than one LSB: low at 16, high at 17
    monkeypatch.setattr(vco_bench, "read_trim", lambda corner, folder, band, vctrl, code, *a, **k: {
        "amp_hi": int(code >= 17), "amp_lo": int(code <= 16)})
    corner = type("Corner", (), {"vdd": 1.8})()
    assert vco_bench.track_trim_full(corner, "unused", 15, 0.9, 16) == (17, [16, 17])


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


# ============================================================================
# Choice from the band table
# ============================================================================

def fake_table(ratio=0.995, top=4.05e9):
    """Bands falling by ratio a code, each rising linearly by 6 % over the control range."""
    bottom = vco_bench.np.array([top / 1.06 * ratio ** (band - 14) for band in range(vco_bench.CODES)])
    shape_v = vco_bench.np.linspace(0.4, 1.4, 5)
    return {"bottom_v": 0.4, "top_v": 1.4, "trim": 16, "bottom_hz": bottom, "top_hz": 1.06 * bottom,
            "shape_v": shape_v, "shape_hz": 3.9e9 * (1 + 0.06 * (shape_v - 0.4)),
            "shape_amplitude_v": vco_bench.np.full(5, 0.38)}


def fake_runs(monkeypatch, runs, table, scale=1.0):
    def rows(corner, folder, bands, vcen, trim):
        runs.extend(bands)
        return {band: (scale * vco_bench.band_curve(table, band, vcen), 0.38) for band in bands}
    monkeypatch.setattr(vco_bench, "vcen_rows", rows)


def test_table_curve_lock_point_known_answer():
    table = fake_table()
    vlock = vco_bench.curve_lock_point(table, 14)
    assert vco_bench.band_curve(table, 14, vlock) == pytest.approx(4.0e9, rel=1e-9)
    assert vco_bench.curve_lock_point(table, 14, ratio=2.0) is None


def test_table_choice_confirmed_by_one_run(monkeypatch):
    runs, table = [], fake_table()
    fake_runs(monkeypatch, runs, table)
    vcen = vco_bench.curve_lock_point(table, 14) + 0.005
    chosen = vco_bench.choose_band(None, "unused", vcen, 16, table)
    assert chosen["band"] == 14 and runs == [14]
    assert chosen["vctrl_v"] == pytest.approx(vcen - 0.005, abs=1e-6)
    assert chosen["candidates"][14]["points_v"] == [vcen]
    assert chosen["kvco_hz_per_v"] == pytest.approx(0.06 * table["bottom_hz"][14], rel=1e-6)


def test_table_choice_runs_both_bands_near_a_tie(monkeypatch):
    table = fake_table()
    locks = {band: vco_bench.curve_lock_point(table, band) for band in (13, 14)}
    middle = 0.5 * (locks[13] + locks[14]) + 0.002
    runs = []
    fake_runs(monkeypatch, runs, table)
    chosen = vco_bench.choose_band(None, "unused", middle, 16, table)
    assert sorted(runs) == [13, 14] and chosen["runs"] == 2


def test_table_choice_follows_its_run_when_the_table_is_off(monkeypatch):
    # every band 0.6 % faster than the table: the lock points move about one band down in VCTRL
    table, runs = fake_table(), []
    fake_runs(monkeypatch, runs, table, scale=1.006)
    chosen = vco_bench.choose_band(None, "unused", 0.88, 16, table)
    shifted = {band: vco_bench.curve_lock_point(table, band, 1.006) for band in range(vco_bench.CODES)}
    best = min((band for band in shifted if shifted[band] is not None), key=lambda band: abs(shifted[band] - 0.88))
    assert chosen["band"] == best and best in runs


def test_table_choice_with_no_band_in_reach_raises(monkeypatch):
    table = fake_table(top=3.0e9)
    fake_runs(monkeypatch, [], table)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.choose_band(None, "unused", 0.88, 16, table)
