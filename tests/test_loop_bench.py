# ----------------------------------------------------------------------------
# test_loop_bench.py    loop bench parsing, fits and restart
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import loop_bench, measure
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

