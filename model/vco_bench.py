# ----------------------------------------------------------------------------
# vco_bench.py    oscillator bench: trim, bands, AM-FM, window, divider
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import bank_table, measure, ngspice, tuning, window_bench

ROOT        = Path(__file__).resolve().parents[1]
LEVELS      = [ROOT / "spice" / "pll_vco.spice"]
COIL        = ROOT / "spice" / "pll_coil.spice"
# PLL_COIL_Q gives the trim study another coil: each half's loss scaled by
# 11/Q from the model's, which is about Q 11. Sign-off never sets it.
COIL_Q_ENV  = "PLL_COIL_Q"
TOP_LEVEL   = ROOT / "spice" / "pll_top.spice"

F_TARGET    = 4.0e9
CODES       = 32
CENTRE_BAND = 16

# Band runs between the end bands and the terms fitted to them (bank_table.fitted_ends)
FIT_BANDS   = (12, 20)
FIT_BITS    = (4,)
WORKERS     = int(os.environ.get("VCO_BENCH_WORKERS", "3"))

# Every ngspice run of this bench takes a slot, so runs in the background and in the foreground
# together never exceed WORKERS.
SLOTS       = threading.BoundedSemaphore(WORKERS)

# ============================================================================
# Run timing (s) and stimulus
# ============================================================================

START          = 3e-9
SETTLED_START  = 6e-9
EDGE_MEASURE   = 2e-9
MEASURE        = 2.5e-9
VCTRL_SETTLE   = 2.5e-9

EDGE_STEPS     = 50
TAIL_STEPS     = 200
STEADY_STEPS   = 50
TRIM_STEPS     = 40
CONTROL_MARGIN = 0.40

# The window bench settles 1 us before its first decision. At tt 0.15 us put the lower fine edge
# 2 mV high, and at ss a 0.1 us coarse settle left one decision off the truth table, so both
# sweeps keep 0.3 us.
COARSE_SETTLE  = 0.3e-6
FINE_SETTLE    = 0.3e-6
WINDOW_SPAN    = 0.20

# The detector nodes settle within 100 ns of the tank's start, and EH and EL (about 72 ns) start
# settled from the operating point with the detector held. Each read holds READ_FINE levels a fine
# step apart about its predicted flip, placed COMPARATOR_LEAD_V above the node the comparator
# compares with, because every flip read at tt, ss_cold and ff_hot lay 0.3 to 4.1 mV above it.
WINDOW_DETECTOR   = "window_detector.sp"
WINDOW_READ       = "window_read.sp"
DETECTOR_CYCLES   = 384
READ_FINE         = 6
READ_GAP_V        = 0.04
READ_RETRIES      = 2
COMPARATOR_LEAD_V = 0.002
NODE_EDGE_V       = 0.003

# The amplitude detector's hold settles with about 10 ns after the tank starts; at 20 ns it still
# read 12 mV low at ss and let AMP_HI pass a tank 5.9 % over the target. The logic reads after
# 0.32 us, and by 50 ns the detector is within 0.3 mV of its final level.
TRIM_STOP      = 62e-9
TRIM_MEASURE   = 2.5e-9
ACLK_AT        = 50e-9
ACLK_HIGH      = 10e-9
TAIL_SHARE     = 0.10
SETTLE_TAUS    = 5
STEADY_STOP    = 26e-9
STEADY_BIN     = 1e-9
NODE_STILL     = 1e-4

# The steady runs end at STEADY_SHORT and are read in their last two MEASURE windows. Over 26 ns
# records at tt the frequency differences of consecutive windows moved by up to 12 ppm (the
# dividers' beat), so a difference that moves by more than STEADY_STILL is not settled.
STEADY_SHORT           = 11e-9
STEADY_STILL           = 1.5e-5
STEADY_AMPLITUDE_STILL = 1e-3
TANK_DECK              = "vco_tank.sp"

# Short amplitude runs of the trim law. The tank is within 0.1 % of its final amplitude 6 ns after
# the kick, so they stop at 8.5 ns and read over the same 2.5 ns as a trial.
AMPLITUDE_DECK = "trim_amplitude.sp"
AMPLITUDE_STOP = 8.5e-9
LAW_WORDS      = (12, 20)
LAW_REACH      = 2
TRACK_SPAN     = 4

# The frequency difference between two runs keeps creeping by 2e-5 to 3e-5 over 48 ns at tt, far
# slower than any recorded node, so it is printed (freq_drift_pct) rather than waited for.
FREQUENCY_STILL = 5e-5

# Nodes that can move after a tail step, recorded in the steady runs for their time constants
# The output buffer is probed at its input pair's source, whose Cgs loads the tank. Its AC-coupled
# inverter input (AP) sits on a self-bias far slower than any record and does not load the tank.
PROBES = {"gate": "xvco.xbank.gp", "mirror": "ibvco", "vb": "vb", "div2_bias": "xdiv2.gp", "outbuf_bias": "xbuf.tail"}

BIAS_OUTPUTS = ("cp", "vco", "div", "buf", "win", "aux")

# pll_top against this bench's own deck
TOP_VOLTAGE_MV  = 2.0
TOP_CURRENT_PCT = 2.0

# band choice, candidates at VCEN and 0.1 V either side
BAND_STEPS  = 200
BAND_AROUND = (-0.1, 0.0, 0.1)

# A band whose predicted lock point lies within TIE_V of the chosen one's distance from VCEN is
# run too, because the table's 0.02 % is about 4 mV of lock point.
TIE_V       = 0.010

# calibrated range: band 31 at the window's lower edge, band 0 at its upper edge
CAL_LOW_HZ  = 3.92e9
CAL_HIGH_HZ = 4.08e9

# derived band table against the 32 band runs, in % of the frequency. A single band's edge may
# differ by a tenth of the band step (about 0.5 %), which moves the overlap and the window rows
# far less than their margins at any corner.
CHECK_PCT      = 0.02
EDGE_CHECK_PCT = 0.05

# start-up from a 1 mV kick (1 fC), and the small-signal margin of the pair over the loss
KICK_A           = 2e-3
STARTUP_KICK_A   = 12e-6
STARTUP_STOP     = 20e-9
STARTUP_KICK_END = 100e-12
STARTUP_FINAL    = 3e-9
STARTUP_GROWN    = 0.80
STARTUP_GAIN     = 10
STARTUP_SWEEP    = (2.8e9, 5.6e9, 29)
# The kicked runs end at STARTUP_SHORT once grown and flat: the envelope's last STARTUP_FINAL
# within STARTUP_FLAT of the one before. A run that is not is run again to STARTUP_STOP. Started
# from EN_VCO rising, band 31 at tt reached 80 % only at 16.5 ns, so every run now goes to
# STARTUP_STOP at once and none is run twice.
STARTUP_SHORT    = 20e-9
STARTUP_FLAT     = 0.02
PAIR_DEVICE      = "m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8"

# Rungs over the fastest band; a chain that divides at the top rung is printed as that lower bound
DIVIDER_LADDER = (0.0, 0.10)


class BenchError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def _steps(levels, first, hold, settle, ramp=100e-12):
    """PWL points holding each level, and the measuring windows after each settles."""
    points, windows, time = [(0.0, levels[0])], [], 0.0
    for index, level in enumerate(levels):
        if index == 0:
            start = first
        else:
            points += [(time, levels[index - 1]), (time + ramp, level)]
            start = time + settle
        windows.append((start, start + hold))
        time = start + hold
    return points, windows, time


def deck(corner, band, vctrl_points, tail_points, stop, steps_per_cycle, trim=ngspice.MID_TRIM, probes=False,
         clock=False, temperature=None, aclk_at=None, divider_reset=False, kick_a=KICK_A, analysis=None,
         en_vco_at=None):
    """The VCO with its real loads: bias, window, dividers and output buffer.

    stop = 0 gives an operating point that prints the bias currents, the tail and VCEN. probes and
    clock add the probed nodes and CLKP, CLKN to the table. temperature overrides the corner's.
    aclk_at gives one ACLK pulse at that time and adds AMP_HI and AMP_LO to the table. divider_reset
    holds div16 in reset, as the logic does during its trim searches. kick_a is the start-up pulse's
    current for 80 ps, and analysis replaces the transient or operating point with control lines of
    the caller's, with the kick's AC drive of 1 A into OUTP. en_vco_at None holds EN_VCO high, as the
    logic does once the tank runs; a time lets it rise there from low, and inf holds it low.
    """
    vdd = corner.vdd
    bits = "\n".join(f"VB{bit:<3d} B{bit}     0       {vdd if band >> bit & 1 else 0.0}" for bit in range(5))
    if analysis is None and stop:
        step = 1.0 / (F_TARGET * steps_per_cycle)
        nodes = " ".join(f"v({node})" for node in PROBES.values()) if probes else ""
        nodes += " v(CLKP) v(CLKN)" if clock else ""
        nodes += " v(AMPHI) v(AMPLO)" if aclk_at is not None else ""
        analysis = f"""option method=trap
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata tank.txt v(OUTP) v(OUTN) v(VCTRL) i(VDDV) {nodes}"""
    elif analysis is None:
        names = " ".join(f"ib_{name}" for name in BIAS_OUTPUTS)
        lets = "\n".join(f"let ib_{name} = i(vs{name})" for name in BIAS_OUTPUTS)
        analysis = f"""op
{lets}
let tail = -i(vddv)
let vcen_op = v(vcen)
let vb_op = v(vb)
print {names} tail vcen_op vb_op"""
    body = f"""

* supplies and held controls
VDD    VDD    0       {vdd}
VDDV   VDDO   0       {vdd}
VSS    VSS    0       0
VEN    EN     0       {vdd}
{en_vco_source(vdd, en_vco_at)}
VRSTB  RSTB   0       {0.0 if divider_reset else vdd}
VCLK   CLK    0       0
{f"VACLK  ACK    0       PULSE(0 {vdd} {aclk_at:.4e} 100p 100p {ACLK_HIGH - 100e-12:.4e} 1)" if aclk_at is not None
 else "VACLK  ACK    0       0"}
RACLK  ACK    ACLK    50
{bits}
{ngspice.trim_sources(vdd, trim)}

* control voltage through the filter's own impedance
VCT    VCS    0       {_pwl(vctrl_points)}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p

* tail step into the mirror diode
ISTEP  0      IBVCO   {_pwl(tail_points)}

* bias outputs through ammeters
xbias  VDD VSS EN SCP SVCO SDIV SBUF SWIN SAUX RLO RHI ENVCO         pll_bias
VSCP   SCP    IBCP    0
VSVCO  SVCO   IBVCO   0
VSDIV  SDIV   IBDIV   0
VSBUF  SBUF   IBBUF   0
VSWIN  SWIN   IBWIN   0
VSAUX  SAUX   IBAUX   0

* blocks
xvco   VDDO VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VB VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf

* next stages
XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CFB    FB     0       5f
CAHI   AMPHI  0       10f
CALO   AMPLO  0       10f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f

* start-up kick
IKICK  OUTN   OUTP    DC 0 AC {1 if analysis is not None else 0} PULSE(0 {kick_a:.4g} 0 20p 20p 60p 1)

.control
set num_threads=1
set wr_singlescale
{analysis}
.endc
"""
    if temperature is not None:
        corner = header_at(corner, temperature)
    return ngspice.deck(f"oscillator bench, band {band}, trim {trim}", corner, coil_line() + body, includes=LEVELS)


def en_vco_source(vdd, rise_at=None):
    """EN_VCO as the logic drives it: high (None), low (inf), or rising at rise_at with a 100 ps edge."""
    if rise_at is None:
        return f"VENVCO ENVCO  0       {vdd}"
    if np.isinf(rise_at):
        return "VENVCO ENVCO  0       0"
    return f"VENVCO ENVCO  0       PWL(0 0 {rise_at + 1e-12:.4e} 0 {rise_at + 101e-12:.4e} {vdd})"


def coil_line():
    """The .param line of another coil's loss where PLL_COIL_Q asks for one; it follows the
    coil's own line, and the last definition is the one ngspice keeps."""
    q = os.environ.get(COIL_Q_ENV)
    if not q:
        return ""
    found = [line.split("=")[1] for line in COIL.read_text().splitlines() if line.startswith(".param coil_rs")]
    if len(found) != 1:
        raise BenchError(f"{COIL}: no single .param coil_rs line")
    return f"\n* coil of Q {float(q):g}: each half's loss 11/Q of the model's\n" \
           f".param coil_rs = {float(found[0]) * 11 / float(q):.5f}\n"


