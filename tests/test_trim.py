# ----------------------------------------------------------------------------
# test_trim.py    trim search, amplitude flags and settled readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import ngspice, tuning, vco_bench

VDD = 1.8
TARGET = 0.21 * VDD


def reader(millivolts_per_unit, offset_units=0.0, log=None):
    """Comparator flags of a tank whose amplitude is linear in tail units."""
    def read(code):
        amplitude = 1e-3 * millivolts_per_unit * (24 + code - offset_units)
        if log is not None:
            log.append(code)
        return tuning.amplitude_flags(amplitude, VDD)
    return read


# ============================================================================
# Amplitude flags
# ============================================================================

@pytest.mark.parametrize("share, expected", [(1.04, (True, False)), (1.0, (False, False)),
                                             (0.96, (False, True)), (1.03, (False, False)),
                                             (0.97, (False, False))])
def test_flags_around_the_target(share, expected):
    assert tuning.amplitude_flags(share * TARGET, VDD) == expected


@pytest.mark.parametrize("amplitude, vdd", [(float("nan"), VDD), (-0.3, VDD), (0.0, VDD), (0.3, 0.0), ("x", VDD)])
def test_bad_amplitude_or_supply_raises(amplitude, vdd):
    with pytest.raises((tuning.TuningError, ValueError)):
        tuning.amplitude_flags(amplitude, vdd)


# ============================================================================
# Search
# ============================================================================

def test_search_starts_at_sixteen_and_lands_in_the_band():
    trials = []
    code, record = tuning.trim_search(reader(9.5, log=trials))
    assert trials[0] == 16
    amplitude = 9.5e-3 * (24 + code)
    assert 0.965 * TARGET <= amplitude <= 1.035 * TARGET
    assert code == 16
    assert record[-1][0] == code and not record[-1][1] and not record[-1][2]


def test_search_walks_down_and_up_as_the_logic_does():
    trials = []
    code, _ = tuning.trim_search(reader(7.0, log=trials))
    assert trials[:3] == [16, 24, 28]
    assert 0.965 * TARGET <= 7e-3 * (24 + code) <= 1.035 * TARGET


def test_high_keeps_the_bit_clear():
    trials = []
    code, _ = tuning.trim_search(reader(14.0, log=trials))
    assert trials[:2] == [16, 8]
    assert 0.965 * TARGET <= 14e-3 * (24 + code) <= 1.035 * TARGET


@pytest.mark.parametrize("millivolts, expected", [(3.0, 31), (40.0, 0)])
def test_search_ends_at_an_end_code_when_the_band_is_out_of_reach(millivolts, expected):
    code, record = tuning.trim_search(reader(millivolts))
    assert code == expected
    assert len(record) == 5


@pytest.mark.parametrize("flags", [(True, True), (1, 0), (None, False)])
def test_search_with_impossible_flags_raises(flags):
    with pytest.raises(tuning.TuningError):
        tuning.trim_search(lambda code: flags)


def test_amplitude_per_unit_known_slope():
    codes = [16, 8, 12, 14]
    amplitudes = [10.5e-3 * (24 + code) - 0.03 for code in codes]
    assert tuning.amplitude_per_unit(codes, amplitudes) == pytest.approx(10.5e-3)


@pytest.mark.parametrize("codes, amplitudes", [([16], [0.3]), ([16, 16], [0.3, 0.31]), ([16, 8], [0.3]),
                                               ([16, 8], [0.3, float("nan")])])
def test_amplitude_per_unit_garbled_raises(codes, amplitudes):
    with pytest.raises(tuning.TuningError):
        tuning.amplitude_per_unit(codes, amplitudes)


# ============================================================================
# Settling
# ============================================================================

TIME = np.linspace(0, 40e-9, 4001)


@pytest.mark.parametrize("tau, sign", [(3.5e-9, 1), (3.5e-9, -1), (8e-9, 1), (2.5e-9, -1)])
def test_time_constant_of_a_first_order_node(tau, sign):
    value = 0.9 + sign * 0.05 * (1 - np.exp(-TIME / tau))
    assert tuning.time_constant(TIME, value, 0.0) == pytest.approx(tau, rel=0.02)


