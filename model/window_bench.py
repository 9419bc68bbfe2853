# ----------------------------------------------------------------------------
# window_bench.py    window thresholds of pll_window alone
# ----------------------------------------------------------------------------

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


def window_deck(corner, levels, amplitude_v, frequency_hz, steps_per_cycle=STEPS_PER_CYCLE):
    """Deck holding each VCTRL level for one clock period, decided at the period's rising edge."""
    if not (0 < amplitude_v < 1 and 1e9 < frequency_hz < 1e10):
        raise ValueError(f"amplitude {amplitude_v} V or frequency {frequency_hz} Hz out of range")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("no VCTRL levels")
    vdd = corner.vdd
    first = CLOCK_DELAY + int(np.ceil(SETTLE / CLOCK_PERIOD)) * CLOCK_PERIOD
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

XDUT vdd vss vdd outp outn vctrl ib clk 0 vb vcen vc_hi vc_mid vc_lo pll_window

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
# Command bench
# ============================================================================

def main(arguments):
    amplitudes = [float(value) for value in arguments] or [0.25]
    corner = ngspice.corner()
    for amplitude in amplitudes:
        result = thresholds(corner, corner.folder / f"window_{amplitude:.3f}", amplitude, 4.0e9)
        tag = f"a{round(amplitude * 1000):03d}"
        for name, value in result.items():
            print(f"{name}_{tag} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
