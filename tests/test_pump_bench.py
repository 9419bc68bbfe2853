# ----------------------------------------------------------------------------
# test_pump_bench.py    pump charge, current and pulse measurements
# ----------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import pump_bench
from model.measure import MeasurementError
from model.pump_bench import (PumpError, charge, mismatch_pct, pulse_current, pulse_widths, transient_deck,
                              worst_mismatch_pct)

PS = 1e-12
NS = 1e-9
UA = 1e-6

VDD    = 1.8
ICP    = 90 * UA
RESET  = 250 * PS
OFFSET = pump_bench.OFFSET


def pulse_train(time, starts, width, height, edge=20 * PS):
    """Trapezoid pulses of the given 50 % width and height, one at each start."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        value += height * (rise - fall)
    return value


def reference_record(lead):
    """REF square wave, and the pump current for REF leading FB by lead (negative when FB leads)."""
    time = np.arange(0, pump_bench.STOP, 1 * PS)
    ref_start = pump_bench.FIRST_EDGE + max(-lead, 0.0)
    edges = ref_start + pump_bench.PERIOD * np.arange(8)
    edges = edges[edges < time[-1]]
    ref = pulse_train(time, edges, pump_bench.PERIOD / 2, VDD, edge=100 * PS)
    first = edges - max(-lead, 0.0)
    up = pulse_train(time, first, RESET + max(lead, 0.0), ICP)
    dn = pulse_train(time, first, RESET + max(-lead, 0.0), 1.1 * ICP)
    return {"time": time, "ref": ref, "i_vctrl": up - dn}


# ============================================================================
# Charge
# ============================================================================

def test_charge_of_a_constant_current():
    time = np.linspace(0, 10 * NS, 101)
    current = np.full_like(time, ICP)
    assert charge(time, current, 1 * NS, 3 * NS) == pytest.approx(ICP * 2 * NS, rel=1e-9)


def test_charge_interpolates_between_samples():
    time = np.array([0, 1, 2, 3]) * NS
    current = np.array([0, 0, 1, 1]) * ICP
    # Ramp from 1 to 2 ns, window 1.5 to 3 ns: 0.375 ns of the ramp plus 1 ns flat
    assert charge(time, current, 1.5 * NS, 3 * NS) == pytest.approx(ICP * 1.375 * NS, rel=1e-9)


def test_charge_keeps_the_sign_of_a_sink():
    time = np.linspace(0, 4 * NS, 41)
    assert charge(time, np.full_like(time, -ICP), 0, 4 * NS) == pytest.approx(-ICP * 4 * NS, rel=1e-9)


@pytest.mark.parametrize("time, current, start, stop", [
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0]), 0.0, 1.0),
    (np.array([0.0, 1.0, 1.0]), np.array([1.0, 2.0, 3.0]), 0.0, 1.0),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, np.nan, 3.0]), 0.0, 1.0),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]), 0.5, 2.5),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]), 1.5, 1.0),
    (np.array([0.0]), np.array([1.0]), 0.0, 0.0),
])
def test_charge_rejects_a_bad_record_or_window(time, current, start, stop):
    with pytest.raises(PumpError):
        charge(time, current, start, stop)


# ============================================================================
# Pulse current
# ============================================================================

def test_pulse_current_from_the_extra_charge():
    lock = -3e-15
    assert pulse_current(lock + ICP * OFFSET, lock, OFFSET) == pytest.approx(ICP, rel=1e-9)
    assert pulse_current(lock - ICP * OFFSET, lock, OFFSET) == pytest.approx(-ICP, rel=1e-9)


@pytest.mark.parametrize("charges, offset", [((1e-15, 0.0), 0.0), ((1e-15, 0.0), -1 * NS),
                                             ((np.nan, 0.0), 1 * NS), ((0.0, np.inf), 1 * NS)])
def test_pulse_current_rejects_bad_input(charges, offset):
    with pytest.raises(PumpError):
        pulse_current(*charges, offset)


@pytest.mark.parametrize("lead, expected", [(OFFSET, ICP), (-OFFSET, -1.1 * ICP)])
def test_currents_from_synthetic_pump_records(lead, expected):
    lock, _ = pump_bench._window_charge(reference_record(0.0), VDD)
    offset, _ = pump_bench._window_charge(reference_record(lead), VDD)
    assert lock == pytest.approx(-0.1 * ICP * RESET, rel=0.02)
    assert pulse_current(offset, lock, OFFSET) == pytest.approx(expected, rel=0.01)


def test_window_needs_enough_reference_edges():
    record = reference_record(0.0)
    record["ref"] = np.zeros_like(record["time"])
    with pytest.raises(PumpError):
        pump_bench._window_charge(record, VDD)


# ============================================================================
# Pulse width
# ============================================================================

def test_pulse_widths_of_reset_pulses():
    time = np.arange(0, 30 * NS, 1 * PS)
    starts = np.array([3, 11, 19]) * NS
    value = pulse_train(time, starts, RESET, VDD)
    assert pulse_widths(time, value, VDD / 2) == pytest.approx([RESET] * 3, abs=1 * PS)
    assert pulse_widths(time, value, VDD / 2, start=10 * NS) == pytest.approx([RESET] * 2, abs=1 * PS)


def test_pulse_width_skips_a_pulse_cut_by_the_record_end():
    time = np.arange(0, 4 * NS, 1 * PS)
    value = pulse_train(time, [1 * NS, 3.9 * NS], RESET, VDD)
    assert pulse_widths(time, value, VDD / 2) == pytest.approx([RESET], abs=1 * PS)


def test_pulse_width_needs_a_whole_pulse():
    time = np.arange(0, 4 * NS, 1 * PS)
    with pytest.raises(PumpError):
        pulse_widths(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(MeasurementError):
        pulse_widths(time, np.full_like(time, np.nan), VDD / 2)


# ============================================================================
# Mismatch
# ============================================================================

def test_mismatch_sign_and_size():
    assert mismatch_pct(90 * UA, 80 * UA) == pytest.approx(200 * 10 / 170, rel=1e-9)
    assert mismatch_pct(80 * UA, 90 * UA) == pytest.approx(-200 * 10 / 170, rel=1e-9)


@pytest.mark.parametrize("up, dn, worst", [
    ([90, 85, 80], [88, 85, 90], 200 * 10 / 170),
    ([80, 85, 90], [90, 85, 88], 200 * 10 / 170),
    ([95, 85, 88], [85, 85, 90], 200 * 10 / 180),
    ([85, 85, 90], [95, 85, 88], 200 * 10 / 180),
])
def test_worst_mismatch_in_either_order(up, dn, worst):
    assert worst_mismatch_pct(np.array(up) * UA, np.array(dn) * UA) == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("up, dn", [([], []), ([90e-6], [90e-6, 80e-6]), ([90e-6], [0.0]),
                                    ([-90e-6], [90e-6]), ([np.nan], [90e-6])])
def test_worst_mismatch_rejects_bad_lists(up, dn):
    with pytest.raises(PumpError):
        worst_mismatch_pct(up, dn)


# ============================================================================
# Decks
# ============================================================================

def test_deck_delays_fb_when_ref_leads(tmp_path):
    corner = SimpleNamespace(vdd=VDD, header=Path(tmp_path / "header.spice"), netlist=Path(tmp_path / "cells.spice"))
    text = transient_deck(corner, 0.9, OFFSET)
    delays = {name: float(re.search(rf"^{name} \S+ 0 pulse\(0 \S+ (\S+)", text, re.M).group(1))
              for name in ("VREF", "VFB")}
    assert delays["VFB"] - delays["VREF"] == pytest.approx(OFFSET, rel=1e-3)
    text = transient_deck(corner, 0.9, -OFFSET)
    delays = {name: float(re.search(rf"^{name} \S+ 0 pulse\(0 \S+ (\S+)", text, re.M).group(1))
              for name in ("VREF", "VFB")}
    assert delays["VREF"] - delays["VFB"] == pytest.approx(OFFSET, rel=1e-3)
    assert re.search(r"^VCTRL VCTRL 0 0.9$", text, re.M)


def test_deck_flushes_both_inputs_before_the_first_edge(tmp_path):
    corner = SimpleNamespace(vdd=VDD, header=Path(tmp_path / "header.spice"), netlist=Path(tmp_path / "cells.spice"))
    for lead in (OFFSET, 0.0, -OFFSET):
        text = transient_deck(corner, 0.9, lead)
        flushes = {name: re.search(rf"^{name} \S+ \S+ pulse\(0 \S+ (\S+) 100p 100p (\S+) 1\)$", text, re.M)
                   for name in ("VREFX", "VFBX")}
        assert all(flushes.values())
        edges = {name: [float(value) for value in match.groups()] for name, match in flushes.items()}
        assert edges["VREFX"] == edges["VFBX"]
        edge, high = edges["VREFX"]
        assert edge + high + 100 * PS < pump_bench.FIRST_EDGE
        assert re.search(r"^RREF REFX REF 50$", text, re.M) and re.search(r"^RFB FBX FB 50$", text, re.M)


def test_window_skips_the_flush_edge():
    record = reference_record(OFFSET)
    flushed = dict(record)
    flushed["ref"] = record["ref"] + pulse_train(record["time"], [pump_bench.FLUSH_EDGE], pump_bench.FLUSH_HIGH, VDD,
                                                 edge=100 * PS)
    flushed["i_vctrl"] = record["i_vctrl"] + pulse_train(record["time"], [pump_bench.FLUSH_EDGE], RESET, 3 * ICP)
    assert pump_bench._window_charge(flushed, VDD) == pytest.approx(pump_bench._window_charge(record, VDD), rel=1e-9)


def test_deck_loads_the_nets_as_pll_top(tmp_path):
    corner = SimpleNamespace(vdd=VDD, header=Path(tmp_path / "header.spice"), netlist=Path(tmp_path / "cells.spice"))
    text = transient_deck(corner, 0.9, 0.0)
    wires = {net: float(value) for net, value in re.findall(r"^CW\w+ (\w+) 0 (\S+)$", text, re.M)}
    assert wires == pytest.approx({"REF": 20e-15, "FB": 20e-15, "UP": 5e-15, "UPB": 5e-15, "DN": 5e-15,
                                   "DNB": 5e-15, "IBCP": 30e-15})


def test_deck_holds_the_trim_code(tmp_path):
    corner = SimpleNamespace(vdd=VDD, header=Path(tmp_path / "header.spice"), netlist=Path(tmp_path / "cells.spice"))
    text = transient_deck(corner, 0.9, 0.0, code=5)
    levels = [float(re.search(rf"^VT{bit} T{bit} 0 (\S+)$", text, re.M).group(1)) for bit in range(5)]
    assert levels == [VDD, 0.0, VDD, 0.0, 0.0]


# ============================================================================
# Small-signal gain
# ============================================================================

def pfd_charge(leads, lock, small, large, knee=30 * PS):
    """Charge per cycle of a pump whose gain is small within knee of lock and large beyond."""
    offset = np.asarray(leads) - lock
    inside = np.clip(offset, -knee, knee)
    return small * inside + large * (offset - inside)


@pytest.mark.parametrize("lock", [-22 * PS, 0.0, 12 * PS])
def test_small_signal_gain_at_the_lock_point(lock):
    leads = np.array(pump_bench.NEAR_LEADS)
    charges = pfd_charge(leads, lock, 1.2 * ICP, ICP)
    found, gain = pump_bench.small_signal_gain(leads, charges)
    assert found == pytest.approx(lock, abs=0.01 * PS)
    assert gain == pytest.approx(1.2 * ICP, rel=1e-6)


def test_small_signal_gain_in_either_order():
    leads = np.array(pump_bench.NEAR_LEADS)
    charges = pfd_charge(leads, 5 * PS, 1.2 * ICP, ICP)
    forward = pump_bench.small_signal_gain(leads, charges)
    backward = pump_bench.small_signal_gain(leads[::-1], charges[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("leads, charges", [
    ([0.0, 15 * PS], [-1e-15, 1e-15]),
    ([-15 * PS, 0.0, 15 * PS], [1e-15, 2e-15, 3e-15]),
    ([-15 * PS, 0.0, 15 * PS], [1e-15, -1e-15, 3e-15]),
    ([-15 * PS, 0.0, 15 * PS], [-1e-15, np.nan, 1e-15]),
    ([-15 * PS, 0.0, 15 * PS], [-1e-15, 1e-15]),
])
def test_small_signal_gain_rejects_bad_records(leads, charges):
    with pytest.raises(PumpError):
        pump_bench.small_signal_gain(leads, charges)


def test_stop_time_follows_the_cycles():
    assert pump_bench.stop_time() == pytest.approx(pump_bench.STOP)
    assert pump_bench.stop_time(2, 3) == pytest.approx(pump_bench.STOP + 3 * pump_bench.PERIOD)


def test_pump_refuses_an_empty_window():
    with pytest.raises(PumpError):
        pump_bench.pump(None, None, warm_up=0)
    with pytest.raises(PumpError):
        pump_bench.pump(None, None, cycles=0)