def coil_loss():
    """Each coil half's loss (ohm): the model's, or 11/Q of it where PLL_COIL_Q asks for another coil."""
    found = [line.split("=")[1] for line in COIL.read_text().splitlines() if line.startswith(".param coil_rs")]
    if len(found) != 1:
        raise BenchError(f"{COIL}: no single .param coil_rs line")
    q = os.environ.get(COIL_Q_ENV)
    return float(found[0]) * (11 / float(q) if q else 1.0)


def tank_deck(corner, band, vctrl, trim, step_a, stop, steps_per_cycle=STEADY_STEPS, kick_a=KICK_A,
              en_vco_at=None):
    """benches/vco_tank.sp at the corner: tail step in place from the operating point, kick at t = 0,
    and EN_VCO held high or, where en_vco_at is given, low in the operating point and rising then."""
    parameters = {"vdd": float(corner.vdd), "band": int(band), "trim": int(trim), "vctrl": float(vctrl),
                  "istep": float(step_a), "kick": float(kick_a), "tstep": 1.0 / (F_TARGET * steps_per_cycle),
                  "tstop": float(stop), "coil_rs": coil_loss(),
                  "en_vco_at": -1.0 if en_vco_at is None else float(en_vco_at)}
    return ngspice.plain_deck(TANK_DECK, corner, parameters)


def header_at(corner, temperature):
    """The corner with its header copied beside the runs and its .temp line set to temperature.

    The header's .temp line wins over an .options temp in the deck, so the line itself is replaced.
    """
    lines = Path(corner.header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(found) != 1:
        raise BenchError(f"{corner.header}: no single .temp line to replace")
    lines[found[0]] = f".temp {temperature:g}"
    path = (Path(corner.folder) / f"header_{temperature:g}c.spice").resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(f".{threading.get_ident()}")
    scratch.write_text("\n".join(lines) + "\n")
    os.replace(scratch, path)
    return dataclasses.replace(corner, header=path)


def _table(folder, stop, probes=False, clock=False, comparators=False):
    names = ["outp", "outn", "vctrl", "ivdd"] + (list(PROBES) if probes else []) + (["clkp", "clkn"] if clock else [])
    names += ["amp_hi", "amp_lo"] if comparators else []
    data = measure.read_columns(Path(folder) / "tank.txt", len(names) + 1, 100, stop, BenchError)
    return {"time": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}


def _read(table, windows, vdd=float("nan")):
    """Frequency, half the swing of one side, mean VCTRL, mean tail current and peak above vdd in each window."""
    time, differential = table["time"], table["outp"] - table["outn"]
    results = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        amplitude = 0.5 * (table["outp"][inside].max() - table["outp"][inside].min())
        if amplitude < 0.02:
            raise BenchError(f"tank not oscillating between {start:.2e} and {stop:.2e} s")
        frequency = measure.frequency(time, differential, 0.0, start, stop)
        results.append((frequency, amplitude, float(table["vctrl"][inside].mean()),
                        float(-table["ivdd"][inside].mean()), float(table["outp"][inside].max() - vdd)))
    return results


def _spice(folder, text, wanted=()):
    with SLOTS:
        return ngspice.run(folder, text, wanted)


def _spice_all(jobs):
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, len(jobs)))) as pool:
        return list(pool.map(lambda job: _spice(*job), jobs))


def _run(jobs):
    """Run (folder, text, stop, windows) jobs in parallel and read their windows."""
    _spice_all([(folder, text) for folder, text, _, _ in jobs])
    return [_read(_table(folder, stop), windows) for folder, _, stop, windows in jobs]


# ============================================================================
# Runs
# ============================================================================

def _band_job(corner, folder, band, levels, trim=ngspice.MID_TRIM, steps_per_cycle=EDGE_STEPS):
    points, windows, stop = _steps(levels, START, EDGE_MEASURE, VCTRL_SETTLE)
    text = deck(corner, band, points, [(0.0, 0.0)], stop, steps_per_cycle, trim)
    return (Path(folder) / f"band{band:02d}", text, stop, windows)


def _point_jobs(corner, folder, band, vctrl_values, steps_per_cycle, trim=ngspice.MID_TRIM):
    jobs = []
    for index, vctrl in enumerate(vctrl_values):
        start = START if steps_per_cycle < TAIL_STEPS else SETTLED_START
        text = deck(corner, band, [(0.0, vctrl)], [(0.0, 0.0)], start + MEASURE, steps_per_cycle, trim)
        jobs.append((Path(folder) / f"band{band:02d}_point{index}", text, start + MEASURE, [(start, start + MEASURE)]))
    return jobs


def _steady_jobs(corner, folder, band, vctrl_values, trim, step_a, stop):
    """Three runs a point, tail reference low, nominal and high from t = 0, sharing one start."""
    jobs = []
    for index, vctrl in enumerate(vctrl_values):
        for name, offset in (("minus", -step_a), ("nominal", 0.0), ("plus", step_a)):
            text = deck(corner, band, [(0.0, vctrl)], [(0.0, offset)], stop, STEADY_STEPS, trim, probes=True)
            jobs.append((Path(folder) / f"point{index}_{name}", text, stop, [(stop - MEASURE, stop)]))
    return jobs


def _settling(time_constants, name, time, values):
    try:
        tau = tuning.time_constant(time, values, START, still=FREQUENCY_STILL if name == "frequency" else NODE_STILL)
    except tuning.TuningError:
        tau = float("inf")
    time_constants[name] = max(time_constants.get(name, 0.0), tau)


def steady_settling(tables, points):
    """Time constant (s) of every quantity that differs between a stepped run and its nominal run.

    The frequency is compared in 1 ns bins and each probed node over whole periods, from START. A
    quantity that does not settle within the record is given an infinite time constant. Also returns the
    largest change of a frequency difference from its first three bins to its last three.
    """
    time_constants, drift = {}, 0.0
    for index in range(points):
        minus, nominal, plus = tables[3 * index:3 * index + 3]
        time = nominal["time"]
        stop = time[-1]
        bins = np.arange(START, stop - STEADY_BIN + 1e-12, STEADY_BIN)
        binned = [np.array([measure.frequency(table["time"], table["outp"] - table["outn"], 0.0, start,
                                              start + STEADY_BIN) for start in bins])
                  for table in (minus, nominal, plus)]
        period = 1.0 / float(np.mean(binned[1][-2:]))
        for stepped, frequency in ((minus, binned[0]), (plus, binned[2])):
            difference = frequency / binned[1] - 1.0
            _settling(time_constants, "frequency", bins + STEADY_BIN / 2, difference)
            drift = max(drift, abs(float(np.mean(difference[-3:]) - np.mean(difference[:3]))))
            for name in PROBES:
                centres, reference = cycle_means(time, nominal[name], period, START)
                _, moved = cycle_means(stepped["time"], stepped[name], period, START)
                count = min(reference.size, moved.size)
                _settling(time_constants, name, centres[:count], moved[:count] - reference[:count])
    return time_constants, drift


def steady_tail_steps_full(corner, folder, band, vctrl_values, trim, step_a):
    """Frequency (Hz) and tail (A) at -10 %, 0 and +10 % a point, read five time constants after START.

    Every run starts with its own tail, so the step is in place from the operating point and only the
    build-up of the oscillation moves. The wait is five time constants of the slowest recorded node
    whose value differs between a stepped run and its nominal run. When the record is too short for
    that, the runs are repeated longer. The frequency difference is fitted and printed but not waited
    for, because it keeps creeping far beyond any record. Returns minus, nominal, plus, tails (points x 3), the nominal run's peak
    above VDD and half swing (points x 2), the time constants and the measuring start.
    """
    stop = STEADY_STOP
    for attempt in range(2):
        jobs = _steady_jobs(corner, Path(folder) / f"run{attempt}", band, vctrl_values, trim, step_a, stop)
        _spice_all([(run, text) for run, text, _, _ in jobs])
        tables = [_table(run, stop, probes=True) for run, _, _, _ in jobs]
        time_constants, drift = steady_settling(tables, len(vctrl_values))
        print(f"# steady runs of {stop * 1e9:.1f} ns: " + ", ".join(f"{name} {tau * 1e9:.3g} ns" for name, tau in
                                                                   time_constants.items()), flush=True)
        slowest = max(tau for name, tau in time_constants.items() if name != "frequency")
        start = START + SETTLE_TAUS * slowest
        if stop - MEASURE >= start:
            break
        # The longer rerun reads its own time constants, which can come out slightly slower, so it
        # gets a quarter more wait than the first record asked for.
        stop = START + 1.25 * SETTLE_TAUS * slowest + MEASURE if np.isfinite(slowest) else 2 * stop
    else:
        raise BenchError(f"tail steps not settled: {SETTLE_TAUS} x {slowest * 1e9:.2f} ns after {START * 1e9:.0f} ns "
                         f"in {stop * 1e9:.1f} ns")
    rows = [_read(table, [(stop - MEASURE, stop)], corner.vdd)[0] for table in tables]
    minus, nominal, plus = (np.array([rows[3 * index + k][0] for index in range(len(vctrl_values))])
                            for k in range(3))
    tails = np.array([[rows[3 * index + k][3] for k in range(3)] for index in range(len(vctrl_values))])
    amplitudes = np.array([[rows[3 * index + 1][k] for k in (4, 1)] for index in range(len(vctrl_values))])
    return minus, nominal, plus, tails, amplitudes, time_constants, drift, stop - MEASURE


def steady_tail_steps(corner, folder, band, vctrl_values, trim, step_a):
    """Frequency (Hz) and tail (A) at -10 %, 0 and +10 % a point from benches/vco_tank.sp, read in
    the last MEASURE of a STEADY_SHORT record.

    Every run starts from the operating point at its own tail. A reading is settled when every
    frequency difference from the nominal run moves by at most STEADY_STILL, and the nominal
    amplitude and tail by at most STEADY_AMPLITUDE_STILL, from the window before. Runs that are not
    settled are repeated to STEADY_STOP, and raise when they are still not. Returns minus, nominal,
    plus, tails (points x 3), the nominal run's peak above VDD and half swing (points x 2), the
    largest changes between the two windows and the measuring start.
    """
    for attempt, stop in enumerate((STEADY_SHORT, STEADY_STOP)):
        windows = [(stop - 2 * MEASURE, stop - MEASURE), (stop - MEASURE, stop)]
        runs = [(Path(folder) / f"run{attempt}" / f"point{index}_{name}", tank_deck(corner, band, vctrl, trim, offset, stop))
                for index, vctrl in enumerate(vctrl_values)
                for name, offset in (("minus", -step_a), ("nominal", 0.0), ("plus", step_a))]
        _spice_all(runs)
        rows = [_read(_table(run, stop), windows, corner.vdd) for run, _ in runs]
        changes = steady_changes(rows, len(vctrl_values))
        print(f"# steady runs of {stop * 1e9:.1f} ns: frequency difference moved {1e6 * changes['frequency']:.1f} ppm, "
              f"amplitude {100 * changes['amplitude']:.3f} %, tail {100 * changes['tail']:.3f} %", flush=True)
        if changes["frequency"] <= STEADY_STILL and max(changes["amplitude"], changes["tail"]) <= STEADY_AMPLITUDE_STILL:
            break
    else:
        raise BenchError(f"tail steps not settled in {stop * 1e9:.1f} ns: {changes}")
    last = [[row[1] for row in rows[3 * index:3 * index + 3]] for index in range(len(vctrl_values))]
    minus, nominal, plus = (np.array([point[k][0] for point in last]) for k in range(3))
    tails = np.array([[point[k][3] for k in range(3)] for point in last])
    amplitudes = np.array([[point[1][k] for k in (4, 1)] for point in last])
    return minus, nominal, plus, tails, amplitudes, changes, stop - MEASURE


