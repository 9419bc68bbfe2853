# ----------------------------------------------------------------------------
# loop_bench.py    loop model and closed-loop runs of the PLL
# ----------------------------------------------------------------------------
import dataclasses
import json
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import loopmodel, measure, ngspice, noise, tuning

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "pll_top.spice"
VCO_LEVEL = ROOT / "spice" / "pll_vco.spice"

F_REF = 125e6
RATIO = 32
F_OUT = RATIO * F_REF
PERIOD = 1 / F_REF

# ============================================================================
# Bench settings
# ============================================================================

STEPS_S         = (100e-12, 20e-12)   # reference steps of the ten-cycle runs, each paired with the plain run
STEP_S          = STEPS_S[0]  # the step whose sign and cycles are printed unlabelled
TEN_CYCLES      = 10
LEAD_S          = 1.0e-9     # first reference edge of the ten-cycle run
WARMUP_S        = (19e-9, 30e-9)   # saved part of the warm-up run

# The PFD's static phase error moves with the FB edge rate (23 ps against 37 ps
# at tt for 100 and 50 ps edges), so FB gets the same 100 ps edge as REF.
SETTLE_PHASE_S  = 1e-9       # FB starts late by this much, and VCTRL at VCEN
SETTLE_TOL_S    = 80e-12
SETTLE_EDGE_S   = 100e-12    # FB edge of the phase-domain model
STATIC_WINDOW_S = 0.5e-6     # end of the settling run read as the static phase error
LOCK_TOL_S      = 1e-12      # lock time: phase error within this of its final value
LOCK_AVERAGE    = 16         # reference cycles
LOCK_LIMIT_S    = 4e-6       # lock_time and settle rows
SETTLE_SUMMARY  = "settle.json"
TUNING_STEPS    = 200        # steps a cycle of the tuning points before trap's correction

KVCO_SPAN_V     = 0.020      # half span of each Kvco difference
# The band choice runs at the middle trim code, and the trim moves the lock
# point by up to about 55 mV (ff_hot), so the points reach 80 mV either side.
# At ss and ff_hot, three points fit the lock point within 0.1 mV of five and
# its Kvco within 0.3 %.
LOCK_POINTS_V   = (-0.080, 0.0, 0.080)
LOCK_POINTS_FULL_V = (-0.080, -0.040, 0.0, 0.040, 0.080)
BANDWIDTH_MHZ   = (1.4, 2.6)

# Supply ripple: one transient steps VDD with VB held, then VB, then both back,
# and an AC run gives the VB network's transfer from VDD.
RIPPLE_V        = 1e-3
RIPPLE_BAND_HZ  = (0.1e6, 20e6)
RIPPLE_VDD_STEP = 0.030
RIPPLE_VB_STEP  = 0.010
# The varactor gates follow VB and the tank's common mode with about 5 ns, so
# each step settles for nearly three of those; the drift correction takes the rest.
RIPPLE_START_S  = 10e-9
RIPPLE_SETTLE_S = 14e-9
RIPPLE_HOLD_S   = 2e-9
RIPPLE_STEPS    = 200        # steps a VCO cycle

# The model bench reads the pushing from one run at each level instead, each
# from its own operating point. At tt their differences from 3 ns to 14 ns
# stayed within 0.2 MHz/V (VDD) and 1.1 MHz/V (VB) while the frequency itself
# still crept by 0.1 MHz a ns, so a window from 3 to 5 ns gives them.
RIPPLE_LEVEL_DECK     = "ripple_level.sp"
RIPPLE_LEVEL_WINDOW_S = (3e-9, 5e-9)

# Runs of the model bench's own measurements. PRESENT_RUNS keeps the settings
# that check_model compares against. At 100 steps a cycle with trap's error
# taken out, points read from 5.5 to 7.5 ns gave Kvco within 0.12 % and the
# lock point within 0.5 mV of the 200-step points at tt.
@dataclasses.dataclass(frozen=True)
class ModelRuns:
    tuning_steps: int        # steps a VCO cycle of the Kvco points
    tuning_window: tuple     # measuring window of each point (s)
    tuning_corrected: bool   # trap's frequency error taken out of each point
    pump_warm_up: int        # reference cycles before the pump bench's window
    pump_cycles: int         # reference cycles in the window
    isf_steps: int           # steps a VCO cycle of the charge kicks
    ripple_steps: int        # steps a VCO cycle of the supply runs
    ripple_levels: bool      # one run a level, not one run of steps


PRESENT_RUNS = ModelRuns(tuning_steps=200, tuning_window=(6e-9, 8.5e-9), tuning_corrected=False,
                         pump_warm_up=2, pump_cycles=3, isf_steps=200, ripple_steps=200, ripple_levels=False)
MODEL_RUNS   = ModelRuns(tuning_steps=100, tuning_window=(5.5e-9, 7.5e-9), tuning_corrected=True,
                         pump_warm_up=1, pump_cycles=1, isf_steps=100, ripple_steps=200, ripple_levels=True)


@dataclasses.dataclass(frozen=True)
class SettleSettings:
    """Length and step control of a settling run; stop_s None takes the stop from the model."""
    step_s: float
    stop_s: float = None
    window_s: float = STATIC_WINDOW_S


# The earlier run, 5 us at a 25 ps largest step, is kept for the comparison
# of the two. At tt a 100 ps step moved the lock time by 0.07 us and the
# settling time by 0.2 ns against 25 ps, and at ss, ss_cold and ff_hot the
# lock time by under 0.01 us.
SETTLE_BEFORE = SettleSettings(step_s=25e-12, stop_s=5e-6)
SETTLE_NOW    = SettleSettings(step_s=100e-12)


@dataclasses.dataclass(frozen=True)
class TenrefSettings:
    """Fixed steps of the ten-cycle runs and of their warm-up, per VCO cycle."""
    steps_per_cycle: int
    warmup_steps_per_cycle: int

    @property
    def step_s(self):
        return 1 / (F_OUT * self.steps_per_cycle)

    @property
    def warmup_step_s(self):
        return 1 / (F_OUT * self.warmup_steps_per_cycle)


# Trap runs the tank 0.13 % slow at 50 steps a cycle, the same in every run of
# a pair, so the paired difference cancels it. The warm-up runs at the step of
# the ten-cycle runs, so that they start in the warm-up's own steady state. At
# tt and 50 steps, the state of a 5 ps warm-up gave the step responses of the
# 2.5 ps warm-up's state within 0.04 ps, and a first phase 0.4 ps apart.
TENREF_BEFORE = TenrefSettings(steps_per_cycle=100, warmup_steps_per_cycle=100)
TENREF_NOW    = TenrefSettings(steps_per_cycle=50, warmup_steps_per_cycle=50)

# Stop from the sampled model's lock time: its margin, the grid it is rounded
# up to, and the longest stop, which still judges a lock time at the row's limit.
STOP_MARGIN     = 1.5
STOP_GRID_S     = 0.25e-6
STOP_LONGEST_S  = LOCK_LIMIT_S + STATIC_WINDOW_S

# The settle row reads a 5 us run. A shorter run stands for it when its final
# window, added to the sampled model's largest error from there to 5 us, stays
# within the row's 80 ps.
SETTLE_ROW_S    = 5e-6

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(RuntimeError):
    pass


# ============================================================================
# Pure helpers
# ============================================================================

def spice_number(text):
    """A SPICE number with its scale suffix (22f, 1.5meg, 3k3 is not accepted)."""
    token = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if token.endswith(suffix):
            head = token[: -len(suffix)]
            try:
                return float(head) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(token)
    except ValueError:
        raise BenchError(f"not a SPICE number: {text!r}") from None


