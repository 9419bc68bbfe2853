# ----------------------------------------------------------------------------
# test_loop_bench.py    loop bench parsing, fits and restart
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import loop_bench, loopmodel, measure, ngspice
from model.loop_bench import BenchError

CASES = Path(__file__).parent / "cases"

PS = 1e-12
NS = 1e-9
FF = 1e-15
PF = 1e-12


# ============================================================================
# Netlist parsing
# ============================================================================

@pytest.mark.parametrize("text, value", [("22f", 22 * FF), ("1.5meg", 1.5e6), ("2.3", 2.3), ("1n", 1e-9),
                                         ("14.7P", 14.7 * PF), ("3k", 3e3), ("1e-12", 1e-12)])
def test_spice_number(text, value):
    assert loop_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3f", "f"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(BenchError):
        loop_bench.spice_number(text)


def test_wire_capacitance_sums_only_the_net():
    text = """
CW1   VCTRL  VSS   22f
CW2   VSS    vctrl 5f
CW3   VB     VSS   15f
CW4   VCTRL  VB    7f
RW1   VCTRL  VSS   1k
"""
    assert loop_bench.wire_capacitance(text, "VCTRL") == pytest.approx(27 * FF)
    assert loop_bench.wire_capacitance(text, "VB") == pytest.approx(15 * FF)


def test_wire_capacitance_may_be_absent_where_not_required():
    text = "CW1 OUTP VSS 6f\n"
    assert loop_bench.wire_capacitance(text, "VCTRL", required=False) == 0
    with pytest.raises(loop_bench.BenchError):
        loop_bench.wire_capacitance(text, "VCTRL")


def test_wire_capacitance_of_the_top_level():
    assert loop_bench.wire_capacitance(loop_bench.TOP.read_text(), "VCTRL") > 5 * FF


def test_wire_capacitance_missing_net_fails():
    with pytest.raises(BenchError):
        loop_bench.wire_capacitance("CW1 VB VSS 15f\n", "VCTRL")
    with pytest.raises(BenchError):
        loop_bench.wire_capacitance("CW1 VCTRL VSS 15q\n", "VCTRL")


def test_subckt_nets_of_the_filter():
    nets = loop_bench.subckt_nets((CASES / "loop_lpf.spice").read_text(), "pll_lpf")
    assert nets[0] == "RZ1"
    assert "VCTRL" in nets and "ZERO" in nets and "VSS" not in nets
    assert len(nets) == 10


def test_subckt_nets_missing_cell_fails():
    with pytest.raises(BenchError):
        loop_bench.subckt_nets((CASES / "loop_lpf.spice").read_text(), "pll_nokit")
    with pytest.raises(BenchError):
        loop_bench.subckt_nets(".subckt pll_lpf VCTRL VSS\nQ1 a b c npn\n.ends\n", "pll_lpf")


# ============================================================================
# Filter, tuning and pump fits
# ============================================================================

def filter_admittance(frequency, r, c1, c2):
    omega = 2 * np.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


FREQUENCY = np.geomspace(10e3, 3e9, 56)


@pytest.mark.parametrize("r, c1, c2", [(27e3, 14.7 * PF, 0.61 * PF), (13.5e3, 29.4 * PF, 1.2 * PF)])
def test_fit_filter_recovers_values(r, c1, c2):
    fit = loop_bench.fit_filter(FREQUENCY, filter_admittance(FREQUENCY, r, c1, c2))
    assert fit["r_ohm"] == pytest.approx(r, rel=1e-4)
    assert fit["c1_f"] == pytest.approx(c1, rel=1e-4)
    assert fit["c2_f"] == pytest.approx(c2, rel=1e-4)


def test_fit_filter_rejects_garbage():
    admittance = filter_admittance(FREQUENCY, 27e3, 14.7 * PF, 0.61 * PF)
    with pytest.raises(BenchError):
        loop_bench.fit_filter(FREQUENCY[:3], admittance[:3])
    broken = admittance.copy()
    broken[5] = np.nan
    with pytest.raises(BenchError):
        loop_bench.fit_filter(FREQUENCY, broken)
    with pytest.raises(BenchError):
        loop_bench.fit_filter(FREQUENCY, 1 / 27e3 + 0 * FREQUENCY)


def test_tuning_fit_finds_lock_and_slope():
    vctrl = np.array([0.86, 0.90, 0.94])
    frequency = 4.0e9 + 180e6 * (vctrl - 0.88) - 60e6 * (vctrl - 0.88) ** 2
    fit = loop_bench.tuning_fit(vctrl, frequency)
    assert fit["v_lock"] == pytest.approx(0.88, abs=1e-6)
    assert fit["kvco"] == pytest.approx(180e6, rel=1e-6)
    assert fit["kvco2"] == pytest.approx(-60e6, rel=1e-6)
    shuffled = loop_bench.tuning_fit(vctrl[::-1], frequency[::-1])
    assert shuffled["v_lock"] == pytest.approx(fit["v_lock"])


