# ----------------------------------------------------------------------------
# measure.py    waveform measurements shared by the benches
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# ============================================================================
# Input checks
# ============================================================================

def waveform(time, value, error=MeasurementError):
    """Time and value as float arrays, checked to be equal, finite and in increasing time."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise error("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise error("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise error("time does not increase")
    return time, value


def _numbers(values, name, least, unit):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"{name} is not a 1-D list")
    if values.size < least:
        raise MeasurementError(f"{name} needs {least} or more {unit}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds nan or inf")
    return values


def edge_list(edges, name, least=2):
    """Edge times as a float array, checked to be finite, increasing and no fewer than least."""
    edges = _numbers(edges, name, least, "edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} does not increase")
    return edges


def _record(record, name, least=1):
    return _numbers(record, name, least, "cycles")


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not np.isfinite(value) or value == 0:
        raise MeasurementError(f"{name} must be finite and non-zero")
    return value


# ============================================================================
# Simulator files
# ============================================================================

def raw_header(lines):
    """Header fields and variable names of an ngspice raw file, from the lines before its data."""
    fields, names, listing = {}, [], False
    for line in lines:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            listing = False
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    return fields, names


def read_columns(path, columns, least, stop, error=MeasurementError):
    """A single-scale wrdata file as rows, checked for its columns, its length and its last time."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise error(f"{path}: {problem}") from None
    if data.shape[1] != columns or data.shape[0] < least:
        raise error(f"{path}: {data.shape} values, expected {least} or more rows of {columns} columns")
    if data[-1, 0] < 0.999 * stop:
        raise error(f"{path}: ends at {data[-1, 0]:.3e} s, before {stop:.3e} s")
    return data


# ============================================================================
# Crossings and frequency
# ============================================================================

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge}")
    time, value = waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None, edge="rise"):
    """Mean frequency over whole periods between start and stop, from the first to the last crossing."""
    edges = crossings(time, value, level, edge)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} crossings of {level} in the window, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ============================================================================
# Loop phase records
# ============================================================================

def phase_record(ref_edges, fb_edges):
    """For each reference edge, the nearest FB edge minus it (s, positive when FB lags).

    Every reference edge must have an FB edge within half a reference period.
    Both records of a paired run are taken against the plain run's reference
    edges, so that their difference is the change of the FB edge time that
    the loop model gives. Against each run's own reference edges the
    difference is the phase error, which is that change less the step.
    """
    ref_edges = edge_list(ref_edges, "reference edges")
    fb_edges = edge_list(fb_edges, "FB edges")

    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    late, early = fb_edges[after] - ref_edges, fb_edges[after - 1] - ref_edges
    record = np.where(np.abs(early) <= np.abs(late), early, late)

    half_period = 0.5 * np.median(np.diff(ref_edges))
    if np.any(np.abs(record) > half_period):
        cycle = int(np.argmax(np.abs(record) > half_period))
        raise MeasurementError(f"reference edge {cycle} has no FB edge within half a period")
    return record


def paired_difference(record_step, record_plain):
    """Cycle-by-cycle difference of the stepped and the plain record."""
    record_step = _record(record_step, "stepped record")
    record_plain = _record(record_plain, "plain record")
    if record_step.size != record_plain.size:
        raise MeasurementError(f"records of {record_step.size} and {record_plain.size} cycles")
    return record_step - record_plain


def vco_periods_per_feedback(fb_edges, vco_edges):
    """VCO rising edges in each FB period, counted from an FB edge up to the next."""
    fb_edges = edge_list(fb_edges, "FB edges")
    vco_edges = edge_list(vco_edges, "VCO edges")
    if vco_edges[0] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise MeasurementError("VCO edges do not span the FB edges")
    return np.diff(np.searchsorted(vco_edges, fb_edges))


def slips(fb_edges, vco_edges, ratio=32, difference=None, model=None, vco_period=None):
    """FB periods not holding ratio VCO periods, plus cycles where the paired
    difference departs from the model by more than half a VCO period.

    Without vco_period the median VCO period of vco_edges is used.
    """
    miscounted = int(np.count_nonzero(vco_periods_per_feedback(fb_edges, vco_edges) != ratio))
    if difference is None and model is None:
        return miscounted
    if difference is None or model is None:
        raise MeasurementError("difference and model go together")

    difference = _record(difference, "difference")
    model = _record(model, "model")
    if difference.size != model.size:
        raise MeasurementError(f"difference of {difference.size} and model of {model.size} cycles")
    if vco_period is None:
        vco_period = np.median(np.diff(edge_list(vco_edges, "VCO edges")))
    vco_period = abs(_scalar(vco_period, "VCO period"))
    return miscounted + int(np.count_nonzero(np.abs(difference - model) > vco_period / 2))


# ============================================================================
# Step response figures
# ============================================================================

def first_correction_sign(difference, step):
    """1 when the first non-zero change of the difference from one cycle to the
    next moves FB towards the stepped reference, -1 when away, 0 when none.

    Changes under 1 % of the step count as none, so that simulator noise
    ahead of the first pump pulse is not read as a correction. Only changes
    are read, so a constant offset of the record does not matter.
    """
    difference = _record(difference, "difference", least=2)
    step = _scalar(step, "step")

    change = np.diff(difference)
    moved = np.nonzero(np.abs(change) > 0.01 * abs(step))[0]
    if moved.size == 0:
        return 0
    return 1 if np.sign(change[moved[0]]) == np.sign(step) else -1


def settle_time(time, error, tolerance, start=0.0, hold_fraction=0.25):
    """Time after start from which abs(error) stays within tolerance to the end of the record.

    The error must stay inside for at least hold_fraction of the record after
    start. A record that only enters the band near its end, for example
    ringing that happens to end on a zero crossing, is not taken as settled.
    """
    time, error = waveform(time, error)
    tolerance = abs(_scalar(tolerance, "tolerance"))
    start = float(start)
    if not np.isfinite(start) or start >= time[-1]:
        raise MeasurementError("start lies outside the record")
    if not 0 <= hold_fraction < 1:
        raise MeasurementError("hold_fraction must lie in [0, 1)")

    kept = time >= start
    time, error = time[kept], error[kept]
    if time.size < 2:
        raise MeasurementError("fewer than two points after start")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError(f"error {error[-1]:.3g} still outside {tolerance:.3g} at the end")

    band = np.sign(error[last]) * tolerance
    entry = time[last] + (band - error[last]) / (error[last + 1] - error[last]) * (time[last + 1] - time[last])
    if time[-1] - entry < hold_fraction * (time[-1] - start):
        raise MeasurementError(f"error enters {tolerance:.3g} only {time[-1] - entry:.3g} s before the end")
    return entry - start


def step_error_pct(measured, model, step):
    """Largest abs(measured - model) over the common cycles, in % of abs(step)."""
    measured = _record(measured, "measured response")
    model = _record(model, "model response")
    step = _scalar(step, "step")
    common = min(measured.size, model.size)
    return 100.0 * float(np.max(np.abs(measured[:common] - model[:common]))) / abs(step)
