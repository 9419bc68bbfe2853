# ----------------------------------------------------------------------------
# vco_bench.py    oscillator bench: bands, AM-FM, window and divider
# ----------------------------------------------------------------------------

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import measure, ngspice, tuning

ROOT        = Path(__file__).resolve().parents[1]
LEVELS      = [ROOT / "spice" / "pll_vco.spice"]

F_TARGET    = 4.0e9
CODES       = 32
CENTRE_BAND = 15
WORKERS     = int(os.environ.get("VCO_BENCH_WORKERS", "8"))

# ============================================================================
# Run timing (s) and stimulus
# ============================================================================

# The loads' bias nodes pull the frequency by about 0.03 % for 15 ns after
# start-up, so tail steps are bracketed by nominal segments and referred to
# their mean (tuning.drift_corrected). Band edges tolerate the drift.
START          = 3e-9
SETTLED_START  = 6e-9
EDGE_MEASURE   = 2e-9
MEASURE        = 2.5e-9
VCTRL_SETTLE   = 2.5e-9
TAIL_SETTLE    = 6e-9

EDGE_STEPS     = 100
TAIL_STEPS     = 200
TAIL_STEP_A    = 10e-6
CONTROL_MARGIN = 0.40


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


def deck(corner, band, vctrl_points, tail_points, stop, steps_per_cycle):
    """The VCO with its real loads: bias, window, dividers and output buffer."""
    vdd = corner.vdd
    step = 1.0 / (F_TARGET * steps_per_cycle)
    bits = "\n".join(f"VB{bit:<3d} B{bit}     0       {vdd if band >> bit & 1 else 0.0}" for bit in range(5))
    body = f"""
* supplies and held controls
VDD    VDD    0       {vdd}
VSS    VSS    0       0
VEN    EN     0       {vdd}
VRSTB  RSTB   0       {vdd}
VCLK   CLK    0       0
VACLK  ACLK   0       0
{bits}
{ngspice.trim_sources(vdd)}

* control voltage through the filter's own impedance
VCT    VCS    0       {_pwl(vctrl_points)}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p

* tail step into the mirror diode
ISTEP  0      IBVCO   {_pwl(tail_points)}

* blocks
xbias  VDD VSS EN IBCP IBVCO IBDIV IBBUF IBAUX                    pll_bias
xvco   VDD VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBAUX CLK ACLK VB VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf

* next stages
XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XDDM   IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
CFB    FB     0       5f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f

* start-up kick
IKICK  OUTN   OUTP    PULSE(0 2m 0 20p 20p 60p 1)

.control
set num_threads=1
set wr_singlescale
option method=trap
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata tank.txt v(OUTP) v(OUTN) v(VCTRL)
.endc
"""
    return ngspice.deck(f"oscillator bench, band {band}", corner, body, includes=LEVELS)


def _table(folder, stop):
    data = measure.read_columns(Path(folder) / "tank.txt", 4, 100, stop, BenchError)
    return {"time": data[:, 0], "outp": data[:, 1], "outn": data[:, 2], "vctrl": data[:, 3]}


def _read(table, windows):
    """Frequency, single-ended peak amplitude and mean VCTRL in each window."""
    time, differential = table["time"], table["outp"] - table["outn"]
    results = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        amplitude = 0.5 * (table["outp"][inside].max() - table["outp"][inside].min())
        if amplitude < 0.02:
            raise BenchError(f"tank not oscillating between {start:.2e} and {stop:.2e} s")
        frequency = measure.frequency(time, differential, 0.0, start, stop)
        results.append((frequency, amplitude, float(table["vctrl"][inside].mean())))
    return results


def _run(jobs):
    """Run (folder, text, stop, windows) jobs in parallel and read their windows."""
    ngspice.run_all([(folder, text, ()) for folder, text, _, _ in jobs], workers=min(WORKERS, len(jobs)))
    return [_read(_table(folder, stop), windows) for folder, _, stop, windows in jobs]


# ============================================================================
# Runs
# ============================================================================

def _band_job(corner, folder, band, levels, steps_per_cycle=EDGE_STEPS):
    points, windows, stop = _steps(levels, START, EDGE_MEASURE, VCTRL_SETTLE)
    text = deck(corner, band, points, [(0.0, 0.0)], stop, steps_per_cycle)
    return (Path(folder) / f"band{band:02d}", text, stop, windows)