def steady_changes(rows, points):
    """Largest change from the first window to the second: of a frequency difference from the nominal
    run (fraction), and of the nominal run's peak above VDD and tail (fractions)."""
    changes = {"frequency": 0.0, "amplitude": 0.0, "tail": 0.0}
    for index in range(points):
        minus, nominal, plus = rows[3 * index:3 * index + 3]
        for stepped in (minus, plus):
            moved = stepped[1][0] / nominal[1][0] - stepped[0][0] / nominal[0][0]
            changes["frequency"] = max(changes["frequency"], abs(moved))
        changes["amplitude"] = max(changes["amplitude"], abs(nominal[1][4] / nominal[0][4] - 1.0))
        changes["tail"] = max(changes["tail"], abs(nominal[1][3] / nominal[0][3] - 1.0))
    return changes


def lock_tail(corner, folder, band, word, vctrl):
    """IB_VCO (A) at the lock band and TRIM word, range bits included, from one operating point."""
    values = _spice(Path(folder) / "lock_op", deck(corner, band, [(0.0, vctrl)], [(0.0, 0.0)], 0, 1, word),
                    ("ib_vco", "tail"))
    if not values["ib_vco"] > 1e-6 or not values["tail"] > 1e-4:
        raise BenchError(f"lock word {word:#04x}: bias currents out of range: {values}")
    return values["ib_vco"]


OFF_TRIM = 31 + 64   # every tail unit and the high range: the most tail width that could leak


def off_point(corner, folder):
    """Tail current (A) and IB_VCO (A) with EN_VCO low and EN high, from one operating point at the
    widest trim word."""
    values = _spice(Path(folder) / "op_off", deck(corner, CENTRE_BAND, [(0.0, 0.9)], [(0.0, 0.0)], 0, 1, OFF_TRIM,
                                                 en_vco_at=float("inf")), ("tail", "ib_vco", "ib_cp"))
    if not values["ib_cp"] > 1e-6:
        raise BenchError(f"bias off with EN_VCO low: {values}")
    return values


def operating_point(corner, folder):
    """Bias currents (A), tail (A), VCEN and VB at the middle trim code, from one operating point."""
    wanted = tuple(f"ib_{name}" for name in BIAS_OUTPUTS) + ("tail", "vcen_op", "vb_op")
    values = _spice(Path(folder) / "op", deck(corner, CENTRE_BAND, [(0.0, 0.9)], [(0.0, 0.0)], 0, 1), wanted)
    if not all(values[f"ib_{name}"] > 1e-6 for name in BIAS_OUTPUTS) or not values["tail"] > 1e-4:
        raise BenchError(f"bias currents out of range: {values}")
    return values


def top_operating_point(corner, folder, band=CENTRE_BAND, trim=ngspice.MID_TRIM):
    """VB, VCEN and every bias output's current in pll_top, with VCTRL preset to VCEN.

    The currents are those of pll_bias's output cascodes, read by device name, so a renamed
    output fails the run rather than reading zero.
    """
    from model import loop_bench

    # IB_CP and IB_VCO come out of a fixed cascode and the output switches of two range halves (L, H)
    def cascodes(name):
        terms = [f"abs(@m.xtop.xbias.xmk_{name}.msky130_fd_pr__pfet_01v8[id])"]
        if name in ("cp", "vco"):
            terms += [f"abs(@m.xtop.xbias.xms{name[0]}{half}1.msky130_fd_pr__pfet_01v8[id])" for half in "lh"]
        return " + ".join(terms)
    lets = "\n".join(f"let top_ib_{name} = {cascodes(name)}" for name in BIAS_OUTPUTS)
    names = " ".join(f"top_ib_{name}" for name in BIAS_OUTPUTS)
    body = loop_bench.top_instance(corner.vdd, band, "ref", trim, preset=True) + f"""
VREF    ref    0  0
.control
set num_threads=1
op
{lets}
let top_vcen = v(vcen)
let top_vb = v(xtop.vb)
print {names} top_vcen top_vb
.endc
"""
    wanted = tuple(f"top_ib_{name}" for name in BIAS_OUTPUTS) + ("top_vcen", "top_vb")
    return _spice(Path(folder) / "top_op", ngspice.deck("pll_top operating point", corner, body, [TOP_LEVEL]), wanted)


def top_differences(own, top):
    """Differences of pll_top from this bench's deck: VCEN and VB in mV, the worst bias current in %."""
    currents = {name: 100.0 * abs(top[f"top_ib_{name}"] / own[f"ib_{name}"] - 1.0) for name in BIAS_OUTPUTS}
    worst = max(currents, key=currents.get)
    return {"top_vcen_diff_mv": 1e3 * abs(top["top_vcen"] - own["vcen_op"]),
            "top_vb_diff_mv": 1e3 * abs(top["top_vb"] - own["vb_op"]),
            "top_bias_diff_pct": currents[worst], "top_bias_worst": worst}


# ============================================================================
# Trim search
# ============================================================================

def read_trim(corner, folder, band, vctrl, code, temperature=None, clock=False, divider_reset=False):
    """Tank amplitude, frequency and the AMP_HI, AMP_LO decision after a trial code has settled, from one run.

    ACLK rises once the tank and the window's detector have settled, and the outputs are read after
    it falls, while the comparators hold them.
    """
    stop = TRIM_STOP
    text = deck(corner, band, [(0.0, vctrl)], [(0.0, 0.0)], stop, TRIM_STEPS, code, clock=clock,
                temperature=temperature, aclk_at=ACLK_AT, divider_reset=divider_reset)
    run = Path(folder) / f"trial{code:02d}"
    _spice(run, text)
    table = _table(run, stop, clock=clock, comparators=True)
    frequency, swing, _, tail, peak = _read(table, [(ACLK_AT - TRIM_MEASURE, ACLK_AT)], corner.vdd)[0]
    reading = {"amplitude_v": peak, "swing_v": swing, "frequency_hz": frequency, "tail_a": tail,
               **comparator_levels(table, ACLK_AT + ACLK_HIGH + 1e-9, corner.vdd)}
    if clock:
        reading["table"] = table
    return reading


def comparator_levels(table, read_at, vdd):
    """AMP_HI and AMP_LO at read_at as 1 or 0; a level between the logic thresholds raises."""
    time = table["time"]
    if not time[0] <= read_at <= time[-1]:
        raise BenchError(f"no comparator record at {read_at:.3e} s")
    levels = {name: float(np.interp(read_at, time, table[name])) for name in ("amp_hi", "amp_lo")}
    bits = window_bench.logic_levels(list(levels.values()), vdd)
    if np.any(bits < 0):
        raise BenchError(f"comparator outputs undecided: {levels}")
    return {"amp_hi": int(bits[0]), "amp_lo": int(bits[1])}


def comparator_flags(reading, vdd):
    """AMP_HI and AMP_LO for one trial, as pll_window's comparators decided them."""
    return bool(reading["amp_hi"]), bool(reading["amp_lo"])


def _print_trials(band, trials, readings, vdd):
    for word, high, low in trials:
        amplitude = readings[word]["amplitude_v"]
        direct = tuning.amplitude_flags(amplitude, vdd)
        print(f"# trim band {band} code {word:2d}: {amplitude:.4f} V, AMP_HI {int(high)} AMP_LO {int(low)}, "
              f"ideal thresholds {int(direct[0])} {int(direct[1])}", flush=True)


def search_trim_full(corner, folder, band, vctrl, temperature=None, divider_reset=True, ranged=False):
    """The trim search at one band and control voltage with a real trial at every step; returns the
    TRIM word and every reading.

    By default it runs as the logic runs it, with div16 in reset; vctrl is then VCEN, where the
    logic presets VCTRL. The lock band's search is ranged: it steps the range of pll_bias where
    the code ends at an end code with the amplitude outside its band, as pll_trim_search does.
    """
    readings = {}

    def trial(code):
        readings[code] = read_trim(corner, folder, band, vctrl, code, temperature, divider_reset=divider_reset)
        return comparator_flags(readings[code], corner.vdd)

    code, trials = (tuning.ranged_trim_search if ranged else tuning.trim_search)(trial)
    if code not in readings:
        readings[code] = read_trim(corner, folder, band, vctrl, code, temperature, divider_reset=divider_reset)
    _print_trials(band, trials, readings, corner.vdd)
    return code, readings


def read_amplitude(corner, folder, band, vctrl, word, temperature=None, divider_reset=True):
    """Tank amplitude (OUTP peak above VDD) and half swing at a TRIM word from the short steady run."""
    if temperature is not None:
        corner = header_at(corner, temperature)
    parameters = {"vdd": corner.vdd, "band": band, "word": word, "vctrl": float(vctrl), "reset": int(divider_reset),
                  "kick": KICK_A, "stop": AMPLITUDE_STOP, "measure": TRIM_MEASURE,
                  "step": 1.0 / (F_TARGET * TRIM_STEPS)}
    text = ngspice.plain_deck(AMPLITUDE_DECK, corner, parameters)
    coil = coil_line()
    if coil:
        text = text.replace("\n.control", coil + ".control", 1)
    values = _spice(Path(folder) / f"amplitude{word:03d}", text, ("amplitude_v", "swing_v"))
    if not values["swing_v"] > 0.02:
        raise BenchError(f"word {word}: tank not oscillating in the amplitude run ({values['swing_v']:.4f} V)")
    return values


def _law(corner, folder, band, vctrl, first, temperature, divider_reset, extra=None):
    """The amplitude law at a band from short runs at the LAW_WORDS, or from the two nearest a word
    given by extra, which is read too where it lies outside their span."""
    amplitudes = dict(first)
    missing = [word for word in LAW_WORDS if word not in amplitudes]
    found = _map(lambda word: read_amplitude(corner, folder, band, vctrl, word, temperature, divider_reset),
                 missing) if missing else []
    amplitudes.update({word: values["amplitude_v"] for word, values in zip(missing, found)})
    if extra is not None and extra not in amplitudes:
        units = [tuning.tail_units(word) for word in amplitudes]
        if not min(units) - LAW_REACH <= tuning.tail_units(extra) <= max(units) + LAW_REACH:
            amplitudes[extra] = read_amplitude(corner, folder, band, vctrl, extra, temperature,
                                               divider_reset)["amplitude_v"]
    target = tuning.tail_units(extra if extra is not None else LAW_WORDS[0])
    nearest = sorted(amplitudes, key=lambda word: abs(tuning.tail_units(word) - target))[:2]
    return tuning.amplitude_law(nearest, [amplitudes[word] for word in nearest]), amplitudes


def law_trim(corner, folder, band, vctrl, temperature=None, divider_reset=True, ranged=False):
    """The TRIM word that the search reaches on the amplitude law alone, against the ideal
    thresholds, with no trial run. The oscillator bench confirms its words with trials, and the
    loop benches take this one, which make bench_check holds within one code of the confirmed."""
    search = tuning.ranged_trim_search if ranged else tuning.trim_search
    law, amplitudes = _law(corner, Path(folder), band, vctrl, {}, temperature, divider_reset)
    guess, _ = search(lambda word: tuning.amplitude_flags(law(word), corner.vdd))
    law, amplitudes = _law(corner, Path(folder), band, vctrl, amplitudes, temperature, divider_reset, guess)
    word, _ = search(lambda word: tuning.amplitude_flags(law(word), corner.vdd))
    print(f"# trim band {band}: law from short runs at words " +
          " ".join(f"{key}:{value:.4f}" for key, value in sorted(amplitudes.items())) + f"; word {word} untried",
          flush=True)
    return word


