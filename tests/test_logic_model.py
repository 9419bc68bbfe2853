# ----------------------------------------------------------------------------
# test_logic_model.py    analog model of the logic's bench, known answers
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from model import logic_tables
from model.logic_model import (AMP_TARGET, F_REF_HZ, N_DIVIDE, RAIL_MARGIN, AnalogModel, Corner, TableError,
                               amplitude_law, load_table, trim_search)

# Bands 0.5 % apart with band 16 at 3.96 GHz, and 10.5 mV a code with 20
# codes of offset: 0.378 V, the target at 1.8 V, at code 16 on the lock band
BAND_TABLE = tuple(3.96 * 1.005 ** (16 - band) for band in range(32))
TT = dict(name="tt", vdd_v=1.8, vcen_v=0.84, window_lo_v=0.755, window_hi_v=0.925, kvco_mhz_per_v=230.0,
          band_table_ghz=BAND_TABLE, lock_band_ghz=BAND_TABLE[14], lock_band=14, div_max_ghz=8.0, startup_time_ns=16.5, trim_lock_code=16,
          amp_code_a=16, amp_a_v=0.378, amp_code_b=17, amp_b_v=0.3885, amp_hi_pct=3.2, amp_lo_pct=-3.07,
          r_kohm=27.0, c1_pf=14.7, c2_pf=0.65, icp_ua=68.0)
PERIOD  = 8e-9
CLK     = 2 * PERIOD
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
TABLES  = Path(__file__).resolve().parents[1] / "tb" / "tables"
FIXTURE = Path(__file__).resolve().parent / "cases" / "logic_run"


def corner(**changes):
    return Corner(**{**TT, **changes})


def grow(model):
    """Move the model past the tank's growth time after EN_VCO rose."""
    model.advance(model.time + model.corner.startup_time_ns * 1e-9)


def run(model, until):
    """Rising edges of each clock up to until."""
    count = {"ref_clk": 0, "fb_clk": 0}
    while True:
        time, signal, level = model.next_event()
        if time > until:
            model.advance(until)
            return count
        model.take_event(time, signal, level)
        count[signal] += level


def released(tt, band, preset_s=3e-6):
    model = AnalogModel(tt)
    model.set_controls(en_bias=1, en_vco=1, band=band, trim=16, preset=1)
    grow(model)
    run(model, preset_s)
    model.set_controls(preset=0, div_run=1)
    return model


# ============================================================================
# Static laws
# ============================================================================

def test_band_law_and_lock_point():
    tt = corner()
    assert tt.band_frequency(16) == pytest.approx(3.96e9, rel=1e-12)
    assert tt.band_frequency(15) == pytest.approx(3.96e9 * 1.005, rel=1e-12)
    assert tt.band_frequency(17) < tt.band_frequency(16)
    # band 14 gives 3.99980 GHz at VCEN, so it locks 0.87 mV above it
    assert tt.lock_point(14) == pytest.approx(0.84 + (4e9 - 3.96e9 * 1.005 ** 2) / 230e6, abs=1e-9)
    assert tt.best_band() == 14


def test_band_choice_frequency_scales_the_table():
    # the 50-step table read 0.13 % slow; the lock band's 200-step reading scales every band
    tt = corner(lock_band_ghz=BAND_TABLE[14] * 1.0013)
    assert tt.band_frequency(14) == pytest.approx(BAND_TABLE[14] * 1.0013e9, rel=1e-12)
    assert tt.band_frequency(20) == pytest.approx(BAND_TABLE[20] * 1.0013e9, rel=1e-12)
    assert tt.band_frequency(20) / tt.band_frequency(21) == pytest.approx(1.005, rel=1e-12)


# ============================================================================
# Band search as pll_band_search runs it
# ============================================================================

