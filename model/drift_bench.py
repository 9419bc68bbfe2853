# ----------------------------------------------------------------------------
# drift_bench.py    trim frozen over temperature, flags and output clock
# ----------------------------------------------------------------------------

import resource
import sys

import numpy as np

from model import measure, ngspice, tuning, vco_bench
from model.divider_bench import duty_and_edges

OTHER_TEMP   = {"ss": -40.0, "ss_cold": 125.0}
SURVEY_BANDS = (0, 8, 16, 24, 31)
SWING_SHARE  = 0.90
DUTY_LIMITS  = (0.40, 0.60)
CLOCK_WINDOW = 2.5e-9


class BenchError(RuntimeError):
    pass


# ============================================================================
# Measurements
# ============================================================================

def nearest_band(bands, frequencies, target):
    """Band whose frequency, interpolated in log frequency over the surveyed bands, is nearest target."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.ndim != 1 or bands.size < 2 or bands.shape != frequencies.shape:
        raise BenchError("need two or more surveyed bands with a frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0) or np.any(np.diff(bands) <= 0):
        raise BenchError("surveyed bands must rise and their frequencies be positive")
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("frequency must fall as the band code rises")
    every = np.arange(int(bands[0]), int(bands[-1]) + 1)
    log_f = np.interp(every, bands, np.log(frequencies))
    return int(every[np.argmin(np.abs(log_f - np.log(target)))])


def clock_quality(time, clkp, clkn, vdd, frequency, start):
    """1 when CLKP and CLKN both swing over 90 % of VDD at the tank's frequency with 40 to 60 % duty."""
    if not vdd > 0 or not frequency > 0:
        raise BenchError("supply and frequency must be positive")
    time = np.asarray(time, dtype=float)
    figures = {}
    good = True
    for name, value in (("clkp", clkp), ("clkn", clkn)):
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise BenchError(f"{name}: record garbled")
        inside = time >= start
        swing = float(np.ptp(value[inside])) / vdd
        try:
            duty, _, _ = duty_and_edges(time, value, 0.0, vdd, start)
            running = measure.frequency(time, value, vdd / 2, start=start)
        except measure.MeasurementError:
            duty, running = float("nan"), 0.0
        figures[f"{name}_swing"] = swing
        figures[f"{name}_duty"] = duty
        good &= (swing > SWING_SHARE and DUTY_LIMITS[0] <= duty <= DUTY_LIMITS[1]
                 and abs(running / frequency - 1) < 0.01)
    figures["clock_ok"] = float(good)
    return figures


# ============================================================================
# Bench
# ============================================================================

def bench(corner, folder):
    if corner.name not in OTHER_TEMP:
        raise BenchError(f"drift bench runs at {', '.join(OTHER_TEMP)}, not at {corner.name}")
    other = OTHER_TEMP[corner.name]
    figures = vco_bench.Figures()
    bias = vco_bench.operating_point(corner, folder)
    figures.update(**{f"ib_{name}_ua": 1e6 * bias[f"ib_{name}"] for name in vco_bench.BIAS_OUTPUTS})
    vcen = bias["vcen_op"]

    # band nearest 4 GHz at VCEN at the other temperature
    jobs = []
    for band in SURVEY_BANDS:
        stop = vco_bench.START + vco_bench.MEASURE
        text = vco_bench.deck(corner, band, [(0.0, vcen)], [(0.0, 0.0)], stop, vco_bench.TRIM_STEPS,
                              temperature=other)
        jobs.append((folder / "survey" / f"band{band:02d}", text, stop, [(vco_bench.START, stop)]))
    survey = [row[0][0] for row in vco_bench._run(jobs)]
    band = nearest_band(SURVEY_BANDS, survey, vco_bench.F_TARGET)
    figures.update(other_temp_c=other, band=band)

    # trim found at the other temperature, then frozen at this one
    code, readings = vco_bench.search_trim(corner, folder / "trim_other", band, vcen, temperature=other)
    frozen = vco_bench.read_trim(corner, folder / "frozen", band, vcen, code, clock=True)
    high, low = vco_bench.comparator_flags(frozen, corner.vdd)
    figures.update(trim_code=code, other_amplitude_v=readings[code]["amplitude_v"],
                   other_tail_ma=1e3 * readings[code]["tail_a"],
                   amplitude_v=frozen["amplitude_v"], tail_ma=1e3 * frozen["tail_a"],
                   amplitude_error_pct=100 * (frozen["amplitude_v"] / tuning.amplitude_target(corner.vdd) - 1),
                   amp_hi=float(high), amp_lo=float(low), flagged=float(high or low))

    table = frozen["table"]
    clock = clock_quality(table["time"], table["clkp"], table["clkn"], corner.vdd, frozen["frequency_hz"],
                          table["time"][-1] - CLOCK_WINDOW)
    figures.update(**clock)
    return figures


def main():
    corner = ngspice.corner()
    try:
        bench(corner, corner.folder / "drift")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, tuning.TuningError, vco_bench.BenchError,
            BenchError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