def wire_capacitance(text, net, ground="VSS", required=True):
    """Sum of the plain capacitors from net to ground in a SPICE text; none is an error where
    required."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][0] in "cC":
            continue
        nodes = {fields[1].upper(), fields[2].upper()}
        if nodes == {net.upper(), ground.upper()}:
            total += spice_number(fields[3])
    if total <= 0 and required:
        raise BenchError(f"no capacitor from {net} to {ground}")
    return total


def subckt_nets(text, cell, left_out=("VSS",)):
    """Nets inside a .subckt, ports included, in order of first use."""
    body, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside:
            body.append(fields)
    if not body:
        raise BenchError(f"no .subckt {cell} or an empty one")
    counts = {"r": 2, "c": 2, "l": 2, "m": 4}
    nets = []
    for fields in body:
        plain = [field for field in fields if "=" not in field]
        kind = fields[0][0].lower()
        if kind == "x":
            pins = plain[1:-1]
        elif kind in counts:
            pins = plain[1:1 + counts[kind]]
        else:
            raise BenchError(f"unexpected line in .subckt {cell}: {' '.join(fields)}")
        for pin in pins:
            if pin.upper() not in {name.upper() for name in left_out} and pin not in nets:
                nets.append(pin)
    return nets


def fit_filter(frequency_hz, admittance):
    """R, C1 and C2 of C2 in parallel with R in series with C1, fitted to a
    measured admittance over frequency."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.size < 4 or admittance.shape != frequency_hz.shape:
        raise BenchError("need four or more admittance points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(admittance))) or np.any(frequency_hz <= 0):
        raise BenchError("admittance holds nan, inf or a frequency not above zero")
    omega = 2 * np.pi * frequency_hz

    c_total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1 / admittance[-1].real if admittance[-1].real > 0 else 0.0
    if not (c_total > 0 and c2 > 0 and r > 0 and c_total > c2):
        raise BenchError("admittance does not look like a second-order loop filter")

    def model(log_values):
        r, c1, c2 = np.exp(log_values)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)

    def residual(log_values):
        error = (model(log_values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([r, c_total - c2, c2])
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.05:
        raise BenchError(f"filter fit misses the admittance by {100 * worst:.1f} %")
    r, c1, c2 = np.exp(result.x)
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "fit_error": worst}


def tuning_fit(vctrl_v, frequency_hz, target_hz=F_OUT):
    """Quadratic through the tuning points, its VCTRL at target_hz (inside the
    points) and the slope there."""
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if vctrl_v.size < 3 or vctrl_v.shape != frequency_hz.shape:
        raise BenchError("need three or more tuning points")
    if not (np.all(np.isfinite(vctrl_v)) and np.all(np.isfinite(frequency_hz))):
        raise BenchError("tuning points hold nan or inf")
    order = np.argsort(vctrl_v)
    vctrl_v, frequency_hz = vctrl_v[order], frequency_hz[order]
    if np.any(np.diff(frequency_hz) <= 0):
        raise BenchError("frequency does not rise with VCTRL")
    if not frequency_hz[0] <= target_hz <= frequency_hz[-1]:
        raise BenchError(f"{target_hz / 1e9:.4f} GHz lies outside the tuning points "
                         f"({frequency_hz[0] / 1e9:.4f} to {frequency_hz[-1] / 1e9:.4f} GHz)")
    a2, a1, a0 = np.polyfit(vctrl_v, frequency_hz, 2)
    roots = np.roots([a2, a1, a0 - target_hz])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vctrl_v[0] - 1e-9) & (roots <= vctrl_v[-1] + 1e-9)]
    if roots.size != 1:
        raise BenchError("tuning fit has no single crossing of the target")
    v_lock = float(roots[0])
    return {"v_lock": v_lock, "kvco": float(2 * a2 * v_lock + a1), "kvco2": float(a2)}


def kvco_at(points, frequency_hz, span=KVCO_SPAN_V):
    """Kvco at each centre from tuning points taken at centre - span and centre + span."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if frequency_hz.size != 2 * len(points):
        raise BenchError("need two tuning points for each Kvco")
    slopes = (frequency_hz[1::2] - frequency_hz[0::2]) / (2 * span)
    if np.any(~np.isfinite(slopes)) or np.any(slopes <= 0):
        raise BenchError("Kvco is not positive at every point")
    return slopes


def tuning_points(centres, span=KVCO_SPAN_V):
    return [value for centre in centres for value in (centre - span, centre + span)]


def worst_bandwidth(bandwidths_hz, limits_mhz=BANDWIDTH_MHZ):
    """The bandwidth nearest a limit (or furthest outside one)."""
    values = np.asarray(bandwidths_hz, dtype=float) / 1e6
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no bandwidths to judge")
    low, high = limits_mhz
    margin = np.minimum(values - low, high - values)
    return float(values[int(np.argmin(margin))]) * 1e6


def pump_current(pump, vctrl_v):
    """Mean of the up and down currents at vctrl_v, linear between the pump bench's points."""
    try:
        points = np.asarray(pump["vctrl_v"], dtype=float)
        up = np.abs(np.asarray(pump["i_up_a"], dtype=float))
        down = np.abs(np.asarray(pump["i_dn_a"], dtype=float))
    except KeyError as missing:
        raise BenchError(f"pump bench gave no {missing}") from None
    if points.size < 2 or up.shape != points.shape or down.shape != points.shape:
        raise BenchError("pump currents do not match their VCTRL points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("pump currents hold nan, inf or zero")
    if not points[0] <= vctrl_v <= points[-1]:
        raise BenchError(f"VCTRL {vctrl_v:.3f} V lies outside the pump bench's points")
    return float(0.5 * (np.interp(vctrl_v, points, up) + np.interp(vctrl_v, points, down)))


def drift_free_steps(frequencies):
    """Frequency changes of the two steps of a four-segment record.

    The segments are nominal, VDD stepped, VDD and VB stepped, nominal, at
    equal spacing, and a drift linear in time is taken out. Returns the
    change from the VDD step and the further change from the VB step (Hz).
    """
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise BenchError("need four finite segment frequencies")
    drift = (values[3] - values[0]) / 3
    return float(values[1] - values[0] - drift), float(values[2] - values[1] - drift)


def ripple_sidebands(f_hz, pushing_hz_per_v, error_transfer, ripple_v=RIPPLE_V):
    """Sideband (dBc) of a supply ripple of ripple_v peak at each offset f_hz:
    narrow-band FM of index ripple_v |P| |E| / f, one side at 20 log10(index / 2).

    pushing_hz_per_v is the complex pushing P(f) from VDD to frequency and
    error_transfer the loop's E(f) = 1 / (1 + G), both at f_hz.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    pushing = np.asarray(pushing_hz_per_v, dtype=complex)
    error = np.asarray(error_transfer, dtype=complex)
    if f_hz.ndim != 1 or f_hz.size == 0 or pushing.shape != f_hz.shape or error.shape != f_hz.shape:
        raise BenchError("offsets, pushing and error transfer must match")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(pushing)) and np.all(np.isfinite(error))):
        raise BenchError("ripple inputs hold nan or inf")
    if np.any(f_hz <= 0) or not ripple_v > 0:
        raise BenchError("offsets and ripple must be positive")
    index = ripple_v * np.abs(pushing) * np.abs(error) / f_hz
    if np.any(index <= 0):
        raise BenchError("no pushing at some offset")
    return 20 * np.log10(index / 2)


def worst_sideband(f_hz, sidebands_dbc):
    """Largest sideband and its offset."""
    f_hz = np.asarray(f_hz, dtype=float)
    sidebands_dbc = np.asarray(sidebands_dbc, dtype=float)
    if f_hz.size == 0 or sidebands_dbc.shape != f_hz.shape or not np.all(np.isfinite(sidebands_dbc)):
        raise BenchError("no sidebands to judge")
    worst = int(np.argmax(sidebands_dbc))
    return float(sidebands_dbc[worst]), float(f_hz[worst])


def far_edge(v_lock, edge_low, edge_high):
    """The window edge farther from the lock point."""
    if not edge_low < edge_high:
        raise BenchError(f"window edges {edge_low:.3f} and {edge_high:.3f} V are not in order")
    return edge_low if abs(v_lock - edge_low) >= abs(v_lock - edge_high) else edge_high


def curve_at(points_v, frequency_hz, at_v):
    """Quadratic through every tuning point: the frequency's slope and curvature at at_v."""
    points_v = np.asarray(points_v, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if points_v.size < 3 or frequency_hz.shape != points_v.shape or not np.all(np.isfinite(frequency_hz)):
        raise BenchError("need three or more finite tuning points")
    a2, a1, _ = np.polyfit(points_v, frequency_hz, 2)
    slope = 2 * a2 * at_v + a1
    if not slope > 0:
        raise BenchError(f"tuning slope at {at_v:.3f} V is not positive")
    return float(slope), float(a2)


def increasing(table):
    """Rows of a wrdata table whose time increases; XSPICE and breakpoints repeat time points."""
    time_values = table["time"]
    keep = np.concatenate([[True], np.diff(time_values) > 0])
    if np.any(np.diff(time_values[keep]) <= 0):
        raise BenchError("time runs backwards in the table")
    return {name: values[keep] for name, values in table.items()}


def cycle_average(time_values, value, edges):
    """Mean of value from the first to the last edge, by the trapezoid rule."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BenchError("need two edges for a whole-cycle average")
    start, stop = edges[0], edges[-1]
    if start < time_values[0] or stop > time_values[-1]:
        raise BenchError("edges lie outside the record")
    grid = np.concatenate([[start], time_values[(time_values > start) & (time_values < stop)], [stop]])
    samples = np.interp(grid, time_values, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def reference_pwl(vdd, edges, high_s=PERIOD / 2, rise_s=100e-12, stop_s=None):
    """PWL text of a clock whose rising edges cross vdd/2 at the given times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= high_s + rise_s) or edges[0] < rise_s / 2:
        raise BenchError("reference edges must be spaced by more than the high time")
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise_s / 2, 0.0), (edge + rise_s / 2, vdd),
                   (edge + high_s - rise_s / 2, vdd), (edge + high_s + rise_s / 2, 0.0)]
    if stop_s is not None and stop_s > points[-1][0]:
        points.append((stop_s, 0.0))
    return " ".join(f"{when:.6e} {level:.6g}" for when, level in points)


def step_edges(first_s, cycles, step_s):
    """Reference edges of the ten-cycle run: cycle 0 on time, the rest delayed by step_s."""
    edges = first_s + PERIOD * np.arange(cycles + 1)
    edges[1:] += step_s
    return edges


