# ----------------------------------------------------------------------------
# window_bench.py    window thresholds of pll_window alone
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from model import ngspice
from model.measure import MeasurementError

CLOCK_PERIOD    = 16e-9
CLOCK_DELAY     = 2e-9
READ_DELAY      = 12e-9
SETTLE          = 1.0e-6
RANGE_MARGIN_V  = 0.40
COARSE_STEP_V   = 0.02
FINE_STEP_V     = 0.002
FINE_SPAN_V     = 0.012
LEAD_IN         = 2
STEPS_PER_CYCLE = 25
OUTPUT_STEP     = 0.5e-9
OUTPUTS         = ("vc_hi", "vc_mid", "vc_lo")


# ============================================================================
# Decisions and thresholds
# ============================================================================

def logic_levels(levels, vdd):
    """Output voltages as 1, 0, or -1 where the level is neither."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels must be a non-empty 1-D array of finite voltages")
    if not vdd > 0:
        raise MeasurementError(f"bad supply {vdd}")
    bits = np.full(levels.shape, -1, dtype=int)
    bits[levels > 0.8 * vdd] = 1
    bits[levels < 0.2 * vdd] = 0
    return bits


def _checked_decisions(vctrl, bits):
    vctrl = np.asarray(vctrl, dtype=float)
    bits = np.asarray(bits)
    if vctrl.ndim != 1 or vctrl.shape != bits.shape or vctrl.size < 2:
        raise MeasurementError("vctrl and decisions must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(vctrl)):
        raise MeasurementError("vctrl holds nan or inf")
    if not np.all(np.isin(bits, (-1, 0, 1))):
        raise MeasurementError("decisions must be 1, 0 or -1")
    return vctrl, bits.astype(int)


def flip_point(vctrl, bits, rising=True):
    """VCTRL at which an output flips, or nan when it never does.

    The output is fitted by one step (high above the point when rising, high
    below it otherwise) placed where it disagrees with the fewest decisions.
    The point lies midway between the two decisions that bound it.
    """
    vctrl, bits = _checked_decisions(vctrl, bits)
    if np.all(bits == bits[0]):
        return float("nan")
    order = np.argsort(vctrl, kind="stable")
    value, bit = vctrl[order], bits[order]
    high = 1 if rising else 0

    # errors for a step between sorted decision k-1 and k, k = 0..n
    above_wrong = np.concatenate(([0], np.cumsum(bit[::-1] != high)))[::-1]
    below_wrong = np.concatenate(([0], np.cumsum(bit != 1 - high)))
    errors = below_wrong + above_wrong
    best = np.flatnonzero(errors == errors.min())
    inner = best[(best > 0) & (best < value.size)]
    if inner.size == 0:
        return float("nan")
    points = 0.5 * (value[inner - 1] + value[inner])
    return float(np.median(points))


def table_errors(vctrl, hi, mid, lo, edge_low, centre, edge_high, tolerance=0.0):
    """Decisions off the truth table, one for a wrong edge order, one for each output that never flips.

    A decision within tolerance of an output's own flip point is not judged
    for that output, because the point is only known to that resolution.
    """
    vctrl, hi = _checked_decisions(vctrl, hi)
    _, mid = _checked_decisions(vctrl, mid)
    _, lo = _checked_decisions(vctrl, lo)
    if not tolerance >= 0:
        raise MeasurementError(f"bad tolerance {tolerance}")
    edges = np.array([edge_low, centre, edge_high], dtype=float)
    errors = int(np.count_nonzero(np.isnan(edges)))
    if errors or not (edge_low < centre < edge_high):
        errors += 1
    with np.errstate(invalid="ignore"):
        wrong = np.zeros(vctrl.shape, dtype=bool)
        for bits, edge, expected in ((hi, edge_high, vctrl > edge_high), (mid, centre, vctrl > centre),
                                     (lo, edge_low, vctrl < edge_low)):
            wrong |= (bits != expected) & ~(np.abs(vctrl - edge) < tolerance)
    return errors + int(np.count_nonzero(wrong))


# ============================================================================
# Bench deck
# ============================================================================

def coarse_levels(vdd):
    """VCTRL levels across the whole control range."""
    return np.round(np.arange(RANGE_MARGIN_V, vdd - RANGE_MARGIN_V + 1e-9, COARSE_STEP_V), 6)


def fine_levels(points, vdd):
    """VCTRL levels around each coarse threshold, ascending, each region entered twice."""
    levels = []
    for point in sorted(value for value in points if np.isfinite(value)):
        region = np.arange(point - FINE_SPAN_V, point + FINE_SPAN_V + 1e-9, FINE_STEP_V)
        region = np.clip(region, RANGE_MARGIN_V, vdd - RANGE_MARGIN_V)
        levels += [region[0]] * LEAD_IN + list(region)
    return np.round(np.array(levels), 6)


def window_deck(corner, levels, amplitude_v, frequency_hz, steps_per_cycle=STEPS_PER_CYCLE, settle=SETTLE):
    """Deck holding each VCTRL level for one clock period, decided at the period's rising edge."""
    if not (0 < amplitude_v < 1 and 1e9 < frequency_hz < 1e10):
        raise ValueError(f"amplitude {amplitude_v} V or frequency {frequency_hz} Hz out of range")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("no VCTRL levels")
    vdd = corner.vdd
    first = CLOCK_DELAY + int(np.ceil(settle / CLOCK_PERIOD)) * CLOCK_PERIOD
    edges = first + CLOCK_PERIOD * np.arange(levels.size)
    end = edges[-1] + CLOCK_PERIOD

    # each level starts at the falling clock edge before its decision
    points = [f"0 {levels[0]}"]
    for edge, previous, level in zip(edges[1:], levels[:-1], levels[1:]):
        change = edge - CLOCK_PERIOD / 2
        points += [f"{change:.4e} {previous}", f"{change + 0.2e-9:.4e} {level}"]
    pwl = "\n+ ".join(" ".join(points[index:index + 6]) for index in range(0, len(points), 6))

    body = f"""
.option temp={corner.temp} interp
VDD  vdd  0 {vdd}
VSS  vss  0 0

* tank, differential around VDD
VTP  tp   vdd SIN(0 {amplitude_v} {frequency_hz} 0 0 0)
VTN  tn   vdd SIN(0 {amplitude_v} {frequency_hz} 0 0 180)
RTP  tp   outp 50
RTN  tn   outn 50

* bias, clock and control voltage
IIB  vdd  ib   10u
VCK  ck   0    PULSE(0 {vdd} {CLOCK_DELAY} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
RCK  ck   clk  50
VRP  ramp 0    PWL({pwl})
RCT  ramp vctrl 1k
CCT  vctrl 0   0.6p

* logic inputs
CHI  vc_hi  0 10f
CMI  vc_mid 0 10f
CLO  vc_lo  0 10f

XDUT vdd vss vdd outp outn vctrl ib clk 0 vb vcen vc_hi vc_mid vc_lo amp_hi amp_lo pll_window

.control
set num_threads=1
tran {OUTPUT_STEP} {end} 0 {1 / (steps_per_cycle * frequency_hz)}
wrdata window.txt v(vctrl) v(vc_hi) v(vc_mid) v(vc_lo) v(vb) v(vcen)
echo window_done = 1
.endc
"""
    return ngspice.deck("pll_window thresholds", corner, body), edges