def search_table(band_14_ghz, **changes):
    """Bands 0.5 % apart with band 14 at band_14_ghz at VCEN."""
    table = tuple(band_14_ghz * 1.005 ** (14 - band) for band in range(32))
    return corner(band_table_ghz=table, lock_band_ghz=table[14], **changes)


def test_band_search_lands_on_the_lock_band():
    assert corner().band_search() == (14, False)


def test_band_search_at_tt_of_the_sign_off_run():
    # tt of the sign-off run: band 15 at 3.99302 GHz at 200 steps, band 14 0.456 % faster. The
    # 50-step table read both 0.12 % slow, which put band 15's lock point 75 mV above VCEN and
    # band 14's 15 mV below it, so the search took band 14; the benches lock on band 15.
    table = tuple(3.98824 * 1.00456 ** (15 - band) for band in range(32))
    tt = corner(vcen_v=0.878749, window_lo_v=0.788995, window_hi_v=0.964972, kvco_mhz_per_v=208.083,
                band_table_ghz=table, lock_band_ghz=3.99302, lock_band=15)
    assert tt.band_search() == (15, False)
    assert tt.lock_point(15) == pytest.approx(0.878749 + (4 - 3.99302) / 0.208083, abs=1e-9)
    slow = corner(vcen_v=0.878749, window_lo_v=0.788995, window_hi_v=0.964972, kvco_mhz_per_v=208.083,
                  band_table_ghz=table, lock_band_ghz=table[15], lock_band=15)
    assert slow.band_search() == (14, False)


@pytest.mark.parametrize("band_14_ghz, expected", [
    (4.0096, 14),       # band 14 locks 41.7 mV below VCEN, band 15 44.7 mV above
    (4.0104, 15),       # band 14 45.2 mV below, band 15 41.5 mV above
])
def test_pair_trial_takes_the_nearer_band(band_14_ghz, expected):
    table = search_table(band_14_ghz)
    assert table.band_trial([14, 15])[1] == (expected == 14)
    assert table.band_search() == (expected, False)
    assert table.best_band() == expected


def test_pair_trial_falls_back_to_the_band_inside_the_window():
    # band 14, the nearer, lies 41.7 mV below VCEN, outside a window 40 mV below it
    inside = search_table(4.0096, window_lo_v=0.800, window_hi_v=0.890)
    assert inside.band_search() == (15, False)
    outside = search_table(4.0096, window_lo_v=0.800, window_hi_v=0.880)
    assert outside.band_search() == (14, True)


@pytest.mark.parametrize("f_ref_mhz, expected", [(140, 0), (110, 31)])
def test_band_search_with_no_band_in_reach(f_ref_mhz, expected):
    assert corner().band_search(f_ref_mhz * 1e6) == (expected, True)


def test_band_too_fast_for_the_divider_reads_fast():
    # band 14 runs just over the divider's limit, so the search goes slower
    table = corner(div_max_ghz=3.999)
    assert table.band_trial([14]) == (0, 0, 1)
    assert table.band_search()[0] == 15


@pytest.mark.parametrize("changes, words", [
    (dict(band_table_ghz=BAND_TABLE[:31]), "32 frequencies"),
    (dict(band_table_ghz=BAND_TABLE[::-1]), "does not fall"),
    (dict(band_table_ghz=(float("nan"),) + BAND_TABLE[1:]), "positive number"),
    (dict(lock_band_ghz=-BAND_TABLE[14]), "lock_band_ghz must be positive"),
    (dict(lock_band=32), "lock_band is not a code"),
])
def test_bad_band_table_fails(changes, words):
    with pytest.raises(TableError, match=words):
        corner(**changes)


# ============================================================================
# Amplitude law: slope (code + offset), fitted from two trim readings
# ============================================================================