def _point_jobs(corner, folder, band, vctrl_values, steps_per_cycle, tail_step):
    jobs = []
    for index, vctrl in enumerate(vctrl_values):
        if tail_step:
            levels = [0.0, -TAIL_STEP_A, 0.0, TAIL_STEP_A, 0.0]
            tail, windows, stop = _steps(levels, SETTLED_START, MEASURE, TAIL_SETTLE)
        else:
            start = START if steps_per_cycle < TAIL_STEPS else SETTLED_START
            tail, windows, stop = [(0.0, 0.0)], [(start, start + MEASURE)], start + MEASURE
        text = deck(corner, band, [(0.0, vctrl)], tail, stop, steps_per_cycle)
        jobs.append((Path(folder) / f"band{band:02d}_point{index}", text, stop, windows))
    return jobs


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
            for job in _point_jobs(corner, Path(folder) / f"point{index}", code, [vctrl], steps_per_cycle,
                                   tail_step=False)]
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


def _window(corner, folder, amplitude_v):
    from model import window_bench
    result = window_bench.thresholds(corner, Path(folder) / "window", amplitude_v, F_TARGET)
    for name in ("vb_v", "vcen_v", "edge_low_v", "edge_high_v", "table_errors"):
        if name not in result or not np.isfinite(result[name]):
            raise BenchError(f"window thresholds gave no {name}")
    return result


def choose_band(corner, folder, steps_per_cycle=200):
    """Band whose locked VCTRL at 4.000 GHz lies nearest VCEN, from a few runs."""
    folder = Path(folder)
    middle = 0.5 * corner.vdd
    shape_v = np.linspace(CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN, 5)
    jobs = _point_jobs(corner, folder / "survey", CENTRE_BAND, shape_v, EDGE_STEPS, tail_step=False)
    jobs += [job for band in (CENTRE_BAND - 8, CENTRE_BAND + 8)
             for job in _point_jobs(corner, folder / "survey", band, [middle], EDGE_STEPS, tail_step=False)]
    results = _run(jobs)
    shape_f = np.array([row[0][0] for row in results[:5]])
    amplitude = float(np.interp(F_TARGET, shape_f, [row[0][1] for row in results[:5]]))

    window = _window(corner, folder, amplitude)
    vcen = window["vcen_v"]

    # every code's curve as the centre band's, shifted in log frequency
    surveyed = [np.log(results[5][0][0]), np.log(np.interp(middle, shape_v, shape_f)), np.log(results[6][0][0])]
    fit = np.polyfit([CENTRE_BAND - 8, CENTRE_BAND, CENTRE_BAND + 8], surveyed, 2)
    log_middle = np.polyval(fit, np.arange(CODES))
    scale = np.exp(log_middle) / np.interp(middle, shape_v, shape_f)
    guess, _ = _predict_band(vcen, shape_v, shape_f, shape_f[0] * scale, shape_f[-1] * scale)

    candidates = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < CODES]
    around = np.array([vcen - 0.1, vcen, vcen + 0.1])
    jobs = [job for band in candidates for job in _point_jobs(corner, folder / "verify", band, around,
                                                               steps_per_cycle, tail_step=False)]
    results = _run(jobs)
    best = None
    for index, band in enumerate(candidates):
        rows = results[3 * index:3 * index + 3]
        frequency = np.array([row[0][0] for row in rows])
        try:
            vlock = tuning.vctrl_at(around, frequency, F_TARGET)
        except tuning.TuningError:
            continue
        if best is None or abs(vlock - vcen) < abs(best["vctrl_v"] - vcen):
            best = {"band": band, "vctrl_v": vlock, "kvco_hz_per_v": tuning.slope(around, frequency, vlock),
                    "amplitude_v": float(np.interp(vlock, around, [row[0][1] for row in rows]))}
    if best is None:
        raise BenchError(f"none of bands {candidates} reaches {F_TARGET / 1e9:.3f} GHz within 0.1 V of VCEN")
    best.update(vcen_v=vcen, edge_low_v=window["edge_low_v"], edge_high_v=window["edge_high_v"])
    return best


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