# ============================================================================
# Thresholds
# ============================================================================

def _decide(table, edges, vdd):
    time = table["time"]
    if time[-1] < edges[-1] + READ_DELAY:
        raise MeasurementError(f"run stopped at {time[-1]:.3g} s, before the last decision")
    vctrl = np.interp(edges, time, table["vctrl"])
    bits = {name: logic_levels(np.interp(edges + READ_DELAY, time, table[name]), vdd) for name in OUTPUTS}
    return vctrl, bits


def _run(corner, folder, levels, amplitude_v, frequency_hz):
    text, edges = window_deck(corner, levels, amplitude_v, frequency_hz)
    ngspice.run(folder, text, wanted=("window_done",))
    table = ngspice.read_table(Path(folder) / "window.txt", ("vctrl",) + OUTPUTS + ("vb", "vcen"))
    vctrl, bits = _decide(table, edges, corner.vdd)
    settled = table["time"] >= edges[0]
    return vctrl, bits, float(np.mean(table["vb"][settled])), float(np.mean(table["vcen"][settled]))


def _flips(vctrl, bits):
    return (flip_point(vctrl, bits["vc_lo"], rising=False), flip_point(vctrl, bits["vc_mid"], rising=True),
            flip_point(vctrl, bits["vc_hi"], rising=True))