def search_trim(corner, folder, band, vctrl, temperature=None, divider_reset=True, ranged=False):
    """The trim search at one band and control voltage, with the word predicted from the amplitude
    law; returns the TRIM word and a reading for every trial.

    The law comes from short amplitude runs. Trials whose predicted amplitude lies within the guard
    of a threshold and the final word are run as read_trim runs, under the logic's
    conditions as in search_trim_full; any disagreement with the law falls back to that search on
    real trials. Readings of predicted trials hold the law's amplitude and flags and predicted = True.
    """
    folder = Path(folder)
    search = tuning.ranged_trim_search if ranged else tuning.trim_search
    law, amplitudes = _law(corner, folder, band, vctrl, {}, temperature, divider_reset)
    guess, _ = search(lambda word: tuning.amplitude_flags(law(word), corner.vdd))
    law, amplitudes = _law(corner, folder, band, vctrl, amplitudes, temperature, divider_reset, guess)

    readings, searched, confirming = {}, [], []

    def read(word):
        if word not in readings:
            readings[word] = read_trim(corner, folder, band, vctrl, word, temperature, divider_reset=divider_reset)
        return readings[word]

    def prefetch(words):
        searched.extend(sorted(readings))
        confirming.extend(words)
        _map(read, words)

    word, trials, simulated = tuning.derived_search(law, lambda word: comparator_flags(read(word), corner.vdd),
                                                    corner.vdd, ranged, prefetch=prefetch)
    for trial_word, high, low in trials:
        if trial_word not in readings:
            readings[trial_word] = {"amplitude_v": law(trial_word), "amp_hi": int(high), "amp_lo": int(low),
                                    "predicted": True}
    if word not in readings or readings[word].get("predicted"):
        raise BenchError(f"band {band}: word {word} was not read for real")
    real_trials = [trial for trial in trials if trial[0] in searched]
    confirmed = [word for word in simulated if word not in searched]
    _print_trials(band, real_trials + [(checked,) + comparator_flags(readings[checked], corner.vdd)
                                       for checked in confirmed], readings, corner.vdd)
    fallback = any(checked not in searched and checked not in confirming for checked in simulated)
    predicted = [] if fallback else [trial[0] for trial in trials if trial[0] not in searched]
    if fallback:
        print(f"# trim band {band}: a confirmation disagreed with the law, so every trial was simulated", flush=True)
    print(f"# trim band {band}: law from short runs at words " +
          " ".join(f"{word}:{value:.4f}" for word, value in sorted(amplitudes.items())) +
          "; trials predicted " + (" ".join(map(str, predicted)) or "none") +
          ", simulated " + (" ".join(map(str, searched)) or "none") +
          "; confirmed " + " ".join(map(str, confirmed)) + f"; word {word}", flush=True)
    return word, readings


def track_trim_full(corner, folder, band, vctrl, code):
    """The TRIM word that in-lock tracking settles on at a lock point, with div16 running, from a
    real read at every step.

    From the logic's word, one LSB at a time toward the band while AMP_HI or AMP_LO is set, as the
    logic steps the trim once a lock window, with its range step at an end code. Stops at the end of
    the last range or where it would step back.
    """
    visited = []
    while True:
        high, low = comparator_flags(read_trim(corner, folder, band, vctrl, code), corner.vdd)
        visited.append(code)
        if high and low:
            raise BenchError(f"trim {code}: AMP_HI and AMP_LO both set")
        following = tuning.track_step(code, high, low)
        if following is None or following in visited:
            return code, visited
        code = following


def track_trim(corner, folder, band, vctrl, code):
    """In-lock tracking as track_trim_full, with the steps between the first word and the last two
    predicted from the amplitude law at the lock point.

    The first word is read for real. Where it is outside the band, the law comes from that reading
    and a short amplitude run up to TRACK_SPAN steps toward the band; words inside the guard of a
    threshold and the last two words visited are read for real. A disagreement repeats the tracking
    on real reads.
    """
    readings = {}

    def read(word):
        if word not in readings:
            readings[word] = read_trim(corner, folder, band, vctrl, word)
        return comparator_flags(readings[word], corner.vdd)

    high, low = read(code)
    if high and low:
        raise BenchError(f"trim {code}: AMP_HI and AMP_LO both set")
    if not high and not low:
        return code, [code]

    # law from the first word and a short run toward the band
    other = code
    for _ in range(TRACK_SPAN):
        following = tuning.track_step(other, high, low)
        if following is None:
            break
        other = following
    if other == code:
        return code, [code]
    short = read_amplitude(corner, folder, band, vctrl, other, divider_reset=False)["amplitude_v"]
    law = tuning.amplitude_law([code, other], [readings[code]["amplitude_v"], short])

    def trial(word):
        high, low, clear = tuning.predicted_flags(law(word), corner.vdd)
        return read(word) if word in readings or not clear else (high, low)

    end, visited = tuning.track_path(trial, code)
    last = visited[-2:]
    expected = {word: trial(word) for word in last}
    _map(read, [word for word in last if word not in readings])
    if any(read(word) != expected[word] for word in last):
        end, visited = tuning.track_path(read, code)
    print(f"# trim tracked at band {band}: law from words {code}:{readings[code]['amplitude_v']:.4f} "
          f"{other}:{short:.4f}; simulated words " + " ".join(str(word) for word in sorted(readings)), flush=True)
    return end, visited


CHECK_BAND = 24


def check_trim(corner, folder):
    """The derived trim search against the full one, at the centre band and ranged at CHECK_BAND,
    both at VCEN of the operating point with div16 in reset."""
    folder = Path(folder)
    vcen = operating_point(corner, folder)["vcen_op"]
    rows = []
    for band, ranged in ((CENTRE_BAND, False), (CHECK_BAND, True)):
        name = f"band{band:02d}" + ("_ranged" if ranged else "")
        derived, _ = search_trim(corner, folder / name / "derived", band, vcen, ranged=ranged)
        full, _ = search_trim_full(corner, folder / name / "full", band, vcen, ranged=ranged)
        law = law_trim(corner, folder / name / "law", band, vcen, ranged=ranged)
        rows.append({"quantity": f"trim_word_{name}", "derived": derived, "full": full, "unit": "word",
                     "tolerance": 0})
        rows.append({"quantity": f"law_code_{name}", "derived": tuning.trim_code(law),
                     "full": tuning.trim_code(full), "unit": "code", "tolerance": 1})
        rows.append({"quantity": f"law_range_{name}", "derived": tuning.trim_range(law),
                     "full": tuning.trim_range(full), "unit": "range", "tolerance": 0})
    return rows


# ============================================================================
# Window thresholds, biased from pll_bias
# ============================================================================

WINDOW_BIAS = """XWBIAS vdd vss vdd wcp wvco wdiv wbuf ib waux 0 0 vdd pll_bias
XWD1 wcp wcp vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XWD2 wvco wvco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XWD3 wdiv wdiv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XWD4 wbuf wbuf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XWD5 waux waux vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0"""


def startup_margins_full(corner, folder, trim, ends_v, bands=range(CODES)):
    """startup_margins with an operating point of its own ahead of every sweep."""
    return startup_margins(corner, folder, trim, ends_v, bands, own_op=True)


def startup_margins(corner, folder, trim, ends_v, bands=range(CODES), own_op=False):
    """Small-signal start-up margin at each end of every band: the pair's negative conductance gm/2
    over the loss of the tank with its loads, both seen across OUTP and OUTN.

    One deck steps the bits and VCTRL. An AC sweep of the differential admittance gives its real part
    where its imaginary part crosses zero upward, and the loss is that real part plus gm/2. The pair's
    gm is read at the sweep's own operating point, or at an operating point ahead of it with own_op.
    Returns {(band, end): margin} and the resonances (Hz).
    """
    folder = Path(folder)
    lines = []
    for band in bands:
        lines += [f"alter VB{bit} dc = {corner.vdd if band >> bit & 1 else 0.0}" for bit in range(5)]
        for end, vctrl in enumerate(ends_v):
            name = f"b{band:02d}_e{end}"
            gm = [f"let gm_{name} = @{PAIR_DEVICE}[gm]", f"print gm_{name}"]
            sweep = ["ac lin {2} {0:.4e} {1:.4e}".format(*STARTUP_SWEEP)]
            lines += [f"alter VCT dc = {vctrl:.4f}"] + (["op"] + gm + sweep if own_op else sweep + gm) + [
                "let ydiff = 1 / (v(outp) - v(outn))", "let yreal = real(ydiff)", "let yimag = imag(ydiff)",
                f"wrdata ac_{name}.txt yreal yimag", "destroy all"]
    text = deck(corner, 0, [(0.0, ends_v[0])], [(0.0, 0.0)], 0, EDGE_STEPS, trim, analysis="\n".join(lines))
    values = _spice(folder, text, [f"gm_b{band:02d}_e{end}" for band in bands for end in range(len(ends_v))])
    margins, resonances = {}, {}
    for band in bands:
        for end in range(len(ends_v)):
            name = f"b{band:02d}_e{end}"
            data = np.loadtxt(folder / f"ac_{name}.txt", ndmin=2)
            if data.shape != (STARTUP_SWEEP[2], 3):
                raise BenchError(f"{folder}/ac_{name}.txt: {data.shape} values")
            try:
                margin, resonance = resonance_margin(data[:, 0], data[:, 1], data[:, 2], values[f"gm_{name}"])
            except measure.MeasurementError as error:
                raise BenchError(f"band {band} end {end}: {error}") from None
            margins[band, end], resonances[band, end] = margin, resonance
    return margins, resonances


def startup_growth_full(corner, folder, band, vctrl, trim):
    """EN_VCO rising at t = 0 from its operating point with the tail off, and a kick of 1 mV a side
    then: the envelope's first reading, its final value and the time at which it first reaches
    STARTUP_GROWN of that (None where it never does)."""
    text = deck(corner, band, [(0.0, vctrl)], [(0.0, 0.0)], STARTUP_STOP, EDGE_STEPS, trim,
                kick_a=STARTUP_KICK_A, en_vco_at=0.0)
    _spice(folder, text)
    table = _table(folder, STARTUP_STOP)
    return envelope_growth(table["time"], 0.5 * (table["outp"] - table["outn"]), 1.0 / F_TARGET)


def startup_growth(corner, folder, band, vctrl, trim):
    """startup_growth_full's reading from a STARTUP_SHORT run of benches/vco_tank.sp, where the run
    has grown to STARTUP_GROWN of its final envelope and that envelope is flat: its last
    STARTUP_FINAL within STARTUP_FLAT of the one before. A run that is not grown and flat by then is
    run to STARTUP_STOP, which decides."""
    _spice(folder, tank_deck(corner, band, vctrl, trim, 0.0, STARTUP_SHORT, EDGE_STEPS, STARTUP_KICK_A, 0.0))
    table = _table(folder, STARTUP_SHORT)
    reading = envelope_growth(table["time"], 0.5 * (table["outp"] - table["outn"]), 1.0 / F_TARGET)
    if STARTUP_SHORT >= STARTUP_STOP or (reading["time_s"] is not None and abs(reading["flat"]) <= STARTUP_FLAT):
        return reading
    print(f"# start-up band {band}: not grown and flat in {STARTUP_SHORT * 1e9:.0f} ns (envelope moved "
          f"{100 * reading['flat']:.1f} %), run to {STARTUP_STOP * 1e9:.0f} ns", flush=True)
    return startup_growth_full(corner, Path(folder) / "full", band, vctrl, trim)


def resonance_margin(frequency, real, imaginary, gm):
    """Start-up margin and resonance (Hz) from a sweep of the differential admittance: gm/2 over the
    loss, which is the real part where the imaginary part first crosses zero upward, plus gm/2."""
    upward = np.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    if upward.size == 0:
        raise measure.MeasurementError("no resonance within the sweep")
    index = upward[0]
    share = -imaginary[index] / (imaginary[index + 1] - imaginary[index])
    resonance = frequency[index] + share * (frequency[index + 1] - frequency[index])
    loss = real[index] + share * (real[index + 1] - real[index]) + 0.5 * gm
    if not loss > 0:
        raise measure.MeasurementError(f"tank loss {loss:.3e} S is not positive")
    return 0.5 * gm / loss, float(resonance)


def envelope_growth(time, half, period):
    """First reading after the kick, final envelope over the last STARTUP_FINAL, and the time at which
    the envelope (peak over two periods) first reaches STARTUP_GROWN of it. The time is None where the
    envelope never does, or where it ends under STARTUP_GAIN times the kick, since a ringing that dies
    away reaches its own small final level at once. flat is the final envelope's change from the
    STARTUP_FINAL before it, as a fraction."""
    edges = np.arange(0.0, time[-1] - period, period)
    envelope = np.array([np.abs(half[(time >= start) & (time < start + 2 * period)]).max() for start in edges])
    final = float(envelope[edges >= time[-1] - STARTUP_FINAL].mean())
    before = envelope[(edges >= time[-1] - 2 * STARTUP_FINAL) & (edges < time[-1] - STARTUP_FINAL)]
    grown = np.nonzero(envelope >= STARTUP_GROWN * final)[0]
    first = (time > STARTUP_KICK_END) & (time < STARTUP_KICK_END + period)
    kick = float(np.abs(half[first]).max())
    if final < STARTUP_GAIN * kick:
        grown = grown[:0]
    return {"kick_v": kick, "final_v": final, "time_s": float(edges[grown[0]] + 2 * period) if grown.size else None,
            "flat": final / float(before.mean()) - 1.0 if before.size else float("inf")}


