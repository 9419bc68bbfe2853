# ----------------------------------------------------------------------------
# duty_post.py    flip point of the duty monitor from its bench
# ----------------------------------------------------------------------------
#
# The bench scans the duty of CLKP up and down once, faster than the
# monitor's averages settle. Each average is an RC of its clock: the script
# fits each RC to the probed average and computes, from the recorded clock,
# what the comparator saw at each decision with the lag and its transients
# taken out. The mean of the up and down flips drops the hysteresis, and a
# fit of CLKP's duty against the clocks' mean difference, cycle by cycle,
# turns that point into the duty at which the monitor flips.

import os
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasurementError, crossings

RECORD  = "duty.txt"
HEADER  = ("time", "v(clkp)", "v(clkn)", "v(duty_hi)", "v(vdd)", "v(xmon.avp)", "v(xmon.avn)", "v(ck)")
NAMES   = ("time", "clkp", "clkn", "duty_hi", "vdd", "avp", "avn", "ck")
GRID    = 2.5e-12   # s, uniform step on which the clocks are averaged over their period; the bench's is 5 ps
STEP    = 25e-12    # s, step of the model of the averages, after that
LEAD    = 3e-9      # s before the scan from which the averages are modelled
RC_SPAN = (5e-9, 80e-9)
FIT_RMS = 0.5e-3    # V, the probed averages must follow their RC this closely
SLACK   = 1e-9      # s by which the turn is known
WINDOW  = 0.025     # half width, in parts of a period of CLKP's duty, of the cycles fitted about the flip
FEWEST  = 40        # cycles wanted in the duty fit
# s after CLKP starts in which the buffer's duty may still ring (about 7 % either way over the first
# 4 ns at ss_cold in one mismatch sample, and 3 % for the rest of its record); a flip there fails
SETTLE  = 8e-9


# ============================================================================
# Reading the record
# ============================================================================

def read_record(path):
    """The bench's wrdata file as arrays named by NAMES."""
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
    return dict(zip(NAMES, data.T))


# ============================================================================
# Cycles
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


def cycle_mean(time, value, level):
    """Centre time and mean value of each period, rising edge to rising edge, at level."""
    rises = crossings(time, value, level, "rise")
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings of {level:g} V, too few for a mean record")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return rises[:-1] + np.diff(rises) / 2, np.diff(np.interp(rises, time, area)) / np.diff(rises)


def rc_response(value, step, rc, start, block=4096):
    """First-order RC response to value, linear between points step apart, from start at the first point.

    Each step is exact for a straight line between points: y[n] = a y[n-1] + b0 x[n] + b1 x[n-1].
    Within a block that is a cumulative sum scaled by powers of a, which stay near one.
    """
    decay = np.exp(-step / rc)
    spread = rc / step * (1 - decay)
    drive = (1 - spread) * value[1:] + (spread - decay) * value[:-1]
    response = np.empty(value.size)
    response[0] = start
    for first in range(1, value.size, block):
        stop = min(first + block, value.size)
        powers = decay ** np.arange(1, stop - first + 1)
        response[first:stop] = powers * (response[first - 1] + np.cumsum(drive[first - 1:stop - 1] / powers))
    return response


