#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py    datasheet plots from the sign-off run folders
# ----------------------------------------------------------------------------
"""Datasheet plots at tt from the run folders that signoff leaves.

Run from the project's root after the vco, model and loop benches have run
at tt, by `signoff run signoff/pll.toml` or by `signoff sim signoff/pll.toml
BENCH --corner tt`:

    python3 doc/plots/make_plots.py [--signoff build/signoff] [--out doc/plots]

A whole run's folder (pll/spec/BENCH/tt) and a sim's (pll.sim.BENCH/spec/BENCH/tt)
are both searched, and the newer complete one is read. A later sim of the
same bench empties its folder, so --signoff may name a copy laid out alike.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import loop_bench, loopmodel, measure, ngspice, noise  # noqa: E402

CORNER       = "tt"
NOISE_RECORD = "loop_bench_model/noise/" + noise.SOURCES_FILE
SETTLE_RUN   = "loop_bench_loop/settle"
SIZE_IN      = (6, 4)
DPI          = 80
MOST_BYTES   = 100_000
NEIGHBOURS   = 2
CYCLE_LINE   = re.compile(r"^cycle\s+(\d+):\s+transistors\s+(\S+)\s+ps,\s+model\s+(\S+)\s+ps\s*$")


class PlotError(RuntimeError):
    pass


# ============================================================================
# Run folders
# ============================================================================

def run_folder(signoff, bench, needed):
    """Newest folder of bench at tt holding every needed file, from a whole run or a sim."""
    signoff = Path(signoff)
    tried = [signoff / "pll" / "spec" / bench / CORNER, signoff / f"pll.sim.{bench}" / "spec" / bench / CORNER]
    complete = [folder for folder in tried if all((folder / name).is_file() for name in ["command.log"] + needed)]
    if not complete:
        raise PlotError(f"no {bench} run at {CORNER} holding {', '.join(['command.log'] + needed)}; tried "
                        + ", ".join(str(folder) for folder in tried))
    folder = max(complete, key=lambda path: (path / "command.log").stat().st_mtime)
    print(f"read {folder}")
    return folder


def figures(folder):
    """Every name = value that the bench printed."""
    values = {}
    for line in (Path(folder) / "command.log").read_text().splitlines():
        match = ngspice.VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, names, folder):
    absent = [name for name in names if name not in values or not np.isfinite(values[name])]
    if absent:
        raise PlotError(f"{folder}/command.log gives no " + ", ".join(absent))
    return [values[name] for name in names]


def loop_parameters(values, folder):
    icp, r, c1, c2, kvco, delay = need(values, ["icp_small_ua", "r_kohm", "c1_pf", "c2_pf", "kvco_lock_mhz_per_v",
                                                "loop_delay_ns"], folder)
    return loopmodel.LoopParameters(icp_a=icp * 1e-6, r_ohm=r * 1e3, c1_f=c1 * 1e-12, c2_f=c2 * 1e-12,
                                    kvco_hz_per_v=kvco * 1e6, n=loop_bench.RATIO, f_ref_hz=loop_bench.F_REF,
                                    delay_s=delay * 1e-9)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size >= MOST_BYTES:
        raise PlotError(f"{path} is {size} bytes, not under {MOST_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def finish(figure, axes, path, xlabel, ylabel, title, legend_at="best", grid="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc=legend_at)
    axes.grid(alpha=0.3, which=grid)
    save(figure, path)


# ============================================================================
# Tuning curves
# ============================================================================

def read_tuning(folder):
    try:
        data = json.loads((Path(folder) / "tuning.json").read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder}/tuning.json: {error}") from None
    names = ["bottom_v", "top_v", "bottom_hz", "top_hz", "shape_band", "shape_v", "shape_hz", "lock_band",
             "points_v", "minus_hz", "nominal_hz", "plus_hz", "vcen_v", "edge_low_v", "edge_high_v",
             "crossing_v"]
    absent = [name for name in names if name not in data]
    if absent:
        raise PlotError(f"{folder}/tuning.json gives no " + ", ".join(absent))
    return {name: np.asarray(value, dtype=float) for name, value in data.items()}


def band_curve(data, band, vctrl):
    """A band's curve as the surveyed band's shape fitted to its own two end points."""
    shape = np.interp(vctrl, data["shape_v"], data["shape_hz"])
    low, high = data["shape_hz"][0], data["shape_hz"][-1]
    bottom, top = data["bottom_hz"][band], data["top_hz"][band]
    return bottom + (top - bottom) * (shape - low) / (high - low)


def plot_bands(data, path):
    lock = int(data["lock_band"])
    bands = [band for band in range(lock - NEIGHBOURS, lock + NEIGHBOURS + 1) if 0 <= band < data["bottom_hz"].size]
    vctrl = np.linspace(float(data["bottom_v"]), float(data["top_v"]), 60)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for band in bands:
        line, = axes.plot(vctrl, band_curve(data, band, vctrl) / 1e9, lw=1.2 if band == lock else 0.8,
                          label=f"band {band}" + (" (lock)" if band == lock else ""))
        axes.plot([data["bottom_v"], data["top_v"]], [data["bottom_hz"][band] / 1e9, data["top_hz"][band] / 1e9],
                  "o", ms=3, color=line.get_color())
    axes.plot(data["points_v"], data["nominal_hz"] / 1e9, "kx", ms=5, label=f"band {lock}, measured")
    crossing_hz = np.interp(data["crossing_v"], data["points_v"], data["nominal_hz"])
    axes.plot([data["crossing_v"]], [crossing_hz / 1e9], "r*", ms=9, label="crossing")
    for index, edge in enumerate((data["edge_low_v"], data["edge_high_v"])):
        axes.axvline(edge, color="0.4", ls="--", lw=0.8, label="window edges" if index == 0 else None)
    axes.axvline(data["vcen_v"], color="0.4", ls=":", lw=0.8, label="VCEN")
    axes.axhline(4.0, color="0.6", lw=0.6)
    finish(figure, axes, path, "VCTRL (V)", "Frequency (GHz)",
           f"Bands at {CORNER}: end points measured, band {int(data['shape_band'])}'s shape between them",
           legend_at="upper left")


def plot_crossing(data, path):
    nominal = data["nominal_hz"]
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, label in (("minus_hz", "tail \u221210 %"), ("plus_hz", "tail +10 %")):
        axes.plot(data["points_v"], 100 * (data[name] / nominal - 1), "o-", ms=4, label=label)
    axes.axhline(0, color="0.6", lw=0.6)
    axes.axvspan(data["edge_low_v"], data["edge_high_v"], color="0.9", label="window")
    axes.axvline(data["vcen_v"], color="0.4", ls=":", lw=0.8, label="VCEN")
    axes.plot([data["crossing_v"]], [0], "r*", ms=9, label="crossing")
    finish(figure, axes, path, "VCTRL (V)", "Frequency change (%)",
           f"Band {int(data['lock_band'])} at {CORNER}: tail current stepped \u00b110 %")


# ============================================================================
# Loop runs
# ============================================================================

def settling_data(folder):
    """Phase error of the loop bench's settling run, the sampled model from
    the same start, and the run's summary, checked against the printed lock time."""
    run = Path(folder) / SETTLE_RUN
    summary = loop_bench.read_settle_summary(run / loop_bench.SETTLE_SUMMARY)
    ref, record = loop_bench.settle_record(run, summary["vdd_v"])
    model = loopmodel.settle_model(summary["loop"], summary["phase_s"], summary["vctrl_error_v"], ref.size)

    lock_us, = need(figures(folder), ["lock_time_us"], folder)
    found_us = loop_bench.lock_time(ref, record) * 1e6
    if abs(found_us - lock_us) > 1e-3:
        raise PlotError(f"{run}/settle.txt gives a lock time of {found_us:.4f} us, the loop bench printed "
                        f"{lock_us:.4f} us")
    static = float(np.mean(record[ref > ref[-1] - loop_bench.STATIC_WINDOW_S]))
    mean = np.convolve(record - static, np.ones(loop_bench.LOCK_AVERAGE) / loop_bench.LOCK_AVERAGE, mode="valid")
    return {"ref": ref, "record": record, "model": model, "static": static, "lock_us": lock_us,
            "mean_ref": ref[loop_bench.LOCK_AVERAGE - 1:], "mean": mean, "summary": summary}