def test_tuning_fit_rejects_bad_curves():
    vctrl = np.array([0.86, 0.90, 0.94])
    with pytest.raises(BenchError):
        loop_bench.tuning_fit(vctrl, 4.1e9 + 180e6 * vctrl)
    with pytest.raises(BenchError):
        loop_bench.tuning_fit(vctrl, 4.0e9 - 180e6 * (vctrl - 0.9))
    with pytest.raises(BenchError):
        loop_bench.tuning_fit(vctrl[:2], 4.0e9 + 180e6 * (vctrl[:2] - 0.88))
    with pytest.raises(BenchError):
        loop_bench.tuning_fit(vctrl, np.array([3.99e9, np.nan, 4.01e9]))


def test_kvco_at_each_centre():
    centres = [0.7, 0.9, 1.1]
    points = loop_bench.tuning_points(centres)
    slopes = {0.7: 120e6, 0.9: 180e6, 1.1: 150e6}
    frequency = [4e9 + slopes[round(v + (0.02 if v < c else -0.02), 3)] * (v - c)
                 for v, c in zip(points, np.repeat(centres, 2))]
    assert loop_bench.kvco_at(centres, frequency) == pytest.approx([120e6, 180e6, 150e6])
    with pytest.raises(BenchError):
        loop_bench.kvco_at(centres, frequency[:-1])
    with pytest.raises(BenchError):
        loop_bench.kvco_at(centres, frequency[::-1])


@pytest.mark.parametrize("values, worst", [([1.5e6, 2.0e6], 1.5e6), ([2.0e6, 1.5e6], 1.5e6),
                                           ([2.5e6, 1.6e6], 2.5e6), ([1.6e6, 2.5e6], 2.5e6),
                                           ([1.2e6, 2.0e6, 2.7e6], 1.2e6), ([2.7e6, 2.0e6, 1.2e6], 1.2e6),
                                           ([1.35e6, 2.8e6], 2.8e6), ([2.8e6, 1.35e6], 2.8e6)])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert loop_bench.worst_bandwidth(values) == pytest.approx(worst)


def test_worst_bandwidth_needs_values():
    with pytest.raises(BenchError):
        loop_bench.worst_bandwidth([])
    with pytest.raises(BenchError):
        loop_bench.worst_bandwidth([2e6, np.nan])


PUMP = {"vctrl_v": [0.4, 0.9, 1.4], "i_up_a": [80e-6, 90e-6, 84e-6], "i_dn_a": [-84e-6, -92e-6, -80e-6]}


def test_pump_current_interpolates_the_mean():
    assert loop_bench.pump_current(PUMP, 0.9) == pytest.approx(91e-6)
    assert loop_bench.pump_current(PUMP, 0.65) == pytest.approx(0.5 * (85e-6 + 88e-6))


def test_pump_current_rejects_bad_input():
    with pytest.raises(BenchError):
        loop_bench.pump_current(PUMP, 1.6)
    with pytest.raises(BenchError):
        loop_bench.pump_current({"vctrl_v": [0.4, 0.9]}, 0.9)
    with pytest.raises(BenchError):
        loop_bench.pump_current(dict(PUMP, i_up_a=[80e-6, np.nan, 84e-6]), 0.9)


# ============================================================================
# Waveforms
# ============================================================================