def test_a_node_that_does_not_move_has_no_time_constant():
    assert tuning.time_constant(TIME, np.full(TIME.size, 1.37), 0.0) == 0.0


def test_fast_and_slow_nodes_are_told_apart_in_either_order():
    fast = 0.05 * (1 - np.exp(-TIME / 1e-9))
    slow = 0.05 * (1 - np.exp(-TIME / 6e-9))
    taus = {"a": tuning.time_constant(TIME, fast, 0.0), "b": tuning.time_constant(TIME, slow, 0.0)}
    assert max(taus, key=taus.get) == "b"
    taus = {"a": tuning.time_constant(TIME, slow, 0.0), "b": tuning.time_constant(TIME, fast, 0.0)}
    assert max(taus, key=taus.get) == "a"


@pytest.mark.parametrize("value", [TIME * 1e6, TIME[:10], np.full(TIME.size, np.nan)])
def test_time_constant_of_a_garbled_record_raises(value):
    with pytest.raises(tuning.TuningError):
        tuning.time_constant(TIME, value, 0.0)


def steady_run(change, tau_frequency, node_move, tau_node, stop=40e-9, frequency=4e9):
    """Records of one steady run whose frequency and gate node settle first-order from START."""
    time = np.linspace(0, stop, int(stop * frequency * 100) + 1)
    after = np.clip(time - vco_bench.START, 0, None)
    rise = lambda tau: 1 - np.exp(-after / tau)
    phase = 2 * np.pi * frequency * (time + change * (after - tau_frequency * rise(tau_frequency)))
    table = {"time": time, "outp": 0.38 * np.sin(phase), "outn": -0.38 * np.sin(phase),
             "vctrl": np.full(time.size, 0.9), "ivdd": np.full(time.size, -2e-3)}
    for name in vco_bench.PROBES:
        table[name] = np.full(time.size, 0.7)
    table["gate"] = 0.7 + node_move * rise(tau_node) + 0.02 * np.sin(phase)
    return table


def test_slow_node_under_reads_a_step_that_the_settled_reading_gets_right():
    change, tau = 5e-4, 3.5e-9
    nominal = steady_run(0.0, tau, 0.0, tau)
    minus, plus = (steady_run(sign * change, tau, sign * 3e-3, 1.5 * tau) for sign in (-1, 1))
    time_constants, drift = vco_bench.steady_settling([minus, nominal, plus], 1)
    assert time_constants["frequency"] == pytest.approx(tau, rel=0.05)
    assert time_constants["gate"] == pytest.approx(1.5 * tau, rel=0.05)
    assert time_constants["mirror"] == 0.0
    assert 0.5 * change < drift < change

    def reading(start):
        window = [(start, start + vco_bench.MEASURE)]
        return vco_bench._read(plus, window)[0][0] / vco_bench._read(nominal, window)[0][0] - 1

    early = reading(6e-9)
    settled = reading(vco_bench.START + vco_bench.SETTLE_TAUS * max(time_constants.values()))
    assert early < 0.8 * change
    assert settled == pytest.approx(change, rel=0.02)


def test_a_step_that_never_settles_has_no_finite_time_constant():
    nominal = steady_run(0.0, 1e-9, 0.0, 1e-9)
    stepped = steady_run(5e-4, 200e-9, 0.0, 1e-9)
    assert vco_bench.steady_settling([stepped, nominal, stepped], 1)[0]["frequency"] == float("inf")


def test_cycle_means_remove_the_carrier():
    time = np.linspace(0, 5e-9, 5001)
    value = 1.2 + 0.3 * np.sin(2 * np.pi * 4e9 * time) + 0.01 * time / 5e-9
    centres, means = vco_bench.cycle_means(time, value, 0.25e-9, 0.0)
    assert means == pytest.approx(1.2 + 0.01 * centres / 5e-9, abs=2e-4)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.cycle_means(time[:500], value[:500], 0.25e-9, 0.0)


# ============================================================================
# Window deck fed from pll_bias
# ============================================================================