@pytest.mark.parametrize("code_a, amp_a, code_b, amp_b", [
    (16, 0.378, 17, 0.3885),       # the neighbour above
    (16, 0.378, 15, 0.3675),       # the neighbour below
    (17, 0.3885, 16, 0.378),       # the pair in the other order
    (4, 0.252, 28, 0.504),         # far apart
])
def test_fit_known_answer(code_a, amp_a, code_b, amp_b):
    # 10.5 mV a code and 20 codes of offset; a factor of 2 in the slope or the
    # offset, or the offset's sign turned (amp / slope + code is 52), misses.
    slope, offset = amplitude_law(code_a, amp_a, code_b, amp_b)
    assert slope == pytest.approx(10.5e-3, rel=1e-9)
    assert offset == pytest.approx(20.0, abs=1e-9)


def test_fit_other_known_answer():
    # 7.3 mV a code and 19.4 codes of offset, readings at 30 and 31 (ss_cold's end)
    slope, offset = amplitude_law(31, 7.3e-3 * 50.4, 30, 7.3e-3 * 49.4)
    assert (slope, offset) == (pytest.approx(7.3e-3, rel=1e-9), pytest.approx(19.4, abs=1e-9))


@pytest.mark.parametrize("code_a, amp_a, code_b, amp_b, words", [
    (16, 0.3885, 17, 0.378, "fall with the code"),      # amplitudes swapped between the codes
    (16, 0.378, 15, 0.3885, "fall with the code"),
    (16, 0.378, 16, 0.3885, "no slope"),
    (16, 0.378, 17, -0.3885, "positive"),
    (16, 0.378, 17, 0.402, "offset"),                   # 24 mV a code: the law leaves code 0 below zero
    (16, float("nan"), 17, 0.3885, "finite"),
    (16, 0.378, "17", 0.3885, "finite"),
])
def test_fit_refuses_bad_readings(code_a, amp_a, code_b, amp_b, words):
    with pytest.raises(TableError, match=words):
        amplitude_law(code_a, amp_a, code_b, amp_b)


def test_amplitude_law():
    tt = corner()
    # the law meets both readings on the lock band
    assert tt.amplitude(14, 16) == pytest.approx(0.378, abs=1e-12)
    assert tt.amplitude(14, 17) == pytest.approx(0.3885, abs=1e-12)
    assert tt.amplitude(14, 0) == pytest.approx(10.5e-3 * 20, abs=1e-12)
    assert tt.amplitude(14, 31) == pytest.approx(10.5e-3 * 51, abs=1e-12)
    # band 16 runs 1.005 squared slower, and Rp falls with f squared
    assert tt.amplitude(16, 16) == pytest.approx(0.378 / 1.005 ** 4, rel=1e-12)
    # readings taken below the lock code give the same law
    below = corner(amp_code_a=16, amp_a_v=0.378, amp_code_b=15, amp_b_v=0.3675)
    assert below.amplitude(12, 9) == pytest.approx(tt.amplitude(12, 9), rel=1e-12)


def test_offset_moves_the_trim_code():
    # RV-4: the core reaches the target at code 16 with 19.4 codes of offset.
    # The fitted law ends the search there on its first trial; the old law, the
    # same slope over 24 fixed units, reads 40 / 35.4 of the target at 16 and
    # ends at 12 (16 high, 8 low, 12 inside).
    target = AMP_TARGET * 1.8
    slope = target / 35.4
    fitted = corner(amp_code_a=16, amp_a_v=target, amp_code_b=17, amp_b_v=slope * 36.4)
    assert fitted.amp_law == (pytest.approx(slope, rel=1e-12), pytest.approx(19.4, abs=1e-9))
    assert fitted.trim_search(14) == 16
    old = corner(amp_code_a=16, amp_a_v=slope * 40, amp_code_b=17, amp_b_v=slope * 41)
    assert old.trim_search(14) == 12


@pytest.mark.parametrize("flags, code", [
    (lambda code: (False, True), 31),                   # always low: the top end
    (lambda code: (True, False), 0),                    # always high: the bottom end
    (lambda code: (code > 9, code < 9), 9),
    (lambda code: (code > 16, code < 16), 16),
])
def test_trim_search_as_the_logic_runs_it(flags, code):
    assert trim_search(flags) == code