def thresholds(corner, folder, amplitude_v, frequency_hz):
    """Window thresholds from a coarse ramp over the control range and a fine one around each flip."""
    folder = Path(folder)
    vctrl, bits, vb, vcen = _run(corner, folder / "coarse", coarse_levels(corner.vdd), amplitude_v, frequency_hz)
    levels = fine_levels(_flips(vctrl, bits), corner.vdd)
    if levels.size:
        fine_vctrl, fine_bits, _, _ = _run(corner, folder / "fine", levels, amplitude_v, frequency_hz)
        vctrl = np.concatenate((vctrl, fine_vctrl))
        bits = {name: np.concatenate((bits[name], fine_bits[name])) for name in OUTPUTS}

    edge_low, centre, edge_high = _flips(vctrl, bits)
    errors = table_errors(vctrl, bits["vc_hi"], bits["vc_mid"], bits["vc_lo"], edge_low, centre, edge_high,
                          tolerance=FINE_STEP_V / 2)
    return dict(vb_v=vb, vcen_v=vcen, edge_low_v=edge_low, mid_v=centre, edge_high_v=edge_high,
                table_errors=errors)


# ============================================================================
# Amplitude comparators
# ============================================================================

TARGET_FRACTION  = 0.21
ACLK_PERIOD      = 20e-9
ACLK_HIGH        = 10e-9
ACLK_DELAY       = 2e-9
TANK_HZ          = 4.0e9
AMP_STEPS        = 20
AMP_TIMELINE     = (
    # start, stop, amplitude over target at start and stop, test point
    (0.0,     60e-9, 0.90, 0.90, "below"),
    (60e-9,  200e-9, 0.93, 0.99, None),
    (200e-9, 240e-9, 1.00, 1.00, "inside"),
    (240e-9, 380e-9, 1.01, 1.07, None),
    (380e-9, 440e-9, 1.10, 1.10, "above"),
)
AMP_SETTLE       = 20e-9
AMP_OUTPUTS      = ("amp_hi", "amp_lo")


def envelope(timeline=AMP_TIMELINE):
    """PWL points of the amplitude over target, as (time, ratio)."""
    points = []
    for start, stop, first, last, _ in timeline:
        if stop <= start or (points and start < points[-1][0]):
            raise ValueError(f"timeline segment {start} to {stop} out of order")
        if points and start == points[-1][0]:
            start += 1e-9
        points += [(start, first), (stop, last)]
    return points


def ratio_at(times, timeline=AMP_TIMELINE):
    """Amplitude over target at each time."""
    points = envelope(timeline)
    return np.interp(times, [t for t, _ in points], [r for _, r in points])


def held_point(times, timeline=AMP_TIMELINE, settle=AMP_SETTLE):
    """The test point (below, inside, above) that holds each time, or None while ramping or settling."""
    names = []
    for time in np.atleast_1d(times):
        name = None
        for start, stop, first, last, point in timeline:
            if point and start + min(settle, 0.5 * (stop - start)) <= time < stop:
                name = point
        names.append(name)
    return names


