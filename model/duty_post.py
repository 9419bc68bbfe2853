# ----------------------------------------------------------------------------
# duty_post.py    flip point of the duty monitor from its bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasurementError, crossings

RECORD  = "duty.txt"
HEADER  = ("time", "v(clkp)", "v(clkn)", "v(duty_hi)", "v(vdd)")
SPAN    = 12e-9     # s of duty record fitted on each side of a flip
SMOOTH  = 64        # cycles averaged to find the turn of the sweep
FEWEST  = 16        # cycles wanted on each side of a flip


# ============================================================================
# Reading the record
# ============================================================================

def read_record(path):
    """The bench's wrdata file as time, clkp, clkn, duty_hi and vdd arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open() as handle:
        names = tuple(handle.readline().split())
        if names != HEADER:
            raise MeasurementError(f"{path}: header {' '.join(names) or 'empty'}, expected {' '.join(HEADER)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as problem:
            raise MeasurementError(f"{path}: unreadable line ({problem})") from None
    if data.shape[0] < 2 or data.shape[1] != len(HEADER):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards after {data[:-1][step < 0][0, 0]:.6g} s")

    # Break points can print twice at the precision of wrdata, so repeats are dropped.
    data = data[np.concatenate(([True], step > 0))]
    return dict(zip(("time", "clkp", "clkn", "duty_hi", "vdd"), data.T))


# ============================================================================
# Measurements
# ============================================================================

def cycle_duty(time, value, level):
    """Centre time and high fraction of each period, rising edge to rising edge, at level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings of {level:g} V, too few for a duty record")
    inside = np.searchsorted(falls, rises)
    counts = np.diff(inside)
    if np.any(counts != 1):
        bad = rises[:-1][counts != 1][0]
        raise MeasurementError(f"the period from {bad:.6g} s holds {counts[counts != 1][0]} falling crossings, not one")
    periods = np.diff(rises)
    odd = np.abs(periods / np.median(periods) - 1) > 0.2
    if np.any(odd):
        raise MeasurementError(f"the period from {rises[:-1][odd][0]:.6g} s is {periods[odd][0]:.3g} s, "
                               f"against a median of {np.median(periods):.3g} s")
    high = falls[inside[:-1]] - rises[:-1]
    return rises[:-1] + periods / 2, high / periods


def turn_time(centres, duty, cycles=SMOOTH):
    """Time at which the smoothed duty turns, and 1 when it rises before the turn or -1 when it falls."""
    if duty.size < 2 * cycles:
        raise MeasurementError(f"{duty.size} cycles, too few to smooth over {cycles}")
    smooth = np.convolve(duty, np.ones(cycles) / cycles, mode="valid")
    ends = (smooth[0] + smooth[-1]) / 2
    sense = 1 if smooth.max() - ends >= ends - smooth.min() else -1
    peak = int(np.argmax(sense * smooth))
    if peak in (0, smooth.size - 1):
        raise MeasurementError("the duty sweep does not turn inside the record")
    return centres[peak + cycles // 2], sense


def duty_at(centres, duty, moment, span=SPAN, fewest=FEWEST):
    """Duty at moment from a straight line fitted to the cycles within span of it."""
    before = np.count_nonzero((centres >= moment - span) & (centres < moment))
    after = np.count_nonzero((centres >= moment) & (centres <= moment + span))
    if centres.size == 0 or centres[0] > moment - span or centres[-1] < moment + span or min(before, after) < fewest:
        raise MeasurementError(f"the duty record does not cover {span:g} s on both sides of {moment:.6g} s")
    near = np.abs(centres - moment) <= span
    return np.polyfit(centres[near] - moment, duty[near], 1)[1]


def flip_times(time, flag, level, turn, sense=1):
    """The flag's last flip before the turn and its last flip back after it, up sweep first when sense is 1."""
    rises = crossings(time, flag, level, "rise")
    falls = crossings(time, flag, level, "fall")
    first, second = (rises, falls) if sense > 0 else (falls, rises)
    first, second = first[first < turn], second[second > turn]
    if first.size == 0 or second.size == 0:
        missing = ("rises" if sense > 0 else "falls") if first.size == 0 else ("falls" if sense > 0 else "rises")
        raise MeasurementError(f"DUTY_HI never {missing} on the {'first' if first.size == 0 else 'second'} sweep")
    if (np.interp(turn, time, flag) > level) != (sense > 0):
        raise MeasurementError(f"DUTY_HI is {'low' if sense > 0 else 'high'} at the turn of the sweep")
    if (flag[-1] > level) == (sense > 0):
        raise MeasurementError(f"DUTY_HI is {'high' if sense > 0 else 'low'} at the end of the sweep")
    return first[-1], second[-1]


def flip_error(record):
    """Duty of CLKP at the flips less 50 %, in % of period: mean, up sweep, down sweep, and the flip times."""
    time, level = record["time"], float(np.median(record["vdd"])) / 2
    if level <= 0:
        raise MeasurementError(f"supply reads {2 * level:g} V")
    centres, duty = cycle_duty(time, record["clkp"], level)
    turn, sense = turn_time(centres, duty)
    flips = flip_times(time, record["duty_hi"], level, turn, sense)

    # A line fitted across the turn would read the peak, not the flip.
    if min(abs(moment - turn) for moment in flips) < SPAN:
        raise MeasurementError(f"DUTY_HI flips within {SPAN:g} s of the turn of the sweep")
    first, second = [100 * (duty_at(centres, duty, moment) - 0.5) for moment in flips]
    up, down = (first, second) if sense > 0 else (second, first)
    return (up + down) / 2, up, down, flips


def pair_error(record, flips):
    """Mean duty of CLKP and CLKN at the flips less 50 %, in % of period."""
    level = float(np.median(record["vdd"])) / 2
    readings = []
    for name in ("clkp", "clkn"):
        centres, duty = cycle_duty(record["time"], record[name], level)
        readings += [duty_at(centres, duty, moment) for moment in flips]
    return 100 * (np.mean(readings) - 0.5)


# ============================================================================
# Post script
# ============================================================================

def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        record = read_record(Path(folder) / RECORD)
        error, up, down, flips = flip_error(record)
        pair = pair_error(record, flips)
    except (MeasurementError, OSError) as problem:
        print(f"duty_post: {problem}", file=sys.stderr)
        return 1
    print(f"flips at {up:+.3f} % (up sweep) and {down:+.3f} % (down sweep)")
    print(f"CLKP and CLKN high for {pair:+.3f} % more than half a period each at the flips")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
