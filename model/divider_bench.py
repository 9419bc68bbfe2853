# ----------------------------------------------------------------------------
# divider_bench.py    divider chain and output buffer measurements
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from model import ngspice
from model.measure import MeasurementError, crossings, edge_list, frequency

RATIO          = 32
JUDGED_PERIODS = 6
SKIPPED        = 1
STEPS          = 40
SOURCE_OHM     = 100.0
IB_A           = 50e-6
RESET_S        = 2e-9
LADDER         = (0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40)
REFINE         = 3
CLIMBS         = 2
WORKERS        = 8
STDCELLS       = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# ============================================================================
# Edge counting and judgement
# ============================================================================

def input_periods_per_feedback(fb_edges, input_edges):
    """Input rising edges inside each feedback period [fb[i], fb[i+1])."""
    fb_edges = edge_list(fb_edges, "feedback edges", least=0)
    input_edges = edge_list(input_edges, "input edges", least=0)
    if input_edges.size == 0:
        raise MeasurementError("no input edges")
    if fb_edges.size < 2:
        return np.zeros(0, dtype=int)
    if fb_edges[0] < input_edges[0] or fb_edges[-1] > input_edges[-1]:
        raise MeasurementError("input record does not span the feedback edges")
    counts = np.searchsorted(input_edges, fb_edges, side="left")
    return np.diff(counts).astype(int)


def divides(counts, ratio=RATIO, judged=JUDGED_PERIODS, skipped=SKIPPED):
    """True when every feedback period after the first `skipped` holds `ratio` input periods, over `judged` or more."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or (counts.size and not np.issubdtype(counts.dtype, np.integer)):
        raise MeasurementError("period counts must be a 1-D integer list")
    if np.any(counts < 0):
        raise MeasurementError("negative period count")
    kept = counts[skipped:]
    return bool(kept.size >= judged and np.all(kept == ratio))


def last_good(rungs, verdicts, good=None):
    """Last rung that divides before the first that does not, and that first failing rung (None if all divide)."""
    if len(rungs) != len(verdicts) or not len(rungs):
        raise MeasurementError("rungs and verdicts must be equal, non-empty lists")
    if any(not isinstance(verdict, (bool, np.bool_)) for verdict in verdicts):
        raise MeasurementError("verdicts must be True or False")
    if np.any(np.diff(np.asarray(rungs, dtype=float)) == 0):
        raise MeasurementError("rungs repeat")
    for rung, verdict in zip(rungs, verdicts):
        if not verdict:
            return good, rung
        good = rung
    return good, None


def edge_delay(input_edges, fb_edges, period):
    """Mean delay from an input rising edge to each feedback rising edge, modulo the input period."""
    input_edges = edge_list(input_edges, "input edges", least=0)
    fb_edges = edge_list(fb_edges, "feedback edges", least=0)
    if not period > 0:
        raise MeasurementError("input period must be positive")
    if fb_edges.size == 0 or input_edges.size == 0:
        raise MeasurementError("no edges to take a delay from")
    index = np.searchsorted(input_edges, fb_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("a feedback edge comes before every input edge")
    residue = np.mod(fb_edges - input_edges[index], period)

    # Unwrap around the first residue so a delay close to a whole period is not split in two.
    residue = residue[0] + np.mod(residue - residue[0] + period / 2, period) - period / 2
    if np.ptp(residue) > period / 4:
        raise MeasurementError(f"feedback delay spreads {np.ptp(residue) * 1e12:.1f} ps, the chain is not dividing")
    return float(np.mod(np.mean(residue), period))


def causal_delay(edge_lists, skipped=SKIPPED):
    """Mean delay from the first list's edge to each edge of the last, walking back one stage at a time.

    Each stage's edge is caused by the latest edge of the stage before it, which holds while every stage's
    own delay is shorter than the spacing of the edges that drive it.
    """
    if len(edge_lists) < 2:
        raise MeasurementError("a delay needs two or more stages")
    stages = [edge_list(edges, f"stage {index} edges", least=0) for index, edges in enumerate(edge_lists)]
    finals = stages[-1][skipped:]
    if finals.size == 0:
        raise MeasurementError("no output edges after start-up")
    origin = finals.copy()
    for edges in reversed(stages[:-1]):
        index = np.searchsorted(edges, origin, side="right") - 1
        if np.any(index < 0):
            raise MeasurementError("an output edge has no cause in an earlier stage")
        origin = edges[index]
    delays = finals - origin
    if np.ptp(delays) > 0.1 * np.min(delays):
        raise MeasurementError(f"delay spreads {np.ptp(delays) * 1e12:.1f} ps over {delays.size} edges")
    return float(np.mean(delays))


def duty_and_edges(time, value, low, high, start):
    """Duty of value (crossing mid-rail) and its mean 20-80 % rise and fall times after start."""
    middle = (low + high) / 2
    rises = crossings(time, value, middle, "rise")
    falls = crossings(time, value, middle, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 3 or falls.size < 3:
        raise MeasurementError("too few edges for a duty")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    following = np.searchsorted(falls, rises[:-1])
    if np.any(following >= falls.size):
        raise MeasurementError("rising edge without a falling edge")
    duty = float(np.mean(falls[following] - rises[:-1]) / period)

    def transition(edge):
        first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        early = crossings(time, value, low + first * (high - low), edge)
        late = crossings(time, value, low + second * (high - low), edge)
        early = early[early >= start]
        late = late[np.searchsorted(late, early[0]):] if early.size else late[:0]
        count = min(early.size, late.size)
        if count < 2:
            raise MeasurementError(f"too few {edge} edges for a transition time")
        times = late[:count] - early[:count]
        if np.any(times <= 0) or np.any(times > period):
            raise MeasurementError(f"{edge} transitions out of order")
        return float(np.mean(times))

    return duty, transition("rise"), transition("fall")


def fundamental(time, value, frequency, start):
    """Complex amplitude of value at frequency over whole cycles from start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    cycles = int(np.floor((time[-1] - start) * frequency + 1e-9))
    if cycles < 1 or start < time[0]:
        raise MeasurementError("record holds no whole cycle after start")
    stop = start + cycles / frequency
    grid = np.linspace(start, stop, 64 * cycles + 1)
    sampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(sampled * phasor, grid) / (stop - start)


