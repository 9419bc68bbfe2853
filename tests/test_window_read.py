# ----------------------------------------------------------------------------
# test_window_read.py    window thresholds from a held detector
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from model import ngspice, vco_bench, window_bench

VDD      = 1.8
STEP     = window_bench.FINE_STEP_V
PERIOD   = window_bench.CLOCK_PERIOD
DELAY    = window_bench.CLOCK_DELAY
HELD     = {"detx": 1.2516, "dx": 0.6936, "dy": 0.6530}
START    = {"eh_start": 0.9636, "el_start": 0.7886, "vcen_start": 0.8785, "vb_start": 1.44}


@pytest.fixture
def corner(tmp_path):
    return ngspice.Corner("tt", "tt", VDD, 27, "typ", "typ", tmp_path / "header.spice", tmp_path / "cells.spice",
                          tmp_path)


def read_levels(text):
    """VCTRL levels of one window_read.sp run, from the parameters the bench set."""
    values = {name: float(re.search(rf"(?m)^\.param {name} = (\S+)$", text).group(1))
              for name in ("region", "half", "coarse1", "coarse2", "stop")}
    levels = [values["region"] + k * values["half"] for k in (-5, -3, -1, 1, 3, 5)]
    levels += [values["coarse1"], values["coarse2"]]
    count = int(np.floor((values["stop"] - DELAY - window_bench.READ_DELAY) / PERIOD)) + 1
    return np.array(levels[:count])


def write_record(folder, levels, flips):
    """window.txt of a read whose comparators flip at flips (low, centre, high)."""
    time = np.arange(0.0, DELAY + PERIOD * levels.size, 0.5e-9)
    applied = np.clip(np.floor((time - DELAY + PERIOD / 2) / PERIOD).astype(int), 0, levels.size - 1)
    decided = np.clip(np.floor((time - DELAY - 1e-9) / PERIOD).astype(int), 0, levels.size - 1)
    low, centre, high = flips
    level = levels[decided]
    columns = [levels[applied], VDD * (level > high), VDD * (level > centre), VDD * (level < low),
               np.full(time.shape, 1.44), np.full(time.shape, 0.8785)]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "window.txt", np.column_stack([part for column in columns for part in (time, column)]))


def fake_runs(monkeypatch, flips, decks, record=None):
    def spice(folder, text, wanted=()):
        folder = Path(folder)
        decks[folder.name] = text
        if folder.name == "detector":
            return dict(HELD)
        if folder.name == "point":
            return dict(START)
        (record or write_record)(folder, read_levels(text), flips)
        return {"window_done": 1.0}
    monkeypatch.setattr(vco_bench, "_spice", spice)


# ============================================================================
# Decks
# ============================================================================

def test_decks_take_every_parameter_the_bench_sets(corner):
    common = {"vdd": 1.71, "amplitude": 0.36, "frequency": 4e9, "steps": 25}
    detector = ngspice.plain_deck(vco_bench.WINDOW_DETECTOR, corner, {**common, "cycles": 384})
    read = ngspice.plain_deck(vco_bench.WINDOW_READ, corner, {**common, **HELD, "region": 0.789, "half": 0.001,
                                                              "coarse1": 0.834, "coarse2": 0.749, "period": 16e-9,
                                                              "delay": 2e-9, "stop": 127e-9})
    assert ".param cycles = 384" in detector and ".param vdd = 1.71" in read
    assert ".ic v(xdut.detx)={detx} v(xdut.dx)={dx} v(xdut.dy)={dy}" in read


def test_read_deck_holds_the_fine_levels_and_two_coarse_ones():
    text = (ngspice.BENCHES / vco_bench.WINDOW_READ).read_text()
    changes = sorted({int(number) for number in re.findall(r"\{change\((\d+)\) \+ ramp\}", text)})
    assert changes == list(range(1, vco_bench.READ_FINE + 2))


# ============================================================================
# Thresholds
# ============================================================================

