# ----------------------------------------------------------------------------
# trim_study.py    trim range over the coil's Q, at one corner (make trim_study)
# ----------------------------------------------------------------------------
"""The lock band's trim as the logic finds it, for a coil of Q 9, 11 and 13.

Each coil runs the oscillator bench's own steps in order: operating point,
centre-band search, window, band choice and the ranged lock-band search, then
one code beside the lock code for the amplitude per LSB. The coil's loss is set
by PLL_COIL_Q (vco_bench.coil_line). Prints, for each Q, the range (-1, 0, +1
for 0.5, 1.0, 1.5 of the tail and pump references), the code, its margin to each
end, the amplitude against its target and one LSB in % of the amplitude.
"""

import os
import resource
import sys
from pathlib import Path

from model import ngspice, tuning, vco_bench

COILS = (9, 11, 13)


def one_coil(corner, folder, q):
    os.environ[vco_bench.COIL_Q_ENV] = str(q)
    vcen_op = vco_bench.operating_point(corner, folder)["vcen_op"]
    centre_code, _ = vco_bench.search_trim(corner, folder / "trim_centre", vco_bench.CENTRE_BAND, vcen_op)
    window = vco_bench._window(corner, folder / "band", tuning.amplitude_target(corner.vdd), vcen_op)
    vcen = window["vcen_v"]
    guess = vco_bench.survey_band(corner, folder / "band", vcen, centre_code)
    band = int(vco_bench.choose_band(corner, folder / "band", vcen, centre_code, guess)["band"])
    word, readings = vco_bench.search_trim(corner, folder / "trim_lock", band, vcen, ranged=True)
    code = ngspice.trim_code(word)
    neighbour = word + 1 if code < vco_bench.CODES - 1 else word - 1
    if neighbour not in readings:
        readings[neighbour] = vco_bench.read_trim(corner, folder / "trim_lock", band, vcen, neighbour,
                                                  divider_reset=True)
    amplitude = readings[word]["amplitude_v"]
    unit = abs(readings[neighbour]["amplitude_v"] - amplitude)
    return {"lock_band": band, "centre_code": centre_code, "range": ngspice.trim_range(word), "code": code,
            "margin_low": code, "margin_high": vco_bench.CODES - 1 - code,
            "amplitude_error_pct": 100.0 * (amplitude / tuning.amplitude_target(corner.vdd) - 1.0),
            "lsb_pct": 100.0 * unit / amplitude}


def main():
    corner = ngspice.corner()
    try:
        for q in COILS:
            figures = one_coil(corner, Path(corner.folder) / f"q{q}", q)
            for name, value in figures.items():
                print(f"q{q}_{name} = {value:.6g}", flush=True)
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