# ============================================================================
# Raw files and initial conditions
# ============================================================================

def read_raw(path):
    """Names and data (points x variables) of a binary ngspice raw file of a transient."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    fields, names = measure.raw_header(blob[:marker].decode("latin-1").splitlines())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: complex data, not a transient")
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size < count * points:
        raise BenchError(f"{path}: {data.size} values for {points} points of {count}")
    return names, data[: count * points].reshape(points, count)


def snapshot(names, data, when):
    """Every variable at time when, linear between points."""
    if names[0] != "time":
        raise BenchError("first variable is not time")
    time_values = data[:, 0]
    if not time_values[0] <= when <= time_values[-1]:
        raise BenchError(f"snapshot time {when:.4g} s lies outside the run")
    return {name: float(np.interp(when, time_values, data[:, index])) for index, name in enumerate(names)}


def initial_conditions(values, overrides=None):
    """.ic line and alter commands that restart a transient from a snapshot.

    Node voltages go on one .ic. ngspice ignores .ic on the devices' internal
    body nodes (names holding #), so they are left out. Inductor currents go
    on alter commands of the inductor's ic, because .ic cannot hold a branch
    current and a run with uic would otherwise start every coil at zero
    current.
    """
    overrides = {key.lower(): value for key, value in (overrides or {}).items()}
    nodes, alters = [], []
    for name, value in values.items():
        key = name.lower()
        if not np.isfinite(value):
            raise BenchError(f"snapshot value of {name} is not finite")
        if key.startswith("v(") and key.endswith(")") and "," not in key and "#" not in key:
            node = key[2:-1]
            nodes.append((node, overrides.pop(node, value)))
        elif key.startswith("i(l") and key.endswith(")"):
            alters.append(f"alter @{key[2:-1]}[ic] = {value:.9e}")
        elif key.startswith("l") and key.endswith("#branch"):
            alters.append(f"alter @{key[: -len('#branch')]}[ic] = {value:.9e}")
    if overrides:
        raise BenchError("no snapshot node for " + ", ".join(sorted(overrides)))
    if not nodes:
        raise BenchError("snapshot holds no node voltages")
    text = ".ic " + " ".join(f"v({node})={value:.9e}" for node, value in nodes)
    return text, alters


def wrap(text, width=100):
    """Continue long SPICE lines with +."""
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


# ============================================================================
# Decks
# ============================================================================

CONTROL = "set num_threads=1"


def band_sources(vdd, band):
    return "\n".join(f"VB{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(5))


def filter_deck(corner, vctrl_v):
    body = f"""
VC      vctrl  0  DC {vctrl_v:.6f} AC 1
xlpf    vctrl  0  pll_lpf
.control
{CONTROL}
ac dec 10 10k 3g
let y = -i(vc)
wrdata filter.txt real(y) imag(y)
.endc
"""
    return ngspice.deck("loop filter admittance", corner, body)


def node_deck(corner, band, vctrl_v, vcen_v, code=ngspice.MID_TRIM):
    """VCTRL load of the bank and window, and of the pump, without the filter."""
    vdd = corner.vdd
    body = f"""
VDD     vdd    0  {vdd}
{band_sources(vdd, band)}
VTANK   vdd    tank  0
VWCLK   wclk   0  0
IWIN    vdd    ibwin 20u
VCB     vcb    0  DC {vctrl_v:.6f} AC 1
xbank   tank tank vcb vb b0 b1 b2 b3 b4 vdd 0      pll_vco_bank
xwin    vdd 0 vdd tank tank vcb ibwin wclk 0 vb vcen hi mid lo amphi amplo  pll_window
VUP     up     0  0
VUPB    upb    0  {vdd}
IICP    vdd    ibcp 20u
VCP     vcp    0  DC {vctrl_v:.6f} AC 1
VPRE    vpre   0  {vcen_v:.6f}
{ngspice.trim_sources(vdd, code)}
xcp     vdd 0 up upb up upb ibcp t0 t1 t2 t3 t4 0 vpre vcp  pll_cp
.control
{CONTROL}
ac lin 3 5meg 20meg
let cb = -imag(i(vcb)) / (2 * pi * real(frequency))
let cp = -imag(i(vcp)) / (2 * pi * real(frequency))
wrdata node.txt cb cp
.endc
"""
    return ngspice.deck("VCTRL node capacitance", corner, body)


SETTLE_DECK = "settle.sp"
SETTLE_LPF_IC = re.compile(r"v\(xlpf\.(\w+)\)", re.IGNORECASE)


def settle_deck(corner, fit, vcen_v, c_vctrl_f, code=ngspice.MID_TRIM, stop_s=SETTLE_BEFORE.stop_s,
                settings=SETTLE_NOW):
    """benches/settle.sp at the corner, from VCEN to stop_s at the settings' largest step."""
    text = ngspice.plain_deck(SETTLE_DECK, corner, {
        "vdd": float(corner.vdd), "vcen": float(vcen_v), "v_lock": float(fit["v_lock"]),
        "kvco": float(fit["kvco"]), "kvco2": float(fit["kvco2"]), "c_vctrl": float(c_vctrl_f),
        "trim": int(code), "stop": float(stop_s), "step": float(settings.step_s), "lead": SETTLE_PHASE_S,
        "edge": SETTLE_EDGE_S})

    # The deck names the filter's inner nodes, so they must be the netlist's own.
    named = sorted({net.upper() for net in SETTLE_LPF_IC.findall(text)})
    if named != sorted(net.upper() for net in fit["lpf_nets"]):
        raise BenchError(f"{SETTLE_DECK} starts pll_lpf nodes {', '.join(named)}, the netlist has "
                         + ", ".join(fit["lpf_nets"]))
    return text


def top_instance(vdd, band, ref_net, code=ngspice.MID_TRIM, preset=False):
    return f"""
VDD     vdd    0  {vdd}
VEN     en     0  {vdd}
VENVCO  en_vco 0  {vdd}
VPRESET preset 0  {vdd if preset else 0}
VRSTB   rstb   0  {vdd}
VWCLK   wclk   0  0
VACLK   aclk   0  0
VDCLK   dclk   0  0
{band_sources(vdd, band)}
{ngspice.trim_sources(vdd, code)}
xtop    vdd 0 {ref_net} en en_vco preset rstb b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 rlo rhi wclk aclk dclk clkp clkn fb vctrl vcen
+ vc_hi vc_mid vc_lo duty_hi amp_hi amp_lo pll_top
CLOADP  clkp   0  100f
CLOADN  clkn   0  100f
"""


def warmup_deck(corner, band, v_lock, lpf_nets, kick_v, code=ngspice.MID_TRIM, settings=TENREF_NOW):
    """The whole loop with REF a copy of FB, so that the PFD sits idle, run
    until the oscillator and dividers are steady. Its state becomes the
    start of both ten-cycle runs."""
    vdd = corner.vdd
    lpf_ic = " ".join(f"v(xtop.xlpf.{net})={v_lock:.6f}" for net in lpf_nets)
    # REF copies FB through a source so that FB carries no more load than in the ten-cycle runs.
    body = top_instance(vdd, band, "ref", code) + f"""
BREF    refs   0  V = V(fb)
RREF    refs   ref  50
CREF    ref    0  20f
.ic v(vctrl)={v_lock:.6f} {lpf_ic} v(xtop.outp)={vdd - kick_v:.6f} v(xtop.outn)={vdd + kick_v:.6f}
.control
{CONTROL}
tran {settings.warmup_step_s:.4e} {WARMUP_S[1]:.4e} {WARMUP_S[0]:.4e} {settings.warmup_step_s:.4e}
write warmup.raw
.endc
"""
    return ngspice.deck("warm-up of the ten-cycle run", corner, wrap_ic(body), includes=[TOP])


def wrap_ic(body):
    return "\n".join(wrap(line) if line.startswith(".ic") else line for line in body.splitlines())


def tenref_deck(corner, band, ic_line, alters, edges, stop_s, code=ngspice.MID_TRIM, settings=TENREF_NOW):
    vdd = corner.vdd
    step = settings.step_s
    alter_text = "\n".join(alters)
    body = top_instance(vdd, band, "ref", code) + f"""
VREFS   refs   0  PWL({reference_pwl(vdd, edges, stop_s=stop_s)})
RREF    refs   ref  50
CREF    ref    0  20f
{wrap(ic_line)}
.control
{CONTROL}
* Only the table's vectors are kept, which cut the CPU time of a run by about 14 % at 50 steps a cycle.
save v(ref) v(fb) v(xtop.outp) v(xtop.outn) i(vdd)
{alter_text}
tran {step:.4e} {stop_s:.4e} 0 {step:.4e} uic
wrdata tenref.txt v(ref) v(fb) v(xtop.outp, xtop.outn) i(vdd)
.endc
"""
    return ngspice.deck("ten reference cycles on transistors", corner, body, includes=[TOP])


def ripple_segments(vdd, vb_v):
    """PWL points of VDD and VB and the four measuring windows (nominal, VDD
    up, VDD and VB up, nominal), evenly spaced."""
    ramp = 100e-12
    windows, vdd_points, vb_points = [], [(0.0, vdd)], [(0.0, vb_v)]
    levels = [(vdd, vb_v), (vdd + RIPPLE_VDD_STEP, vb_v), (vdd + RIPPLE_VDD_STEP, vb_v + RIPPLE_VB_STEP),
              (vdd, vb_v)]
    time = RIPPLE_START_S
    for index, (supply, bias) in enumerate(levels):
        if index:
            before = levels[index - 1]
            vdd_points += [(time, before[0]), (time + ramp, supply)]
            vb_points += [(time, before[1]), (time + ramp, bias)]
            time += RIPPLE_SETTLE_S
        windows.append((time, time + RIPPLE_HOLD_S))
        time += RIPPLE_HOLD_S
    return vdd_points, vb_points, windows, time


def ripple_deck(corner, band, vctrl_v, vb_v, code=ngspice.MID_TRIM, steps=RIPPLE_STEPS):
    """VCO, window and bias as transistors with their loads, VB held by a
    source, VDD and then VB stepped inside one transient."""
    from model import vco_bench

    vdd = corner.vdd
    vdd_points, vb_points, windows, stop = ripple_segments(vdd, vb_v)
    step = 1.0 / (F_OUT * steps)
    pwl = lambda points: "PWL(" + " ".join(f"{when:.6e} {value:.6g}" for when, value in points) + ")"
    body = f"""
VDD    VDD    0       {pwl(vdd_points)}
VSS    VSS    0       0
VEN    EN     0       {vdd}
VRSTB  RSTB   0       {vdd}
VCLK   CLK    0       0
VACLK  ACLK   0       0
VVB    VB     0       {pwl(vb_points)}
{band_sources(vdd, band)}
{ngspice.trim_sources(vdd, code)}
VCT    VCS    0       {vctrl_v:.6f}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p
xbias  VDD VSS EN IBCP IBVCO IBDIV IBBUF IBWIN IBAUX RLO RHI EN      pll_bias
xvco   VDD VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VBW VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf
XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CFB    FB     0       5f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f
IKICK  OUTN   OUTP    PULSE(0 2m 0 20p 20p 60p 1)
.control
{CONTROL}
set wr_singlescale
option method=trap
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata ripple.txt v(OUTP) v(OUTN)
.endc
"""
    return ngspice.deck("supply and VB pushing", corner, body, includes=vco_bench.LEVELS), windows, stop


def vb_network_deck(corner, band, vctrl_v, frequencies_hz):
    """Transfer from VDD to VB through pll_window's divider and filter, with the bank's varactor gates on VB."""
    vdd = corner.vdd
    body = f"""
VDD     vdd    0  DC {vdd} AC 1
VEN     en     0  {vdd}
{band_sources(vdd, band)}
VWCLK   wclk   0  0
VACLK   aclk   0  0
VCB     vcb    0  {vctrl_v:.6f}
xbias   vdd 0 en ibcp ibvco ibdiv ibbuf ibwin ibaux 0 0 en  pll_bias
xbank   vdd vdd vcb vb b0 b1 b2 b3 b4 vdd 0      pll_vco_bank
xwin    vdd 0 en vdd vdd vcb ibwin wclk aclk vb vcen hi mid lo amphi amplo  pll_window
XLCP    ibcp   ibcp   0 0  sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
XLVCO   ibvco  ibvco  0 0  sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XLDIV   ibdiv  ibdiv  0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLBUF   ibbuf  ibbuf  0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLAUX   ibaux  ibaux  0 0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.control
{CONTROL}
op
let vbdc = v(vb)
print vbdc
ac dec 20 {min(frequencies_hz) / 2:.4e} {max(frequencies_hz) * 2:.4e}
wrdata vbnet.txt real(v(vb)) imag(v(vb))
.endc
"""
    return ngspice.deck("VB network transfer from VDD", corner, body)


# ============================================================================
# Block measurements
# ============================================================================

def trim_code(corner, folder, light=False):
    """Trim code, lock band and centre code as the logic finds them.

    The search runs at the centre band with VCTRL preset to VCEN and div16
    in reset, the band is chosen at the code it found from the band table by
    the choice that the oscillator bench makes too, and the search runs again at the lock band,
    again at VCEN. The band choice waits for the centre code, because at
    ff_hot the middle code's amplitude moved the lock point of the chosen
    band below the window once the code was trimmed.

    By default the window comes from the comparators' reads and each word is
    confirmed by a trial, as the oscillator bench finds them. light takes the
    window from its nodes with the detector held and each word from the
    amplitude law alone, which is what the loop benches need.
    """
    from model import vco_bench

    folder = Path(folder)
    bias = vco_bench.operating_point(corner, folder)
    vcen_op = bias["vcen_op"]
    target = tuning.amplitude_target(corner.vdd)
    if light:
        search = lambda *arguments, **options: (vco_bench.law_trim(*arguments, **options), {})
        window_of = vco_bench.window_nodes
    else:
        search = vco_bench.search_trim
        window_of = lambda corner, folder, amplitude: vco_bench._window(corner, folder, amplitude, vcen_op)
    centre_code, window = run_parallel([
        (lambda: search(corner, folder / "trim_centre", vco_bench.CENTRE_BAND, vcen_op)[0], ()),
        (window_of, (corner, folder / "band", target)),
    ])
    vcen = window["vcen_v"]
    table = vco_bench.band_table(corner, folder / "band" / "table", centre_code, bias["vb_op"])
    band = vco_bench.choose_band(corner, folder / "band", vcen, centre_code, table)
    lock_code, _ = search(corner, folder / "trim_lock", int(band["band"]), vcen, ranged=True)
    band.update(edge_low_v=window["edge_low_v"], edge_high_v=window["edge_high_v"], band_guess=band["predicted_band"],
                step_hz=vco_bench.F_TARGET * tuning.step_fraction(table["bottom_hz"], table["top_hz"], int(band["band"])))
    return int(lock_code), band, int(centre_code)


def trap_corrected(frequency_hz, steps, f_nominal=F_OUT):
    """Tank frequency with trap's error at a fixed step of 1 / (steps f_nominal) taken out.

    Trap rotates a lossless LC by 2 arctan(omega h / 2) a step, so the tank runs
    slow by about (omega h)^2 / 12."""
    step = 1.0 / (f_nominal * steps)
    phase = np.pi * np.asarray(frequency_hz, dtype=float) * step
    if np.any(phase <= 0) or np.any(phase >= np.pi / 4):
        raise BenchError("frequency outside the range the trap correction holds for")
    return np.tan(phase) / (np.pi * step)


def tuning_runs(corner, folder, band, code, points, runs):
    """Frequency at each control voltage at the trim code, one run a point,
    read in the window of runs and corrected for trap where runs asks."""
    from model import vco_bench

    start, stop = runs.tuning_window
    jobs = [(Path(folder) / f"point{index}",
             vco_bench.deck(corner, band, [(0.0, vctrl)], [(0.0, 0.0)], stop, runs.tuning_steps, code), stop,
             [(start, stop)]) for index, vctrl in enumerate(points)]
    frequency = np.array([row[0][0] for row in vco_bench._run(jobs)])
    return trap_corrected(frequency, runs.tuning_steps) if runs.tuning_corrected else frequency


def run_parallel(calls):
    """Run (function, arguments) pairs at once; each may start its own ngspice runs.

    Every call gets its own thread: each ngspice run holds a core token in a
    sign-off run, so the tokens, not this pool, bound the runs at once.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]


def lpf_nets(corner):
    text = Path(corner.netlist).read_text()
    return [net for net in subckt_nets(text, "pll_lpf") if net.upper() != "VCTRL"]


def measure_filter(corner, folder, vctrl_v):
    ngspice.run(folder, filter_deck(corner, vctrl_v))
    table = ngspice.read_table(Path(folder) / "filter.txt", ["real", "imag"])
    return fit_filter(table["time"], table["real"] + 1j * table["imag"])


def measure_node(corner, folder, band, vctrl_v, vcen_v, code):
    ngspice.run(folder, node_deck(corner, band, vctrl_v, vcen_v, code))
    table = ngspice.read_table(Path(folder) / "node.txt", ["bank", "pump"])
    bank, pump = float(np.median(table["bank"])), float(np.median(table["pump"]))
    if not (0 < bank < 2e-12 and 0 < pump < 1e-12):
        raise BenchError(f"VCTRL node capacitance out of range: bank and window {bank:.3g} F, pump {pump:.3g} F")
    # VCTRL's wiring inside the drawn bank comes with its extraction, which the node deck simulates,
    # so pll_vco may hold no estimate of its own.
    wires = wire_capacitance(TOP.read_text(), "VCTRL") + wire_capacitance(VCO_LEVEL.read_text(), "VCTRL",
                                                                          required=False)
    return {"bank_f": bank, "pump_f": pump, "wire_f": wires}


def measure_blocks(corner, folder, mode, runs=None, trimmed=None, lock_offsets_v=LOCK_POINTS_V):
    """Everything the loop needs at this corner, from the block benches.

    runs sets the model bench's own runs (MODEL_RUNS unless given), trimmed
    the result of trim_code where the caller already has it, and
    lock_offsets_v the loop bench's tuning points about the band choice's
    lock point."""
    from model import divider_bench, pump_bench, vco_bench

    folder = Path(folder)
    runs = runs or MODEL_RUNS
    trim, band, centre_trim = trimmed or trim_code(corner, folder / "trim", light=True)
    for key in ("band", "vctrl_v", "kvco_hz_per_v", "vcen_v", "edge_low_v", "edge_high_v", "amplitude_v"):
        if key not in band or not np.isfinite(band[key]):
            raise BenchError(f"choose_band gave no {key}")
    code = int(band["band"])
    edge = far_edge(band["vctrl_v"], band["edge_low_v"], band["edge_high_v"])

    # lock point and Kvco from their own points
    lock_points = [band["vctrl_v"] + offset for offset in lock_offsets_v]
    if mode == "model":
        centres = [band["edge_low_v"], band["vcen_v"], band["edge_high_v"]]
        points = tuning_points(centres)
    else:
        points = lock_points + [edge]

    tuning = (tuning_runs, (corner, folder / "tuning", code, trim, points, runs))
    curve, pump, filter_values, node, divider_delay = run_parallel([
        tuning,
        (pump_bench.pump, (corner, folder / "pump", band["vctrl_v"], trim, 1, mode == "model",
                           *((runs.pump_warm_up, runs.pump_cycles) if mode == "model" else ()))),
        (measure_filter, (corner, folder / "filter", band["vctrl_v"])),
        (measure_node, (corner, folder / "node", code, band["vctrl_v"], band["vcen_v"], trim)),
        (divider_bench.latency_s, (corner, folder / "divider", F_OUT, band["amplitude_v"])),
    ])
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (len(points),) or not np.all(np.isfinite(curve)):
        raise BenchError("tuning curve does not match its points")

    if mode == "model":
        kvco = kvco_at(centres, curve)
        lock = tuning_fit(points, curve)
        edge_fit = None
    else:
        kvco, centres = None, None
        lock = tuning_fit(lock_points, curve[:len(lock_points)])
        slope, curvature = curve_at(points, curve, edge)
        edge_fit = {"v_lock": edge, "kvco": slope, "kvco2": curvature}
    icp = pump_current(pump, lock["v_lock"]) if mode == "model" else float(pump["icp_a"])
    for key in ("pfd_delay_s", "reset_s", "charge_per_cycle_c", "icp_small_a"):
        if key not in pump or not np.isfinite(pump[key]):
            raise BenchError(f"pump bench gave no {key}")
    if not 0 < divider_delay < 1 / F_REF:
        raise BenchError(f"divider latency {divider_delay:.3g} s outside one reference period")

    if not 0.5 * icp < pump["icp_small_a"] < 2 * icp:
        raise BenchError(f"small-signal pump gain {pump['icp_small_a'] * 1e6:.1f} uA against {icp * 1e6:.1f} uA")

    c2 = filter_values["c2_f"] + node["bank_f"] + node["pump_f"] + node["wire_f"]
    return {
        "band": band, "code": code, "trim": trim, "centre_trim": centre_trim, "kvco": kvco,
        "centres": centres, "lock": lock, "edge_fit": edge_fit,
        "lock_curve": None if mode == "model" else {
            "offsets_v": tuple(lock_offsets_v), "vctrl_v": lock_points, "frequency_hz": curve[:len(lock_points)]},
        "pump": pump, "icp_a": icp, "icp_small_a": float(pump["icp_small_a"]),
        "filter": filter_values, "node": node, "c2_f": c2,
        "delay_s": float(pump["pfd_delay_s"] + divider_delay), "divider_delay_s": float(divider_delay),
    }


def with_lock_points(blocks, offsets_v):
    """The blocks with the lock point and Kvco fitted to some of their own tuning points."""
    curve = blocks["lock_curve"]
    index = [curve["offsets_v"].index(offset) for offset in offsets_v]
    vctrl = [curve["vctrl_v"][item] for item in index]
    frequency = np.asarray(curve["frequency_hz"])[index]
    lock = tuning_fit(vctrl, frequency)
    return dict(blocks, lock=lock, lock_curve={"offsets_v": tuple(offsets_v), "vctrl_v": vctrl,
                                               "frequency_hz": frequency})


def vb_network(corner, folder, band, vctrl_v, offsets):
    """VB's operating point and its transfer from VDD at the offsets."""
    folder = Path(folder)
    values = ngspice.run(folder, vb_network_deck(corner, band, vctrl_v, offsets), ["vbdc"])
    vb_v = values["vbdc"]
    if not 0.3 * corner.vdd < vb_v < corner.vdd:
        raise BenchError(f"VB {vb_v:.3f} V outside its range")
    table = ngspice.read_table(folder / "vbnet.txt", ["real", "imag"])
    transfer = np.interp(offsets, table["time"], table["real"]) + 1j * np.interp(offsets, table["time"], table["imag"])
    return vb_v, transfer


def supply_steps(corner, folder, band, vctrl_v, vb_v, trim, steps=RIPPLE_STEPS):
    """Frequency changes (Hz) from the VDD step and from the VB step, inside one transient."""
    text, windows, stop = ripple_deck(corner, band, vctrl_v, vb_v, trim, steps)
    ngspice.run(folder, text)
    data = measure.read_columns(Path(folder) / "ripple.txt", 3, 100, stop, BenchError)
    differential = data[:, 1] - data[:, 2]
    frequencies = [measure.frequency(data[:, 0], differential, 0.0, start, end) for start, end in windows]
    return drift_free_steps(frequencies)


def supply_levels(corner, folder, band, vctrl_v, vb_v, trim, steps=RIPPLE_STEPS, window=RIPPLE_LEVEL_WINDOW_S):
    """Frequency changes (Hz) from the VDD step and from the VB step, one run a level."""
    folder = Path(folder)
    levels = {"nominal": (corner.vdd, vb_v), "vdd": (corner.vdd + RIPPLE_VDD_STEP, vb_v),
              "vdd_vb": (corner.vdd + RIPPLE_VDD_STEP, vb_v + RIPPLE_VB_STEP)}
    jobs = []
    for name, (supply, bias) in levels.items():
        values = {"vdd": corner.vdd, "supply": supply, "vb": bias, "vctrl": vctrl_v, "band": int(band),
                  "trim": int(trim), "steps": int(steps), "tstop": window[1]}
        jobs.append((folder / name, ngspice.plain_deck(RIPPLE_LEVEL_DECK, corner, values), ()))
    ngspice.run_all(jobs, workers=2)

    frequencies = {}
    for name in levels:
        data = measure.read_columns(folder / name / "ripple.txt", 3, 100, window[1], BenchError)
        frequencies[name] = measure.frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0, *window)
    return frequencies["vdd"] - frequencies["nominal"], frequencies["vdd_vb"] - frequencies["vdd"]


