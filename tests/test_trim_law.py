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
