# ----------------------------------------------------------------------------
# bank_table.py    band table from bank capacitance and end bands
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from model import ngspice

CODES = 32
CODE_LINE = re.compile(r"^c_code(\d+)\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


# ============================================================================
# Trap's frequency error at a fixed step
# ============================================================================

def trap_true(frequency_hz, step_s):
    """The tank's frequency from one read under trap at a fixed step."""
    return np.tan(np.pi * np.asarray(frequency_hz, dtype=float) * step_s) / (np.pi * step_s)


def trap_apparent(frequency_hz, step_s):
    """The frequency that trap at a fixed step reads for a tank of frequency_hz."""
    return np.arctan(np.pi * np.asarray(frequency_hz, dtype=float) * step_s) / (np.pi * step_s)


# ============================================================================
# Bank capacitance
# ============================================================================

def read_codes(log_text):
    """Capacitance per side (F) of every code from the deck's printed c_codeN lines."""
    found = {}
    for line in log_text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(CODES)):
        raise TableError(f"bank deck printed codes {sorted(found)}, expected 0 to {CODES - 1}")
    values = np.array([found[code] for code in range(CODES)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TableError("bank capacitance not positive and finite")
    return values


def bank_capacitance(corner, folder, vb_v, vctrl_v, fastest, slowest, **length):
    """Capacitance per side of every code, the bank driven as the tank drives it at the corner.

    fastest and slowest are the (frequency, swing) of code 0 and of the last code at vctrl_v; the
    deck takes every other code's between them."""
    text = ngspice.plain_deck("bank_codes.sp", corner, {"vdd": float(corner.vdd), "vctrl": float(vctrl_v),
                                                         "vb": float(vb_v), "freq": float(fastest[0]),
                                                         "swing": float(fastest[1]), "freqlast": float(slowest[0]),
                                                         "swinglast": float(slowest[1]), **length})
    ngspice.run(folder, text)
    return read_codes((Path(folder) / "deck.log").read_text(errors="replace"))


# ============================================================================
# Band table
# ============================================================================

def derived_ends(capacitance_f, fastest_hz, slowest_hz, step_s):
    """Every code's frequency at one end of the control range, as trap reads it at step_s.

    The tank is L (C_rest + C_code) per side. The fastest (code 0) and slowest (last code) bands,
    read at that end, fix L and C_rest after trap's error is taken out."""
    capacitance = np.asarray(capacitance_f, dtype=float)
    if capacitance.ndim != 1 or capacitance.size < 2 or not np.all(np.isfinite(capacitance)):
        raise TableError("need the capacitance of two or more codes")
    if not capacitance[-1] > capacitance[0]:
        raise TableError("the last code must hold more capacitance than code 0")
    if not 0 < slowest_hz < fastest_hz:
        raise TableError(f"end bands out of order: {fastest_hz} and {slowest_hz} Hz")
    fast, slow = trap_true([fastest_hz, slowest_hz], step_s)
    x_fast, x_slow = 1 / (2 * np.pi * fast) ** 2, 1 / (2 * np.pi * slow) ** 2
    inductance = (x_slow - x_fast) / (capacitance[-1] - capacitance[0])
    rest = x_fast / inductance - capacitance[0]
    if not rest + capacitance.min() > 0:
        raise TableError("the tank's fixed capacitance comes out negative")
    true = 1 / (2 * np.pi * np.sqrt(inductance * (rest + capacitance)))
    return trap_apparent(true, step_s), float(inductance), float(rest)