def _window_run(corner, folder, levels, amplitude_v, settle=FINE_SETTLE):
    text, edges = window_bench.window_deck(corner, levels, amplitude_v, F_TARGET, settle=settle)
    lines = text.splitlines()
    ideal = [index for index, line in enumerate(lines) if line.split()[:3] == ["IIB", "vdd", "ib"]]
    if len(ideal) != 1:
        raise BenchError("window deck has no single ideal IB source to replace with pll_bias")
    lines[ideal[0]] = WINDOW_BIAS
    _spice(folder, "\n".join(lines) + "\n", wanted=("window_done",))
    table = ngspice.read_table(Path(folder) / "window.txt", ("vctrl",) + window_bench.OUTPUTS + ("vb", "vcen"))
    vctrl, bits = window_bench._decide(table, edges, corner.vdd)
    settled = table["time"] >= edges[0]
    return vctrl, bits, float(np.mean(table["vb"][settled])), float(np.mean(table["vcen"][settled]))


def _window_point(corner, folder, amplitude_v):
    """The detector settled from the tank's start, and the operating point with it held: the
    detector's levels and EH, EL, VCEN and VB there."""
    common = {"vdd": corner.vdd, "amplitude": amplitude_v, "frequency": F_TARGET,
              "steps": window_bench.STEPS_PER_CYCLE}
    detector = _spice(folder / "detector", ngspice.plain_deck(WINDOW_DETECTOR, corner, {
        **common, "cycles": DETECTOR_CYCLES}), wanted=("detx", "dx", "dy"))
    held = {**common, **{name: detector[name] for name in ("detx", "dx", "dy")}}
    start = _spice(folder / "point", ngspice.plain_deck(WINDOW_READ, corner, {**held, "stop": "1n"}),
                   wanted=("eh_start", "el_start", "vcen_start", "vb_start"))
    return held, start


def window_nodes(corner, folder, amplitude_v):
    """Window edges and centre as the voltages of EL, EH and VCEN with the detector held, without
    the comparators' reads. The loop benches take these, since the reads moved the edges by
    about one fine step (2 mV) and no loop row turns on that."""
    _, start = _window_point(corner, Path(folder) / "window", amplitude_v)
    return dict(vb_v=start["vb_start"], vcen_v=start["vcen_start"], edge_low_v=start["el_start"],
                edge_high_v=start["eh_start"])


def _window(corner, folder, amplitude_v, centre=None):
    """Window thresholds of pll_window at the corner, fed by pll_bias, at a tank amplitude.

    One run settles the detector, an operating point with the detector held predicts EH, EL and
    VCEN, and one run for each threshold, from that point, takes the comparators' decisions about
    its prediction. A flip outside the fine levels about its prediction is read again with the
    levels moved toward it, and after READ_RETRIES such reads the thresholds come from
    _window_full, whose coarse sweep covers only WINDOW_SPAN either side of centre when given.
    """
    folder = Path(folder) / "window"
    held, start = _window_point(corner, folder, amplitude_v)
    step = window_bench.FINE_STEP_V
    low, middle, high = (round((np.floor((start[f"{key}_start"] + COMPARATOR_LEAD_V) / step) + 0.5) * step, 6)
                         for key in ("el", "vcen", "eh"))

    # one read a threshold, its coarse levels last
    reads = [("low", low, (low + middle) / 2, low - READ_GAP_V),
             ("centre", middle, (middle + high) / 2, None),
             ("high", high, high + READ_GAP_V, None)]
    vctrl, bits = [], {name: [] for name in window_bench.OUTPUTS}

    def run_reads(chosen, attempt):
        jobs, records = [], []
        for name, region, first, second in chosen:
            count = READ_FINE + (1 if second is None else 2)
            edges = window_bench.CLOCK_DELAY + window_bench.CLOCK_PERIOD * np.arange(count)
            text = ngspice.plain_deck(WINDOW_READ, corner, {
                **held, "region": region, "half": step / 2, "coarse1": round(first, 6),
                "coarse2": round(first if second is None else second, 6), "period": window_bench.CLOCK_PERIOD,
                "delay": window_bench.CLOCK_DELAY, "stop": edges[-1] + window_bench.READ_DELAY + 1e-9})
            run = folder / (name if attempt == 0 else f"{name}{attempt}")
            jobs.append((run, text, ("window_done",)))
            records.append((run / "window.txt", edges))
        _spice_all(jobs)
        for path, edges in records:
            table = ngspice.read_table(path, ("vctrl",) + window_bench.OUTPUTS + ("vb", "vcen"))
            levels, decisions = window_bench._decide(table, edges, corner.vdd)
            vctrl.append(levels)
            for name in window_bench.OUTPUTS:
                bits[name].append(decisions[name])
        levels = np.concatenate(vctrl)
        return window_bench._flips(levels, {name: np.concatenate(values) for name, values in bits.items()})

    # A flip off its fine levels is read again with the fine levels moved toward it, READ_RETRIES
    # times, and then falls back to the two sweeps.
    span = READ_FINE * step / 2
    regions = {name: region for name, region, _, _ in reads}
    chosen = reads
    for attempt in range(READ_RETRIES + 1):
        flips = run_reads(chosen, attempt)
        found = dict(zip(("low", "centre", "high"), flips))
        outside = [name for name in regions if not abs(found[name] - regions[name]) < span]
        # a flip beyond every level read has no side to move toward
        if not outside or attempt == READ_RETRIES or not all(np.isfinite(found[name]) for name in outside):
            break
        chosen = []
        for name, region, first, second in reads:
            if name in outside:
                regions[name] = round(regions[name] + np.sign(found[name] - regions[name]) * 2 * span, 6)
                chosen.append((name, regions[name], first, second))
        print(f"# window: {', '.join(outside)} flip off its fine levels, read again about "
              + ", ".join(f"{regions[name]:.3f}" for name in outside) + " V", flush=True)
    if outside:
        print(f"# window: {', '.join(outside)} flip off its prediction, thresholds from both sweeps", flush=True)
        return _window_full(corner, folder.parent, amplitude_v, centre)
    vctrl = np.concatenate(vctrl)
    bits = {name: np.concatenate(values) for name, values in bits.items()}

    edge_low, middle, edge_high = flips
    errors = window_bench.table_errors(vctrl, bits["vc_hi"], bits["vc_mid"], bits["vc_lo"], edge_low, middle,
                                       edge_high, tolerance=step / 2)
    return dict(vb_v=start["vb_start"], vcen_v=start["vcen_start"], edge_low_v=edge_low, mid_v=middle,
                edge_high_v=edge_high, table_errors=errors)


def _window_full(corner, folder, amplitude_v, centre=None):
    """Window thresholds from a coarse sweep over the control range and a fine one about each flip,
    each run settling from the tank's start.

    With centre given, the coarse sweep covers only WINDOW_SPAN either side of it.
    """
    folder = Path(folder) / "window"
    coarse = window_bench.coarse_levels(corner.vdd)
    if centre is not None:
        coarse = coarse[np.abs(coarse - centre) <= WINDOW_SPAN + 1e-9]
    vctrl, bits, vb, vcen = _window_run(corner, folder / "coarse", coarse, amplitude_v, COARSE_SETTLE)
    levels = window_bench.fine_levels(window_bench._flips(vctrl, bits), corner.vdd)
    if levels.size:
        fine_vctrl, fine_bits, _, _ = _window_run(corner, folder / "fine", levels, amplitude_v)
        vctrl = np.concatenate((vctrl, fine_vctrl))
        bits = {name: np.concatenate((bits[name], fine_bits[name])) for name in window_bench.OUTPUTS}
    edge_low, centre, edge_high = window_bench._flips(vctrl, bits)
    errors = window_bench.table_errors(vctrl, bits["vc_hi"], bits["vc_mid"], bits["vc_lo"], edge_low, centre,
                                       edge_high, tolerance=window_bench.FINE_STEP_V / 2)
    result = dict(vb_v=vb, vcen_v=vcen, edge_low_v=edge_low, mid_v=centre, edge_high_v=edge_high,
                  table_errors=errors)
    for name, value in result.items():
        if not np.isfinite(value):
            raise BenchError(f"window thresholds gave no {name}")
    return result


