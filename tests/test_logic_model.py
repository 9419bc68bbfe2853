# ----------------------------------------------------------------------------
# test_logic_model.py    analog model of the logic's bench, known answers
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from model.logic_model import AMP_TARGET, F_REF_HZ, N_DIVIDE, RAIL_MARGIN, AnalogModel, Corner, TableError, load_table

TT = dict(name="tt", vdd_v=1.8, vcen_v=0.84, window_lo_v=0.755, window_hi_v=0.925, kvco_mhz_per_v=230.0,
          band_step_pct=0.5, f_centre_ghz=3.96, lock_band=14, amp_per_unit_mv=9.45, div_max_ghz=8.0,
          trim_lock_code=16, r_kohm=27.0, c1_pf=14.7, c2_pf=0.65, icp_ua=68.0)
PERIOD = 8e-9
CLK    = 2 * PERIOD
TABLES = Path(__file__).resolve().parents[1] / "tb" / "tables"


def corner(**changes):
    return Corner(**{**TT, **changes})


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


def test_amplitude_law():
    tt = corner()
    assert tt.amplitude(16, 16) == pytest.approx(0.378, abs=1e-12)
    assert tt.amplitude(16, 0) == pytest.approx(9.45e-3 * 24, abs=1e-12)
    assert tt.amplitude(14, 16) == pytest.approx(0.378 * 1.005 ** 4, rel=1e-12)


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


@pytest.mark.parametrize("scale, expected", [(1.0, (0, 0)), (1.04, (1, 0)), (0.96, (0, 1))])
def test_amplitude_comparators(scale, expected):
    model = AnalogModel(corner())
    model.set_controls(en_bias=1, en_vco=1, band=16, trim=16)
    model.amp_scale = scale
    assert model.amplitude() == pytest.approx(scale * AMP_TARGET * 1.8)
    assert model.read_amplitude() == expected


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
    tt = corner(amp_per_unit_mv=378 / 40 / 1.005 ** 4)
    model = released(tt, 14)
    run(model, 20e-6)
    assert model.vctrl(model.time) == pytest.approx(tt.lock_point(14), abs=0.3e-3)

    # band 12 at the target amplitude, so the residual pull is nil
    tt = corner(amp_per_unit_mv=378 / 40 / 1.005 ** 8)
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


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "ss_cold", "ff_hot"])
def test_trials_decide_after_short_preset(name):
    # The 0.51 us preset leaves C1 up to 0.23 V off VCEN (R C1 is 0.54 us at
    # ss), so each trial starts from C1 at either end of the pump's range.
    table = load_table(TABLES / f"{name}.json")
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

            # settled within 1 mV by 3 us, on the lock point's side by 2 us
            late = [value for index, value in enumerate(trace) if index * step >= 2.5e-6]
            if len(bands) == 1:
                assert all(abs(value - end) < 1e-3 for index, value in enumerate(trace)
                           if index * step >= 3e-6), f"band {bands} from C1 at {rail} V"
            if abs(offset) >= 1e-3:
                assert middle == (offset > 0), f"bands {bands} from C1 at {rail} V"
                assert all((value > 0) == (offset > 0) for index, value in enumerate(trace)
                           if index * step >= 2e-6), f"bands {bands} from C1 at {rail} V"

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