def pushing(corner, folder, band, vctrl_v, trim, steps=RIPPLE_STEPS, levels=True):
    """Frequency response of the supply pushing at the ripple offsets: the
    core's own pushing (VB held) plus the VB pushing through the VB network.
    levels reads the two steps from one run a level, otherwise from one
    transient that steps VDD and VB (pushing_full)."""
    folder = Path(folder)
    offsets = np.geomspace(*RIPPLE_BAND_HZ, 60)
    vb_v, transfer = vb_network(corner, folder / "vbnet", band, vctrl_v, offsets)
    if levels:
        core_step, vb_step = supply_levels(corner, folder / "levels", band, vctrl_v, vb_v, trim, steps)
    else:
        core_step, vb_step = supply_steps(corner, folder / "steps", band, vctrl_v, vb_v, trim, steps)
    core = core_step / RIPPLE_VDD_STEP
    varactor = vb_step / RIPPLE_VB_STEP
    return {"offsets_hz": offsets, "pushing_hz_per_v": core + varactor * transfer, "core_hz_per_v": core,
            "vb_hz_per_v": varactor, "vb_transfer": transfer, "vb_v": vb_v}


def pushing_full(corner, folder, band, vctrl_v, trim, steps=RIPPLE_STEPS):
    return pushing(corner, folder, band, vctrl_v, trim, steps, levels=False)