def test_increasing_drops_repeated_time_points():
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0, 3.0]), "fb": np.array([0.0, 1.0, 1.5, 2.0, 3.0])}
    kept = loop_bench.increasing(table)
    assert list(kept["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept["fb"]) == [0.0, 1.0, 2.0, 3.0]


def test_cycle_average_over_whole_cycles():
    time = np.linspace(0, 100 * NS, 20001)
    current = -10e-3 + 4e-3 * np.sin(2 * np.pi * 125e6 * time)
    edges = 2 * NS + 8 * NS * np.arange(11)
    assert loop_bench.cycle_average(time, current, edges) == pytest.approx(-10e-3, rel=1e-4)
    with pytest.raises(BenchError):
        loop_bench.cycle_average(time, current, edges[:1])
    with pytest.raises(BenchError):
        loop_bench.cycle_average(time, current, edges + 30 * NS)


@pytest.mark.parametrize("step", [100 * PS, -100 * PS])
def test_reference_pwl_puts_edges_where_asked(step):
    edges = loop_bench.step_edges(1 * NS, 10, step)
    assert edges[0] == pytest.approx(1 * NS)
    assert np.diff(edges)[0] == pytest.approx(8 * NS + step)
    assert np.diff(edges)[1:] == pytest.approx(np.full(9, 8 * NS))
    numbers = np.array(loop_bench.reference_pwl(1.8, edges, stop_s=90 * NS).split(), dtype=float)
    time, value = numbers[0::2], numbers[1::2]
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx(edges, abs=1e-15)
    falls = measure.crossings(time, value, 0.9, "fall")
    assert falls - edges == pytest.approx(np.full(11, 4 * NS), abs=1e-15)


def test_reference_pwl_rejects_crowded_edges():
    with pytest.raises(BenchError):
        loop_bench.reference_pwl(1.8, [1 * NS, 4 * NS])


# ============================================================================
# Raw files and restart
# ============================================================================

def write_raw(path, names, data, points=None):
    header = ["Title: * test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(data)}",
              "Variables:"]
    kinds = {"time": "time"}
    header += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    header.append("Binary:")
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes())


NAMES = ["time", "v(fb)", "v(xtop.outp)", "i(l.xtop.xvco.xcoil.lp)",
         "v(m.xtop.xcp.xm1.msky130_fd_pr__pfet_01v8#body)"]


def raw_data():
    time = np.linspace(0, 10 * NS, 11)
    return np.column_stack([time, 0.18 * np.arange(11), 1.8 + 0.01 * np.arange(11), 1e-3 * np.arange(11),
                            np.full(11, 1.8)])


def test_read_raw_and_snapshot(tmp_path):
    write_raw(tmp_path / "run.raw", NAMES, raw_data())
    names, data = loop_bench.read_raw(tmp_path / "run.raw")
    assert names == NAMES
    assert data.shape == (11, 5)
    values = loop_bench.snapshot(names, data, 2.5 * NS)
    assert values["v(fb)"] == pytest.approx(0.45)
    assert values["i(l.xtop.xvco.xcoil.lp)"] == pytest.approx(2.5e-3)
    with pytest.raises(BenchError):
        loop_bench.snapshot(names, data, 11 * NS)


def test_read_raw_rejects_truncated_and_garbled_files(tmp_path):
    write_raw(tmp_path / "short.raw", NAMES, raw_data()[:5], points=11)
    with pytest.raises(BenchError):
        loop_bench.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: * test\nNo. Variables: 2\nValues:\n0 0\n")
    with pytest.raises(BenchError):
        loop_bench.read_raw(tmp_path / "text.raw")


def test_initial_conditions_from_snapshot():
    values = {"time": 2e-9, "v(fb)": 0.0, "v(xtop.outp)": 1.77, "i(l.xtop.xvco.xcoil.lp)": 9.5e-3,
              "i(vdd)": -12e-3, "v(m.xtop.xcp.xm1.msky130_fd_pr__pfet_01v8#body)": 1.8}
    line, alters = loop_bench.initial_conditions(values, {"fb": 0.1})
    assert line.startswith(".ic ")
    assert "v(fb)=1.000000000e-01" in line
    assert "v(xtop.outp)=1.770000000e+00" in line
    assert "#body" not in line
    assert "vdd" not in line and "time" not in line
    assert alters == ["alter @l.xtop.xvco.xcoil.lp[ic] = 9.500000000e-03"]


def test_initial_conditions_rejects_missing_and_bad_values():
    with pytest.raises(BenchError):
        loop_bench.initial_conditions({"v(fb)": 0.0}, {"vctrl": 0.9})
    with pytest.raises(BenchError):
        loop_bench.initial_conditions({"v(fb)": np.nan})
    with pytest.raises(BenchError):
        loop_bench.initial_conditions({"time": 0.0, "i(vdd)": 1e-3})


def test_wrap_keeps_every_word():
    line = ".ic " + " ".join(f"v(node{index})=0.9" for index in range(60))
    wrapped = loop_bench.wrap(line, width=80)
    assert all(len(row) <= 80 for row in wrapped.splitlines())
    assert wrapped.replace("\n+ ", " ") == line



# ============================================================================
# Trim, lock time and paired steps
# ============================================================================

def test_trim_code_searches_centre_band_then_lock_band(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from model import vco_bench

    searches = []

    def search(corner, folder, band, vctrl, temperature=None, divider_reset=True, ranged=False):
        searches.append((band, vctrl, divider_reset, ranged))
        return (21 if band == vco_bench.CENTRE_BAND else 23), {}

    monkeypatch.setattr(vco_bench, "operating_point", lambda corner, folder: {"vcen_op": 0.81, "vb_op": 1.44})
    monkeypatch.setattr(vco_bench, "search_trim", search)
    monkeypatch.setattr(vco_bench, "_window", lambda corner, folder, amplitude, centre: {
        "vcen_v": 0.83, "edge_low_v": 0.74, "edge_high_v": 0.92})
    tables = []
    table = {"bottom_hz": [4.2e9 * 0.99 ** band for band in range(32)], "top_hz": [4.5e9 * 0.99 ** band for band in range(32)]}
    monkeypatch.setattr(vco_bench, "band_table", lambda corner, folder, trim, vb: tables.append((trim, vb)) or table)
    chosen_at = []

    def choose(corner, folder, vcen, trim, table):
        chosen_at.append((vcen, trim, table))
        return {"band": 9, "vctrl_v": 0.77, "predicted_band": 8}

    monkeypatch.setattr(vco_bench, "choose_band", choose)
    code, band, centre = loop_bench.trim_code(SimpleNamespace(vdd=1.8), tmp_path)
    assert (code, band["band"], centre) == (23, 9, 21)
    assert (band["edge_low_v"], band["edge_high_v"], band["band_guess"]) == (0.74, 0.92, 8)
    # the centre search at the operating point's VCEN, the lock-band search at the window's, both as the logic runs them
    assert searches[0] == (vco_bench.CENTRE_BAND, 0.81, True, False)
    assert searches[-1] == (9, 0.83, True, True)   # the lock band's search is ranged
    # the band is chosen at the centre code and the window's VCEN, as the logic chooses it
    assert tables == [(21, 1.44)] and chosen_at == [(0.83, 21, table)]
    # the bank step beside the lock band, from the band table as the oscillator bench takes it
    assert band["step_hz"] == pytest.approx(4e9 * (1 / 0.99 - 1), rel=1e-9)


def test_pump_gain_scales_with_large_signal_current():
    pump = {"vctrl_v": [0.4, 0.9, 1.4], "i_up_a": [50e-6, 60e-6, 40e-6], "i_dn_a": [-50e-6, -60e-6, -60e-6]}
    blocks = {"pump": pump, "band": {"vctrl_v": 0.9}, "icp_small_a": 70e-6}
    assert loop_bench.small_pump_gain(blocks) == pytest.approx(70e-6)
    assert loop_bench.small_pump_gain(blocks, 1.4) == pytest.approx(70e-6 * 50 / 60)


@pytest.mark.parametrize("v_lock, edge", [(0.90, 0.81), (0.86, 0.99), (0.95, 0.81)])
def test_far_edge_on_either_side(v_lock, edge):
    assert loop_bench.far_edge(v_lock, 0.81, 0.99) == edge


def test_far_edge_rejects_swapped_edges():
    with pytest.raises(BenchError):
        loop_bench.far_edge(0.9, 0.99, 0.81)


def test_curve_at_gives_slope_and_curvature():
    points = np.array([0.86, 0.90, 0.94, 0.99])
    frequency = 4e9 + 180e6 * (points - 0.9) - 200e6 * (points - 0.9) ** 2
    slope, curvature = loop_bench.curve_at(points, frequency, 0.99)
    assert slope == pytest.approx(180e6 - 400e6 * 0.09, rel=1e-6)
    assert curvature == pytest.approx(-200e6, rel=1e-6)
    with pytest.raises(BenchError):
        loop_bench.curve_at(points[:2], frequency[:2], 0.9)
    with pytest.raises(BenchError):
        loop_bench.curve_at(points, -frequency, 0.9)


def settling_record(tau, static, cycles=600, start=1e-9):
    edges = 2e-9 + loop_bench.PERIOD * np.arange(cycles)
    return edges, static + start * np.exp(-(edges - edges[0]) / tau)


@pytest.mark.parametrize("tau", [0.2e-6, 0.3e-6])
def test_lock_time_of_an_exponential(tau):
    edges, record = settling_record(tau, static=25 * PS)
    # a trailing mean of an exponential is the exponential scaled by this
    scale = np.mean(np.exp(loop_bench.PERIOD * np.arange(loop_bench.LOCK_AVERAGE) / tau))
    expected = tau * np.log(1e-9 * scale / 1e-12)
    assert loop_bench.lock_time(edges, record) == pytest.approx(expected, abs=loop_bench.PERIOD)


def test_lock_time_ignores_edge_noise():
    edges, record = settling_record(0.2e-6, static=25 * PS)
    noise = 0.7 * PS * np.random.default_rng(3).standard_normal(edges.size)
    assert loop_bench.lock_time(edges, record + noise) == pytest.approx(loop_bench.lock_time(edges, record),
                                                                      abs=10 * loop_bench.PERIOD)


def test_lock_time_follows_the_sign_of_the_error():
    edges, record = settling_record(0.2e-6, static=-30 * PS)
    mirrored = -30 * PS - (record + 30 * PS)
    assert loop_bench.lock_time(edges, mirrored) == pytest.approx(loop_bench.lock_time(edges, record))


def test_lock_time_fails_when_the_run_is_too_short():
    edges, record = settling_record(1.5e-6, static=0.0)
    with pytest.raises(measure.MeasurementError):
        loop_bench.lock_time(edges, record)
    with pytest.raises(measure.MeasurementError):
        loop_bench.lock_time(edges[:3], record[:3])
    with pytest.raises(measure.MeasurementError):
        loop_bench.lock_time(edges, record[:-1])


# ============================================================================
# Settling run length
# ============================================================================

@pytest.mark.parametrize("model_lock, stop", [(1.76e-6, 3.25e-6), (1.0e-6, 2.0e-6), (1.01e-6, 2.25e-6),
                                              (3.1e-6, 4.5e-6), (None, 4.5e-6)])
def test_settle_stop_from_the_model(model_lock, stop):
    assert loop_bench.settle_stop(model_lock) == pytest.approx(stop)


def test_settle_stop_of_fixed_settings_ignores_the_model():
    assert loop_bench.settle_stop(1.0e-6, loop_bench.SETTLE_BEFORE) == 5e-6
    assert loop_bench.settle_stop(None, loop_bench.SETTLE_BEFORE) == 5e-6


@pytest.mark.parametrize("model_lock", [0.0, -1e-6, float("nan"), float("inf")])
def test_settle_stop_rejects_a_bad_model_lock(model_lock):
    with pytest.raises(BenchError):
        loop_bench.settle_stop(model_lock)


def test_check_length_fails_a_lock_inside_the_final_window():
    loop_bench.check_length(3.25e-6, 2.7e-6)
    loop_bench.check_length(3.25e-6, None)
    with pytest.raises(measure.MeasurementError):
        loop_bench.check_length(3.25e-6, 2.8e-6)


def test_model_lock_time_matches_the_lock_time_of_its_record():
    distance = -0.086
    cycles = round(loop_bench.STOP_LONGEST_S * loop_bench.F_REF)
    ref = loop_bench.PERIOD * np.arange(cycles)
    record = loopmodel.settle_model(SUMMARY_LOOP, loop_bench.SETTLE_PHASE_S, distance, cycles)
    expected = loop_bench.lock_time(ref, record)
    assert 0.3e-6 < expected < 4e-6
    assert loop_bench.model_lock_time(SUMMARY_LOOP, distance) == pytest.approx(expected)


def test_model_lock_time_is_none_when_the_model_does_not_lock():
    slow = loopmodel.LoopParameters(icp_a=1e-6, r_ohm=33.3e3, c1_f=16.5e-12, c2_f=0.69e-12,
                                    kvco_hz_per_v=20e6, n=32, f_ref_hz=125e6, delay_s=1.9e-9)
    assert loop_bench.model_lock_time(slow, -0.086) is None


def settle_result(lock_s, settle_s, stop_s=5e-6, step_s=25 * PS, static_s=5.9 * PS):
    return {"lock_s": lock_s, "settle_s": settle_s, "stop_s": stop_s, "step_s": step_s, "static_s": static_s}


def test_check_rows_pair_each_quantity():
    names = [name for name, _, _ in loop_bench.CHECK_ROWS]
    derived = {name: float(index) for index, name in enumerate(names)}
    full = {name: value + 0.5 for name, value in derived.items()}
    rows = loop_bench.check_rows(derived, full)
    assert [row["quantity"] for row in rows] == names
    assert all(row["full"] - row["derived"] == 0.5 and row["tolerance"] >= 0 for row in rows)
    assert {row["quantity"]: row["tolerance"] for row in rows}["tenref_slips"] == 0


def settle_result(lock_s, settle_s, stop_s=5e-6, step_s=25 * PS, static_s=5.9 * PS):
    return {"lock_s": lock_s, "settle_s": settle_s, "stop_s": stop_s, "step_s": step_s, "static_s": static_s}


@pytest.mark.parametrize("key", ["lock_s", "settle_s"])
def test_loop_figures_need_every_figure(key):
    ten = {"step_error_pct": 4.3, "tenref_sign": 1, "tenref_slips": 0, "power_mw": 17.8}
    blocks = {"lock": {"v_lock": 0.85, "kvco": 215e6}}
    figures = loop_bench.loop_figures(blocks, settle_result(1.3e-6, 0.4e-6), ten)
    assert figures["lock_time_us"] == pytest.approx(1.3) and figures["kvco_lock_mhz_per_v"] == pytest.approx(215)
    missing = dict(settle_result(1.3e-6, 0.4e-6), **{key: None}, lock_error="lock time: short")
    with pytest.raises(BenchError):
        loop_bench.loop_figures(blocks, missing, ten)


def test_lock_points_are_a_subset_of_the_full_points():
    assert set(loop_bench.LOCK_POINTS_V) < set(loop_bench.LOCK_POINTS_FULL_V)
    vctrl = [0.85 + offset for offset in loop_bench.LOCK_POINTS_FULL_V]
    frequency = [4e9 + 215e6 * (v - 0.85) - 1e8 * (v - 0.85) ** 2 for v in vctrl]
    blocks = {"lock": None, "lock_curve": {"offsets_v": loop_bench.LOCK_POINTS_FULL_V, "vctrl_v": vctrl,
                                           "frequency_hz": np.array(frequency)}}
    three = loop_bench.with_lock_points(blocks, loop_bench.LOCK_POINTS_V)
    assert three["lock"]["v_lock"] == pytest.approx(0.85) and three["lock"]["kvco"] == pytest.approx(215e6)
    assert three["lock_curve"]["vctrl_v"] == [vctrl[0], vctrl[2], vctrl[4]]
    assert blocks["lock"] is None


def test_settled_to_row_length_reads_the_model_beyond_the_stop():
    distance = -0.086
    cycles = round(3.25e-6 * loop_bench.F_REF)
    ref = 2e-9 + loop_bench.PERIOD * np.arange(cycles)
    record = loopmodel.settle_model(SUMMARY_LOOP, loop_bench.SETTLE_PHASE_S, distance, cycles) + 6 * PS
    final, beyond = loop_bench.settled_to_row_length(ref, record, SUMMARY_LOOP, distance)
    assert final == pytest.approx(6 * PS, abs=1 * PS) and beyond < 1 * PS
    with pytest.raises(measure.MeasurementError):
        loop_bench.settled_to_row_length(ref, record + 75 * PS, SUMMARY_LOOP, distance)


def test_tenref_settings_steps():
    assert loop_bench.TENREF_NOW.step_s == pytest.approx(5e-12)
    assert loop_bench.TENREF_BEFORE.warmup_step_s == pytest.approx(2.5e-12)


SUMMARY_LOOP = loopmodel.LoopParameters(icp_a=57e-6, r_ohm=33.3e3, c1_f=16.5e-12, c2_f=0.69e-12,
                                        kvco_hz_per_v=257e6, n=32, f_ref_hz=125e6, delay_s=1.9e-9)


def test_settle_summary_round_trip(tmp_path):
    path = tmp_path / loop_bench.SETTLE_SUMMARY
    result = {"static_s": 0.2 * PS, "settle_s": 1.0e-6, "lock_s": None, "model_s": 0.99e-6, "lock_error": "x",
              "step_s": 100 * PS, "stop_s": 3.25e-6}
    loop_bench.write_settle_summary(path, 1.71, SUMMARY_LOOP, 0.806, 0.723, result)
    summary = loop_bench.read_settle_summary(path)
    assert summary["loop"] == SUMMARY_LOOP
    assert summary["vctrl_error_v"] == pytest.approx(0.083)
    assert summary["phase_s"] == loop_bench.SETTLE_PHASE_S
    assert summary["step_s"] == 100 * PS and summary["stop_s"] == 3.25e-6
    assert summary["lock_s"] is None and summary["settle_s"] == 1.0e-6
    assert "lock_error" not in summary


@pytest.mark.parametrize("text", ["", "[1, 2]", "{\"vdd_v\": 1.8}",
                                  "{\"vdd_v\": 1.8, \"phase_s\": 1e-9, \"vctrl_error_v\": 0.08, \"loop\": {}}"])
def test_settle_summary_garbled_fails(tmp_path, text):
    path = tmp_path / loop_bench.SETTLE_SUMMARY
    path.write_text(text)
    with pytest.raises(BenchError):
        loop_bench.read_settle_summary(path)


@pytest.mark.parametrize("good, bad, reason", [('"r_ohm": 33300.0', '"r_ohm": -33300.0', "r_ohm"),
                                               ('"vdd_v": 1.8', '"vdd_v": NaN', "vdd_v")])
def test_settle_summary_bad_value_fails(tmp_path, good, bad, reason):
    path = tmp_path / loop_bench.SETTLE_SUMMARY
    loop_bench.write_settle_summary(path, 1.8, SUMMARY_LOOP, 0.84, 0.75, {})
    assert good in path.read_text()
    path.write_text(path.read_text().replace(good, bad))
    with pytest.raises(BenchError, match=reason):
        loop_bench.read_settle_summary(path)


def test_settle_summary_absent_fails(tmp_path):
    with pytest.raises(BenchError):
        loop_bench.read_settle_summary(tmp_path / "absent.json")


@pytest.mark.parametrize("first, second", [(3.0, 12.0), (12.0, 3.0)])
def test_worst_step_error_in_either_order(first, second):
    steps = {"step100": {"error_pct": first}, "step20": {"error_pct": second}}
    assert loop_bench.worst_step_error(steps) == 12.0


def test_worst_step_error_needs_values():
    with pytest.raises(BenchError):
        loop_bench.worst_step_error({})
    with pytest.raises(BenchError):
        loop_bench.worst_step_error({"step20": {"error_pct": np.nan}})


# ============================================================================
# Supply ripple
# ============================================================================

def test_drift_free_steps_removes_a_linear_drift():
    core, vb = 0.6e6, 1.8e6
    drift = np.array([0.0, 1.0, 2.0, 3.0]) * 0.4e6
    frequencies = 4e9 + np.array([0.0, core, core + vb, 0.0]) + drift
    assert loop_bench.drift_free_steps(frequencies) == pytest.approx((core, vb), abs=1.0)


def test_drift_free_steps_rejects_bad_records():
    with pytest.raises(BenchError):
        loop_bench.drift_free_steps([4e9, 4e9, 4e9])
    with pytest.raises(BenchError):
        loop_bench.drift_free_steps([4e9, np.nan, 4e9, 4e9])


def test_ripple_sideband_known_answer():
    # 1 mV at 100 MHz/V is 100 kHz of deviation, index 0.1 at 1 MHz, sideband 20 log10(0.05)
    sideband = loop_bench.ripple_sidebands([1e6], [100e6], [1.0])
    assert sideband[0] == pytest.approx(-26.0206, abs=1e-3)
    halved = loop_bench.ripple_sidebands([1e6], [100e6], [0.5j])
    assert halved[0] == pytest.approx(-26.0206 - 6.0206, abs=1e-3)
    doubled = loop_bench.ripple_sidebands([2e6], [100e6], [1.0])
    assert doubled[0] == pytest.approx(-32.0412, abs=1e-3)


def test_ripple_sideband_adds_paths_as_phasors():
    cancel = loop_bench.ripple_sidebands([1e6], [100e6 - 99e6], [1.0])
    assert cancel[0] == pytest.approx(20 * np.log10(0.5e-3), abs=1e-3)


def test_ripple_sideband_rejects_bad_input():
    with pytest.raises(BenchError):
        loop_bench.ripple_sidebands([1e6, 2e6], [100e6], [1.0])
    with pytest.raises(BenchError):
        loop_bench.ripple_sidebands([0.0], [100e6], [1.0])
    with pytest.raises(BenchError):
        loop_bench.ripple_sidebands([1e6], [np.nan], [1.0])
    with pytest.raises(BenchError):
        loop_bench.ripple_sidebands([1e6], [0.0], [1.0])


@pytest.mark.parametrize("values, worst, where", [([-45.0, -38.0, -50.0], -38.0, 1e6),
                                                  ([-50.0, -38.0, -45.0], -38.0, 1e6)])
def test_worst_sideband_in_either_order(values, worst, where):
    assert loop_bench.worst_sideband([0.5e6, 1e6, 2e6], values) == (worst, where)


def test_worst_sideband_rejects_bad_input():
    with pytest.raises(BenchError):
        loop_bench.worst_sideband([], [])
    with pytest.raises(BenchError):
        loop_bench.worst_sideband([1e6], [np.nan])


def test_ripple_segments_are_evenly_spaced():
    vdd_points, vb_points, windows, stop = loop_bench.ripple_segments(1.8, 1.44)
    starts = np.array([start for start, _ in windows])
    assert np.allclose(np.diff(starts), np.diff(starts)[0])
    assert stop == pytest.approx(windows[-1][1])
    level = lambda points, when: np.interp(when, *zip(*points))
    middle = [0.5 * (start + end) for start, end in windows]
    assert [level(vdd_points, when) for when in middle] == pytest.approx(
        [1.8, 1.8 + loop_bench.RIPPLE_VDD_STEP, 1.8 + loop_bench.RIPPLE_VDD_STEP, 1.8])
    assert [level(vb_points, when) for when in middle] == pytest.approx(
        [1.44, 1.44, 1.44 + loop_bench.RIPPLE_VB_STEP, 1.44])


# ============================================================================
# Model bench runs
# ============================================================================

def test_run_cpu_s_sums_every_run(tmp_path):
    for name, value in (("a", "12.5"), ("b/c", "30.25")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "cpu_s.txt").write_text(value + "\n")
    assert loop_bench.run_cpu_s(tmp_path) == pytest.approx(42.75)


def test_run_cpu_s_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.run_cpu_s(tmp_path)
    (tmp_path / "cpu_s.txt").write_text("n/a\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.run_cpu_s(tmp_path)


def test_present_runs_keep_the_former_settings():
    runs = loop_bench.PRESENT_RUNS
    assert (runs.tuning_steps, runs.pump_warm_up, runs.pump_cycles, runs.isf_steps, runs.ripple_steps) == \
        (loop_bench.TUNING_STEPS, 2, 3, 200, loop_bench.RIPPLE_STEPS)
    assert runs.tuning_window == (6e-9, 8.5e-9) and not runs.tuning_corrected and not runs.ripple_levels


def test_trap_correction_undoes_trap_rotation():
    steps, true_hz = 100, 4.0e9
    step = 1 / (loop_bench.F_OUT * steps)
    simulated = 2 * np.arctan(np.pi * true_hz * step) / (2 * np.pi * step)
    assert simulated / true_hz - 1 == pytest.approx(-(2 * np.pi / steps) ** 2 / 12, rel=0.01)
    assert loop_bench.trap_corrected(simulated, steps) == pytest.approx(true_hz, rel=1e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.trap_corrected(-1.0, steps)


def test_tuning_runs_read_their_window(monkeypatch, tmp_path):
    from model import vco_bench

    seen = []

    def run(jobs):
        seen.extend(jobs)
        return [[(4.0e9 + 1e8 * index, 0.4, 0.9, 1e-3, 0.1)] for index, _ in enumerate(jobs)]
    monkeypatch.setattr(vco_bench, "_run", run)
    corner = ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    monkeypatch.setattr(vco_bench, "deck", lambda corner, band, vctrl, tail, stop, steps, code: f"{stop} {steps}")
    runs = loop_bench.MODEL_RUNS
    frequency = loop_bench.tuning_runs(corner, tmp_path, 14, 16, [0.8, 0.9], runs)
    assert [job[3] for job in seen] == [[runs.tuning_window]] * 2
    assert seen[0][1] == f"{runs.tuning_window[1]} {runs.tuning_steps}"
    assert frequency == pytest.approx(loop_bench.trap_corrected([4.0e9, 4.1e9], runs.tuning_steps))


def test_supply_levels_set_each_level(monkeypatch, tmp_path):
    corner = ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    decks = {}

    def plain(name, corner, values):
        assert name == loop_bench.RIPPLE_LEVEL_DECK
        return values

    def run_all(jobs, workers=None):
        assert workers == 2
        start, stop = loop_bench.RIPPLE_LEVEL_WINDOW_S
        for folder, values, _ in jobs:
            decks[folder.name] = values
            frequency = 4e9 + 10e6 * (values["supply"] - 1.8) - 200e6 * (values["vb"] - 1.44)
            time = np.linspace(0, stop, 20001)
            folder.mkdir(parents=True)
            wave = np.sin(2 * np.pi * frequency * time)
            np.savetxt(folder / "ripple.txt", np.column_stack([time, wave, -wave]))
    monkeypatch.setattr(ngspice, "plain_deck", plain)
    monkeypatch.setattr(ngspice, "run_all", run_all)
    core, vb = loop_bench.supply_levels(corner, tmp_path, 14, 0.85, 1.44, 16)
    assert core == pytest.approx(10e6 * loop_bench.RIPPLE_VDD_STEP, rel=1e-3)
    assert vb == pytest.approx(-200e6 * loop_bench.RIPPLE_VB_STEP, rel=1e-3)
    assert decks["nominal"]["supply"] == 1.8 and decks["vdd_vb"]["vb"] == pytest.approx(1.45)
    assert all(values["tstop"] == loop_bench.RIPPLE_LEVEL_WINDOW_S[1] for values in decks.values())


def test_ripple_level_deck_takes_the_parameters(tmp_path):
    corner = ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    text = ngspice.plain_deck(loop_bench.RIPPLE_LEVEL_DECK, corner, {
        "vdd": 1.71, "supply": 1.74, "vb": 1.4, "vctrl": 0.85, "band": 3, "trim": 10, "steps": 200, "tstop": 5e-9})
    assert ".param supply = 1.74" in text and ".param band = 3" in text and ".param tstop = 5e-09" in text


LPF_NETS = ["RZ1", "RZ2", "RZ3", "RZ4", "RZ5", "RZ6", "RZ7", "RZ8", "RZ9", "ZERO"]


def settle_corner():
    return ngspice.Corner(name="tt", process="tt", vdd=1.8, temp=27, res="typ", cap="typ", header=Path("h.spice"),
                          netlist=Path("n.spice"), folder=Path("."))


def test_settle_deck_takes_its_stop_and_step():
    fit = {"v_lock": 0.96, "kvco": 183e6, "kvco2": -1.4e8, "lpf_nets": LPF_NETS}
    now = loop_bench.settle_deck(settle_corner(), fit, 0.88, 0.4e-12, 16, 3.25e-6, loop_bench.SETTLE_NOW)
    assert "\n.param stop = 3.25e-06\n" in now and "\n.param step = 1e-10\n" in now
    assert "\n.param vcen = 0.88\n" in now and "\n.param trim = 16\n" in now
    assert "\n.include n.spice\n" in now and "pll_cp.spice" not in now
    before = loop_bench.settle_deck(settle_corner(), fit, 0.88, 0.4e-12, 16, 5e-6, loop_bench.SETTLE_BEFORE)
    assert "\n.param stop = 5e-06\n" in before and "\n.param step = 2.5e-11\n" in before
    assert ".option trtol=1\n" in before


def test_settle_deck_refuses_other_filter_nodes():
    fit = {"v_lock": 0.96, "kvco": 183e6, "kvco2": -1.4e8, "lpf_nets": LPF_NETS[:-1]}
    with pytest.raises(loop_bench.BenchError, match="pll_lpf"):
        loop_bench.settle_deck(settle_corner(), fit, 0.88, 0.4e-12, 16, 3.25e-6)


def test_light_trim_code_takes_law_words_and_window_nodes(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from model import vco_bench

    laws = []

    def law(corner, folder, band, vctrl, temperature=None, divider_reset=True, ranged=False):
        laws.append((band, vctrl, divider_reset, ranged))
        return 21 if band == vco_bench.CENTRE_BAND else 23

    def refused(*arguments, **options):
        raise AssertionError("the light calibration runs no trial and no comparator read")

    monkeypatch.setattr(vco_bench, "operating_point", lambda corner, folder: {"vcen_op": 0.81, "vb_op": 1.44})
    monkeypatch.setattr(vco_bench, "law_trim", law)
    monkeypatch.setattr(vco_bench, "search_trim", refused)
    monkeypatch.setattr(vco_bench, "_window", refused)
    monkeypatch.setattr(vco_bench, "window_nodes", lambda corner, folder, amplitude: {
        "vcen_v": 0.83, "edge_low_v": 0.74, "edge_high_v": 0.92})
    monkeypatch.setattr(vco_bench, "band_table", lambda corner, folder, trim, vb: {
        "bottom_hz": [4.2e9 * 0.99 ** band for band in range(32)], "top_hz": [4.5e9 * 0.99 ** band for band in range(32)]})
    monkeypatch.setattr(vco_bench, "choose_band", lambda corner, folder, vcen, trim, table: {
        "band": 9, "vctrl_v": 0.77, "predicted_band": 8})
    code, band, centre = loop_bench.trim_code(SimpleNamespace(vdd=1.8), tmp_path, light=True)
    assert (code, band["band"], centre) == (23, 9, 21)
    assert (band["edge_low_v"], band["edge_high_v"]) == (0.74, 0.92)
    assert laws == [(vco_bench.CENTRE_BAND, 0.81, True, False), (9, 0.83, True, True)]


def test_check_calibration_rows(monkeypatch, tmp_path):
    def trim_code(corner, folder, light=False):
        band = {"band": 9, "vcen_v": 0.83, "vctrl_v": 0.771 if light else 0.770}
        return (22 if light else 23), band, 16

    monkeypatch.setattr(loop_bench, "trim_code", trim_code)
    rows = {row["quantity"]: row for row in loop_bench.check_calibration(None, tmp_path)}
    assert (rows["lock_code"]["derived"], rows["lock_code"]["full"], rows["lock_code"]["tolerance"]) == (22, 23, 1)
    assert rows["lock_band"]["tolerance"] == 0 and rows["lock_range"]["tolerance"] == 0
    assert rows["band_vctrl_v"]["derived"] == pytest.approx(0.771)
