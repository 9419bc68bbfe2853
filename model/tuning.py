# ----------------------------------------------------------------------------
# tuning.py    band, AM-FM and window figures from tuning curves
# ----------------------------------------------------------------------------

import numpy as np


class TuningError(ValueError):
    pass


def _array(values, name, size=None, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TuningError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size < least:
        raise TuningError(f"{name}: need a list of {least} or more values")
    if size is not None and array.size != size:
        raise TuningError(f"{name}: {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise TuningError(f"{name}: holds nan or inf")
    return array


def _curve(vctrl, *frequencies):
    vctrl = _array(vctrl, "vctrl", least=2)
    curves = [_array(f, "frequency", vctrl.size) for f in frequencies]
    if np.any(np.diff(vctrl) <= 0):
        raise TuningError("vctrl must rise")
    if any(np.any(f <= 0) for f in curves):
        raise TuningError("frequencies must be positive")
    return vctrl, curves


# ============================================================================
# Bank coverage
# ============================================================================

def band_edges(f_bottom, f_top):
    """Coverage of a bank from each code's frequency at the bottom and top of the control range.

    Index is the code, code 0 the fastest band.  Returns f_low (slowest code at the bottom),
    f_high (code 0 at the top) and the least overlap of adjacent bands in % of the step between them.
    """
    bottom = _array(f_bottom, "f_bottom", least=2)
    top = _array(f_top, "f_top", bottom.size)
    if np.any(bottom <= 0) or np.any(top <= bottom):
        raise TuningError("every band must rise from the bottom to the top of the control range")
    step = 0.5 * ((bottom[:-1] - bottom[1:]) + (top[:-1] - top[1:]))
    if np.any(step <= 0):
        code = int(np.nonzero(step <= 0)[0][0])
        raise TuningError(f"code {code + 1} is not slower than code {code}")
    overlap = 100.0 * (top[1:] - bottom[:-1]) / step
    worst = int(np.argmin(overlap))
    return {"f_low": float(bottom[-1]), "f_high": float(top[0]), "overlap_pct": float(overlap[worst]),
            "overlap_code": worst}


def step_fraction(f_bottom, f_top, band):
    """Largest relative frequency step from a band to its neighbours, averaged over both ends."""
    bottom = _array(f_bottom, "f_bottom", least=2)
    top = _array(f_top, "f_top", bottom.size)
    if not 0 <= band < bottom.size:
        raise TuningError(f"band {band} outside 0..{bottom.size - 1}")
    steps = []
    for low, high in ((band, band + 1), (band - 1, band)):
        if 0 <= low and high < bottom.size:
            steps.append(0.5 * (bottom[low] / bottom[high] + top[low] / top[high]) - 1.0)
    worst = max(steps)
    if worst <= 0:
        raise TuningError(f"band {band} is not between a faster and a slower neighbour")
    return worst


# ============================================================================
# AM-to-FM conversion
# ============================================================================

def drift_corrected(before, minus, between, plus, after):
    """Low, nominal and high tail-current frequencies from one run stepped nominal, low, nominal, high, nominal.

    Each stepped frequency is referred to the mean of the nominal ones on either side, which removes
    a linear drift of the run.  The nominal curve is the middle segment.
    """
    size = _array(before, "before").size
    before, minus, between, plus, after = (_array(values, name, size) for values, name in
                                           ((before, "before"), (minus, "minus"), (between, "between"),
                                            (plus, "plus"), (after, "after")))
    if any(np.any(values <= 0) for values in (before, minus, between, plus, after)):
        raise TuningError("frequencies must be positive")
    return (minus * between / (0.5 * (before + between)), between,
            plus * between / (0.5 * (between + after)))


def am_fm_pct(vctrl, f_nominal, f_minus, f_plus, edge_low, edge_high):
    """Largest frequency change, in %, for either tail step at the points inside the window edges."""
    vctrl, (nominal, minus, plus) = _curve(vctrl, f_nominal, f_minus, f_plus)
    if not edge_low < edge_high:
        raise TuningError(f"window edges out of order: {edge_low} and {edge_high}")
    inside = (vctrl >= edge_low - 1e-6) & (vctrl <= edge_high + 1e-6)
    if np.count_nonzero(inside) < 2:
        raise TuningError("fewer than two tuning points inside the window")
    change = np.maximum(np.abs(minus / nominal - 1.0), np.abs(plus / nominal - 1.0))
    return float(100.0 * np.max(change[inside]))


def crossing(vctrl, f_minus, f_nominal, f_plus, near):
    """Control voltage where the tuning curves of the low and high tail currents cross, nearest near."""
    vctrl, (minus, nominal, plus) = _curve(vctrl, f_minus, f_nominal, f_plus)
    spread = (plus - minus) / nominal
    found = list(vctrl[spread == 0.0])
    for index in np.nonzero(spread[:-1] * spread[1:] < 0)[0]:
        v0, v1, s0, s1 = vctrl[index], vctrl[index + 1], spread[index], spread[index + 1]
        found.append(v0 - s0 * (v1 - v0) / (s1 - s0))
    if not found:
        raise TuningError(f"the tuning curves do not cross between {vctrl[0]:.3f} and {vctrl[-1]:.3f} V")
    found = np.asarray(found)
    return float(found[np.argmin(np.abs(found - near))])


# ============================================================================
# Slope, lock point and window
# ============================================================================

def slope(vctrl, frequency, at):
    """df/dV at a control voltage, from a parabola through the three nearest points."""
    vctrl, (frequency,) = _curve(vctrl, frequency)
    if vctrl.size < 3:
        raise TuningError("need three points for a slope")
    if not vctrl[0] <= at <= vctrl[-1]:
        raise TuningError(f"{at} V outside the tuning points")
    nearest = np.sort(np.argsort(np.abs(vctrl - at))[:3])
    a, b, _ = np.polyfit(vctrl[nearest], frequency[nearest], 2)
    return float(2 * a * at + b)


def vctrl_at(vctrl, frequency, target):
    """Control voltage at which a rising tuning curve reaches target."""
    vctrl, (frequency,) = _curve(vctrl, frequency)
    if np.any(np.diff(frequency) <= 0):
        raise TuningError("tuning curve does not rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise TuningError(f"{target / 1e9:.4f} GHz outside {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequency, vctrl))


def window_steps(vctrl, f_nominal, edge_low, edge_high, step_hz):
    """Window width over one bank step, both taken along the tuning curve."""
    vctrl, (nominal,) = _curve(vctrl, f_nominal)
    if not edge_low < edge_high:
        raise TuningError(f"window edges out of order: {edge_low} and {edge_high}")
    if edge_low < vctrl[0] - 1e-6 or edge_high > vctrl[-1] + 1e-6:
        raise TuningError("window edges outside the tuning points")
    if not step_hz > 0:
        raise TuningError("bank step must be positive")
    width_hz = np.interp(edge_high, vctrl, nominal) - np.interp(edge_low, vctrl, nominal)
    if width_hz <= 0:
        raise TuningError("tuning curve does not rise across the window")
    return float(width_hz / step_hz)


# ============================================================================
# Amplitude trim
# ============================================================================

TRIM_BITS      = 5
TRIM_FIXED     = 24
TARGET_SHARE   = 0.21
BAND_HIGH      = 1.035
BAND_LOW       = 0.965


def amplitude_target(vdd):
    """Single-ended peak amplitude that the trim aims at."""
    if not vdd > 0:
        raise TuningError(f"bad supply {vdd}")
    return TARGET_SHARE * vdd


def amplitude_flags(amplitude, vdd):
    """AMP_HI and AMP_LO as ideal comparators with the block's thresholds would read them."""
    amplitude = float(amplitude)
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise TuningError(f"bad amplitude {amplitude}")
    target = amplitude_target(vdd)
    return amplitude > BAND_HIGH * target, amplitude < BAND_LOW * target


def trim_search(read, bits=TRIM_BITS):
    """Successive approximation, MSB first, on the two comparator flags.

    read(code) applies a trial code and returns (amp_hi, amp_lo). The search ends at the first trial
    read inside the band, and otherwise at the code left after the last bit. Returns the code and the
    trials as (code, amp_hi, amp_lo).
    """
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        high, low = read(trial)
        if not isinstance(high, (bool, np.bool_)) or not isinstance(low, (bool, np.bool_)):
            raise TuningError(f"trial {trial}: flags must be True or False, not {high!r} and {low!r}")
        if high and low:
            raise TuningError(f"trial {trial}: AMP_HI and AMP_LO both set")
        trials.append((trial, bool(high), bool(low)))
        if not high and not low:
            return trial, trials
        if low:
            code = trial
    return code, trials


# TRIM word: trim code in bits 4:0, RLO (half of IB_VCO and IB_CP) in bit 5, RHI (1.5 of them) in bit 6
RANGE_LO, RANGE_HI = 0x20, 0x40


def trim_code(word):
    """The five trim bits of a TRIM word."""
    return int(word) & 0x1F


def trim_range(word):
    """-1, 0 or +1: the range of a TRIM word (0.5, 1.0 or 1.5 of the tail and pump references)."""
    return 1 if int(word) & RANGE_HI else -1 if int(word) & RANGE_LO else 0


def ranged_trim_search(read, bits=TRIM_BITS):
    """The lock band's search as pll_trim_search makes it: trim_search over the code, and where it
    ends at an end code with the amplitude still outside its band (the last trial low at the top
    code, or high at code 1), once more at the range toward the amplitude.

    read(word) applies a TRIM word (code, RLO in bit 5, RHI in bit 6). Returns the word and every
    trial as (word, amp_hi, amp_lo).
    """
    top = (1 << bits) - 1
    code, trials = trim_search(read, bits)
    last, high, low = trials[-1]
    if code == top and last == top and low and not high:
        code, more = trim_search(lambda trial: read(RANGE_HI | trial), bits)
        return RANGE_HI | code, trials + [(RANGE_HI | word, hi, lo) for word, hi, lo in more]
    if code == 0 and last == 1 and high:
        code, more = trim_search(lambda trial: read(RANGE_LO | trial), bits)
        return RANGE_LO | code, trials + [(RANGE_LO | word, hi, lo) for word, hi, lo in more]
    return code, trials


# In lock the range steps where the code is at an end, to the code of the same tail within one unit
RANGE_REMAP = {(0, 31, "low"): RANGE_HI | 13, (RANGE_LO, 31, "low"): 4,
               (RANGE_HI, 0, "high"): 12, (0, 0, "high"): RANGE_LO | 24}


def track_step(word, high, low, bits=TRIM_BITS):
    """The TRIM word after one in-lock read, as pll_trim_search tracks: one LSB toward the band, or at
    an end code a range step with the code remapped; None where the word stays (in band, or at the
    end of the last range)."""
    top, code, scale = (1 << bits) - 1, word & ((1 << bits) - 1), word & (RANGE_LO | RANGE_HI)
    if high and code > 0:
        return word - 1
    if low and not high and code < top:
        return word + 1
    if low and not high:
        return RANGE_REMAP.get((scale, code, "low"))
    if high:
        return RANGE_REMAP.get((scale, code, "high"))
    return None


def track_path(read, word):
    """The word that in-lock tracking settles on from word, and the words it visits.

    read(word) gives (amp_hi, amp_lo). The word steps as track_step says and stops where it would
    stay or step back to a word already visited.
    """
    visited = []
    while True:
        high, low = read(word)
        visited.append(word)
        if high and low:
            raise TuningError(f"trim {word}: AMP_HI and AMP_LO both set")
        following = track_step(word, high, low)
        if following is None or following in visited:
            return word, visited
        word = following


def amplitude_per_unit(codes, amplitudes, fixed=TRIM_FIXED):
    """Slope of amplitude over tail units (fixed part plus code), from two or more distinct trials."""
    codes = _array(codes, "codes", least=2)
    amplitudes = _array(amplitudes, "amplitudes", codes.size)
    if np.unique(codes).size < 2:
        raise TuningError("need two different codes for a slope")
    slope, _ = np.polyfit(fixed + codes, amplitudes, 1)
    return float(slope)


# ============================================================================
# Settling of slow nodes
# ============================================================================

def time_constant(time, value, start, still=1e-6):
    """Time constant of a first-order settling after start, by least squares over a grid of taus.

    v = a + b exp(-(t - start)/tau) is fitted for each tau on a log grid from 1/300 to 2 of the
    record's length. A node whose fitted move |b| is below still is taken as not moving (0). A best
    tau at the top of the grid means the node does not settle within the record, which raises.
    """
    time = _array(time, "time", least=6)
    value = _array(value, "value", time.size)
    kept = time >= start
    time, value = time[kept] - start, value[kept]
    if time.size < 6 or np.any(np.diff(time) <= 0):
        raise TuningError("need a rising record of six or more points after start")
    length = time[-1]
    taus = np.geomspace(length / 300, 2 * length, 600)
    best = None
    for tau in taus:
        basis = np.column_stack((np.ones(time.size), np.exp(-time / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = float(np.sum((basis @ coefficients - value) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients[1])
    _, tau, move = best
    if abs(move) < still:
        return 0.0
    if tau >= taus[-2]:
        raise TuningError(f"the node does not settle within {length * 1e9:.1f} ns")
    return float(tau)


# ============================================================================
# Trim derived from the amplitude law
# ============================================================================

RANGE_SCALE = {RANGE_LO: 0.5, 0: 1.0, RANGE_HI: 1.5}

# Codes whose predicted amplitude lies within this share of the target from an ideal threshold are
# decided by a real trial. The window bench's thresholds sit up to 0.6 % of the target off the ideal
# 3.5 %, and the detector reads the tank's own waveform rather than a sine.
TRIM_GUARD = 0.012


def tail_units(word, fixed=TRIM_FIXED):
    """Tail current of a TRIM word in units of the code's LSB at the middle range."""
    return RANGE_SCALE[int(word) & (RANGE_LO | RANGE_HI)] * (fixed + trim_code(word))


def amplitude_law(words, amplitudes):
    """Amplitude as a straight line in tail units, from two readings at different words."""
    units = _array([tail_units(word) for word in words], "words", least=2)
    amplitudes = _array(amplitudes, "amplitudes", units.size)
    if np.unique(units).size < 2:
        raise TuningError("need two different tail currents for the amplitude law")
    if np.any(amplitudes <= 0):
        raise TuningError("amplitudes must be positive")
    slope, offset = np.polyfit(units, amplitudes, 1)
    if not slope > 0:
        raise TuningError(f"amplitude does not rise with the tail ({slope:.3g} V a unit)")
    return lambda word: float(offset + slope * tail_units(word))


def predicted_flags(amplitude, vdd, guard=TRIM_GUARD):
    """AMP_HI and AMP_LO for ideal thresholds, and whether the amplitude clears both by the guard."""
    high, low = amplitude_flags(amplitude, vdd)
    target = amplitude_target(vdd)
    clear = min(abs(amplitude - BAND_HIGH * target), abs(amplitude - BAND_LOW * target)) > guard * target
    return high, low, clear


def derived_search(predict, real, vdd, ranged=False, guard=TRIM_GUARD, prefetch=None):
    """The word that the logic's search ends on, from the amplitude law with real trials where needed.

    predict(word) gives the law's amplitude and real(word) a trial's flags under the logic's
    conditions. A trial is real where the law's amplitude lies inside the guard of a threshold. The
    final word is then read for real; a disagreement with the law repeats the whole search on real
    trials. prefetch(words), where given, is called with the confirmation's word when it was not
    read yet. Returns the word, the trials and the words read for real.
    """
    known = {}

    def measured(word):
        if word not in known:
            known[word] = tuple(bool(flag) for flag in real(word))
        return known[word]

    def trial(word):
        high, low, clear = predicted_flags(predict(word), vdd, guard)
        return (high, low) if clear else measured(word)

    search = ranged_trim_search if ranged else trim_search
    word, trials = search(trial)
    if prefetch is not None:
        prefetch([word] if word not in known else [])
    agrees = True
    for checked in (word,):
        high, low, clear = predicted_flags(predict(checked), vdd, guard)
        if clear or checked in known:
            expected = (high, low) if clear else known[checked]
            agrees &= measured(checked) == expected
        else:
            measured(checked)
    if not agrees:
        word, trials = search(measured)
    return word, trials, sorted(known)