def ripple_figures(params, push):
    offsets = push["offsets_hz"]
    gain = loopmodel.open_loop_gain(params, offsets)
    sidebands = ripple_sidebands(offsets, push["pushing_hz_per_v"], 1 / (1 + gain))
    worst, where = worst_sideband(offsets, sidebands)
    return {"supply_ripple_dbc": worst, "supply_ripple_offset_mhz": where / 1e6,
            "pushing_core_mhz_per_v": push["core_hz_per_v"] / 1e6,
            "pushing_vb_mhz_per_v": push["vb_hz_per_v"] / 1e6,
            "vb_transfer_100khz": float(np.abs(push["vb_transfer"][0])), "vb_v": push["vb_v"]}


def small_pump_gain(blocks, vctrl_v=None):
    """The pump's small-signal gain at the lock point, or at vctrl_v scaled by
    the large-signal currents there and at the lock point."""
    if vctrl_v is None:
        return blocks["icp_small_a"]
    lock = pump_current(blocks["pump"], blocks["band"]["vctrl_v"])
    return blocks["icp_small_a"] * pump_current(blocks["pump"], vctrl_v) / lock


def parameters(blocks, kvco_hz_per_v, vctrl_v=None):
    """Loop parameters with the pump's small-signal gain at the lock point."""
    return loopmodel.LoopParameters(icp_a=small_pump_gain(blocks, vctrl_v), r_ohm=blocks["filter"]["r_ohm"],
                                    c1_f=blocks["filter"]["c1_f"], c2_f=blocks["c2_f"],
                                    kvco_hz_per_v=float(kvco_hz_per_v), n=RATIO, f_ref_hz=F_REF,
                                    delay_s=blocks["delay_s"])


