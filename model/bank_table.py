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


# ============================================================================
# Band table corrected by more band runs
# ============================================================================

def _terms(capacitance, codes, bits, quadratic):
    share = (capacitance[codes] - capacitance[0]) / (capacitance[-1] - capacitance[0])
    columns = [np.ones(len(codes)), share] + ([share ** 2] if quadratic else [])
    columns += [((np.asarray(codes) >> bit) & 1).astype(float) for bit in bits]
    return np.column_stack(columns)


def fitted_ends(capacitance_f, runs_hz, step_s, bits=(), quadratic=False):
    """Every code's frequency at one end of the control range, as trap reads it at step_s, fitted
    to the band runs in runs_hz (code to frequency).

    1/omega^2 is taken as a + b u + q u^2 + sum of e_k over the set bits k, where u is the code's
    bank capacitance as a share of the span from code 0 to the last code. The plain tank of
    derived_ends is a + b u. The bank deck drives the bank alone, and the running tank sees its
    most significant bit and the bow across the codes differently, so q and e_k are fitted to band
    runs between the two ends. Returns the frequencies and the coefficients (a, b, q, e_k...).
    """
    capacitance = np.asarray(capacitance_f, dtype=float)
    if capacitance.ndim != 1 or capacitance.size < 2 or not np.all(np.isfinite(capacitance)):
        raise TableError("need the capacitance of two or more codes")
    if not capacitance[-1] > capacitance[0]:
        raise TableError("the last code must hold more capacitance than code 0")
    last = capacitance.size - 1
    if 0 not in runs_hz or last not in runs_hz:
        raise TableError(f"the fit needs band runs of code 0 and code {last}")
    if any(not 0 <= bit or (1 << bit) > last for bit in bits):
        raise TableError(f"bits {list(bits)} do not all lie in codes 0 to {last}")
    codes = sorted(runs_hz)
    if any(not 0 <= code <= last for code in codes):
        raise TableError(f"band runs {codes} do not all lie in codes 0 to {last}")
    frequency = np.array([runs_hz[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise TableError("band run frequencies not positive and finite")

    system = _terms(capacitance, codes, bits, quadratic)
    if np.linalg.matrix_rank(system) < system.shape[1]:
        raise TableError(f"band runs {codes} do not fix {system.shape[1]} terms")
    inverse_square = 1 / (2 * np.pi * trap_true(frequency, step_s)) ** 2
    scale = inverse_square.mean()
    coefficients, *_ = np.linalg.lstsq(system, inverse_square / scale, rcond=None)

    every = scale * _terms(capacitance, np.arange(last + 1), bits, quadratic) @ coefficients
    if not np.all(every > 0):
        raise TableError("the fitted tank comes out with a negative inductance-capacitance product")
    true = 1 / (2 * np.pi * np.sqrt(every))
    return trap_apparent(true, step_s), scale * coefficients