def plot_settling(folder, path):
    data = settling_data(folder)
    ref_us = data["ref"] * 1e6
    distance_mv = data["summary"]["vctrl_error_v"] * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    upper.plot(ref_us, data["record"] * 1e12, ".-", ms=2, lw=0.6, label="transistor PFD and pump")
    upper.plot(ref_us, (data["model"] + data["static"]) * 1e12, "--", lw=1.0,
               label="sampled model, plus the static error")
    upper.set_ylabel("FB minus REF (ps)")
    upper.set_title(f"Settling run at {CORNER}, {data['summary']['phase_s'] * 1e9:.0f} ns and "
                    f"{distance_mv:+.0f} mV from lock", fontsize=9)
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)

    tolerance_ps = loop_bench.LOCK_TOL_S * 1e12
    lower.plot(data["mean_ref"] * 1e6, data["mean"] * 1e12, lw=0.8,
               label=f"{loop_bench.LOCK_AVERAGE}-cycle mean less the static error")
    lower.axhspan(-tolerance_ps, tolerance_ps, color="0.9")
    lower.axvline(data["lock_us"], color="r", lw=0.8, label=f"locked, {data['lock_us']:.3f} us")
    lower.set_ylim(-8 * tolerance_ps, 8 * tolerance_ps)
    finish(figure, lower, path, "Time (us)", "Mean error (ps)", "")


