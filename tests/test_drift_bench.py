# ----------------------------------------------------------------------------
# test_drift_bench.py    band pick and output clock check of the drift bench
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import drift_bench, ngspice, vco_bench

VDD = 1.71
F = 4e9


def square(time, duty, swing=1.0, phase=0.0):
    fraction = np.mod(time * F + phase, 1.0)
    return np.where(fraction < duty, swing * VDD, 0.0)


TIME = np.linspace(0, 5e-9, 20001)


# ============================================================================
# Band nearest the target
# ============================================================================

def test_band_nearest_four_gigahertz():
    bands = [0, 8, 16, 24, 31]
    frequencies = 4.4e9 * np.exp(-0.005 * np.array(bands))
    expected = int(round(np.log(4.4 / 4.0) / 0.005))
    assert drift_bench.nearest_band(bands, frequencies, F) == min(expected, 31)


@pytest.mark.parametrize("bands, frequencies", [([0, 8], [4.0e9, 4.2e9]), ([0], [4e9]), ([8, 0], [4.2e9, 4.0e9]),
                                                ([0, 8], [4.2e9, float("nan")]), ([0, 8, 16], [4.2e9, 4.1e9])])
def test_garbled_survey_raises(bands, frequencies):
    with pytest.raises(drift_bench.BenchError):
        drift_bench.nearest_band(bands, frequencies, F)


# ============================================================================
# Output clock
# ============================================================================

def test_full_swing_clock_at_half_duty_passes():
    figures = drift_bench.clock_quality(TIME, square(TIME, 0.5), square(TIME, 0.5, phase=0.5), VDD, F, 1e-9)
    assert figures["clock_ok"] == 1.0
    assert figures["clkp_duty"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("clkp, clkn", [
    (square(TIME, 0.5, swing=0.8), square(TIME, 0.5, phase=0.5)),       # CLKP short of the rails
    (square(TIME, 0.5), square(TIME, 0.65, phase=0.5)),                  # CLKN duty too long
    (square(TIME, 0.35), square(TIME, 0.5, phase=0.5)),                  # CLKP duty too short
    (np.full(TIME.size, VDD), square(TIME, 0.5, phase=0.5)),             # CLKP stopped
    (square(TIME / 2, 0.5), square(TIME / 2, 0.5, phase=0.5)),           # half the tank's frequency
])
def test_bad_clock_fails(clkp, clkn):
    assert drift_bench.clock_quality(TIME, clkp, clkn, VDD, F, 1e-9)["clock_ok"] == 0.0


@pytest.mark.parametrize("clkp, vdd", [(square(TIME, 0.5)[:100], VDD), (np.full(TIME.size, np.nan), VDD),
                                       (square(TIME, 0.5), 0.0)])
def test_garbled_clock_record_raises(clkp, vdd):
    with pytest.raises(drift_bench.BenchError):
        drift_bench.clock_quality(TIME, clkp, square(TIME, 0.5, phase=0.5), vdd, F, 1e-9)


# ============================================================================
# Temperature of the other end
# ============================================================================

def header_corner(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return ngspice.Corner(name="ss", process="ss", vdd=1.71, temp=125, res="high", cap="high", header=header,
                          netlist=header, folder=tmp_path / "runs")


def test_other_temperature_replaces_the_header_line(tmp_path):
    corner = header_corner(tmp_path, "* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    text = vco_bench.deck(corner, 3, [(0.0, 0.9)], [(0.0, 0.0)], 1e-9, 40, temperature=-40.0)
    header = Path(text.splitlines()[1].split()[1])
    assert header != corner.header
    assert ".temp -40" in header.read_text().splitlines()
    assert ".temp 125" not in header.read_text()
    assert "temp=" not in text


@pytest.mark.parametrize("text", ["* ss\n.param vdd=1.71\n", "* ss\n.temp 125\n.temp 27\n"])
def test_header_without_a_single_temperature_line_raises(tmp_path, text):
    with pytest.raises(vco_bench.BenchError):
        vco_bench.deck(header_corner(tmp_path, text), 3, [(0.0, 0.9)], [(0.0, 0.0)], 1e-9, 40, temperature=-40.0)
