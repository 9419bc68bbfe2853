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