def test_window_deck_without_an_ideal_reference_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_bench.window_bench, "window_deck",
                        lambda corner, levels, amplitude, frequency, **options: ("* window\nXDUT vdd vss pll_window\n.end\n",
                                                                      np.array([1e-6])))
    with pytest.raises(vco_bench.BenchError):
        vco_bench._window_run(None, tmp_path, [0.8], 0.38)


# ============================================================================
# Comparator outputs
# ============================================================================

def comparator_table(high, low):
    time = np.linspace(0, 32e-9, 321)
    after = time > 21e-9
    return {"time": time, "amp_hi": np.where(after, high, 0.9), "amp_lo": np.where(after, low, 0.9)}


@pytest.mark.parametrize("high, low, expected", [(VDD, 0.0, (1, 0)), (0.0, VDD, (0, 1)), (0.02, 0.01, (0, 0))])
def test_comparator_levels_read_after_the_clock(high, low, expected):
    bits = vco_bench.comparator_levels(comparator_table(high, low), 31e-9, VDD)
    assert (bits["amp_hi"], bits["amp_lo"]) == expected
    assert vco_bench.comparator_flags(bits, VDD) == tuple(bool(bit) for bit in expected)


@pytest.mark.parametrize("read_at", [20e-9, 40e-9])
def test_comparator_levels_undecided_or_outside_the_record_raise(read_at):
    with pytest.raises(vco_bench.BenchError):
        vco_bench.comparator_levels(comparator_table(VDD, 0.0), read_at, VDD)


# ============================================================================
# Tail-step runs of benches/vco_tank.sp
# ============================================================================

def test_tank_deck_holds_the_lock_word_and_the_coil(monkeypatch, tmp_path):
    monkeypatch.setenv(vco_bench.COIL_Q_ENV, "9")
    corner = ngspice.Corner("ss_cold", "ss", 1.71, -40, "high", "high", tmp_path / "header.spice",
                            tmp_path / "cells.spice", tmp_path)
    lines = vco_bench.tank_deck(corner, 14, 0.9, 0x40 | 13, -1e-5, 11e-9).splitlines()
    assert ".param trim = 77" in lines and ".param band = 14" in lines and ".param istep = -1e-05" in lines
    coil = [line for line in lines if line.startswith(".param coil_rs")]
    assert coil == [f".param coil_rs = {2.3 * 11 / 9:.9g}"]


def steady_rows(moved_ppm, amplitude_moved=0.0):
    """Readings of three runs (minus, nominal, plus) in two windows: frequency, swing, vctrl, tail, peak."""
    def run(offset, drift):
        return [(4e9 * (1 + offset), 0.39, 0.9, 2.5e-3, 0.38),
                (4e9 * (1 + offset + drift), 0.39, 0.9, 2.5e-3, 0.38 * (1 + amplitude_moved))]
    return [run(-3e-4, -1e-6 * moved_ppm), run(0.0, 0.0), run(2e-4, 0.0)]


def test_steady_changes_read_the_largest_move():
    changes = vco_bench.steady_changes(steady_rows(20, 2e-3), 1)
    assert changes["frequency"] == pytest.approx(20e-6, rel=1e-3)
    assert changes["amplitude"] == pytest.approx(2e-3)
    assert changes["tail"] == 0.0


def test_tail_steps_not_settled_raise(monkeypatch, tmp_path):
    rows = iter(steady_rows(40) * 6)
    monkeypatch.setattr(vco_bench, "tank_deck", lambda *arguments: "")
    monkeypatch.setattr(vco_bench, "_spice_all", lambda jobs: None)
    monkeypatch.setattr(vco_bench, "_table", lambda folder, stop: None)
    monkeypatch.setattr(vco_bench, "_read", lambda table, windows, vdd=None: next(rows))
    corner = ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "h", tmp_path / "c", tmp_path)
    with pytest.raises(vco_bench.BenchError, match="not settled"):
        vco_bench.steady_tail_steps(corner, tmp_path, 14, [0.8, 0.9, 1.0], 16, 1e-5)