def test_pump_follows_trim():
    tt = corner()
    assert tt.loop(16).icp_a == pytest.approx(68e-6)
    assert tt.loop(0).icp_a == pytest.approx(68e-6 * 24 / 40)


# ============================================================================
# Comparators
# ============================================================================

@pytest.mark.parametrize("vctrl, expected", [(0.70, (0, 0, 1)), (0.80, (0, 0, 0)), (0.88, (0, 1, 0)),
                                             (0.95, (1, 1, 0))])
def test_window_truth_table(vctrl, expected):
    model = AnalogModel(corner())
    model.set_controls(en_bias=1, en_vco=1)
    model.advance(40e-6)
    model.v1 = model.v2 = vctrl
    model.set_controls(preset=0)
    assert model.read_window(model.time) == expected


@pytest.mark.parametrize("scale, expected", [(1.0, (0, 0)), (1.031, (0, 0)), (1.033, (1, 0)), (0.970, (0, 0)),
                                             (0.968, (0, 1)), (1.04, (1, 0)), (0.96, (0, 1))])
def test_amplitude_comparators(scale, expected):
    # thresholds at +3.2 and -3.07 % of the target, as the window bench measured them at tt
    model = AnalogModel(corner())
    model.set_controls(en_bias=1, en_vco=1, band=14, trim=16)
    grow(model)
    model.amp_scale = scale
    assert model.amplitude() == pytest.approx(scale * AMP_TARGET * 1.8)
    assert model.read_amplitude() == expected


def test_thresholds_per_corner():
    # ff_hot's low threshold sits at -3.94 %
    hot = corner(amp_lo_pct=-3.94, amp_hi_pct=3.1)
    target = AMP_TARGET * 1.8
    assert hot.amplitude_flags(0.965 * target) == (0, 0)
    assert hot.amplitude_flags(0.960 * target) == (0, 1)
    assert hot.amplitude_flags(1.032 * target) == (1, 0)


@pytest.mark.parametrize("changes", [dict(amp_lo_pct=3.07), dict(amp_hi_pct=-3.2), dict(amp_lo_pct=0.0),
                                     dict(amp_lo_pct=96.93, amp_hi_pct=103.2)])
def test_thresholds_that_miss_the_target_fail(changes):
    # a sign lost, or ratios printed in place of percentages over the target
    with pytest.raises(TableError, match="straddle the target"):
        corner(**changes)


def test_vb_network():
    slow = AnalogModel(corner(), precharge=False)
    slow.set_controls(en_bias=1)
    assert slow.vcen(16e-6) == pytest.approx(0.84 * (1 - math.exp(-1)), rel=1e-9)
    fast = AnalogModel(corner())
    fast.set_controls(en_bias=1)
    assert abs(fast.vcen(1e-6) - 0.84) < 1e-3
    assert fast.vcen(0.2e-6) < 0.84 * 0.9


# ============================================================================
# Loop
# ============================================================================

def test_preset_charges_c1_through_r():
    tt = corner()
    model = AnalogModel(tt)
    model.set_controls(en_bias=1, en_vco=1, preset=1)
    grow(model)
    run(model, 2e-6)
    model.v1 = 0.5
    start, centre = model.time, model.vcen(model.time)
    tau = 27e3 * 14.7e-12
    run(model, start + tau)
    assert model.vctrl(model.time) == pytest.approx(model.vcen(model.time), abs=1e-12)
    assert model.v1 == pytest.approx(centre + (0.5 - centre) * math.exp(-1), abs=1e-4)


def test_locked_count_is_4096():
    tt = corner()
    model = released(tt, tt.best_band())
    run(model, 20e-6)
    count = run(model, 20e-6 + 4096 * PERIOD)
    assert count["ref_clk"] == 4096
    assert 4095 <= count["fb_clk"] <= 4097


