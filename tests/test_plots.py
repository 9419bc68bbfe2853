# ----------------------------------------------------------------------------
# test_plots.py    settling and phase-noise plots from run records
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import loop_bench, loopmodel, measure, noise
from model.loopmodel import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_plots)

LOOP = LoopParameters(icp_a=70e-6, r_ohm=30e3, c1_f=15e-12, c2_f=0.65e-12, kvco_hz_per_v=200e6, n=32,
                      f_ref_hz=125e6, delay_s=1.5e-9)
PUMP_HZ = np.geomspace(1e3, 1e8, 51)
PUMP_A2 = np.full(PUMP_HZ.size, 2e-24)
VCO_DBC = -115.0
CORNER_HZ = 200e3
KELVIN = 300.15
VDD = 1.8
VCEN_V = 0.84
V_LOCK_V = 0.75
STATIC_S = 4.8e-12


def model_folder(tmp_path, pump_a2=PUMP_A2, jitter_scale=1.0):
    """A model run folder with a printed figure list and a noise record."""
    record = tmp_path / make_plots.NOISE_RECORD
    record.parent.mkdir(parents=True)
    noise.write_sources(record, VCO_DBC, CORNER_HZ, PUMP_HZ, pump_a2, KELVIN)
    jitter = noise.jitter_parts(LOOP, VCO_DBC, CORNER_HZ, PUMP_HZ, pump_a2, KELVIN)["total"]
    # The large-signal current is printed 9 % high, as at tt, so a plot that reads it misses the jitter.
    lines = [f"icp_ua = {LOOP.icp_a * 1.09e6:.6g}", f"icp_small_ua = {LOOP.icp_a * 1e6:.6g}", f"r_kohm = {LOOP.r_ohm / 1e3:.6g}",
             f"c1_pf = {LOOP.c1_f * 1e12:.6g}", f"c2_pf = {LOOP.c2_f * 1e12:.6g}",
             f"kvco_lock_mhz_per_v = {LOOP.kvco_hz_per_v / 1e6:.6g}", f"loop_delay_ns = {LOOP.delay_s * 1e9:.6g}",
             f"jitter_ps = {jitter * jitter_scale * 1e12:.6g}"]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path, jitter


# ============================================================================
# Noise record
# ============================================================================

def test_spectra_add_up_to_the_printed_jitter(tmp_path):
    folder, jitter = model_folder(tmp_path)
    offset, spectra, total_ps = make_plots.noise_spectra(folder)
    assert total_ps == pytest.approx(jitter * 1e12, rel=1e-4)
    assert set(spectra) == {"vco", "pump", "r", "ref"}
    assert offset[0] == pytest.approx(noise.JITTER_BAND_HZ[0])
    assert offset[-1] == pytest.approx(noise.JITTER_BAND_HZ[1])

    # the VCO flicker corner lifts the VCO alone, by (1 + corner / f)
    plain = noise.source_spectra(LOOP, offset, VCO_DBC, 0.0, PUMP_HZ, PUMP_A2, KELVIN)
    assert spectra["vco"][0] / plain["vco"][0] == pytest.approx(1 + CORNER_HZ / offset[0], rel=1e-3)
    assert spectra["pump"] == pytest.approx(plain["pump"], rel=1e-3)


