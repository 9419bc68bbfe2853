# ----------------------------------------------------------------------------
# test_trim_law.py    trim word derived from the amplitude law
# ----------------------------------------------------------------------------

import pytest

from model import tuning

VDD = 1.8


def tank(millivolts, offset=0.0):
    return lambda word: offset + 1e-3 * millivolts * tuning.tail_units(word)


def real_flags(law, log):
    def read(word):
        log.append(word)
        return tuning.amplitude_flags(law(word), VDD)
    return read


@pytest.mark.parametrize("millivolts, offset", [(9.5, 0.0), (7.0, 0.0), (14.0, 0.0), (12.0, -0.05), (8.0, 0.03)])
def test_derived_word_equals_the_full_search(millivolts, offset):
    law = tank(millivolts, offset)
    full, _ = tuning.trim_search(lambda word: tuning.amplitude_flags(law(word), VDD))
    log = []
    derived, _, real = tuning.derived_search(law, real_flags(law, log), VDD)
    assert derived == full
    assert len(real) <= 4


@pytest.mark.parametrize("millivolts, expected_range", [(5.5, tuning.RANGE_HI), (30.0, tuning.RANGE_LO)])
def test_ranged_derivation_steps_the_range(millivolts, expected_range):
    law = tank(millivolts)
    full, _ = tuning.ranged_trim_search(lambda word: tuning.amplitude_flags(law(word), VDD))
    derived, _, _ = tuning.derived_search(law, real_flags(law, []), VDD, ranged=True)
    assert derived == full
    assert derived & (tuning.RANGE_LO | tuning.RANGE_HI) == expected_range


def test_a_wrong_law_falls_back_to_real_trials():
    truth, wrong = tank(9.5), tank(19.0)
    full, _ = tuning.trim_search(lambda word: tuning.amplitude_flags(truth(word), VDD))
    log = []
    derived, _, real = tuning.derived_search(wrong, real_flags(truth, log), VDD)
    assert derived == full
    assert full in real


def test_law_from_two_readings():
    law = tuning.amplitude_law([16, 24], [0.02 + 0.009 * 40, 0.02 + 0.009 * 48])
    assert law(8) == pytest.approx(0.02 + 0.009 * 32)
    assert law(tuning.RANGE_HI | 10) == pytest.approx(0.02 + 0.009 * 1.5 * 34)


@pytest.mark.parametrize("words, amplitudes", [([16], [0.3]), ([16, 16], [0.3, 0.31]), ([16, 24], [0.3]),
                                               ([16, 24], [0.35, 0.30]), ([16, 24], [0.3, float("nan")])])
def test_garbled_law_raises(words, amplitudes):
    with pytest.raises(tuning.TuningError):
        tuning.amplitude_law(words, amplitudes)


def test_guard_marks_near_threshold_amplitudes():
    target = tuning.amplitude_target(VDD)
    assert tuning.predicted_flags(1.04 * target, VDD)[2] is False
    assert tuning.predicted_flags(1.06 * target, VDD) == (True, False, True)
    assert tuning.predicted_flags(0.93 * target, VDD) == (False, True, True)


# ============================================================================
# Benches' searches on a tank linear in tail units
# ============================================================================

def bench_tank(monkeypatch, law, log):
    from model import vco_bench

    def read_trim(corner, folder, band, vctrl, word, *args, **kwargs):
        log.append(word)
        amplitude = law(word)
        high, low = tuning.amplitude_flags(amplitude, VDD)
        return {"amplitude_v": amplitude, "amp_hi": int(high), "amp_lo": int(low), "tail_a": 1e-3}

    monkeypatch.setattr(vco_bench, "read_trim", read_trim)
    monkeypatch.setattr(vco_bench, "read_amplitude", lambda corner, folder, band, vctrl, word, *args, **kwargs:
                        {"amplitude_v": law(word), "swing_v": law(word)})
    return vco_bench, type("Corner", (), {"vdd": VDD})()