def test_vctrl_settles_to_lock_point():
    tt = corner()
    model = released(tt, 14)
    run(model, 20e-6)
    assert model.vctrl(model.time) == pytest.approx(tt.lock_point(14), abs=0.3e-3)

    # band 12 at the target amplitude, so the residual pull is nil
    tt = corner(amp_a_v=0.378 / 1.005 ** 4, amp_b_v=0.3885 / 1.005 ** 4)
    model = released(tt, 12)
    run(model, 20e-6)
    assert model.vctrl(model.time) == pytest.approx(tt.lock_point(12), abs=0.3e-3)
    assert tt.lock_point(12) < tt.lock_point(14) - 0.15


def test_divider_limit_drops_pulses():
    tt = corner(div_max_ghz=3.5)
    model = released(tt, 14)
    model.set_controls(preset=1)
    start = model.time
    count = run(model, start + 1000 * PERIOD)
    rate = count["fb_clk"] / count["ref_clk"]
    assert rate == pytest.approx(tt.band_frequency(14) / 4e9 / 2, abs=0.01)


def test_forced_feedback_count():
    model = AnalogModel(corner())
    model.force_feedback(-600, 20e-12)
    count = run(model, 4096 * PERIOD + 1e-9)
    assert count["ref_clk"] == 4096
    assert count["fb_clk"] == 4093


# ============================================================================
# Band trials as the sequencer runs them
# ============================================================================

def trial(table, bands, c1_v, preset_cycles=32, loop_cycles=250, samples=4):
    """VCTRL less VCEN through the loop part of one trial, samples a clk
    cycle, and the window read at its end. C1 starts at c1_v, where the trial
    before left it, and the code steps through bands every clk cycle."""
    model = AnalogModel(table)
    model.set_controls(en_bias=1, en_vco=1, band=bands[0], trim=table.trim_lock_code, preset=1)
    grow(model)
    run(model, 3e-6)
    model.v1 = c1_v
    time, trace = model.time, []
    for cycle in range(preset_cycles + loop_cycles):
        if cycle == preset_cycles:
            model.set_controls(preset=0, div_run=1)
        for _ in range(samples):
            time += CLK / samples
            run(model, time)
            if cycle >= preset_cycles:
                trace.append(model.vctrl(time) - model.vcen(time))
        model.set_controls(band=bands[(cycle + 1) % len(bands)])
    return trace, model.read_window(time)


def settle_point(table, bands):
    """VCTRL less VCEN at which the bands' frequencies, by the model's own tuning law with its
    amplitude pull, average to N f_ref: where a loop that steps through the bands comes to rest."""
    model = AnalogModel(table)
    model.set_controls(en_bias=1, en_vco=1, band=bands[0], trim=table.trim_lock_code, preset=1)
    grow(model)
    run(model, 3e-6)
    centre = model.vcen(model.time)

    def error(vctrl):
        total = 0.0
        for band in bands:
            model.set_controls(band=band)
            total += model.frequency(vctrl)
        return total / len(bands) - N_DIVIDE * F_REF_HZ

    low, high = centre - 1.0, centre + 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if (error(middle) > 0) == (error(high) > 0):
            high = middle
        else:
            low = middle
    return (low + high) / 2 - centre


@pytest.fixture(scope="module")
def fixture_tables(tmp_path_factory):
    """Tables from the fake sign-off run in tests/cases/logic_run, in a scratch folder."""
    folder = tmp_path_factory.mktemp("tables")
    logic_tables.write(logic_tables.tables_from_run(FIXTURE, "signoff run signoff/pll.toml", "abc1234"), folder)
    return folder