# ============================================================================
# Model bench
# ============================================================================
# jitter_ps, vco_pn_1mhz_dbc and ref_spur_dbc are estimates, not noise
# simulations. model.noise takes the tank's impulse sensitivity from charge
# kicks in one transient and the device noise from .noise at points of the
# cycle, and the pump noise from .noise with UP and DN on, then integrates
# every source with the filter resistor and the reference over 10 kHz to
# 62.5 MHz through the loop model. The dividers and the VB network are left
# out. The inputs of every source are kept in noise_sources.json beside the
# noise runs for the phase-noise plot. The spur comes from the net charge
# per cycle of the PFD-and-pump bench.

def model_figures(corner, blocks, folder, runs=None):
    runs = runs or MODEL_RUNS
    figures = {"icp_large_ua": blocks["icp_a"] * 1e6, "icp_small_ua": blocks["icp_small_a"] * 1e6,
               "pump_lock_lead_ps": blocks["pump"]["lock_lead_s"] * 1e12}
    results = []
    for name, kvco, centre in zip(("low", "centre", "high"), blocks["kvco"], blocks["centres"]):
        bandwidth, margin = loopmodel.bandwidth_and_margin(parameters(blocks, kvco, centre))
        results.append((bandwidth, margin))
        figures[f"kvco_{name}_mhz_per_v"] = kvco / 1e6
        figures[f"icp_small_{name}_ua"] = small_pump_gain(blocks, centre) * 1e6
        figures[f"bandwidth_{name}_mhz"] = bandwidth / 1e6
        figures[f"phase_margin_{name}_deg"] = margin
    figures["bandwidth_mhz"] = worst_bandwidth([bandwidth for bandwidth, _ in results]) / 1e6
    figures["phase_margin_deg"] = min(margin for _, margin in results)
    figures["phase_margin_kvco110_deg"] = min(
        loopmodel.bandwidth_and_margin(parameters(blocks, 1.1 * kvco, centre))[1]
        for kvco, centre in zip(blocks["kvco"], blocks["centres"]))
    params = parameters(blocks, blocks["lock"]["kvco"])
    figures["zero_khz"] = 1 / (2 * np.pi * params.r_ohm * params.c1_f) / 1e3
    figures["pole_mhz"] = 1 / (2 * np.pi * params.r_ohm * params.series_c_f) / 1e6

    # noise estimate beside the pushing run, one ngspice run each
    noise.WORKERS = 1
    estimate, push = run_parallel([
        (noise.estimate, (corner, folder / "noise", blocks["code"], blocks["lock"]["v_lock"],
                          blocks["pump"]["reset_s"], params, blocks["trim"], runs.isf_steps)),
        (pushing, (corner, folder / "ripple", blocks["code"], blocks["lock"]["v_lock"], blocks["trim"],
                   runs.ripple_steps, runs.ripple_levels)),
    ])
    figures.update(estimate)

    charge = blocks["pump"]["charge_per_cycle_c"]
    if charge == 0:
        raise BenchError("pump bench gave exactly zero charge per cycle")
    figures["ref_spur_dbc"] = loopmodel.ref_spur_dbc(params, charge_per_cycle_c=charge)

    figures.update(ripple_figures(params, push))
    return figures


# ============================================================================
# Present runs against the model bench's runs
# ============================================================================

# Each figure with its unit and the agreement its row needs. A Kvco's and a
# pump current's tolerance is a share of the full value.
CHECK_FIGURES = (
    ("bandwidth_mhz",          "MHz",    0.02),
    ("phase_margin_deg",       "deg",    0.5),
    ("jitter_ps",              "ps",     0.02),
    ("ref_spur_dbc",           "dBc",    0.5),
    ("supply_ripple_dbc",      "dBc",    0.3),
    ("vco_pn_1mhz_dbc",        "dBc/Hz", 0.5),
    ("kvco_low_mhz_per_v",     "MHz/V",  0.005),
    ("kvco_centre_mhz_per_v",  "MHz/V",  0.005),
    ("kvco_high_mhz_per_v",    "MHz/V",  0.005),
    ("icp_large_ua",           "uA",     0.01),
    ("icp_small_ua",           "uA",     0.01),
)
SHARE_UNITS = ("MHz/V", "uA")


def run_cpu_s(folder):
    """CPU time of every ngspice run below folder, from their cpu_s.txt."""
    files = sorted(Path(folder).rglob("cpu_s.txt"))
    if not files:
        raise BenchError(f"no ngspice run below {folder}")
    total = 0.0
    for path in files:
        try:
            total += float(path.read_text().strip())
        except ValueError:
            raise BenchError(f"{path} holds no CPU time") from None
    return total


def check_model(corner, folder):
    """The model bench's figures from MODEL_RUNS (derived) against PRESENT_RUNS
    (full) at one trim code, band and window, one row a figure."""
    folder = Path(folder)
    trimmed = trim_code(corner, folder / "trim", light=True)
    figures = {}
    for name, runs in (("full", PRESENT_RUNS), ("derived", MODEL_RUNS)):
        blocks = measure_blocks(corner, folder / name, "model", runs, trimmed)
        figures[name] = model_figures(corner, blocks, folder / name, runs)
        figures[name]["cpu_s"] = run_cpu_s(folder / name)
    rows = []
    for quantity, unit, tolerance in CHECK_FIGURES + (("cpu_s", "s", float("inf")),):
        full = float(figures["full"][quantity])
        if unit in SHARE_UNITS:
            tolerance = tolerance * abs(full)
        rows.append({"quantity": quantity, "derived": float(figures["derived"][quantity]), "full": full,
                     "unit": unit, "tolerance": tolerance})
    return rows


# ============================================================================
# Loop bench
# ============================================================================

def settle_stop(model_lock_s, settings=SETTLE_NOW):
    """Stop of a settling run: the settings' own, or the model's lock time with its margin and
    the final window, rounded up to the grid and no longer than the row's limit needs. A model
    that does not lock (None) gets the longest stop."""
    if settings.stop_s is not None:
        return settings.stop_s
    if model_lock_s is None:
        return LOCK_LIMIT_S + settings.window_s
    if not np.isfinite(model_lock_s) or model_lock_s <= 0:
        raise BenchError(f"model lock time {model_lock_s!r} gives no stop")
    wanted = STOP_MARGIN * model_lock_s + settings.window_s
    return float(min(STOP_GRID_S * np.ceil(wanted / STOP_GRID_S - 1e-9), LOCK_LIMIT_S + settings.window_s))


def model_lock_time(params, lock_distance_v, cycles=round(STOP_LONGEST_S * F_REF)):
    """Lock time of the sampled model from the settling run's start, read as the run is; None
    when it does not lock within the cycles."""
    ref = PERIOD * np.arange(cycles)
    model = loopmodel.settle_model(params, SETTLE_PHASE_S, lock_distance_v, cycles)
    try:
        return lock_time(ref, model)
    except measure.MeasurementError:
        return None


def check_length(stop_s, lock_s, window_s=STATIC_WINDOW_S):
    """A run whose lock time reaches into its final window is too short to give it."""
    if lock_s is not None and lock_s + window_s > stop_s:
        raise measure.MeasurementError(f"lock at {lock_s * 1e6:.3f} us leaves no {window_s * 1e6:.1f} us final "
                                       f"window before the stop at {stop_s * 1e6:.2f} us")