def test_flips_about_their_predictions_give_the_thresholds(monkeypatch, corner, tmp_path):
    decks = {}
    fake_runs(monkeypatch, (0.791, 0.881, 0.965), decks)
    monkeypatch.setattr(vco_bench, "_window_full", lambda *arguments: pytest.fail("fell back"))
    result = vco_bench._window(corner, tmp_path, 0.378, 0.88)
    assert result["edge_low_v"] == pytest.approx(0.791, abs=1e-6)
    assert result["mid_v"] == pytest.approx(0.881, abs=1e-6)
    assert result["edge_high_v"] == pytest.approx(0.965, abs=1e-6)
    assert (result["vb_v"], result["vcen_v"], result["table_errors"]) == (1.44, 0.8785, 0)
    # each read starts from the detector's held nodes, its region midway between fine levels
    # and COMPARATOR_LEAD_V above the prediction
    assert ".param detx = 1.2516" in decks["low"] and ".param region = 0.791" in decks["low"]
    assert ".param region = 0.965" in decks["high"] and ".param stop = 1n" in decks["point"]


def test_a_flip_off_its_prediction_is_read_again_beside_it(monkeypatch, corner, tmp_path):
    decks = {}
    fake_runs(monkeypatch, (0.791, 0.881, 0.975), decks)
    monkeypatch.setattr(vco_bench, "_window_full", lambda *arguments: pytest.fail("fell back"))
    result = vco_bench._window(corner, tmp_path, 0.378, 0.88)
    assert result["edge_high_v"] == pytest.approx(0.975, abs=1e-6)
    assert result["table_errors"] == 0
    assert ".param region = 0.977" in decks["high1"] and "low1" not in decks


def test_a_flip_far_off_its_prediction_falls_back_to_both_sweeps(monkeypatch, corner, tmp_path):
    fake_runs(monkeypatch, (0.791, 0.881, 1.02), {})
    calls = []
    monkeypatch.setattr(vco_bench, "_window_full", lambda corner, folder, amplitude, centre:
                        calls.append((folder, amplitude, centre)) or {"edge_high_v": 1.02})
    assert vco_bench._window(corner, tmp_path, 0.378, 0.88) == {"edge_high_v": 1.02}
    assert calls == [(tmp_path, 0.378, 0.88)]


def test_a_wrong_decision_is_counted(monkeypatch, corner, tmp_path):
    def one_wrong(folder, levels, flips):
        write_record(folder, levels, flips)
        if folder.name == "high":
            data = np.loadtxt(folder / "window.txt")
            edge = DELAY + PERIOD * (levels.size - 1) + window_bench.READ_DELAY
            data[np.abs(data[:, 0] - edge) < 2e-9, 3] = 0.0   # VC_HI low at the top coarse level
            np.savetxt(folder / "window.txt", data)

    fake_runs(monkeypatch, (0.791, 0.881, 0.965), {}, one_wrong)
    assert vco_bench._window(corner, tmp_path, 0.378, 0.88)["table_errors"] == 1


def test_check_rows_hold_both_reads(monkeypatch, corner, tmp_path):
    derived = dict(vb_v=1.44, vcen_v=0.8785, edge_low_v=0.789, mid_v=0.879, edge_high_v=0.965, table_errors=0)
    full = dict(derived, vcen_v=0.8788, edge_high_v=0.967)
    monkeypatch.setattr(vco_bench, "operating_point", lambda corner, folder: {"vcen_op": 0.88})
    monkeypatch.setattr(vco_bench, "_window", lambda corner, folder, amplitude, centre: derived)
    monkeypatch.setattr(vco_bench, "_window_full", lambda corner, folder, amplitude, centre: full)
    monkeypatch.setattr(vco_bench, "window_nodes", lambda corner, folder, amplitude: dict(
        vb_v=1.44, vcen_v=0.8785, edge_low_v=0.7885, edge_high_v=0.9637))
    rows = {row["quantity"]: row for row in vco_bench.check_window(corner, tmp_path)}
    assert set(rows) == {"vb_v", "vcen_v", "edge_low_v", "mid_v", "edge_high_v", "nodes_vcen_v",
                         "nodes_edge_low_v", "nodes_edge_high_v"}
    assert (rows["nodes_edge_high_v"]["derived"], rows["nodes_edge_high_v"]["full"]) == (0.9637, 0.967)
    assert rows["nodes_edge_low_v"]["tolerance"] == vco_bench.NODE_EDGE_V
    assert (rows["edge_high_v"]["derived"], rows["edge_high_v"]["full"]) == (0.965, 0.967)
    assert rows["mid_v"]["tolerance"] == STEP and rows["vcen_v"]["tolerance"] == 1e-3
