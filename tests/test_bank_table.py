# ----------------------------------------------------------------------------
# test_bank_table.py    band table from bank capacitance
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import bank_table

STEP = 1 / (4e9 * 50)


def tank(capacitance, inductance=1.0e-9, rest=0.6e-12):
    return 1 / (2 * np.pi * np.sqrt(inductance * (rest + np.asarray(capacitance))))


def test_trap_round_trip_and_sign():
    apparent = bank_table.trap_apparent(4e9, STEP)
    assert apparent < 4e9
    assert 1 - apparent / 4e9 == pytest.approx((2 * np.pi / 50) ** 2 / 12, rel=0.01)
    assert bank_table.trap_true(apparent, STEP) == pytest.approx(4e9, rel=1e-12)


def test_derived_ends_known_answer():
    capacitance = np.linspace(1.0e-12, 1.5e-12, 32)
    truth = bank_table.trap_apparent(tank(capacitance), STEP)
    derived, inductance, rest = bank_table.derived_ends(capacitance, truth[0], truth[-1], STEP)
    assert derived == pytest.approx(truth, rel=1e-9)
    assert inductance == pytest.approx(1.0e-9, rel=1e-6) and rest == pytest.approx(0.6e-12, rel=1e-6)


def test_derived_ends_raises_on_swapped_or_garbled_input():
    capacitance = np.linspace(1.0e-12, 1.5e-12, 32)
    truth = tank(capacitance)
    with pytest.raises(bank_table.TableError):
        bank_table.derived_ends(capacitance, truth[-1], truth[0], STEP)
    with pytest.raises(bank_table.TableError):
        bank_table.derived_ends(capacitance[::-1], truth[0], truth[-1], STEP)
    with pytest.raises(bank_table.TableError):
        bank_table.derived_ends([1e-12, float("nan")], truth[0], truth[-1], STEP)


def test_read_codes_needs_every_code():
    text = "\n".join(f"c_code{code} = {1e-12 + code * 1.8e-14:.6e}" for code in range(32))
    values = bank_table.read_codes("noise\n" + text)
    assert values[31] - values[0] == pytest.approx(31 * 1.8e-14)
    with pytest.raises(bank_table.TableError):
        bank_table.read_codes(text.replace("c_code7 ", "c_code77 "))
    with pytest.raises(bank_table.TableError):
        bank_table.read_codes("")


# ============================================================================
# Fitted ends
# ============================================================================

def bits_bank():
    codes = np.arange(32)
    return 1.0e-12 + 15.6e-15 * codes - 0.1e-15 * ((codes >> 3) & (codes >> 4) & 1)


def test_fitted_ends_recovers_a_bowed_tank_with_a_bit_step():
    capacitance = bits_bank()
    codes = np.arange(32)
    share = (capacitance - capacitance[0]) / (capacitance[-1] - capacitance[0])
    bow = 1e-9 * 0.2e-15 * share * (1 - share)
    inverse_square = 1e-9 * (0.6e-12 + capacitance) + bow - 1e-9 * 0.3e-15 * ((codes >> 4) & 1)
    truth = bank_table.trap_apparent(1 / (2 * np.pi * np.sqrt(inverse_square)), STEP)
    runs = {code: truth[code] for code in (0, 12, 20, 31)}
    fitted, coefficients = bank_table.fitted_ends(capacitance, runs, STEP, (4,), quadratic=True)
    assert fitted == pytest.approx(truth, rel=1e-9)
    assert coefficients[-1] == pytest.approx(-1e-9 * 0.3e-15, rel=1e-4)
    plain = bank_table.derived_ends(capacitance, truth[0], truth[-1], STEP)[0]
    assert np.max(np.abs(plain / truth - 1)) > 1e-5


def test_fitted_ends_with_the_end_bands_alone_is_the_plain_tank():
    capacitance = bits_bank()
    truth = bank_table.trap_apparent(tank(capacitance), STEP)
    fitted, _ = bank_table.fitted_ends(capacitance, {0: truth[0], 31: truth[-1]}, STEP)
    plain = bank_table.derived_ends(capacitance, truth[0], truth[-1], STEP)[0]
    assert fitted == pytest.approx(plain, rel=1e-12)


def test_fitted_ends_raises_on_runs_that_cannot_fix_the_terms():
    capacitance = bits_bank()
    truth = tank(capacitance)
    with pytest.raises(bank_table.TableError):
        bank_table.fitted_ends(capacitance, {0: truth[0], 12: truth[12], 31: truth[-1]}, STEP, (4,), quadratic=True)
    with pytest.raises(bank_table.TableError):
        bank_table.fitted_ends(capacitance, {12: truth[12], 31: truth[-1]}, STEP)
    with pytest.raises(bank_table.TableError):
        bank_table.fitted_ends(capacitance, {0: truth[0], 31: truth[-1]}, STEP, (5,))
    with pytest.raises(bank_table.TableError):
        bank_table.fitted_ends(capacitance, {0: truth[0], 8: float("nan"), 31: truth[-1]}, STEP, (3,))
