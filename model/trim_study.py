# ----------------------------------------------------------------------------
# trim_study.py    trim range over the coil's Q, at one corner (make trim_study)
# ----------------------------------------------------------------------------
"""The lock band's trim as the logic finds it, for a coil of Q 9, 11 and 13.

Each coil runs the benches' own trim steps (loop_bench.trim_code: operating
point, centre-band search beside the window run, band choice and the ranged
lock-band search), then one code beside the lock code for the amplitude per LSB. The coil's loss is set
by PLL_COIL_Q (vco_bench.coil_line). Prints, for each Q, the range (-1, 0, +1
for 0.5, 1.0, 1.5 of the tail and pump references), the code, its margin to each
end, the amplitude against its target and one LSB in % of the amplitude. At Q 9
and 13, where the range can step, it also prints am_fm and the tail step of the
bench's tail-step runs at the lock word.

At ss_cold and ff_hot it then switches the trim of the Q 11 lock band from
the end code of the middle range to the code that the range step in lock
moves to, and prints the excess phase of the step.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import measure, ngspice, tuning, vco_bench

COILS = (9, 11, 13)
AMFM_COILS = (9, 13)

# The range step in lock at the Q 11 lock band: from the end code of the
# middle range to the remapped code, with VCTRL held at VCEN
STEP_AT_S   = 20e-9
STEP_STOP_S = 60e-9
STEP_STEPS  = 50
SETTLED_S   = 25e-9     # after the step, where the final frequency is fitted
# the end code of the middle range that tracking leaves by a range step, and its flags (amp_hi, amp_lo)
STEP_FROM   = {"ss_cold": (31, (False, True)), "ff_hot": (0, (True, False))}


def one_coil(corner, folder, q):
    """The lock-band trim that loop_bench.trim_code finds with a coil of Q q, and its LSB."""
    from model import loop_bench

    os.environ[vco_bench.COIL_Q_ENV] = str(q)
    word, band, centre_code = loop_bench.trim_code(corner, folder)
    code, lock_band = tuning.trim_code(word), int(band["band"])
    neighbour = word + 1 if code < vco_bench.CODES - 1 else word - 1
    # trim_code returns no readings, so the lock word's reading runs again beside its neighbour
    amplitude, beside = (vco_bench.read_trim(corner, folder / "trim_lock", lock_band, band["vcen_v"], trial,
                                             divider_reset=True)["amplitude_v"] for trial in (word, neighbour))
    found = {"lock_band": lock_band, "centre_code": centre_code, "range": tuning.trim_range(word), "code": code,
             "margin_low": code, "margin_high": vco_bench.CODES - 1 - code,
             "amplitude_error_pct": 100.0 * (amplitude / tuning.amplitude_target(corner.vdd) - 1.0),
             "lsb_pct": 100.0 * abs(beside - amplitude) / amplitude}
    if q in AMFM_COILS:
        found.update(am_fm(corner, folder, lock_band, word, band))
    return found


def am_fm(corner, folder, lock_band, word, band):
    """am_fm_pct and tail_step_pct at the lock word, from the bench's own tail-step runs."""
    edges = (band["edge_low_v"], band["edge_high_v"])
    points = np.array([edges[0], band["vcen_v"], edges[1]])
    step_a = vco_bench.TAIL_SHARE * vco_bench.lock_tail(corner, folder / "amfm", lock_band, word, band["vcen_v"])
    minus, nominal, plus, tails = vco_bench.steady_tail_steps(corner, folder / "amfm", lock_band, points, word,
                                                              step_a)[:4]
    return {"am_fm_pct": tuning.am_fm_pct(points, nominal, minus, plus, *edges),
            "tail_step_pct": 100.0 * float(np.mean((tails[:, 2] - tails[:, 0]) / (2 * tails[:, 1])))}


def switched_trim(text, vdd, before, after, at_s, edge_s=100e-12):
    """The deck with its held trim and range sources switched from one TRIM word to another at at_s."""
    held = ngspice.trim_sources(vdd, before).splitlines()
    final = ngspice.trim_sources(vdd, after).splitlines()
    for old, new in zip(held, final):
        name, node, ground, start = old.split()
        end = new.split()[3]
        if old not in text:
            raise vco_bench.BenchError(f"deck holds no line {old!r}")
        pwl = f"PWL(0 {start} {at_s:.4e} {start} {at_s + edge_s:.4e} {end})"
        text = text.replace(old, f"{name} {node} {ground} {pwl}")
    return text


def range_step(corner, folder, band, vcen, before, after):
    """Excess phase of a range step in lock, s: the edges after the step against the edges before,
    each fitted to a line, at the step. A whole step in frequency is what the loop corrects anyway."""
    text = vco_bench.deck(corner, band, [(0.0, vcen)], [(0.0, 0.0)], STEP_STOP_S, STEP_STEPS, before)
    text = switched_trim(text, corner.vdd, before, after, STEP_AT_S)
    run = Path(folder) / f"step_{before:02x}_{after:02x}"
    vco_bench._spice(run, text)
    table = vco_bench._table(run, STEP_STOP_S)
    edges = measure.crossings(table["time"], table["outp"] - table["outn"], 0.0, "rise")
    index = np.arange(edges.size)
    early = (edges > vco_bench.START) & (edges < STEP_AT_S - 1e-9)
    late = edges > STEP_AT_S + SETTLED_S
    if early.sum() < 20 or late.sum() < 20:
        raise vco_bench.BenchError(f"{run}: too few edges around the step")
    slope_early, offset_early = np.polyfit(index[early], edges[early], 1)
    slope_late, offset_late = np.polyfit(index[late], edges[late], 1)
    at = np.searchsorted(edges, STEP_AT_S)
    kick = (offset_late + slope_late * at) - (offset_early + slope_early * at)
    return {"kick_ps": 1e12 * kick, "frequency_step_pct": 100.0 * (slope_early / slope_late - 1.0)}


def main():
    corner = ngspice.corner()
    try:
        found = {}
        for q in COILS:
            found[q] = one_coil(corner, Path(corner.folder) / f"q{q}", q)
            for name, value in found[q].items():
                print(f"q{q}_{name} = {value:.6g}", flush=True)
        os.environ.pop(vco_bench.COIL_Q_ENV, None)
        if corner.name in STEP_FROM:
            before, flags = STEP_FROM[corner.name]
            after = tuning.track_step(before, *flags)
            vcen = vco_bench.operating_point(corner, Path(corner.folder) / "step")["vcen_op"]
            figures = range_step(corner, Path(corner.folder) / "step", found[11]["lock_band"], vcen, before, after)
            for name, value in figures.items():
                print(f"step_{before:02x}_{after:02x}_{name} = {value:.6g}", flush=True)
    finally:
        os.environ.pop(vco_bench.COIL_Q_ENV, None)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, tuning.TuningError, vco_bench.BenchError) as error:
        print(f"trim study failed: {error}", file=sys.stderr)
        sys.exit(1)
