# ----------------------------------------------------------------------------
# test_drift_bench.py    band pick and output clock check of the drift bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import drift_bench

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