def plot_step(folder, path):
    cycles = []
    for line in (Path(folder) / "command.log").read_text().splitlines():
        match = CYCLE_LINE.match(line.strip())
        if match:
            cycles.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if not cycles or [cycle for cycle, _, _ in cycles] != list(range(len(cycles))):
        raise PlotError(f"{folder}/command.log holds no whole list of cycles")
    cycle, measured, model = (np.array(column) for column in zip(*cycles))
    step_ps = loop_bench.STEP_S * 1e12

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(cycle, measured, "o-", ms=4, label="transistors, paired difference")
    axes.plot(cycle, model, "s--", ms=4, mfc="none", label="sampled model")
    axes.axhline(step_ps, color="0.6", lw=0.6)
    finish(figure, axes, path, "Reference cycle after the step", "FB edge shift (ps)",
           f"Response to a {step_ps:.0f} ps reference step at {CORNER}")


# ============================================================================
# Phase noise
# ============================================================================

SOURCE_LABELS = {"vco": "VCO", "pump": "pump", "r": "filter resistor", "ref": "reference"}


def noise_spectra(folder):
    """Output phase noise (rad^2/Hz) by source from the model bench's noise
    record, checked against the jitter that the bench printed."""
    values = figures(folder)
    params = loop_parameters(values, folder)
    jitter_ps, = need(values, ["jitter_ps"], folder)
    sources = noise.read_sources(Path(folder) / NOISE_RECORD)
    band = sources.pop("band_hz")
    offset = np.geomspace(band[0], band[1], 4000)
    spectra = noise.source_spectra(params, offset, **sources)

    total = loopmodel.integrated_jitter(offset, sum(spectra.values()), params.n * params.f_ref_hz) * 1e12
    if abs(total / jitter_ps - 1) > 0.01:
        raise PlotError(f"noise sources give {total:.4f} ps, the model bench printed {jitter_ps:.4f} ps")
    return offset, spectra, total


def plot_noise(folder, path):
    offset, spectra, jitter_ps = noise_spectra(folder)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, density in spectra.items():
        axes.semilogx(offset, 10 * np.log10(density / 2), lw=1.0, label=SOURCE_LABELS.get(name, name))
    axes.semilogx(offset, 10 * np.log10(sum(spectra.values()) / 2), "k", lw=1.4,
                  label=f"total, {jitter_ps:.3f} ps rms")
    axes.set_ylim(-170, -80)
    finish(figure, axes, path, "Offset from 4 GHz (Hz)", "Phase noise (dBc/Hz)",
           f"Output phase noise by source at {CORNER}, estimates from ISF, .noise and the loop model", grid="both")


# ============================================================================
# Main
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(prog="make_plots.py")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="folder of the signoff runs")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    vco = run_folder(arguments.signoff, "vco", ["tuning.json"])
    loop = run_folder(arguments.signoff, "loop",
                      [f"{SETTLE_RUN}/settle.txt", f"{SETTLE_RUN}/{loop_bench.SETTLE_SUMMARY}"])
    model = run_folder(arguments.signoff, "model", [NOISE_RECORD])

    tuning = read_tuning(vco)
    plot_bands(tuning, out / "tuning_bands.png")
    plot_crossing(tuning, out / "tuning_crossing.png")
    plot_settling(loop, out / "settling.png")
    plot_step(loop, out / "step_response.png")
    plot_noise(model, out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, ngspice.SimulationError, measure.MeasurementError, loop_bench.BenchError,
            noise.NoiseError, ValueError) as error:
        print(f"make_plots failed: {error}", file=sys.stderr)
        sys.exit(1)