def bench(corner, folder):
    folder = Path(folder)
    figures = Figures()
    bottom_v, top_v = CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN

    # every band at both ends, code 0 also at VDD, and the centre band's shape
    jobs = [_band_job(corner, folder / "bands", band, [bottom_v, top_v, corner.vdd] if band == 0 else [bottom_v, top_v])
            for band in range(CODES)]
    shape_v = np.linspace(bottom_v, top_v, 5)
    jobs += _point_jobs(corner, folder / "shape", CENTRE_BAND, shape_v, EDGE_STEPS, tail_step=False)
    results = _run(jobs)
    bands, shape = results[:CODES], results[CODES:]
    bottom = np.array([band[0][0] for band in bands])
    top = np.array([band[1][0] for band in bands])
    coverage = tuning.band_edges(bottom, top)
    f_max, amplitude_max = bands[0][2][0], bands[0][2][1]
    figures.update(steps_per_cycle=EDGE_STEPS, f_low_ghz=coverage["f_low"] / 1e9, f_high_ghz=coverage["f_high"] / 1e9,
                   overlap_pct=coverage["overlap_pct"], f_max_ghz=f_max / 1e9)

    # window thresholds at the amplitude that the bands show at 4 GHz
    pairs = sorted((row[0], row[1]) for band in bands for row in band[:2])
    amplitude_estimate = float(np.interp(F_TARGET, [p[0] for p in pairs], [p[1] for p in pairs]))
    window = _window(corner, folder, amplitude_estimate)
    vcen, edge_low, edge_high = window["vcen_v"], window["edge_low_v"], window["edge_high_v"]
    if not edge_low < vcen < edge_high:
        raise BenchError(f"window out of order: {edge_low:.3f}, {vcen:.3f}, {edge_high:.3f} V")
    figures.update(vb_v=window["vb_v"], vcen_v=vcen, edge_low_v=edge_low, edge_high_v=edge_high,
                   window_table_errors=window["table_errors"])

    # lock band with the tail stepped +-10 % at each control point
    shape_f = np.array([row[0][0] for row in shape])
    guess, _ = _predict_band(vcen, shape_v, shape_f, bottom, top)
    candidates = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < CODES]
    at_centre = tuning_curve(corner, folder / "centre", candidates, [vcen] * len(candidates))
    lock_band = candidates[int(np.argmin(np.abs(at_centre - F_TARGET)))]
    points = np.array([edge_low - 0.1, edge_low, vcen, edge_high, edge_high + 0.1])
    results = _run(_point_jobs(corner, folder / "amfm", lock_band, points, TAIL_STEPS, tail_step=True))
    minus, nominal, plus = tuning.drift_corrected(*(np.array([row[segment][0] for row in results])
                                                    for segment in range(5)))
    for name, curve in (("f_minus", minus), ("f_nominal", nominal), ("f_plus", plus)):
        print(f"# {name}_ghz at " + " ".join(f"{v:.3f}:{f / 1e9:.5f}" for v, f in zip(points, curve)))
    figures.update(am_fm_pct=tuning.am_fm_pct(points, nominal, minus, plus, edge_low, edge_high),
                   kvco_mhz_per_v=tuning.slope(points, nominal, vcen) / 1e6, lock_band=lock_band)
    lock_vctrl = tuning.vctrl_at(points, nominal, F_TARGET)
    amplitude = float(np.interp(lock_vctrl, points, [row[2][1] for row in results]))
    step_hz = F_TARGET * tuning.step_fraction(bottom, top, lock_band)
    steps = tuning.window_steps(points, nominal, edge_low, edge_high, step_hz)
    figures.update(amplitude_v=amplitude, lock_vctrl_v=lock_vctrl,
                   step_mv=1e3 * (edge_high - edge_low) / steps, window_steps=steps)

    # divider range from the lower of the lock and top-speed amplitudes
    from model import divider_bench
    f_divider = divider_bench.highest_frequency(corner, folder / "divider", min(amplitude, amplitude_max), f_max)
    if not np.isfinite(f_divider) or f_divider <= 0:
        raise BenchError(f"divider bench gave {f_divider}")
    figures["div_margin_pct"] = 100.0 * (f_divider / f_max - 1.0)

    # crossing last, so that a missing one leaves the other figures printed
    cross = tuning.crossing(points, minus, nominal, plus, vcen)
    figures.update(crossing_v=cross, crossing_offset_mv=1e3 * (cross - vcen))

    # tuning points for the datasheet plots
    curves = dict(bottom_v=bottom_v, top_v=top_v, bottom_hz=bottom, top_hz=top, shape_band=CENTRE_BAND,
                  shape_v=shape_v, shape_hz=shape_f, lock_band=lock_band, points_v=points, minus_hz=minus,
                  nominal_hz=nominal, plus_hz=plus, vcen_v=vcen, edge_low_v=edge_low, edge_high_v=edge_high,
                  crossing_v=cross, lock_vctrl_v=lock_vctrl)
    (Path(corner.folder) / "tuning.json").write_text(json.dumps({name: np.asarray(value).tolist()
                                                                  for name, value in curves.items()}, indent=1))
    return figures


def main():
    corner = ngspice.corner()
    bench(corner, corner.folder / "vco")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, tuning.TuningError, BenchError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