def settled_to_row_length(ref_edges, record, params, distance_v, window_s=STATIC_WINDOW_S):
    """Largest error of the run's final window and of the sampled model from that window to
    SETTLE_ROW_S; raises when the two together leave the settling tolerance."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    record = np.asarray(record, dtype=float)
    start = ref_edges[-1] - window_s
    final = float(np.max(np.abs(record[ref_edges > start])))
    cycles = round((SETTLE_ROW_S - ref_edges[0]) * F_REF) + 1
    model = loopmodel.settle_model(params, SETTLE_PHASE_S, distance_v, cycles)
    times = ref_edges[0] + PERIOD * np.arange(cycles)
    beyond = model[times > start]
    if beyond.size == 0:
        raise measure.MeasurementError("the run reaches the settle row's length, so no model record is read")
    beyond = float(np.max(np.abs(beyond)))
    if final + beyond > SETTLE_TOL_S:
        raise measure.MeasurementError(f"final window reaches {final * 1e12:.1f} ps and the model "
                                       f"{beyond * 1e12:.1f} ps to {SETTLE_ROW_S * 1e6:.0f} us, beyond "
                                       f"{SETTLE_TOL_S * 1e12:.0f} ps together")
    return final, beyond


def settle(corner, folder, blocks, settings=SETTLE_NOW):
    """Settling time and lock time of one run from VCEN, with the lock point
    at the far window edge and FB 1 ns late, each None with the reason when
    not found."""
    folder = Path(folder)
    fit = dict(blocks["edge_fit"], lpf_nets=lpf_nets(corner))
    vcen = blocks["band"]["vcen_v"]
    c_vctrl = blocks["node"]["bank_f"] + blocks["node"]["wire_f"]
    params = parameters(blocks, fit["kvco"])
    distance = vcen - fit["v_lock"]
    model_lock = model_lock_time(params, distance)
    stop = settle_stop(model_lock, settings)
    ngspice.run(folder, settle_deck(corner, fit, vcen, c_vctrl, blocks["trim"], stop, settings))
    ref, record = settle_record(folder, corner.vdd)

    result = {"static_s": float(np.mean(record[ref > ref[-1] - settings.window_s])), "settle_s": None,
              "lock_s": None, "lock_distance_v": distance, "stop_s": stop, "step_s": settings.step_s,
              "model_lock_s": model_lock}
    try:
        result["settle_s"] = measure.settle_time(ref, record, SETTLE_TOL_S, start=0.0)
        if stop < SETTLE_ROW_S:
            result["final_peak_s"], result["model_beyond_s"] = settled_to_row_length(
                ref, record, params, distance, settings.window_s)
    except measure.MeasurementError as error:
        result["error"] = f"settling run: {error}"
    try:
        result["lock_s"] = lock_time(ref, record, window=settings.window_s)
        check_length(stop, result["lock_s"], settings.window_s)
    except measure.MeasurementError as error:
        result["lock_error"] = f"lock time: {error}"

    # the sampled model from the same start, for comparison
    model = loopmodel.settle_model(params, SETTLE_PHASE_S, distance, ref.size)
    result["model_s"] = measure.settle_time(ref, model, SETTLE_TOL_S, start=0.0)
    write_settle_summary(folder / SETTLE_SUMMARY, corner.vdd, params, vcen, fit["v_lock"], result)
    return result


def settle_record(folder, vdd):
    """Reference edges and phase error (FB minus REF) of a settling run's table."""
    table = increasing(ngspice.read_table(Path(folder) / "settle.txt", ["ref", "fb", "vctrl"]))
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["fb"], vdd / 2, "rise")
    record = measure.phase_record(ref, fb)
    if abs(record[0] - SETTLE_PHASE_S) > 0.1e-9:
        raise BenchError(f"settling run starts {record[0] * 1e9:.3f} ns from lock, not {SETTLE_PHASE_S * 1e9:.1f}")
    return ref, record


def write_settle_summary(path, vdd, params, vcen_v, v_lock_v, result):
    """Start, loop parameters and figures of a settling run, beside its table."""
    summary = {"vdd_v": vdd, "phase_s": SETTLE_PHASE_S, "vcen_v": vcen_v, "v_lock_v": v_lock_v,
               "vctrl_error_v": vcen_v - v_lock_v, "loop": dataclasses.asdict(params)}
    summary.update({key: result.get(key) for key in ("step_s", "stop_s", "static_s", "settle_s", "lock_s", "model_s",
                                                     "model_lock_s")})
    Path(path).write_text(json.dumps(summary, indent=1) + "\n")


def read_settle_summary(path):
    """The summary of write_settle_summary, with the loop as LoopParameters."""
    try:
        summary = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(summary, dict):
        raise BenchError(f"{path} holds no settling summary")
    absent = [name for name in ("vdd_v", "phase_s", "vctrl_error_v", "loop") if name not in summary]
    if absent:
        raise BenchError(f"{path} gives no " + ", ".join(absent))
    loop = summary["loop"]
    names = [field.name for field in dataclasses.fields(loopmodel.LoopParameters)]
    if not isinstance(loop, dict) or any(name not in loop for name in names):
        raise BenchError(f"{path} gives no whole set of loop parameters")
    for name in ("vdd_v", "phase_s", "vctrl_error_v"):
        if not isinstance(summary[name], (int, float)) or not np.isfinite(summary[name]):
            raise BenchError(f"{path}: {name} is not a number")
    try:
        summary["loop"] = loopmodel.LoopParameters(**loop)
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    return summary


def lock_time(ref_edges, record, tolerance=LOCK_TOL_S, window=STATIC_WINDOW_S):
    """Time from the first reference edge until the phase error stays within
    tolerance of its mean over the last window of the run."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    record = np.asarray(record, dtype=float)
    if ref_edges.size < 4 or record.shape != ref_edges.shape:
        raise measure.MeasurementError("lock-time record and its edges do not match")
    final = ref_edges > ref_edges[-1] - window
    if np.count_nonzero(final) < 2 or np.count_nonzero(~final) < 2:
        raise measure.MeasurementError("lock-time record is shorter than its final window")
    static = float(np.mean(record[final]))
    # Each edge of the settling run carries about 0.7 ps rms of time-step
    # noise, so the error is read as a trailing mean over LOCK_AVERAGE cycles.
    if record.size <= LOCK_AVERAGE:
        raise measure.MeasurementError("lock-time record is shorter than its average")
    mean = np.convolve(record - static, np.ones(LOCK_AVERAGE) / LOCK_AVERAGE, mode="valid")
    return measure.settle_time(ref_edges[LOCK_AVERAGE - 1:], mean, tolerance, start=ref_edges[0],
                               hold_fraction=0.1)


def warm_start(corner, folder, blocks, settings=TENREF_NOW):
    """The .ic line and inductor currents that start both ten-cycle runs
    LEAD_S before an FB edge."""
    folder = Path(folder)
    kick = 0.1 * blocks["band"]["amplitude_v"]
    ngspice.run(folder, warmup_deck(corner, blocks["code"], blocks["lock"]["v_lock"], lpf_nets(corner), kick,
                                    blocks["trim"], settings))
    names, data = read_raw(folder / "warmup.raw")
    lowered = [name.lower() for name in names]
    fb = data[:, lowered.index("v(fb)")]
    edges = measure.crossings(data[:, 0], fb, corner.vdd / 2, "rise")
    edges = edges[edges >= WARMUP_S[0] + LEAD_S]
    if edges.size == 0:
        raise BenchError("no FB edge in the warm-up window")
    values = snapshot(lowered, data, edges[-1] - LEAD_S)
    (folder / "warmup.raw").unlink()
    return initial_conditions(values, {"ref": 0.0, "refs": 0.0})


def tenref_runs():
    """Reference step of each ten-cycle run by its folder name."""
    return {"plain": 0.0, **{f"step{round(step * 1e12)}": step for step in STEPS_S}}


def tenref(corner, folder, blocks, settings=TENREF_NOW):
    folder = Path(folder)
    ic_line, alters = warm_start(corner, folder / "warmup", blocks, settings)
    stop = LEAD_S + TEN_CYCLES * PERIOD + 0.6e-9
    runs = tenref_runs()
    jobs = []
    for name, step in runs.items():
        edges = step_edges(LEAD_S, TEN_CYCLES, step)
        jobs.append((folder / name, tenref_deck(corner, blocks["code"], ic_line, alters, edges, stop,
                                                blocks["trim"], settings), ()))
    # all three at once, beside the settling run
    ngspice.run_all(jobs)
    return tenref_figures(corner.vdd, folder, parameters(blocks, blocks["lock"]["kvco"]))


def tenref_figures(vdd, folder, params):
    """Slips, first correction, step error and power of the three ten-cycle runs in folder."""
    folder = Path(folder)
    runs = tenref_runs()
    records = {}
    for name, step in runs.items():
        table = increasing(ngspice.read_table(folder / name / "tenref.txt", ["ref", "fb", "vco", "supply"]))
        records[name] = {
            "table": table,
            "ref": measure.crossings(table["time"], table["ref"], vdd / 2, "rise"),
            "fb": measure.crossings(table["time"], table["fb"], vdd / 2, "rise"),
            "vco": measure.crossings(table["time"], table["vco"], 0.0, "rise"),
        }
        placed, seen = step_edges(LEAD_S, TEN_CYCLES, step), records[name]["ref"]
        if seen.size != placed.size or np.ptp(seen - placed) > 2e-12:
            raise BenchError(f"reference edges of the {name} run are not where they were placed")

    plain = records["plain"]
    record_plain = measure.phase_record(plain["ref"], plain["fb"])
    slipped = measure.slips(plain["fb"], plain["vco"], RATIO)
    steps = {}
    for name, step in runs.items():
        if name == "plain":
            continue
        stepped = records[name]
        record_step = measure.phase_record(plain["ref"], stepped["fb"])
        difference = measure.paired_difference(record_step, record_plain)[1:]
        model = loopmodel.step_response(params, step, difference.size)
        slipped += measure.slips(stepped["fb"], stepped["vco"], RATIO, difference=difference, model=model,
                                 vco_period=1 / F_OUT)
        steps[name] = {"step_s": step, "difference": difference, "model": model,
                       "sign": measure.first_correction_sign(difference, step),
                       "error_pct": measure.step_error_pct(difference, model, step)}

    first = steps[f"step{round(STEP_S * 1e12)}"]
    supply = cycle_average(plain["table"]["time"], plain["table"]["supply"], plain["ref"])
    return {
        "tenref_slips": slipped,
        "tenref_sign": first["sign"],
        "step_error_pct": worst_step_error(steps),
        "power_mw": -vdd * supply * 1e3,
        "tenref_first_phase_ps": record_plain[0] * 1e12,
        "steps": steps,
    }


def worst_step_error(steps):
    """The larger model error of the paired step runs, in % of each one's step."""
    values = [entry["error_pct"] for entry in steps.values()]
    if not values or not all(np.isfinite(value) for value in values):
        raise BenchError("no step error to judge")
    return float(max(values))