def test_doubled_pump_density_doubles_the_pump_source(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    _, single, _ = make_plots.noise_spectra(model_folder(tmp_path / "one")[0])
    _, double, _ = make_plots.noise_spectra(model_folder(tmp_path / "two", pump_a2=2 * PUMP_A2)[0])
    assert double["pump"] == pytest.approx(2 * single["pump"], rel=1e-6)
    assert double["vco"] == pytest.approx(single["vco"], rel=1e-6)


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_jitter_off_by_two_percent_fails(tmp_path, scale):
    folder, _ = model_folder(tmp_path, jitter_scale=scale)
    with pytest.raises(make_plots.PlotError):
        make_plots.noise_spectra(folder)


def test_plot_is_written(tmp_path):
    (tmp_path / "run").mkdir()
    folder, _ = model_folder(tmp_path / "run")
    make_plots.plot_noise(folder, tmp_path / "phase_noise.png")
    size = (tmp_path / "phase_noise.png").stat().st_size
    assert 0 < size < make_plots.MOST_BYTES


# ============================================================================
# Bad records
# ============================================================================

def test_missing_key_fails(tmp_path):
    folder, _ = model_folder(tmp_path)
    record = folder / make_plots.NOISE_RECORD
    record.write_text(record.read_text().replace('"vco_corner_hz"', '"vco_corner"'))
    with pytest.raises(noise.NoiseError, match="vco_corner_hz"):
        make_plots.noise_spectra(folder)


@pytest.mark.parametrize("text", ["", "{\"vco_white_1mhz_dbc\": ", "[1, 2]"])
def test_garbled_record_fails(tmp_path, text):
    folder, _ = model_folder(tmp_path)
    (folder / make_plots.NOISE_RECORD).write_text(text)
    with pytest.raises(noise.NoiseError):
        make_plots.noise_spectra(folder)


def test_absent_record_fails(tmp_path):
    folder, _ = model_folder(tmp_path)
    (folder / make_plots.NOISE_RECORD).unlink()
    with pytest.raises(noise.NoiseError):
        make_plots.noise_spectra(folder)


def test_pump_sweep_short_of_the_band_fails(tmp_path):
    folder, _ = model_folder(tmp_path)
    record = folder / make_plots.NOISE_RECORD
    noise.write_sources(record, VCO_DBC, CORNER_HZ, [1e5, 1e7], [1e-24, 1e-24], KELVIN)
    with pytest.raises(noise.NoiseError):
        make_plots.noise_spectra(folder)


# ============================================================================
# Settling run
# ============================================================================

def clock(edges, vdd=VDD, rise_s=100e-12):
    """Corner points of a clock whose rising edges cross vdd / 2 at the given times."""
    high = loop_bench.PERIOD / 2
    times = np.ravel([[edge - rise_s / 2, edge + rise_s / 2, edge + high - rise_s / 2, edge + high + rise_s / 2]
                      for edge in edges])
    levels = np.tile([0.0, vdd, vdd, 0.0], len(edges))
    return times, levels


def loop_folder(tmp_path, phase_s=loop_bench.SETTLE_PHASE_S, printed_shift_us=0.0):
    """A loop run folder with a printed figure list, a settling table and its summary."""
    run = tmp_path / make_plots.SETTLE_RUN
    run.mkdir(parents=True)
    ref = 2e-9 + loop_bench.PERIOD * np.arange(round(loop_bench.SETTLE_BEFORE.stop_s / loop_bench.PERIOD) - 1)
    model = loopmodel.settle_model(LOOP, loop_bench.SETTLE_PHASE_S, VCEN_V - V_LOCK_V, ref.size)
    fb = ref + model + STATIC_S - loop_bench.SETTLE_PHASE_S + phase_s
    ref_points, fb_points = clock(ref), clock(fb)
    grid = np.union1d(ref_points[0], fb_points[0])
    columns = [grid, np.interp(grid, *ref_points), grid, np.interp(grid, *fb_points), grid, np.full(grid.size, 0.8)]
    np.savetxt(run / "settle.txt", np.column_stack(columns))

    lock_s = loop_bench.lock_time(ref, fb - ref)
    result = {"static_s": STATIC_S, "settle_s": 1e-6, "lock_s": lock_s, "model_s": 1e-6}
    loop_bench.write_settle_summary(run / loop_bench.SETTLE_SUMMARY, VDD, LOOP, VCEN_V, V_LOCK_V, result)
    (tmp_path / "command.log").write_text(f"lock_time_us = {lock_s * 1e6 + printed_shift_us:.6f}\n")
    return tmp_path, model


def test_settling_model_starts_where_the_run_starts(tmp_path):
    folder, model = loop_folder(tmp_path)
    data = make_plots.settling_data(folder)
    assert data["static"] == pytest.approx(STATIC_S, abs=0.01e-12)
    assert np.max(np.abs(data["record"] - data["static"] - data["model"])) < 0.01e-12
    assert data["model"] == pytest.approx(model, abs=1e-16)

    # the run starts above its lock point, so the phase error swings below zero first
    assert data["summary"]["vctrl_error_v"] == pytest.approx(VCEN_V - V_LOCK_V)
    assert np.min(data["model"]) < -0.1e-9
    assert np.abs(data["mean"][-1]) < loop_bench.LOCK_TOL_S


def test_settling_plot_is_written(tmp_path):
    (tmp_path / "run").mkdir()
    folder, _ = loop_folder(tmp_path / "run")
    make_plots.plot_settling(folder, tmp_path / "settling.png")
    size = (tmp_path / "settling.png").stat().st_size
    assert 0 < size < make_plots.MOST_BYTES


@pytest.mark.parametrize("shift_us", [-0.01, 0.01])
def test_settling_lock_time_unlike_the_printed_one_fails(tmp_path, shift_us):
    folder, _ = loop_folder(tmp_path, printed_shift_us=shift_us)
    with pytest.raises(make_plots.PlotError, match="lock time"):
        make_plots.settling_data(folder)


def test_settling_run_from_another_start_fails(tmp_path):
    folder, _ = loop_folder(tmp_path, phase_s=0.5e-9)
    with pytest.raises(loop_bench.BenchError, match="from lock"):
        make_plots.settling_data(folder)


@pytest.mark.parametrize("damage", ["absent", "garbled", "no loop"])
def test_settling_summary_damaged_fails(tmp_path, damage):
    folder, _ = loop_folder(tmp_path)
    summary = folder / make_plots.SETTLE_RUN / loop_bench.SETTLE_SUMMARY
    if damage == "absent":
        summary.unlink()
    elif damage == "garbled":
        summary.write_text(summary.read_text()[:40])
    else:
        summary.write_text(summary.read_text().replace('"loop"', '"filter"'))
    with pytest.raises(loop_bench.BenchError):
        make_plots.settling_data(folder)


def test_settling_table_absent_fails(tmp_path):
    folder, _ = loop_folder(tmp_path)
    (folder / make_plots.SETTLE_RUN / "settle.txt").unlink()
    with pytest.raises(OSError):
        make_plots.settling_data(folder)