def capacitance(time, voltage, current, frequency, start):
    """Capacitance of a node from its voltage and the current into it, at frequency."""
    v1 = fundamental(time, voltage, frequency, start)
    if abs(v1) < 1e-6:
        raise MeasurementError("no signal at the node")
    admittance = fundamental(time, current, frequency, start) / v1
    return float(admittance.imag / (2 * np.pi * frequency))


# ============================================================================
# Decks
# ============================================================================

def _tank_source(frequency_hz, amplitude_v, vdd):
    return (f"vtp tp 0 sin({vdd} {amplitude_v} {frequency_hz})\n"
            f"vtn tn 0 sin({vdd} {-amplitude_v} {frequency_hz})\n"
            f"rtp tp ckp {SOURCE_OHM}\n"
            f"rtn tn ckn {SOURCE_OHM}\n")


BIAS_SOURCE = """xbias vddi 0 vddi bcp bvco ib bbuf bwin baux 0 0 vddi pll_bias
xdcp  bcp  bcp  0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
xdvco bvco bvco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xdbuf bbuf bbuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdwin bwin bwin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdaux baux baux 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0"""


def chain_deck(corner, frequency_hz, amplitude_v, feedback_periods, bias=False):
    """div2 and div16 from a differential tank-like source, FB into a PFD flip-flop.

    bias = True feeds div2 from pll_bias at the corner in place of the fixed IB_A.
    """
    vdd = corner.vdd
    stop = RESET_S + (feedback_periods + 1.5) * RATIO / frequency_hz
    step = 1 / (frequency_hz * STEPS)
    body = f"""
vdd2  vdd2  0 {vdd}
vdd16 vdd16 0 {vdd}
vddl  vddl  0 {vdd}
vddi  vddi  0 {vdd}
{_tank_source(frequency_hz, amplitude_v, vdd)}
{BIAS_SOURCE if bias else f"iib vddi ib {IB_A}"}
vrst rst 0 pwl(0 0 {RESET_S} 0 {RESET_S + 100e-12} {vdd})
rrst rst rstb 50
xdiv2  vdd2  0 ckp ckn d2p d2n ib pll_div2
xdiv16 vdd16 0 d2p d2n rstb fb pll_div16
xload fb vddl vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

* The latch loop is symmetric, so it starts from a slight imbalance as noise would start it.
.ic v(d2p)={vdd - 0.1} v(d2n)={vdd - 0.4}

.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let vin = v(ckp) - v(ckn)
meas tran i2  avg i(vdd2)  from={RESET_S} to={stop:.4e}
meas tran i16 avg i(vdd16) from={RESET_S} to={stop:.4e}
let idiv2 = -i2
let idiv16 = -i16
print idiv2 idiv16
let vdiv2 = v(d2p) - v(d2n)
wrdata chain.txt vin v(fb) v(ckp) i(vtp) vdiv2 v(xdiv16.q1) v(xdiv16.q2) v(xdiv16.q3) v(xdiv16.q4)
.endc
"""
    return ngspice.deck(f"divider chain at {frequency_hz / 1e9:.4f} GHz", corner, body, includes=[STDCELLS])