def amplitude_deck(corner, steps_per_cycle=AMP_STEPS):
    """pll_window biased from pll_bias, its tank pins driven by a 4 GHz source of stepped and ramped amplitude."""
    vdd = corner.vdd
    target = TARGET_FRACTION * vdd
    stop = AMP_TIMELINE[-1][1]
    edges = ACLK_DELAY + ACLK_PERIOD * np.arange(int((stop - ACLK_DELAY) / ACLK_PERIOD))
    points = " ".join(f"{time:.6e} {ratio * target:.6f}" for time, ratio in envelope())

    body = f"""
.option temp={corner.temp} interp
VDD  vdd  0 {vdd}
VSS  vss  0 0
VEN  en   0 {vdd}

* bias, the monitor's diode on IB_AUX
xbias vdd vss en ib_cp ib_vco ib_div ib_buf ib_win ib_aux 0 0 en pll_bias
XDCP ib_cp  ib_cp  vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
XDVC ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XDDV ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XDBF ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XDDM ib_aux ib_aux vss vss sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VIB  ib_win ib    0

* tank, 50 ohm differential around VDD
VENV env  0 PWL({points})
BTP  tp   0 V = v(vdd) + v(env) * sin(2 * pi * {TANK_HZ} * time)
BTN  tn   0 V = v(vdd) - v(env) * sin(2 * pi * {TANK_HZ} * time)
RTP  tp   outp 25
RTN  tn   outn 25

* clocks and control voltage
VCK  ck   0 PULSE(0 {vdd} {ACLK_DELAY} 100p 100p {ACLK_HIGH - 100e-12} {ACLK_PERIOD})
RCK  ck   aclk 50
VCT  vctrl 0 {0.45 * vdd}

* logic inputs
CAH  amp_hi 0 10f
CAL  amp_lo 0 10f
CHI  vc_hi  0 10f
CMI  vc_mid 0 10f
CLO  vc_lo  0 10f

XDUT vdd vss en outp outn vctrl ib 0 aclk vb vcen vc_hi vc_mid vc_lo amp_hi amp_lo pll_window

.control
set num_threads=1
tran 0.1n {stop} 0 {1 / (steps_per_cycle * TANK_HZ)}
wrdata amplitude.txt v(amp_hi) v(amp_lo) i(VIB)
meas tran ib_window_a avg i(VIB) from=0 to={stop}
print ib_window_a
echo amplitude_done = 1
.endc
"""
    return ngspice.deck("pll_window amplitude thresholds", corner, body), edges


def amp_table_errors(ratios, hi, lo, points, flip_high, flip_low):
    """Held decisions off the AMP_HI and AMP_LO truth table, one for each output that never flips,
    one for flips out of order, and one for each test point never held."""
    ratios, hi = _checked_decisions(ratios, hi)
    _, lo = _checked_decisions(ratios, lo)
    if len(points) != ratios.size:
        raise MeasurementError("one test point name is needed for each decision")
    expected = {"below": (0, 1), "inside": (0, 0), "above": (1, 0)}
    errors = int(np.isnan(flip_high)) + int(np.isnan(flip_low))
    if not errors and not flip_low < flip_high:
        errors += 1
    for name, (want_hi, want_lo) in expected.items():
        held = np.array([point == name for point in points])
        if not held.any():
            errors += 1
        errors += int(np.count_nonzero(held & ((hi != want_hi) | (lo != want_lo))))
    return errors


def band_pct(flip_ratio):
    """Threshold over target, less 100 %."""
    return 100.0 * (flip_ratio - 1.0)


def amplitude_figures(table, edges, vdd):
    """Flip points and truth-table errors from the AMP_HI and AMP_LO records, read just before each next clock edge."""
    time = table["time"]
    edges = np.asarray(edges, dtype=float)
    reads = edges + ACLK_PERIOD - 2e-9
    if time.size < 2 or time[-1] < reads[-1]:
        raise MeasurementError(f"record stops at {time[-1]:.3g} s, before the last decision")
    bits = {name: logic_levels(np.interp(reads, time, table[name]), vdd) for name in AMP_OUTPUTS}
    ratios = ratio_at(edges)
    flip_high = flip_point(ratios, bits["amp_hi"], rising=True)
    flip_low = flip_point(ratios, bits["amp_lo"], rising=False)
    errors = amp_table_errors(ratios, bits["amp_hi"], bits["amp_lo"], held_point(edges), flip_high, flip_low)
    return dict(amp_hi_pct=band_pct(flip_high), amp_lo_pct=band_pct(flip_low), amp_table_errors=errors)


def amplitude_thresholds(corner, folder):
    """AMP_HI and AMP_LO flip points and their truth table from one run."""
    text, edges = amplitude_deck(corner)
    values = ngspice.run(folder, text, wanted=("amplitude_done", "ib_window_a"))
    table = ngspice.read_table(Path(folder) / "amplitude.txt", AMP_OUTPUTS + ("ib",))
    result = amplitude_figures(table, edges, corner.vdd)
    result["ib_window_ua"] = 1e6 * values["ib_window_a"]
    return result


# ============================================================================
# Command bench
# ============================================================================

def main(arguments):
    corner = ngspice.corner()
    start = os.times()
    result = amplitude_thresholds(corner, corner.folder / "amplitude")
    used = os.times()
    result["cpu_s"] = (used.children_user + used.children_system + used.user + used.system
                       - start.children_user - start.children_system - start.user - start.system)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
