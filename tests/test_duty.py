# ----------------------------------------------------------------------------
# test_duty.py    duty monitor post-processing
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import duty_post
from model.measure import MeasurementError

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
EDGE   = 20e-12
STEP   = 5e-12
VDD    = 1.8


# ============================================================================
# Synthetic records
# ============================================================================

def clock(duties, period=PERIOD, edge=EDGE, vdd=VDD, step=STEP):
    """A clock with linear edges whose k-th period is high for duties[k] of it at vdd / 2."""
    times, levels = [], []
    for index, duty in enumerate(duties):
        start = index * period
        times += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, len(duties) * period, step)
    return time, np.interp(time, times, levels)


def sweep(count=1600, low=0.46, high=0.54):
    """Duty of each period for a sweep from low to high and back, taken at the period's centre."""
    half = count * PERIOD / 2
    centres = (np.arange(count) + 0.5) * PERIOD
    up = low + (high - low) * centres / half
    down = high - (high - low) * (centres - half) / half
    return np.where(centres < half, up, down), half


def flag(time, rise_at, fall_at, edge=100e-12, vdd=VDD):
    """DUTY_HI rising at rise_at and falling at fall_at, crossing vdd / 2 there."""
    points = [0.0, rise_at - edge / 2, rise_at + edge / 2, fall_at - edge / 2, fall_at + edge / 2, time[-1]]
    return np.interp(time, points, [0.0, 0.0, vdd, vdd, 0.0, 0.0])


def record(up_duty, down_duty, count=1600, low=0.46, high=0.54, down_first=False, common=0.0):
    """A whole bench record whose flag flips at the given duties of the up and down sweeps.

    CLKN is high for the rest of each period plus twice common, so the pair is high for common more than half.
    """
    duties, half = sweep(count, low, high)
    rate = (high - low) / half
    if down_first:
        duties = low + high - duties
    time, clkp = clock(duties)
    _, clkn = clock(1 - duties + 2 * common)
    clkn = np.roll(clkn, int(round(duties[0] * PERIOD / STEP)))
    if down_first:
        level = VDD - flag(time, (high - down_duty) / rate, half + (up_duty - low) / rate)
    else:
        level = flag(time, (up_duty - low) / rate, half + (high - down_duty) / rate)
    return {"time": time, "clkp": clkp, "clkn": clkn, "duty_hi": level, "vdd": np.full(time.size, VDD)}