def golden(function, low, high, tolerance):
    """Where function, with one minimum between low and high, is least, to within tolerance."""
    ratio = (np.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    f_left, f_right = function(left), function(right)
    while high - low > tolerance:
        if f_left < f_right:
            high, right, f_right = right, left, f_left
            left = high - ratio * (high - low)
            f_left = function(left)
        else:
            low, left, f_left = left, right, f_right
            right = low + ratio * (high - low)
            f_right = function(right)
    return (low + high) / 2


def box(value, points):
    """Mean over points samples centred on each sample, nan where the box runs off the ends."""
    sums = np.concatenate(([0.0], np.cumsum(value)))
    smooth = np.full(value.size, np.nan)
    half = points // 2
    smooth[half:half + value.size - points + 1] = (sums[points:] - sums[:-points]) / points
    return smooth


def fit_average(clock, probe, points, step=STEP):
    """RC, offset and rms misfit of a probed average against its clock, both sampled step apart.

    The average starts from the probe smoothed over points samples, half a box in, where the smoothed
    probe is first defined. The offset is a constant input added to the clock, as a steady kickback
    current through the resistor would be.
    """
    smooth = box(probe, points)
    first = points // 2
    usable = np.isfinite(smooth[first:])
    usable[:points] = False
    elapsed = np.arange(clock.size - first) * step

    def misfit(rc):
        model = box(rc_response(clock[first:], step, rc, smooth[first]), points)
        error = (smooth[first:] - model)[usable]
        shape = box(1 - np.exp(-elapsed / rc), points)[usable]
        offset = np.dot(error, shape) / np.dot(shape, shape)
        return np.sqrt(np.mean((error - offset * shape) ** 2)), offset

    rc = golden(lambda rc: misfit(rc)[0], *RC_SPAN, 1e-12)
    if min(abs(rc - span) for span in RC_SPAN) < 0.01 * rc:
        raise MeasurementError(f"an average's RC fits at the edge of its range, {rc:.3g} s")
    rms, offset = misfit(rc)
    return rc, offset, rms


def averages(record, live, tank):
    """Time from LEAD before the scan, STEP apart, and what each average holds, computed from its clock.

    Clocks and probes are first averaged over one period of the clock, tank, which commutes with the
    RC and lets the model run at a coarser step. The model starts half a monitor clock in, where the
    probe averaged over one monitor clock as well is first defined, so its decisions' ripple drops out.
    """
    time = record["time"]
    period = clock_period(record)
    if live - LEAD < time[0]:
        raise MeasurementError(f"the scan starts at {live:.3g} s, too soon to take the averages from the probes")
    if LEAD < period:
        raise MeasurementError(f"the monitor's clock period {period:.3g} s is longer than the lead of the model")
    fine = np.arange(live - LEAD, time[-1], GRID)
    ripple, every, points = int(round(tank / GRID)), int(round(STEP / GRID)), int(round(period / STEP))
    keep = slice(ripple // 2, fine.size - ripple + ripple // 2 + 1, every)
    grid = fine[keep]
    held, fits = {}, {}
    for side in ("p", "n"):
        clock = box(np.interp(fine, time, record["clk" + side]), ripple)[keep]
        probe = box(np.interp(fine, time, record["av" + side]), ripple)[keep]
        rc, offset, rms = fit_average(clock, probe, points)
        if rms > FIT_RMS:
            raise MeasurementError(f"AV{side.upper()} departs from an RC of its clock by {1e3 * rms:.2f} mV rms")
        start = box(probe, points)[points // 2]
        held[side] = np.full(grid.size, np.nan)
        held[side][points // 2:] = rc_response(clock[points // 2:] + offset, STEP, rc, start + offset) - offset
        fits[side] = (rc, offset, rms)
    return grid, held, fits


def clock_period(record):
    """Period of the monitor's clock."""
    edges = decisions(record)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges of the monitor's clock")
    return float(np.median(np.diff(edges)))


def decisions(record):
    """Times at which the monitor decides: the rising edges of its clock."""
    return crossings(record["time"], record["ck"], float(np.median(record["vdd"])) / 2, "rise")


# ============================================================================
# Flips
# ============================================================================

def scan_start(record):
    """Time at which CLKP starts toggling, which is when the scan starts."""
    edges = crossings(record["time"], record["clkp"], float(np.median(record["vdd"])) / 2, "both")
    if edges.size < 4:
        raise MeasurementError("CLKP never toggles")
    return edges[0]


def flag_turn(record, live):
    """Time of the scan's turn and 1 when the duty rises before it or -1, from DUTY_HI: the bench
    turns the scan at the first flip of the flag after the clocks' start.

    The turn is read from the flag rather than from CLKP's duty, because in one mismatch sample at
    ss_cold the buffer's duty swung by about 3 % for the whole record, more than the turn's step.
    """
    level = float(np.median(record["vdd"])) / 2
    after = record["time"] > live
    rises = crossings(record["time"][after], record["duty_hi"][after], level, "rise")
    falls = crossings(record["time"][after], record["duty_hi"][after], level, "fall")
    if rises.size + falls.size == 0:
        raise MeasurementError("DUTY_HI never flips after the clocks start, so the scan does not turn")
    if falls.size == 0 or (rises.size and rises[0] < falls[0]):
        return float(rises[0]), 1
    return float(falls[0]), -1


def flip_decisions(record, turn, sense, live):
    """Decision times of the flag's last flip of the scan's first way, before the turn, and its last flip back.

    A flip's decision is the last edge of the monitor's clock before it, and must be less than one clock
    before it. The first flip's decision comes before the turn and after the scan's start, the flip back
    after the first flip.
    """
    time, flag = record["time"], record["duty_hi"]
    level = float(np.median(record["vdd"])) / 2
    edges = decisions(record)
    period = clock_period(record)
    first, back = ("rise", "fall") if sense > 0 else ("fall", "rise")

    def decided(kind):
        flips = crossings(time, flag, level, kind)
        made = edges[np.clip(np.searchsorted(edges, flips) - 1, 0, None)]
        return made[(flips - made > 0) & (flips - made < period) & (made > live)]

    out, back_at = decided(first), decided(back)
    out = out[out < turn + SLACK]
    if out.size == 0:
        raise MeasurementError(f"DUTY_HI never {'rises' if sense > 0 else 'falls'} on the first scan")
    back_at = back_at[back_at > out[-1]]
    if back_at.size == 0:
        raise MeasurementError(f"DUTY_HI never {'falls' if sense > 0 else 'rises'} on the second scan")
    if (flag[-1] > level) == (sense > 0):
        raise MeasurementError(f"DUTY_HI is {'high' if sense > 0 else 'low'} at the end of the scan")
    return [out[-1], back_at[-1]], period


# ============================================================================
# Measurements
# ============================================================================

def flip_point(record):
    """Mean difference of the averages' inputs at which the monitor flips, in V, and what led to it."""
    level = float(np.median(record["vdd"])) / 2
    if level <= 0:
        raise MeasurementError(f"supply reads {2 * level:g} V")
    live = scan_start(record)
    after = record["time"] > live
    centres, duty = cycle_duty(record["time"][after], record["clkp"][after], level)
    early = (record["time"] > live) & (record["time"] < live + SETTLE)
    if crossings(record["time"][early], record["duty_hi"][early], level, "both").size:
        raise MeasurementError(f"the monitor flipped within {1e9 * SETTLE:g} ns of the clocks' start, "
                               "while the buffer's duty may still ring")
    turn, sense = flag_turn(record, live)
    flips, period = flip_decisions(record, turn, sense, live)
    # The 4 GHz ripple on the averages is the same at every decision, as at a steady duty, so it is smoothed.
    grid, held, fits = averages(record, live, np.median(np.diff(centres)))
    seen = held["p"] - held["n"]

    # The threshold lies between the decision that flipped the flag and the one before it.
    readings = [np.interp([moment - period, moment], grid, seen).mean() for moment in flips]
    if not np.all(np.isfinite(readings)):
        raise MeasurementError("a flip falls outside the modelled averages")
    return dict(point=np.mean(readings), readings=readings, flips=flips, turn=turn, sense=sense, fits=fits, live=live)


def duty_at_point(record, point, live, turn):
    """Duty of CLKP, and the common duty of CLKP and CLKN, in % less 50, where the clocks' means differ by point.

    CLKP's duty less half is half that difference over VDD, plus the common duty and the small part
    by which the duty at the crossings differs from the mean. Those two vary slowly with the shift,
    so lines through the cycles about the point give them. Cycles within two nanoseconds of the
    turn's step are left out.
    """
    level = float(np.median(record["vdd"])) / 2
    after = record["time"] > live + 1e-9
    time = record["time"][after]
    centres, duty_p = cycle_duty(time, record["clkp"][after], level)
    centres_n, duty_n = cycle_duty(time, record["clkn"][after], level)
    duty_n = np.interp(centres, centres_n, duty_n)
    half = (np.interp(centres, *cycle_mean(time, record["clkp"][after], level))
            - np.interp(centres, *cycle_mean(time, record["clkn"][after], level))) / (4 * level)
    near = (np.abs(half - point / (4 * level)) < WINDOW) & (np.abs(centres - turn) > 2 * SLACK)
    near &= (centres > centres_n[0]) & (centres < centres_n[-1])
    if np.count_nonzero(near) < FEWEST:
        raise MeasurementError(f"{np.count_nonzero(near)} cycles near the flip point, fewer than {FEWEST}")
    offset = half[near] - point / (4 * level)
    common = np.polyfit(offset, (duty_p + duty_n)[near] / 2 - 0.5, 1)[-1]
    crossing = np.polyfit(offset, ((duty_p - duty_n) / 2 - half)[near], 1)[-1]
    return 100 * (point / (4 * level) + crossing + common), 100 * common


def flip_error(record):
    """Duty of CLKP at the flip less 50 %, in % of period, with each flip's own, the common duty and the fits."""
    found = flip_point(record)
    error, common = duty_at_point(record, found["point"], found["live"], found["turn"])
    sides = [duty_at_point(record, reading, found["live"], found["turn"])[0] for reading in found["readings"]]
    return error, sides, common, found


# ============================================================================
# Post script
# ============================================================================

def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        error, sides, common, found = flip_error(read_record(Path(folder) / RECORD))
    except (MeasurementError, OSError) as problem:
        print(f"duty_post: {problem}", file=sys.stderr)
        return 1
    ways = ("up", "down") if found["sense"] > 0 else ("down", "up")
    for side in ("p", "n"):
        rc, offset, rms = found["fits"][side]
        print(f"AV{side.upper()}: RC {1e9 * rc:.3f} ns, offset {1e3 * offset:+.3f} mV, misfit {1e3 * rms:.3f} mV rms")
    print(f"flips at {sides[0]:+.3f} % ({ways[0]} scan) and {sides[1]:+.3f} % ({ways[1]} scan), decided at "
          f"{1e9 * found['flips'][0]:.2f} and {1e9 * found['flips'][1]:.2f} ns")
    print(f"CLKP and CLKN high for {common:+.3f} % more than half a period each at the flip")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