def check_window(corner, folder):
    """The window read against both sweeps at the oscillator bench's amplitude and centre."""
    folder = Path(folder)
    amplitude = tuning.amplitude_target(corner.vdd)
    centre = operating_point(corner, folder / "full")["vcen_op"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = pool.submit(_window_full, corner, folder / "full", amplitude, centre)
        derived = _window(corner, folder / "derived", amplitude, centre)
        full = pending.result()
    tolerances = {"vb_v": 1e-3, "vcen_v": 1e-3, "edge_low_v": window_bench.FINE_STEP_V,
                  "mid_v": window_bench.FINE_STEP_V, "edge_high_v": window_bench.FINE_STEP_V}
    rows = [{"quantity": name, "derived": derived[name], "full": full[name], "unit": "V", "tolerance": tolerance}
            for name, tolerance in tolerances.items()]

    # the loop benches' window from its nodes; 3 mV at an edge moves the model's Kvco there by
    # well under 1 %
    nodes = window_nodes(corner, folder / "nodes", amplitude)
    rows += [{"quantity": f"nodes_{name}", "derived": nodes[name], "full": full[name], "unit": "V",
              "tolerance": tolerance} for name, tolerance in (("vcen_v", 1e-3), ("edge_low_v", NODE_EDGE_V),
                                                              ("edge_high_v", NODE_EDGE_V))]
    return rows


# ============================================================================
# Settling of the steady runs
# ============================================================================

def cycle_means(time, value, period, start):
    """Means of value over whole periods from start, at the middle of each period."""
    time, value = measure.waveform(time, value, BenchError)
    count = int(np.floor((time[-1] - start) / period))
    if count < 6:
        raise BenchError("fewer than six whole periods to average")
    edges = start + period * np.arange(count + 1)
    grid = np.linspace(start, edges[-1], 32 * count + 1)
    sampled = np.interp(grid, time, value).reshape(-1)[:-1].reshape(count, 32)
    return edges[:-1] + period / 2, sampled.mean(axis=1)


def tuning_curve(corner, folder, band, vctrl_values, steps_per_cycle=200):
    """Frequency (Hz) at each control voltage, one run per point, with the real loads.

    band is one code for every point, or a list holding a code for each point.
    """
    values = np.asarray(vctrl_values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise BenchError("no control voltages")
    bands = [band] * values.size if np.isscalar(band) else list(band)
    if len(bands) != values.size:
        raise BenchError(f"{len(bands)} bands for {values.size} control voltages")
    jobs = [job for index, (code, vctrl) in enumerate(zip(bands, values))
            for job in _point_jobs(corner, Path(folder) / f"point{index}", code, [vctrl], steps_per_cycle)]
    results = _run(jobs)
    return np.array([result[0][0] for result in results])


def _predict_band(vcen, shape_v, shape_f, bottom, top):
    """Band whose lock point, scaled from the measured curve shape, lies nearest VCEN."""
    shape = (shape_f - shape_f[0]) / (shape_f[-1] - shape_f[0])
    best = None
    for band in range(len(bottom)):
        if not bottom[band] <= F_TARGET <= top[band]:
            continue
        level = (F_TARGET - bottom[band]) / (top[band] - bottom[band])
        vlock = float(np.interp(level, shape, shape_v))
        if best is None or abs(vlock - vcen) < abs(best[1] - vcen):
            best = (band, vlock)
    if best is None:
        raise BenchError(f"no band reaches {F_TARGET / 1e9:.3f} GHz")
    return best


def nearest_band(measured, vcen):
    """The band whose lock point lies nearest VCEN, the lower code on a tie, and its distance (V);
    bands whose lock point is None are passed over."""
    found = {band: entry["vctrl_v"] for band, entry in measured.items() if entry["vctrl_v"] is not None}
    if not found:
        return None, None
    best = min(found, key=lambda band: (abs(found[band] - vcen), band))
    return best, abs(found[best] - vcen)


def _band_rows(corner, folder, band, voltages, trim, rows):
    """Frequency and half swing of one band at each control voltage, 200 steps a cycle; runs only
    the voltages not yet in rows, which is keyed by (band, voltage) and filled in place."""
    missing = [vctrl for vctrl in voltages if (band, vctrl) not in rows]
    jobs = [job for vctrl in missing for job in _point_jobs(corner, Path(folder) / f"band{band:02d}_{vctrl:.4f}",
                                                             band, [vctrl], BAND_STEPS, trim=trim)]
    for vctrl, result in zip(missing, _run(jobs)):
        rows[band, vctrl] = result[0][:2]
    return np.array([rows[band, vctrl] for vctrl in voltages])


def shifted_lock_point(points_v, frequency_hz, ratio, target=F_TARGET):
    """VCTRL at which a curve scaled by ratio reaches target, from a parabola through the points.

    A neighbouring band's curve is the measured one shifted in log frequency, which holds to well
    under a millivolt of lock point over one bank step. The parabola extrapolates past the points.
    Returns None where the scaled curve never reaches target.
    """
    points_v = np.asarray(points_v, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if points_v.size != 3 or frequency_hz.size != 3 or not np.all(np.isfinite(frequency_hz)) or not ratio > 0:
        raise BenchError("a lock point needs three finite points and a positive ratio")
    a, b, c = np.polyfit(points_v, frequency_hz * ratio, 2)
    roots = np.roots([a, b, c - target]) if abs(a) > 1e-12 * abs(b) else np.array([(target - c) / b])
    roots = roots[np.abs(np.imag(roots)) < 1e-12].real
    if roots.size == 0:
        return None
    return float(roots[np.argmin(np.abs(roots - points_v[1]))])


def choose_band_full(corner, folder, vcen, trim, guess):
    """Band whose locked VCTRL at 4.000 GHz lies nearest VCEN, at 200 steps a cycle.

    The oscillator and loop benches both choose with this, so they judge one operating point. The
    candidate is measured at VCEN and 0.1 V either side and its neighbours at VCEN alone, their lock
    points taken from the candidate's curve shifted in frequency. A neighbour that lies nearer
    becomes the candidate, so the choice does not depend on the guess.
    """
    around = [round(vcen + offset, 6) for offset in BAND_AROUND]
    rows, curves, centre = {}, {}, guess
    for _ in range(CODES):
        curves[centre] = _band_rows(corner, folder, centre, around, trim, rows)
        beside = [band for band in (centre - 1, centre + 1) if 0 <= band < CODES]
        _map(lambda band: _band_rows(corner, folder, band, [around[1]], trim, rows), beside)
        locks = {band: shifted_lock_point(around, curves[centre][:, 0],
                                          rows[band, around[1]][0] / curves[centre][1, 0])
                 for band in [centre] + beside}
        best, _ = nearest_band({band: {"vctrl_v": vlock} for band, vlock in locks.items()}, vcen)
        if best is None:
            raise BenchError(f"no band near {centre} reaches {F_TARGET / 1e9:.3f} GHz")
        if best == centre:
            break

        # A band already measured whole is judged on its own curve, so the walk cannot turn back.
        if best in curves:
            own = {band: {"vctrl_v": shifted_lock_point(around, curves[band][:, 0], 1.0)} for band in (best, centre)}
            previous, (centre, _) = centre, nearest_band(own, vcen)
            if centre is None:
                raise BenchError(f"neither band {best} nor {previous} reaches {F_TARGET / 1e9:.3f} GHz")
            break
        centre = best
    else:
        raise BenchError("band choice did not settle")
    curve = curves[centre]
    try:
        vlock = tuning.vctrl_at(around, curve[:, 0], F_TARGET)
    except tuning.TuningError as error:
        raise BenchError(f"band {centre} does not reach {F_TARGET / 1e9:.3f} GHz within 0.1 V of VCEN: "
                         f"{error}") from None
    chosen = {"band": centre, "vctrl_v": vlock, "kvco_hz_per_v": tuning.slope(around, curve[:, 0], vlock),
              "amplitude_v": float(np.interp(vlock, around, curve[:, 1])), "vcen_v": vcen,
              "steps_per_cycle": BAND_STEPS, "neighbour_locks_v": {band: locks[band] for band in beside}}
    chosen["candidates"] = {band: {"points_v": [v for v in around if (band, v) in rows],
                                   "frequency_hz": [float(rows[band, v][0]) for v in around if (band, v) in rows]}
                            for band in sorted({band for band, _ in rows})}
    return chosen


# ============================================================================
# Band table
# ============================================================================

def control_ends(corner):
    return CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN


def _shape_jobs(corner, folder, trim):
    bottom_v, top_v = control_ends(corner)
    return _point_jobs(corner, Path(folder) / "shape", CENTRE_BAND, np.linspace(bottom_v, top_v, 5), EDGE_STEPS,
                       trim=trim)


def _assemble(bands, shape, corner, trim, rows):
    bottom_v, top_v = control_ends(corner)
    return {"bottom_v": bottom_v, "top_v": top_v, "trim": trim, "steps_per_cycle": EDGE_STEPS,
            "bottom_hz": np.asarray(bands[0], dtype=float), "top_hz": np.asarray(bands[1], dtype=float),
            "f_max_hz": float(rows[0][2][0]), "amplitude_max_v": float(rows[0][2][1]),
            "shape_v": np.linspace(bottom_v, top_v, 5), "shape_hz": np.array([row[0][0] for row in shape]),
            "shape_amplitude_v": np.array([row[0][1] for row in shape])}


def band_table_full(corner, folder, trim):
    """Every band at both ends of the control range, one run a band at 50 steps a cycle (code 0 also
    at VDD), and the centre band's shape."""
    folder = Path(folder)
    bottom_v, top_v = control_ends(corner)
    jobs = [_band_job(corner, folder / "bands", band, [bottom_v, top_v, corner.vdd] if band == 0 else [bottom_v, top_v],
                      trim) for band in range(CODES)]
    results = _run(jobs + _shape_jobs(corner, folder, trim))
    bands, shape = results[:CODES], results[CODES:]
    ends = [[band[end][0] for band in bands] for end in range(2)]
    return _assemble(ends, shape, corner, trim, {0: bands[0]})


def band_table(corner, folder, trim, vb_v):
    """Every band at both ends of the control range from the bank's capacitance at every code.

    Bands 0 and 31 run at both ends (code 0 also at VDD), at 50 steps a cycle like the full table,
    and the bank deck drives every code between their frequencies and swings there. The bands in
    FIT_BANDS run at both ends as well, and each end's tank is fitted to all four runs with the
    bow and the bits in FIT_BITS as terms. The centre band's shape runs beside them.
    """
    folder = Path(folder)
    bottom_v, top_v = control_ends(corner)
    jobs = [_band_job(corner, folder / "bands", 0, [bottom_v, top_v, corner.vdd], trim),
            _band_job(corner, folder / "bands", CODES - 1, [bottom_v, top_v], trim)]
    jobs += [_band_job(corner, folder / "bands", band, [bottom_v, top_v], trim) for band in FIT_BANDS]
    results = _run(jobs + _shape_jobs(corner, folder, trim))
    fast, slow = results[0], results[1]
    fitted = dict(zip(FIT_BANDS, results[2:2 + len(FIT_BANDS)]))
    shape = results[2 + len(FIT_BANDS):]

    # bank capacitance at each end
    def capacitance(end):
        with SLOTS:
            return bank_table.bank_capacitance(corner, folder / f"bank_e{end}", vb_v, (bottom_v, top_v)[end],
                                               fast[end][:2], slow[end][:2])
    step_s = 1.0 / (F_TARGET * EDGE_STEPS)
    ends = []
    for end, values in enumerate(_map(capacitance, [0, 1])):
        runs = {0: fast[end][0], CODES - 1: slow[end][0], **{band: rows[end][0] for band, rows in fitted.items()}}
        frequencies, _ = bank_table.fitted_ends(values, runs, step_s, FIT_BITS, quadratic=True)
        plain = bank_table.derived_ends(values, fast[end][0], slow[end][0], step_s)[0]
        moved = 100.0 * np.max(np.abs(frequencies / plain - 1.0))
        print(f"# end {end}: fit moves the plain tank's bands by up to {moved:.4f} %", flush=True)
        ends.append(frequencies)
    table = _assemble(ends, shape, corner, trim, {0: fast})

    # band 16 from the fit against its own shape runs
    for end, index in ((0, 0), (1, -1)):
        moved = 100.0 * (ends[end][CENTRE_BAND] / table["shape_hz"][index] - 1.0)
        print(f"# band {CENTRE_BAND} end {end}: table against its shape run {moved:+.4f} %", flush=True)
    return table


def table_entries(table):
    """The band table as the logic's table file holds it: every band at both ends, then the shape."""
    entries = []
    for band in range(CODES):
        levels = [table["bottom_v"], table["top_v"]]
        frequencies = [float(table["bottom_hz"][band]), float(table["top_hz"][band])]
        if band == 0:
            levels, frequencies = levels + [table["top_v"] + CONTROL_MARGIN], frequencies + [table["f_max_hz"]]
        entries.append({"band": band, "trim": table["trim"], "vctrl_v": levels, "frequency_hz": frequencies})
    entries.append({"band": CENTRE_BAND, "trim": table["trim"], "vctrl_v": table["shape_v"].tolist(),
                    "frequency_hz": table["shape_hz"].tolist()})
    return entries


def band_curve(table, band, vctrl):
    """A band's frequency on the centre band's shape, scaled to the band's two ends."""
    shape = table["shape_hz"]
    level = (np.interp(vctrl, table["shape_v"], shape) - shape[0]) / (shape[-1] - shape[0])
    return table["bottom_hz"][band] + level * (table["top_hz"][band] - table["bottom_hz"][band])


def curve_lock_point(table, band, ratio=1.0, target=F_TARGET):
    """VCTRL at which a band's table curve, scaled by ratio, reaches target; None outside the range."""
    grid = np.linspace(table["bottom_v"], table["top_v"], 401)
    curve = ratio * band_curve(table, band, grid)
    if np.any(np.diff(curve) <= 0) or not curve[0] <= target <= curve[-1]:
        return None
    return float(np.interp(target, curve, grid))


def band_step_pct(table, vcen):
    """Mean step between adjacent bands at VCEN, in % of the slower band."""
    at_vcen = np.array([band_curve(table, band, vcen) for band in range(CODES)])
    return 100.0 * float(np.mean(at_vcen[:-1] / at_vcen[1:] - 1.0))


# ============================================================================
# Band choice
# ============================================================================

def vcen_rows(corner, folder, bands, vcen, trim):
    """Frequency and half swing of each band at VCEN, one run a band at 200 steps a cycle."""
    jobs = [job for band in bands
            for job in _point_jobs(corner, Path(folder) / f"band{band:02d}", band, [vcen], BAND_STEPS, trim=trim)]
    return {band: result[0][:2] for band, result in zip(bands, _run(jobs))}


def choose_band(corner, folder, vcen, trim, table):
    """Band whose locked VCTRL at 4.000 GHz lies nearest VCEN, from the band table, confirmed at VCEN
    at 200 steps a cycle.

    Each band's lock point is taken on its table curve. A band run at VCEN scales its own curve to
    that run, and a band not run takes the scale of the nearest band that was. The nearest band is
    run, and so is the next nearest where the two lie within TIE_V of each other, so the choice
    rests on runs of its own wherever the table alone could tip it. The oscillator and loop benches
    both choose with this, so they judge one operating point.
    """
    folder = Path(folder)
    rows = {}

    def locks():
        found = {}
        for band in range(CODES):
            if rows:
                source = band if band in rows else min(rows, key=lambda measured: (abs(measured - band), measured))
                ratio = rows[source][0] / band_curve(table, source, vcen)
            else:
                ratio = 1.0
            found[band] = curve_lock_point(table, band, ratio)
        return found

    predicted, _ = nearest_band({band: {"vctrl_v": vlock} for band, vlock in locks().items()}, vcen)
    if predicted is None:
        raise BenchError(f"no band of the table reaches {F_TARGET / 1e9:.3f} GHz")
    for _ in range(CODES):
        found = locks()
        ranked = sorted((abs(vlock - vcen), band) for band, vlock in found.items() if vlock is not None)
        if not ranked:
            raise BenchError(f"no band reaches {F_TARGET / 1e9:.3f} GHz")
        wanted = [band for distance, band in ranked[:2] if band not in rows and distance - ranked[0][0] <= TIE_V]
        if not wanted:
            break
        rows.update(vcen_rows(corner, folder, wanted, vcen, trim))
    else:
        raise BenchError("band choice did not settle")
    band, vlock = ranked[0][1], found[ranked[0][1]]
    if band not in rows:
        raise BenchError(f"band {band} chosen without a run of its own")
    ratio = rows[band][0] / band_curve(table, band, vcen)
    shape = table["shape_amplitude_v"]
    amplitude = rows[band][1] * np.interp(vlock, table["shape_v"], shape) / np.interp(vcen, table["shape_v"], shape)
    return {"band": band, "vctrl_v": vlock, "vcen_v": vcen, "steps_per_cycle": BAND_STEPS,
            "kvco_hz_per_v": float(ratio * tuning.slope(table["shape_v"], band_curve(table, band, table["shape_v"]),
                                                        vlock)),
            "amplitude_v": float(amplitude), "predicted_band": predicted, "runs": len(rows),
            "neighbour_locks_v": {other: found[other] for other in (band - 1, band + 1) if 0 <= other < CODES},
            "candidates": {other: {"points_v": [vcen], "frequency_hz": [float(rows[other][0])]}
                           for other in sorted(rows)}}


# ============================================================================
# Calibrated range
# ============================================================================

def calibrated_range(corner, folder, trim, edge_low, edge_high, table):
    """Band 31 at the window's lower edge and band 0 at its upper edge at 200 steps a cycle, and the
    margin of each to its limit in band steps at that edge."""
    folder = Path(folder)
    jobs = _point_jobs(corner, folder, CODES - 1, [edge_low], BAND_STEPS, trim=trim)
    jobs += _point_jobs(corner, folder, 0, [edge_high], BAND_STEPS, trim=trim)
    (low,), (high,) = _run(jobs)
    step_low = band_curve(table, CODES - 2, edge_low) - band_curve(table, CODES - 1, edge_low)
    step_high = band_curve(table, 0, edge_high) - band_curve(table, 1, edge_high)
    return {"cal_low_ghz": low[0] / 1e9, "cal_high_ghz": high[0] / 1e9,
            "cal_low_margin_steps": (CAL_LOW_HZ - low[0]) / step_low,
            "cal_high_margin_steps": (high[0] - CAL_HIGH_HZ) / step_high}


# ============================================================================
# Derived against full
# ============================================================================

def _coverage(table, vcen):
    coverage = tuning.band_edges(table["bottom_hz"], table["top_hz"])
    return {"f_low": coverage["f_low"], "f_high": coverage["f_high"], "overlap": coverage["overlap_pct"],
            "step": band_step_pct(table, vcen)}


def check_bands(corner, folder):
    """The derived band table and band choice against the 32 band runs and the present choice."""
    folder = Path(folder)
    bias = operating_point(corner, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim = pool.submit(search_trim, corner, folder / "trim_centre", CENTRE_BAND, bias["vcen_op"])
        window = _window(corner, folder, tuning.amplitude_target(corner.vdd), bias["vcen_op"])
        centre_code = trim.result()[0]
    vcen = window["vcen_v"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = pool.submit(band_table, corner, folder / "derived", centre_code, bias["vb_op"])
        full = band_table_full(corner, folder / "full", centre_code)
        derived = pending.result()
    guess, _ = _predict_band(vcen, full["shape_v"], full["shape_hz"], full["bottom_hz"], full["top_hz"])
    present = choose_band_full(corner, folder / "choice_full", vcen, centre_code, guess)
    chosen = choose_band(corner, folder / "choice", vcen, centre_code, derived)

    ends = np.concatenate((derived["bottom_hz"] / full["bottom_hz"], derived["top_hz"] / full["top_hz"]))
    ours, theirs = _coverage(derived, vcen), _coverage(full, vcen)

    # Two band edges each CHECK_PCT off move the overlap by this share of the mean step.
    step_hz = float(np.mean(np.diff(-full["bottom_hz"]) + np.diff(-full["top_hz"]))) / 2
    overlap_tolerance = 100.0 * 2 * CHECK_PCT / 100 * F_TARGET / step_hz
    rows = [{"quantity": "f_low_ghz", "derived": ours["f_low"] / 1e9, "full": theirs["f_low"] / 1e9,
             "unit": "GHz", "tolerance": CHECK_PCT / 100 * theirs["f_low"] / 1e9},
            {"quantity": "f_high_ghz", "derived": ours["f_high"] / 1e9, "full": theirs["f_high"] / 1e9,
             "unit": "GHz", "tolerance": CHECK_PCT / 100 * theirs["f_high"] / 1e9},
            {"quantity": "overlap_pct", "derived": ours["overlap"], "full": theirs["overlap"],
             "unit": "% of step", "tolerance": overlap_tolerance},
            {"quantity": "band_edge_worst_pct", "derived": 100.0 * float(np.max(np.abs(ends - 1.0))), "full": 0.0,
             "unit": "%", "tolerance": EDGE_CHECK_PCT},
            {"quantity": "band_step_pct", "derived": ours["step"], "full": theirs["step"],
             "unit": "%", "tolerance": 2 * CHECK_PCT / (CODES - 1)},
            {"quantity": "lock_band_step_pct", "derived": 100 * tuning.step_fraction(derived["bottom_hz"],
                                                                                     derived["top_hz"], present["band"]),
             "full": 100 * tuning.step_fraction(full["bottom_hz"], full["top_hz"], present["band"]),
             "unit": "%", "tolerance": 2 * CHECK_PCT},
            {"quantity": "lock_band", "derived": chosen["band"], "full": present["band"], "unit": "code",
             "tolerance": 0}]
    return rows


def _map(function, items):
    with ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
        return list(pool.map(function, items))


# ============================================================================
# Whole bench
# ============================================================================

class Figures(dict):
    """Figures printed as name = value the moment each is known."""

    def update(self, **values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
        super().update(values)

    def __setitem__(self, name, value):
        self.update(**{name: value})


def _at(vctrl, values, where):
    return float(np.interp(where, vctrl, values))


def bench(corner, folder):
    folder = Path(folder)
    figures = Figures()
    bottom_v, top_v = CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN

    # bias currents at the corner, and pll_top's beside them
    bias = operating_point(corner, folder)
    figures.update(**{f"ib_{name}_ua": 1e6 * bias[f"ib_{name}"] for name in BIAS_OUTPUTS})
    figures.update(vcen_op_v=bias["vcen_op"], vb_op_v=bias["vb_op"])
    off = off_point(corner, folder)
    figures.update(tail_off_ua=1e6 * off["tail"], ib_vco_off_ua=1e6 * off["ib_vco"])
    top_op = top_operating_point(corner, folder)
    figures.update(**{f"top_ib_{name}_ua": 1e6 * top_op[f"top_ib_{name}"] for name in BIAS_OUTPUTS})
    figures.update(top_vcen_v=top_op["top_vcen"], top_vb_v=top_op["top_vb"])
    differences = top_differences(bias, top_op)
    print(f"# bias output furthest from pll_top: {differences.pop('top_bias_worst')}", flush=True)
    figures.update(**differences)

    # window thresholds in the background, at the target amplitude that the trim holds
    background = ThreadPoolExecutor(max_workers=2)
    pending_window = background.submit(_window, corner, folder, tuning.amplitude_target(corner.vdd),
                                       bias["vcen_op"])

    # trim at the centre band as the logic reads it: VCTRL preset to VCEN, div16 in reset
    centre_code, centre_readings = search_trim(corner, folder / "trim_centre", CENTRE_BAND, bias["vcen_op"])
    figures.update(trim_centre_code=centre_code)

    # every band at both ends at the centre code from the bank deck and the end bands, and the shape
    table = band_table(corner, folder / "bands", centre_code, bias["vb_op"])
    bottom, top = table["bottom_hz"], table["top_hz"]
    shape_v, shape_f = table["shape_v"], table["shape_hz"]
    coverage = tuning.band_edges(bottom, top)
    f_max, amplitude_max = table["f_max_hz"], table["amplitude_max_v"]
    figures.update(steps_per_cycle=EDGE_STEPS, f_low_ghz=coverage["f_low"] / 1e9, f_high_ghz=coverage["f_high"] / 1e9,
                   overlap_pct=coverage["overlap_pct"], f_max_ghz=f_max / 1e9)

    # start-up margin at both ends of every band, and growth from a 1 mV kick at the end bands
    pending_margins = background.submit(startup_margins, corner, folder / "startup", centre_code, [bottom_v, top_v])

    # window thresholds, read at the target amplitude
    window = pending_window.result()
    vcen, edge_low, edge_high = window["vcen_v"], window["edge_low_v"], window["edge_high_v"]
    if not edge_low < vcen < edge_high:
        raise BenchError(f"window out of order: {edge_low:.3f}, {vcen:.3f}, {edge_high:.3f} V")
    figures.update(vb_v=window["vb_v"], vcen_v=vcen, edge_low_v=edge_low, edge_high_v=edge_high,
                   window_lo_v=edge_low, window_hi_v=edge_high, window_table_errors=window["table_errors"])

    # calibrated range and every band at VCEN
    pending_range = background.submit(calibrated_range, corner, folder / "cal_range", centre_code, edge_low, edge_high,
                                      table)
    figures.update(f_centre_ghz=np.interp(vcen, shape_v, shape_f) / 1e9, band_step_pct=band_step_pct(table, vcen))

    # lock band at the centre code, by the choice that the loop benches share
    from model import loop_bench
    choice = choose_band(corner, folder / "band", vcen, centre_code, table)
    lock_band = choice["band"]
    figures.update(band_guess=choice["predicted_band"], lock_band=lock_band, band_steps_per_cycle=BAND_STEPS,
                   band_runs=choice["runs"], band_vctrl_v=choice["vctrl_v"],
                   far_edge_v=loop_bench.far_edge(choice["vctrl_v"], edge_low, edge_high))
    cal_range = pending_range.result()
    figures.update(cal_steps_per_cycle=BAND_STEPS, **cal_range)

    # trim again at the lock band as the logic reads it, then tracked at the lock point with div16 running
    lock_code, lock_readings = search_trim(corner, folder / "trim_lock", lock_band, vcen, ranged=True)
    figures.update(trim_lock_code=tuning.trim_code(lock_code), trim_range=tuning.trim_range(lock_code))
    pending_point = background.submit(track_trim, corner, folder / "trim_lock_point", lock_band, choice["vctrl_v"],
                                      lock_code)

    # amplitude per unit from short runs at the lock word and one LSB beside it
    neighbour = lock_code + 1 if tuning.trim_code(lock_code) < CODES - 1 else lock_code - 1
    pending_unit = background.submit(_map, lambda word: read_amplitude(corner, folder / "trim_unit", lock_band, vcen,
                                                                       word), [lock_code, neighbour])

    # AM-FM from steady runs at -10 %, 0 and +10 % of the tail, at the lock word and its own IB_VCO
    step_a = TAIL_SHARE * lock_tail(corner, folder / "amfm", lock_band, lock_code, vcen)
    points = np.array([edge_low, vcen, edge_high])
    minus, nominal, plus, tails, amplitudes, changes, start = steady_tail_steps(
        corner, folder / "amfm", lock_band, points, lock_code, step_a)
    figures.update(steady_steps_per_cycle=STEADY_STEPS, trap_slow_pct=100 * (2 * np.pi / STEADY_STEPS) ** 2 / 12,
                   measure_start_ns=1e9 * start, freq_drift_pct=100 * changes["frequency"],
                   steady_amplitude_change_pct=100 * changes["amplitude"])

    # amplitude per LSB at the lock band, and the trim read at the lock point
    unit_readings = dict(zip((lock_code, neighbour), pending_unit.result()))
    point_code, tracked = pending_point.result()
    print("# trim tracked at the lock point through codes " + " ".join(str(code) for code in tracked), flush=True)
    background.shutdown()
    unit = abs(unit_readings[neighbour]["amplitude_v"] - unit_readings[lock_code]["amplitude_v"])
    figures.update(amp_per_unit_mv=1e3 * unit, amp_per_unit_pct=100.0 * unit / unit_readings[lock_code]["amplitude_v"])
    figures.update(amp_code_a=tuning.trim_code(lock_code), amp_a_v=unit_readings[lock_code]["amplitude_v"],
                   amp_code_b=tuning.trim_code(neighbour), amp_b_v=unit_readings[neighbour]["amplitude_v"],
                   trim_lock_point_code=tuning.trim_code(point_code), trim_lock_point_range=tuning.trim_range(point_code),
                   trim_margin_low=tuning.trim_code(lock_code), trim_margin_high=CODES - 1 - tuning.trim_code(lock_code))
    for name, curve in (("f_minus", minus), ("f_nominal", nominal), ("f_plus", plus)):
        print(f"# {name}_ghz at " + " ".join(f"{v:.3f}:{f / 1e9:.5f}" for v, f in zip(points, curve)))
    tail = float(tails[1, 1])
    figures.update(tail_ma=1e3 * tail, tail_step_ua=1e6 * step_a,
                   tail_step_pct=100.0 * float(np.mean((tails[:, 2] - tails[:, 0]) / (2 * tails[:, 1]))))
    figures.update(am_fm_pct=tuning.am_fm_pct(points, nominal, minus, plus, edge_low, edge_high),
                   kvco_mhz_per_v=tuning.slope(points, nominal, vcen) / 1e6)
    target = tuning.amplitude_target(corner.vdd)
    step_hz = F_TARGET * tuning.step_fraction(bottom, top, lock_band)
    steps = tuning.window_steps(points, nominal, edge_low, edge_high, step_hz)
    figures.update(step_mv=1e3 * (edge_high - edge_low) / steps, window_steps=steps)
    try:
        lock_vctrl = tuning.vctrl_at(points, nominal, F_TARGET)
    except tuning.TuningError:
        lock_vctrl = float("nan")
    inside = bool(np.isfinite(lock_vctrl))
    amplitude = _at(points, amplitudes[:, 0], lock_vctrl if inside else vcen)
    swing = _at(points, amplitudes[:, 1], lock_vctrl if inside else vcen)
    figures.update(amplitude_lock_v=amplitude, amplitude_v=amplitude,
                   amplitude_error_pct=100.0 * (amplitude / target - 1.0), swing_lock_v=swing,
                   swing_error_pct=100.0 * (swing / target - 1.0), lock_in_window=float(inside))
    if inside:
        figures["lock_vctrl_v"] = lock_vctrl

    # start-up, small signal at every band end and from a 1 mV kick where the margin is least
    margins, resonances = pending_margins.result()
    least = min(margins, key=margins.get)
    starts = sorted({(band, end) for band in (0, CODES - 1, least[0]) for end in range(2)})
    grown = _map(lambda point: startup_growth(corner, folder / "startup" / f"kick_b{point[0]:02d}_e{point[1]}",
                                              point[0], (bottom_v, top_v)[point[1]], centre_code), starts)
    lock_margins, _ = startup_margins(corner, folder / "startup_lock", lock_code, [edge_low, edge_high], [lock_band])
    for (band, end), reading in zip(starts, grown):
        time = "never" if reading["time_s"] is None else f"{1e9 * reading['time_s']:.2f} ns"
        print(f"# start-up band {band} end {end}: margin {margins[band, end]:.3f}, kick {1e3 * reading['kick_v']:.2f} mV, "
              f"final {reading['final_v']:.3f} V, 80 % at {time}", flush=True)
    times = [reading["time_s"] for reading in grown if reading["time_s"] is not None]
    figures.update(startup_margin=margins[least], startup_margin_band=least[0], startup_margin_end=least[1],
                   startup_margin_ghz=resonances[least] / 1e9,
                   startup_margin_max=max(margins.values()), startup_margin_lock=min(lock_margins.values()),
                   startup_runs=len(grown),
                   startup_misses=len(grown) - len(times),
                   startup_kick_mv=1e3 * max(reading["kick_v"] for reading in grown))
    if times:
        figures["startup_time_ns"] = 1e9 * max(times)

    # divider range from pll_bias at the lower of the lock and top-speed amplitudes
    from model import divider_bench
    f_divider = divider_bench.highest_frequency(corner, folder / "divider", min(amplitude, amplitude_max), f_max,
                                                workers=WORKERS, bias=True, ladder=DIVIDER_LADDER, climbs=1)
    if not np.isfinite(f_divider) or f_divider <= 0:
        raise BenchError(f"divider bench gave {f_divider}")
    figures.update(div_max_ghz=f_divider / 1e9, div_margin_pct=100.0 * (f_divider / f_max - 1.0))

    # tables for the logic's model of the analog side
    tables = {"corner": corner.name, "target_hz": F_TARGET, "trim_centre_code": centre_code,
              "trim_lock_code": tuning.trim_code(lock_code), "trim_lock_range": tuning.trim_range(lock_code),
              "lock_band": lock_band, "vcen_v": vcen, "window_lo_v": edge_low,
              "window_hi_v": edge_high, "bands": []}
    tables["bands"] += table_entries(table)
    for band, entry in sorted(choice["candidates"].items()):
        tables["bands"].append({"band": band, "trim": centre_code, "vctrl_v": entry["points_v"],
                                "frequency_hz": entry["frequency_hz"]})
    tables["bands"].append({"band": lock_band, "trim": tuning.trim_code(lock_code), "vctrl_v": points.tolist(),
                            "frequency_hz": nominal.tolist()})
    (Path(corner.folder) / "logic_tables.json").write_text(json.dumps(tables, indent=1))

    # Curves that do not cross in the window are a finding, which the am_fm row judges, not a crash.
    try:
        cross = tuning.crossing(points, minus, nominal, plus, vcen)
    except tuning.TuningError as error:
        cross = float("nan")
        print(f"# {error}", flush=True)
    figures["crossing_found"] = float(np.isfinite(cross))
    if np.isfinite(cross):
        figures.update(crossing_v=cross, crossing_offset_mv=1e3 * (cross - vcen))

    # tuning points for the datasheet plots
    curves = dict(bottom_v=bottom_v, top_v=top_v, bottom_hz=bottom, top_hz=top, shape_band=CENTRE_BAND,
                  shape_v=shape_v, shape_hz=shape_f, lock_band=lock_band, points_v=points, minus_hz=minus,
                  nominal_hz=nominal, plus_hz=plus, vcen_v=vcen, edge_low_v=edge_low, edge_high_v=edge_high,
                  crossing_v=cross, lock_vctrl_v=lock_vctrl)
    (Path(corner.folder) / "tuning.json").write_text(json.dumps({name: np.asarray(value).tolist()
                                                                  for name, value in curves.items()}, indent=1))
    return figures


# ============================================================================
# Derived runs against the full ones
# ============================================================================

# Agreement that each row needs of a derived figure (units as the rows print them)
TOLERANCES = {"am_fm_pct": 0.003, "window_steps": 0.01, "amplitude_error_pct": 0.1, "crossing_offset_mv": 5.0,
              "tail_step_pct": 0.1, "startup_margin": 0.002, "startup_time_ns": 0.5, "startup_misses": 0}


def lock_inputs(corner, folder):
    """Lock band, TRIM word, centre code, VCEN and window edges as the benches find them, and the bank
    step (Hz) beside the lock band from the band table, as the bench's window_steps takes it."""
    from model import loop_bench

    word, band, centre_code = loop_bench.trim_code(corner, folder)
    return {"band": int(band["band"]), "word": int(word), "centre_code": int(centre_code), "vcen_v": band["vcen_v"],
            "edge_low_v": band["edge_low_v"], "edge_high_v": band["edge_high_v"], "step_hz": float(band["step_hz"])}


def tail_step_figures(corner, lock, runs):
    """am_fm_pct, window_steps, amplitude_error_pct, crossing_offset_mv and tail_step_pct of one set
    of tail-step runs, as the bench reads them; the crossing is NaN where the curves do not cross."""
    minus, nominal, plus, tails, amplitudes = runs[:5]
    edge_low, vcen, edge_high = lock["edge_low_v"], lock["vcen_v"], lock["edge_high_v"]
    points = np.array([edge_low, vcen, edge_high])
    try:
        lock_vctrl = tuning.vctrl_at(points, nominal, F_TARGET)
    except tuning.TuningError:
        lock_vctrl = vcen
    try:
        crossing = 1e3 * (tuning.crossing(points, minus, nominal, plus, vcen) - vcen)
    except tuning.TuningError:
        crossing = float("nan")
    amplitude = _at(points, amplitudes[:, 0], lock_vctrl)
    return {"am_fm_pct": tuning.am_fm_pct(points, nominal, minus, plus, edge_low, edge_high),
            "window_steps": tuning.window_steps(points, nominal, edge_low, edge_high, lock["step_hz"]),
            "amplitude_error_pct": 100.0 * (amplitude / tuning.amplitude_target(corner.vdd) - 1.0),
            "crossing_offset_mv": crossing,
            "tail_step_pct": 100.0 * float(np.mean((tails[:, 2] - tails[:, 0]) / (2 * tails[:, 1])))}


def check_vcorest(corner, folder, lock=None):
    """Derived tail-step and start-up figures against the full runs they replace, at the lock point
    that lock_inputs finds (or lock, a dict of its keys). Returns rows of quantity, derived, full,
    unit and tolerance."""
    folder = Path(folder)
    lock = lock or lock_inputs(corner, folder / "lock")
    step_a = TAIL_SHARE * lock_tail(corner, folder, lock["band"], lock["word"], lock["vcen_v"])
    points = np.array([lock["edge_low_v"], lock["vcen_v"], lock["edge_high_v"]])
    ends = (CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN)
    kicks = [(band, end) for band in (0, CODES - 1) for end in range(2)]
    pool = ThreadPoolExecutor(max_workers=4)
    full_steps = pool.submit(steady_tail_steps_full, corner, folder / "amfm_full", lock["band"], points, lock["word"],
                             step_a)
    full_margins = pool.submit(startup_margins_full, corner, folder / "startup_full", lock["centre_code"], ends)
    margins = pool.submit(startup_margins, corner, folder / "startup", lock["centre_code"], ends)
    derived_steps = steady_tail_steps(corner, folder / "amfm", lock["band"], points, lock["word"], step_a)
    grown = {}
    for name, function in (("derived", startup_growth), ("full", startup_growth_full)):
        grown[name] = _map(lambda point: function(corner, folder / f"kick_{name}_b{point[0]:02d}_e{point[1]}",
                                                  point[0], ends[point[1]], lock["centre_code"]), kicks)
    derived, full = (tail_step_figures(corner, lock, runs) for runs in (derived_steps, full_steps.result()))
    units = {"am_fm_pct": "%", "window_steps": "steps", "amplitude_error_pct": "%", "crossing_offset_mv": "mV",
             "tail_step_pct": "%"}
    # Curves that cross in neither record are an agreement, judged as the crossing's presence.
    if not np.isfinite(derived["crossing_offset_mv"]) and not np.isfinite(full["crossing_offset_mv"]):
        units.pop("crossing_offset_mv")
        units["crossing_found"] = ""
        derived["crossing_found"] = full["crossing_found"] = 0.0
    rows = [{"quantity": name, "derived": derived[name], "full": full[name], "unit": unit,
             "tolerance": TOLERANCES.get(name, 0.0)} for name, unit in units.items()]
    least = {name: min(found[0].values()) for name, found in (("derived", margins.result()),
                                                             ("full", full_margins.result()))}
    rows.append({"quantity": "startup_margin", "derived": least["derived"], "full": least["full"], "unit": "",
                 "tolerance": TOLERANCES["startup_margin"]})
    for index, (band, end) in enumerate(kicks):
        times = [grown[name][index]["time_s"] for name in ("derived", "full")]
        rows.append({"quantity": f"startup_time_ns_b{band:02d}_e{end}",
                     "derived": float("nan") if times[0] is None else 1e9 * times[0],
                     "full": float("nan") if times[1] is None else 1e9 * times[1], "unit": "ns",
                     "tolerance": TOLERANCES["startup_time_ns"]})
    rows.append({"quantity": "startup_misses", "unit": "runs", "tolerance": TOLERANCES["startup_misses"],
                 **{name: sum(reading["time_s"] is None for reading in grown[name]) for name in ("derived", "full")}})
    pool.shutdown()
    return rows


def main():
    corner = ngspice.corner()
    try:
        bench(corner, corner.folder / "vco")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, tuning.TuningError, BenchError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