@pytest.mark.parametrize("source", ["committed", "fixture"])
@pytest.mark.parametrize("name", CORNERS)
def test_trials_decide_after_short_preset(name, source, request):
    # The 0.51 us preset leaves C1 up to 0.23 V off VCEN (R C1 is 0.54 us at
    # ss), so each trial starts from C1 at either end of the pump's range.
    # The committed tables fail here until they carry every figure.
    folder = TABLES if source == "committed" else request.getfixturevalue("fixture_tables")
    table = load_table(folder / f"{name}.json")
    rails = (RAIL_MARGIN, table.vdd_v - RAIL_MARGIN)
    singles = [(band,) for band in range(32) if abs(table.lock_point(band) - table.vcen_v) < 0.3]
    pairs = [(band, band + 1) for band in range(31)
             if abs((table.lock_point(band) + table.lock_point(band + 1)) / 2 - table.vcen_v) < 0.1]
    # The tuning law pulls each band by its amplitude, so the known answer is the model's own settle
    # point: with the sign-off tables it lies up to 18 mV from the mean of the bands' lock points.
    cases = [(bands, settle_point(table, bands)) for bands in singles + pairs]
    assert any(len(bands) == 2 for bands, _ in cases)
    step = CLK / 4
    for bands, offset in cases:
        for rail in rails:
            trace, (_, middle, _) = trial(table, bands, rail)
            end = trace[-1]
            if rail == rails[0]:
                first_end = end
            assert end == pytest.approx(first_end, abs=0.5e-3), f"bands {bands} from C1 at {rail} V"

            # Settled within 1 mV by 3 us, and on the lock point's side by 2 us,
            # or by 3 us for a near tie under 5 mV. The ss pair (3, 4) settles
            # 2.1 mV above VCEN and crosses it 2.64 us into the loop from C1 at the
            # top of the pump's range, 1.36 us before the read.
            late = [value for index, value in enumerate(trace) if index * step >= 2.5e-6]
            if len(bands) == 1:
                assert all(abs(value - end) < 1e-3 for index, value in enumerate(trace)
                           if index * step >= 3e-6), f"band {bands} from C1 at {rail} V"
            if abs(offset) >= 1e-3:
                assert middle == (offset > 0), f"bands {bands} from C1 at {rail} V"
                side_s = 2e-6 if abs(offset) >= 5e-3 else 3e-6
                assert all((value > 0) == (offset > 0) for index, value in enumerate(trace)
                           if index * step >= side_s), f"bands {bands} from C1 at {rail} V"

            # a pair settles near the mean of its lock points, with little ripple
            if len(bands) == 2:
                assert sum(late) / len(late) == pytest.approx(offset, abs=1.5e-3), f"pair {bands}"
                assert max(late) - min(late) < 4.5e-3, f"pair {bands}"


# ============================================================================
# Table files
# ============================================================================

def test_load_table(tmp_path):
    figures = {key: value for key, value in TT.items() if key != "name"}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"corner": "tt", "figures": figures}))
    assert load_table(path) == corner()
    figures.pop("kvco_mhz_per_v")
    path.write_text(json.dumps({"corner": "tt", "figures": figures}))
    with pytest.raises(TableError, match="kvco_mhz_per_v"):
        load_table(path)
    path.write_text("{ not json")
    with pytest.raises(TableError):
        load_table(path)
    with pytest.raises(TableError, match="straddle"):
        corner(window_lo_v=0.85)


def test_tank_starts_after_its_growth_time():
    model = AnalogModel(corner())
    model.set_controls(en_bias=1, en_vco=1, band=14, trim=16, preset=1, div_run=1)
    assert model.amplitude() == 0.0 and model.frequency(0.84) == 0.0
    model.advance(model.time + 0.99 * 16.5e-9)
    assert model.amplitude() == 0.0
    model.advance(model.time + 0.02 * 16.5e-9)
    assert model.amplitude() > 0.0 and model.frequency(0.84) > 0.0
    model.set_controls(en_vco=0)
    assert model.amplitude() == 0.0