@pytest.mark.parametrize("millivolts, offset, ranged", [(9.5, 0.0, False), (7.0, 0.0, False), (12.0, -0.05, False),
                                                        (5.5, 0.0, True), (30.0, 0.0, True), (9.875, -0.025, True)])
def test_bench_search_matches_the_full_search(monkeypatch, capsys, millivolts, offset, ranged):
    log = []
    vco_bench, corner = bench_tank(monkeypatch, tank(millivolts, offset), log)
    full, _ = vco_bench.search_trim_full(corner, "unused", 16, 0.9, ranged=ranged)
    full_trials = len(log)
    log.clear()
    derived, readings = vco_bench.search_trim(corner, "unused", 16, 0.9, ranged=ranged)
    assert derived == full
    assert not readings[derived].get("predicted")
    assert len(log) <= max(full_trials, 4)
    printed = capsys.readouterr().out
    assert f"word {derived}" in printed
    assert all(f"code {word:2d}:" in printed for word in log)


@pytest.mark.parametrize("millivolts, offset, ranged", [(9.5, 0.0, False), (12.0, -0.05, False), (5.5, 0.0, True),
                                                        (30.0, 0.0, True)])
def test_law_word_runs_no_trial_and_matches_ideal_comparators(monkeypatch, millivolts, offset, ranged):
    log = []
    vco_bench, corner = bench_tank(monkeypatch, tank(millivolts, offset), log)
    full, _ = vco_bench.search_trim_full(corner, "unused", 16, 0.9, ranged=ranged)
    log.clear()
    assert vco_bench.law_trim(corner, "unused", 16, 0.9, ranged=ranged) == full
    assert log == []


def test_bench_search_reads_the_trials_inside_the_guard(monkeypatch):
    # 10 mV a unit puts word 13 at 0.370 V, 0.3 % of the target over the low threshold
    log = []
    vco_bench, corner = bench_tank(monkeypatch, tank(10.0, -0.0), log)
    full, _ = vco_bench.search_trim_full(corner, "unused", 16, 0.9)
    log.clear()
    derived, readings = vco_bench.search_trim(corner, "unused", 16, 0.9)
    assert derived == full
    assert all(not reading.get("predicted") for word, reading in readings.items() if word in log)


@pytest.mark.parametrize("start, millivolts", [(16, 9.5), (10, 9.5), (26, 9.5), (31, 7.0)])
def test_derived_tracking_matches_the_full_tracking(monkeypatch, start, millivolts):
    log = []
    vco_bench, corner = bench_tank(monkeypatch, tank(millivolts), log)
    full = vco_bench.track_trim_full(corner, "unused", 16, 0.9, start)
    real = len(log)
    log.clear()
    assert vco_bench.track_trim(corner, "unused", 16, 0.9, start) == full
    assert len(log) <= real


def test_amplitude_run_sets_the_plain_deck(monkeypatch, tmp_path):
    from model import ngspice, vco_bench
    runs = []

    def spice(folder, text, wanted=()):
        runs.append((folder, text))
        return {"amplitude_v": 0.38, "swing_v": 0.39}

    monkeypatch.setattr(vco_bench, "_spice", spice)
    corner = ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "header.spice", tmp_path / "cells.spice",
                            tmp_path)
    values = vco_bench.read_amplitude(corner, tmp_path, 21, 0.8786, tuning.RANGE_HI | 5, divider_reset=False)
    assert values["amplitude_v"] == 0.38
    folder, text = runs[0]
    assert folder.name == f"amplitude{tuning.RANGE_HI | 5:03d}"
    lines = text.splitlines()
    for line in (".param band = 21", f".param word = {tuning.RANGE_HI | 5}", ".param vctrl = 0.8786",
                 ".param reset = 0", f".include {corner.header}", f".include {corner.netlist}"):
        assert line in lines
    assert "VACLK  ACK    0       0" in lines