CHAIN_COLUMNS = ["vin", "fb", "ckp", "itank", "div2", "q1", "q2", "q3", "q4"]


def read_chain(folder, vdd, stages=False):
    """Input rising zero crossings and FB rising edges after the reset of one chain run, or every stage's edges."""
    table = ngspice.read_table(Path(folder) / "chain.txt", CHAIN_COLUMNS)
    input_edges = crossings(table["time"], table["vin"], 0.0, "rise")
    fb_edges = crossings(table["time"], table["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > RESET_S]
    if not stages:
        return input_edges, fb_edges
    inner = [crossings(table["time"], table["div2"], 0.0, "rise")]
    inner += [crossings(table["time"], table[name], vdd / 2, "rise") for name in ("q1", "q2", "q3", "q4")]
    return [input_edges] + [edges[edges > RESET_S] for edges in inner] + [fb_edges]


def _chain_jobs(corner, folder, frequencies, amplitude_v, periods, bias=False):
    jobs = []
    for frequency in frequencies:
        run = folder / f"chain_{frequency / 1e6:.0f}mhz"
        jobs.append((run, chain_deck(corner, frequency, amplitude_v, periods, bias), ("idiv2", "idiv16")))
    return jobs


def _judge(corner, folder, frequencies, amplitude_v, workers, bias=False):
    jobs = _chain_jobs(corner, folder, frequencies, amplitude_v, SKIPPED + JUDGED_PERIODS + 1, bias)
    ngspice.run_all(jobs, workers=min(workers, len(jobs)))
    verdicts = []
    for run, _, _ in jobs:
        input_edges, fb_edges = read_chain(run, corner.vdd)
        verdicts.append(divides(input_periods_per_feedback(fb_edges, input_edges)))
    return verdicts


# ============================================================================
# Chain figures
# ============================================================================

def highest_frequency(corner, folder, amplitude_v, f_start_hz, workers=WORKERS, bias=False, ladder=LADDER,
                      climbs=CLIMBS):
    """Highest input frequency that div2 and div16 divide by 32.

    Rungs climb from f_start_hz in 5 % steps to +40 % and, when all divide, once more from the top, so a
    result of 1.96 f_start_hz is a lower bound. The step at the first failing rung is then split in four.
    A shorter ladder or fewer climbs give a lower bound sooner.
    """
    if not f_start_hz > 0 or not amplitude_v > 0:
        raise MeasurementError("start frequency and amplitude must be positive")
    folder = Path(folder)

    # Climb while every rung divides
    good, bad = None, None
    base = f_start_hz
    for climb in range(climbs):
        rungs = [base * (1 + step) for step in ladder[1 if climb else 0:]]
        verdicts = _judge(corner, folder / f"up{climb}", rungs, amplitude_v, workers, bias)
        good, bad = last_good(rungs, verdicts, good)
        if bad is not None:
            break
        base = rungs[-1]
    if bad is None:
        return good

    # Walk down when the start itself fails
    if good is None:
        rungs = [f_start_hz * (1 - step) for step in ladder[1:]]
        verdicts = _judge(corner, folder / "down", rungs, amplitude_v, workers, bias)
        if not any(verdicts):
            raise MeasurementError(f"the chain divides nowhere between {rungs[-1] / 1e9:.3f} and "
                                   f"{f_start_hz / 1e9:.3f} GHz")
        index = verdicts.index(True)
        good, bad = rungs[index], (rungs[index - 1] if index else f_start_hz)

    # Refine between the last good rung and the first bad one
    points = [good + (bad - good) * (k + 1) / (REFINE + 1) for k in range(REFINE)]
    good, _ = last_good(points, _judge(corner, folder / "refine", points, amplitude_v, workers, bias), good)
    return good


def chain_figures(corner, folder, frequency_hz, amplitude_v):
    """FB delay (s) less whole input periods and in full, and the supply currents of div2 and div16 (A)."""
    folder = Path(folder)
    run = folder / f"chain_{frequency_hz / 1e6:.0f}mhz"
    values = ngspice.run(run, chain_deck(corner, frequency_hz, amplitude_v, SKIPPED + JUDGED_PERIODS + 1),
                         ("idiv2", "idiv16"))
    stages = read_chain(run, corner.vdd, stages=True)
    input_edges, fb_edges = stages[0], stages[-1]
    counts = input_periods_per_feedback(fb_edges, input_edges)
    if not divides(counts):
        raise MeasurementError(f"the chain does not divide by {RATIO} at {frequency_hz / 1e9:.3f} GHz: {counts}")
    return {"delay_s": edge_delay(input_edges, fb_edges[SKIPPED:], 1 / frequency_hz),
            "latency_s": causal_delay(stages), "idiv2_a": values["idiv2"], "idiv16_a": values["idiv16"]}


def delay_s(corner, folder, frequency_hz, amplitude_v):
    """Delay from an input rising zero crossing to the FB rising edge it causes, less whole input periods."""
    return chain_figures(corner, folder, frequency_hz, amplitude_v)["delay_s"]


def latency_s(corner, folder, frequency_hz, amplitude_v):
    """Whole delay from an input rising zero crossing to the FB rising edge it causes."""
    return chain_figures(corner, folder, frequency_hz, amplitude_v)["latency_s"]


# ============================================================================
# Output buffer and input loading
# ============================================================================

def outbuf_deck(corner, frequency_hz, amplitude_v, cycles, load_f=100e-15):
    vdd = corner.vdd
    stop = cycles / frequency_hz
    step = 1 / (frequency_hz * 100)
    body = f"""
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}
{_tank_source(frequency_hz, amplitude_v, vdd)}
iib vddi ib {IB_A}
xbuf vddb 0 ckp ckn ib clkp clkn pll_outbuf
cp clkp 0 {load_f}
cn clkn 0 {load_f}

.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
meas tran ib avg i(vddb) from={stop / 2:.4e} to={stop:.4e}
let ibuf = -ib
print ibuf
wrdata buffer.txt v(clkp) v(clkn) v(ckp) i(vtp)
.endc
"""
    return ngspice.deck(f"output buffer at {frequency_hz / 1e9:.4f} GHz", corner, body)


def output_buffer(corner, folder, frequency_hz, amplitude_v, cycles=40):
    """Supply current (A), CLKP duty, and CLKP and CLKN 20-80 % rise and fall times (s) into the rated load."""
    folder = Path(folder)
    run = folder / f"outbuf_{frequency_hz / 1e6:.0f}mhz"
    values = ngspice.run(run, outbuf_deck(corner, frequency_hz, amplitude_v, cycles), ("ibuf",))
    table = ngspice.read_table(run / "buffer.txt", ["clkp", "clkn", "ckp", "itank"])
    start = cycles / frequency_hz / 2
    figures = {"ibuf_a": values["ibuf"]}
    for name in ("clkp", "clkn"):
        measured = frequency(table["time"], table[name], corner.vdd / 2, start=start)
        if abs(measured / frequency_hz - 1) > 0.01:
            raise MeasurementError(f"{name} runs at {measured / 1e9:.3f} GHz, not at the input's "
                                   f"{frequency_hz / 1e9:.3f} GHz")
        duty, rise, fall = duty_and_edges(table["time"], table[name], 0.0, corner.vdd, start)
        figures.update({f"{name}_duty": duty, f"{name}_rise_s": rise, f"{name}_fall_s": fall})
    return figures


def input_capacitance(corner, folder, frequency_hz, amplitude_v):
    """Capacitance (F) that div2 and outbuf each load on one tank side, from the fundamental while running."""
    folder = Path(folder)
    figures = []
    for name, text, data, columns in (
            ("cin_div2", chain_deck(corner, frequency_hz, amplitude_v, 2), "chain.txt", CHAIN_COLUMNS),
            ("cin_outbuf", outbuf_deck(corner, frequency_hz, amplitude_v, 20), "buffer.txt",
             ["clkp", "clkn", "ckp", "itank"])):
        run = folder / name
        ngspice.run(run, text)
        table = ngspice.read_table(run / data, columns)
        start = table["time"][-1] - 10 / frequency_hz
        figures.append(capacitance(table["time"], table["ckp"], -table["itank"], frequency_hz, start))
    return tuple(figures)