def write_record(folder, data):
    rows = np.column_stack([data["time"], data["clkp"], data["clkn"], data["duty_hi"], data["vdd"]])
    path = folder / duty_post.RECORD
    with path.open("w") as handle:
        handle.write(" " + " ".join(duty_post.HEADER) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")
    return path


# ============================================================================
# Cycle-by-cycle duty
# ============================================================================

def test_duty_of_a_known_clock():
    time, value = clock([0.3] * 20)
    centres, duty = duty_post.cycle_duty(time, value, VDD / 2)
    assert duty == pytest.approx(0.3, abs=1e-6)
    assert np.diff(centres) == pytest.approx(PERIOD, rel=1e-6)


def test_duty_follows_each_period():
    duties = [0.4, 0.45, 0.5, 0.55, 0.6, 0.5]
    time, value = clock(duties)
    centres, duty = duty_post.cycle_duty(time, value, VDD / 2)
    assert duty == pytest.approx(duties[:-1], abs=1e-6)


def test_duty_of_an_inverted_clock_is_the_complement():
    time, value = clock([0.3] * 20)
    centres, duty = duty_post.cycle_duty(time, VDD - value, VDD / 2)
    assert duty == pytest.approx(0.7, abs=1e-6)


def test_duty_rejects_a_glitch():
    time, value = clock([0.3] * 10)
    glitch = (time > 3 * PERIOD + 0.1 * PERIOD) & (time < 3 * PERIOD + 0.15 * PERIOD)
    value[glitch] = 0.0
    with pytest.raises(MeasurementError):
        duty_post.cycle_duty(time, value, VDD / 2)


def test_duty_rejects_a_flat_line():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(MeasurementError):
        duty_post.cycle_duty(time, np.full(time.size, VDD), VDD / 2)


# ============================================================================
# Duty at a moment and the flips
# ============================================================================

def test_duty_at_a_moment_of_a_ramp():
    centres = np.arange(400) * PERIOD
    duty = 0.45 + 1e6 * centres
    assert duty_post.duty_at(centres, duty, 50e-9) == pytest.approx(0.5, abs=1e-9)


def test_duty_at_needs_cycles_on_both_sides():
    centres = np.arange(400) * PERIOD
    with pytest.raises(MeasurementError):
        duty_post.duty_at(centres, 0.5 + 0 * centres, 10e-9)
    with pytest.raises(MeasurementError):
        duty_post.duty_at(centres, 0.5 + 0 * centres, 95e-9)


def test_turn_of_a_sweep():
    duties, half = sweep()
    centres = (np.arange(duties.size) + 0.5) * PERIOD
    turn, sense = duty_post.turn_time(centres, duties)
    assert (turn, sense) == (pytest.approx(half, abs=20 * PERIOD), 1)
    turn, sense = duty_post.turn_time(centres, 1 - duties)
    assert (turn, sense) == (pytest.approx(half, abs=20 * PERIOD), -1)


def test_turn_needs_a_turn():
    centres = (np.arange(800) + 0.5) * PERIOD
    with pytest.raises(MeasurementError):
        duty_post.turn_time(centres, 0.45 + 1e5 * centres)


def test_flip_times_in_order():
    time = np.arange(0.0, 400e-9, 50e-12)
    up, down = duty_post.flip_times(time, flag(time, 120e-9, 310e-9), VDD / 2, 200e-9)
    assert (up, down) == (pytest.approx(120e-9, abs=1e-12), pytest.approx(310e-9, abs=1e-12))


def test_flip_times_take_the_last_flip_of_each_sweep():
    time = np.arange(0.0, 400e-9, 50e-12)
    chatter = np.maximum(flag(time, 100e-9, 104e-9), flag(time, 120e-9, 310e-9))
    up, down = duty_post.flip_times(time, chatter, VDD / 2, 200e-9)
    assert up == pytest.approx(120e-9, abs=1e-12)


def test_flip_times_reject_a_flag_that_never_flips():
    time = np.arange(0.0, 400e-9, 50e-12)
    with pytest.raises(MeasurementError):
        duty_post.flip_times(time, np.zeros(time.size), VDD / 2, 200e-9)
    with pytest.raises(MeasurementError):
        duty_post.flip_times(time, np.full(time.size, VDD), VDD / 2, 200e-9)


def test_flip_times_of_a_down_sweep_first():
    time = np.arange(0.0, 400e-9, 50e-12)
    down, up = duty_post.flip_times(time, VDD - flag(time, 120e-9, 310e-9), VDD / 2, 200e-9, sense=-1)
    assert (down, up) == (pytest.approx(120e-9, abs=1e-12), pytest.approx(310e-9, abs=1e-12))


def test_flip_times_reject_a_flag_high_at_the_end():
    time = np.arange(0.0, 400e-9, 50e-12)
    stuck = np.maximum(flag(time, 120e-9, 310e-9), flag(time, 350e-9, 500e-9))
    with pytest.raises(MeasurementError):
        duty_post.flip_times(time, stuck, VDD / 2, 200e-9)


# ============================================================================
# Whole record
# ============================================================================

def test_error_of_a_centred_monitor_with_lag():
    error, up, down, _ = duty_post.flip_error(record(0.51, 0.49))
    assert error == pytest.approx(0.0, abs=0.01)
    assert (up, down) == (pytest.approx(1.0, abs=0.01), pytest.approx(-1.0, abs=0.01))


@pytest.mark.parametrize("up_duty, down_duty", [(0.52, 0.505), (0.505, 0.52)])
def test_error_is_the_mean_of_both_sweeps(up_duty, down_duty):
    error, up, down, _ = duty_post.flip_error(record(up_duty, down_duty))
    assert error == pytest.approx(1.25, abs=0.01)
    assert (up, down) == (pytest.approx(100 * up_duty - 50, abs=0.01), pytest.approx(100 * down_duty - 50, abs=0.01))


@pytest.mark.parametrize("up_duty, down_duty", [(0.52, 0.505), (0.505, 0.52)])
def test_error_of_a_sweep_down_first(up_duty, down_duty):
    error, up, down, _ = duty_post.flip_error(record(up_duty, down_duty, down_first=True))
    assert error == pytest.approx(1.25, abs=0.01)
    assert (up, down) == (pytest.approx(100 * up_duty - 50, abs=0.01), pytest.approx(100 * down_duty - 50, abs=0.01))


def test_error_below_half_is_negative():
    error, _, _, _ = duty_post.flip_error(record(0.488, 0.478))
    assert error == pytest.approx(-1.7, abs=0.01)


@pytest.mark.parametrize("common", [0.0, 0.02, -0.015])
def test_pair_error_reads_the_common_part(common):
    data = record(0.52, 0.505, common=common)
    _, _, _, flips = duty_post.flip_error(data)
    assert duty_post.pair_error(data, flips) == pytest.approx(100 * common, abs=0.01)


def test_error_rejects_a_flip_at_the_turn_of_the_sweep():
    with pytest.raises(MeasurementError):
        duty_post.flip_error(record(0.539, 0.50))


def test_error_rejects_a_flip_at_the_start_of_the_sweep():
    with pytest.raises(MeasurementError):
        duty_post.flip_error(record(0.4601, 0.47))


# ============================================================================
# Files and the post script
# ============================================================================

def test_record_round_trip(tmp_path):
    data = record(0.51, 0.49)
    read = duty_post.read_record(write_record(tmp_path, data))
    assert read["clkp"] == pytest.approx(data["clkp"], abs=1e-9)
    assert read["vdd"][0] == pytest.approx(VDD)


BAD_FILES = ["duty_header.txt", "duty_short_row.txt", "duty_nan.txt", "duty_error_text.txt", "duty_backwards.txt",
             "duty_absent.txt"]


@pytest.mark.parametrize("name", BAD_FILES)
def test_record_rejects_bad_files(name):
    with pytest.raises(MeasurementError):
        duty_post.read_record(CASES / name)


def test_post_prints_the_error(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, record(0.52, 0.505))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert duty_post.main() == 0
    printed = capsys.readouterr().out
    assert "error_pct = 1.25" in printed
    assert "+0.000 %" in printed


@pytest.mark.parametrize("damage", ["missing", "never_flips", "garbled"])
def test_post_fails_without_a_figure(tmp_path, monkeypatch, capsys, damage):
    data = record(0.51, 0.49)
    if damage == "never_flips":
        data["duty_hi"] = np.zeros(data["time"].size)
    if damage != "missing":
        path = write_record(tmp_path, data)
    if damage == "garbled":
        text = path.read_text().split("\n")
        text[500] = "1.0e-9 0.9 garbage 1.8"
        path.write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert duty_post.main() != 0
    assert "error_pct" not in capsys.readouterr().out


# ============================================================================
# Resolution at the bench's sweep rate
# ============================================================================

@pytest.mark.parametrize("late_up, late_down", [(0.0, 1.9e-9), (1.9e-9, 0.0), (1.0e-9, 1.0e-9)])
def test_error_resolves_two_tenths_of_a_percent_at_the_bench_rate(late_up, late_down):
    # 1000 periods sweep +-11 % out and back, as the bench does at ss in
    # 2 x 125 ns, and each flip may land up to one monitor clock late
    low, high, count = 0.39, 0.61, 1000
    data = record(0.512, 0.488, count=count, low=low, high=high)
    rate = (high - low) / (count * PERIOD / 2)
    half = count * PERIOD / 2
    up_at = (0.512 - low) / rate + late_up
    down_at = half + (high - 0.488) / rate + late_down
    data["duty_hi"] = flag(data["time"], up_at, down_at)
    error, _, _, _ = duty_post.flip_error(data)
    assert abs(error) < 0.2
    assert error == pytest.approx(50 * rate * (late_up - late_down), abs=0.005)


def test_error_rejects_a_flip_too_near_the_end_of_the_record():
    data = record(0.51, 0.49, count=800, low=0.473, high=0.527)
    end = data["time"][-1]
    data["duty_hi"] = flag(data["time"], 40e-9, end - 5e-9)
    with pytest.raises(MeasurementError):
        duty_post.flip_error(data)