# ============================================================================
# Derived runs against full runs
# ============================================================================

# Tolerances are what each row can take without a change of verdict. The lock
# time moved by 0.07 us at tt with the largest step (25 to 100 ps), and
# the settling time is read at reference edges, 8 ns apart. At 50 steps a cycle
# the worse step error at tt fell from 4.6 to 2.8 % of the step, and the
# corners' step errors lie under 10 % against a limit of 20 %.

# quantity, unit, tolerance
CHECK_ROWS = (
    ("lock_time_us",       "us",    0.1),
    ("settle_us",          "us",    0.016),
    ("static_phase_ps",    "ps",    1.0),
    ("step_error_pct",     "%",     3.0),
    ("tenref_sign",        "",      0.0),
    ("tenref_slips",       "",      0.0),
    ("power_mw",           "mW",    0.2),
    ("v_lock_v",           "V",     1e-3),
    ("kvco_lock_mhz_per_v", "MHz/V", 2.0),
)


def loop_figures(blocks, settling, ten):
    """The compared figures of one set of runs; a figure that a run did not give raises."""
    for key in ("lock", "settle"):
        if settling.get(f"{key}_s") is None:
            reason = settling.get("lock_error" if key == "lock" else "error", "no figure")
            raise BenchError(f"settling run at {settling['step_s'] * 1e12:.0f} ps: {reason}")
    if "error" in settling or "lock_error" in settling:
        raise BenchError(settling.get("error") or settling["lock_error"])
    return {
        "lock_time_us": settling["lock_s"] * 1e6, "settle_us": settling["settle_s"] * 1e6,
        "static_phase_ps": settling["static_s"] * 1e12, "step_error_pct": ten["step_error_pct"],
        "tenref_sign": ten["tenref_sign"], "tenref_slips": ten["tenref_slips"], "power_mw": ten["power_mw"],
        "v_lock_v": blocks["lock"]["v_lock"], "kvco_lock_mhz_per_v": blocks["lock"]["kvco"] / 1e6,
    }


def check_rows(derived, full):
    return [{"quantity": name, "derived": float(derived[name]), "full": float(full[name]), "unit": unit,
             "tolerance": tolerance} for name, unit, tolerance in CHECK_ROWS]


def check_calibration(corner, folder):
    """The loop benches' light calibration against the oscillator bench's, which reads the window's
    comparators and confirms each word by a trial: codes within one, ranges and band equal."""
    folder = Path(folder)
    (light, light_band, light_centre), (full, full_band, full_centre) = run_parallel([
        (trim_code, (corner, folder / "light", True)), (trim_code, (corner, folder / "full", False))])
    rows = [("centre_code", light_centre, full_centre, "code", 1),
            ("lock_code", tuning.trim_code(light), tuning.trim_code(full), "code", 1),
            ("lock_range", tuning.trim_range(light), tuning.trim_range(full), "range", 0),
            ("lock_band", light_band["band"], full_band["band"], "band", 0),
            ("vcen_v", light_band["vcen_v"], full_band["vcen_v"], "V", 1e-3),
            ("band_vctrl_v", light_band["vctrl_v"], full_band["vctrl_v"], "V", 5e-3)]
    return [{"quantity": name, "derived": float(derived), "full": float(reference), "unit": unit,
             "tolerance": tolerance} for name, derived, reference, unit, tolerance in rows]


def check_loop(corner, folder):
    """The loop bench's runs beside the full runs they replace, from one set of blocks: the
    lock point from three of the five tuning points, the settling run stopped from the model
    at a 100 ps step against 5 us at 25 ps, and the ten-cycle runs with their warm-up at 50
    steps a VCO cycle against 100."""
    folder = Path(folder)
    full_blocks = measure_blocks(corner, folder, "loop", lock_offsets_v=LOCK_POINTS_FULL_V)
    blocks = with_lock_points(full_blocks, LOCK_POINTS_V)
    settle_full, settling, ten_full, ten = run_parallel([
        (settle, (corner, folder / "settle_full", full_blocks, SETTLE_BEFORE)),
        (settle, (corner, folder / "settle", blocks, SETTLE_NOW)),
        (tenref, (corner, folder / "tenref_full", full_blocks, TENREF_BEFORE)),
        (tenref, (corner, folder / "tenref", blocks, TENREF_NOW)),
    ])
    rows = check_rows(loop_figures(blocks, settling, ten), loop_figures(full_blocks, settle_full, ten_full))
    for row in rows:
        print(f"# {row['quantity']:20s} derived {row['derived']:.6g} full {row['full']:.6g} {row['unit']}")
    return rows


# ============================================================================
# Main
# ============================================================================

def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: python3 -m model.loop_bench model|loop", file=sys.stderr)
        return 2
    mode = argv[1]
    started = time.time()
    corner = ngspice.corner()
    folder = Path(corner.folder) / f"loop_bench_{mode}"
    blocks = measure_blocks(corner, folder, mode)

    # band choice and loop parameters
    band = blocks["band"]
    show("lock_band", blocks["code"])
    show("band_guess", band["band_guess"])
    show("band_steps_per_cycle", band["steps_per_cycle"])
    show("far_edge_v", far_edge(band["vctrl_v"], band["edge_low_v"], band["edge_high_v"]))
    show("vctrl_lock_v", blocks["lock"]["v_lock"])
    show("vctrl_band_v", band["vctrl_v"])
    show("vcen_v", band["vcen_v"])
    show("edge_low_v", band["edge_low_v"])
    show("edge_high_v", band["edge_high_v"])
    show("kvco_lock_mhz_per_v", blocks["lock"]["kvco"] / 1e6)
    show("trim_code", tuning.trim_code(blocks["trim"]))
    show("trim_range", tuning.trim_range(blocks["trim"]))
    show("trim_centre_code", blocks["centre_trim"])
    show("icp_ua", blocks["icp_a"] * 1e6)
    show("icp_small_ua", blocks["icp_small_a"] * 1e6)
    show("r_kohm", blocks["filter"]["r_ohm"] / 1e3)
    show("c1_pf", blocks["filter"]["c1_f"] * 1e12)
    show("c2_pf", blocks["c2_f"] * 1e12)
    show("loop_delay_ns", blocks["delay_s"] * 1e9)

    if mode == "model":
        print("# jitter and phase noise are estimates from .noise and impulse sensitivity")
        for name, value in model_figures(corner, blocks, folder).items():
            show(name, value)
    else:
        settling, ten = run_parallel([(settle, (corner, folder / "settle", blocks)),
                                      (tenref, (corner, folder / "tenref", blocks))])
        for name in ("tenref_slips", "tenref_sign", "step_error_pct", "power_mw", "tenref_first_phase_ps"):
            show(name, ten[name])
        for name, entry in ten["steps"].items():
            show(f"{name}_error_pct", entry["error_pct"])
            show(f"{name}_sign", entry["sign"])
            label = "" if entry["step_s"] == STEP_S else f"{name} "
            for cycle, (measured, model) in enumerate(zip(entry["difference"], entry["model"])):
                print(f"{label}cycle {cycle}: transistors {measured * 1e12:8.3f} ps, model {model * 1e12:8.3f} ps")
        show("settle_step_ps", settling["step_s"] * 1e12)
        show("settle_stop_us", settling["stop_s"] * 1e6)
        if settling["model_lock_s"] is not None:
            show("lock_model_us", settling["model_lock_s"] * 1e6)
        show("static_phase_ps", settling["static_s"] * 1e12)
        show("settle_model_us", settling["model_s"] * 1e6)
        show("lock_distance_mv", settling["lock_distance_v"] * 1e3)
        if "final_peak_s" in settling:
            show("settle_final_peak_ps", settling["final_peak_s"] * 1e12)
            show("settle_model_beyond_ps", settling["model_beyond_s"] * 1e12)
        failed = [settling[key] for key in ("error", "lock_error") if key in settling]
        if failed:
            for reason in failed:
                print(f"loop bench failed: {reason}", file=sys.stderr)
            return 1
        show("settle_us", settling["settle_s"] * 1e6)
        show("lock_time_us", settling["lock_s"] * 1e6)

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in used)
    print(f"bench time {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    show("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
