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

def clock(duties, period=PERIOD, edge=EDGE, vdd=VDD, step=STEP, delay=0.0):
    """A clock with linear edges whose k-th period is high for duties[k] of it at vdd / 2."""
    times, levels = [], []
    for index, duty in enumerate(duties):
        start = delay + index * period
        fall = start + duty * period
        times += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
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


def plain_rc(time, value, rc, start):
    """First-order RC response, one step at a time, exact for a straight line between points."""
    out = np.empty(value.size)
    out[0] = start
    for index in range(1, value.size):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / rc)
        slope = (value[index] - value[index - 1]) / step
        out[index] = value[index] - slope * rc + (out[index - 1] - value[index - 1] + slope * rc) * decay
    return out


class Scan:
    """A record of the bench: clocks held, then scanned up until the monitor flips and back until it flips.

    The scan is in parts of CLKP's duty, CLKN the other way, about a common duty. Each average is an RC of
    its clock, and the monitor compares their difference, over 2 VDD and averaged over one clock period,
    with threshold + hysteresis when low and threshold - hysteresis when high, at each rising edge of its
    clock. So the answer is threshold + common.
    """

    def __init__(self, threshold=0.002, hysteresis=0.0015, common=0.001, rc=(20e-9, 20.4e-9), tick=2e-9,
                 late=0.6e-9, hold=8e-9, start=0.015, rate=0.05e-2 / 1e-9, lead=0.011, kick=1e-3):
        self.__dict__.update(threshold=threshold, hysteresis=hysteresis, common=common, rc=rc, tick=tick,
                             late=late, hold=hold, start=start, rate=rate, lead=lead, kick=kick)
        up = self.build(None, hold + 60e-9)
        turn = up["rise"] + 20e-12
        full = self.build(turn, hold + 120e-9)
        self.data = self.build(turn, full["fall"] + 2e-9)
        self.turn = turn

    def part(self, moment, turn):
        """CLKP's duty less half less the common duty, at moment."""
        if moment < self.hold:
            return None
        if turn is None or moment < turn:
            return self.lead - self.start + self.rate * (moment - self.hold)
        peak = self.lead - self.start + self.rate * (turn - self.hold)
        return peak - 2 * self.lead - self.rate * (moment - turn)

    def build(self, turn, stop):
        count = int(stop / PERIOD) + 1
        parts = [self.part((index + 0.5) * PERIOD, turn) for index in range(count)]
        held = [part is None for part in parts]
        parts = [0.0 if part is None else part for part in parts]
        time, clkp = clock([0.5 + self.common + part for part in parts])
        _, clkn = clock([0.5 + self.common - part for part in parts], delay=PERIOD / 2)
        still = np.interp(time, (np.arange(count) + 0.5) * PERIOD, held) > 0.5
        clkp[still], clkn[still] = VDD * (0.5 - self.start), VDD * (0.5 + self.start)
        avp = plain_rc(time, clkp, self.rc[0], VDD * (0.5 - self.start))
        avn = plain_rc(time, clkn, self.rc[1], VDD * (0.5 + self.start))

        edges = np.arange(1e-9, time[-1] - 1e-9, self.tick)
        high = 0.45 * self.tick
        corners = [[edge - 50e-12, edge + 50e-12, edge + high, edge + high + 0.1e-9] for edge in edges]
        ck = np.interp(time, np.ravel(corners), np.tile([0.0, VDD, VDD, 0.0], edges.size))

        # The monitor sees the averages' difference over one clock period, without its own kicks.
        seen = np.array([np.mean(np.interp(edge + np.linspace(-PERIOD / 2, PERIOD / 2, 51), time, avp - avn))
                         for edge in edges]) / (2 * VDD)
        high, changes = False, []
        for edge, value in zip(edges, seen):
            if high != (value > self.threshold + (-self.hysteresis if high else self.hysteresis)):
                high = not high
                changes.append(edge + self.late)
        rises, falls = changes[0::2], changes[1::2]
        levels = np.zeros(time.size)
        for up_at, down_at in zip(rises, falls + [time[-1] + 1e-9]):
            levels = np.maximum(levels, flag(time, up_at, down_at))
        kicks = self.kick * (ck > VDD / 2)
        data = {"time": time, "clkp": clkp, "clkn": clkn, "duty_hi": levels, "vdd": np.full(time.size, VDD),
                "avp": avp + kicks, "avn": avn + kicks, "ck": ck,
                "rise": rises[0] if rises else None, "fall": falls[-1] if falls else None}
        return data

    def record(self):
        return {name: self.data[name] for name in duty_post.NAMES}


def write_record(folder, data):
    rows = np.column_stack([data[name] for name in duty_post.NAMES])
    path = folder / duty_post.RECORD
    with path.open("w") as handle:
        handle.write(" " + " ".join(duty_post.HEADER) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")
    return path


@pytest.fixture(scope="module")
def scan():
    return Scan()


# ============================================================================
# Cycle by cycle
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
    assert duty == pytest.approx(duties[1:-1], abs=1e-6)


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


def test_mean_of_a_clock_with_even_edges_is_its_duty():
    time, value = clock([0.3, 0.4, 0.55, 0.6, 0.45])
    centres, mean = duty_post.cycle_mean(time, value, VDD / 2)
    assert mean / VDD == pytest.approx([0.4, 0.55, 0.6], abs=1e-6)


def test_turn_is_the_first_flip_of_the_flag(scan):
    data = scan.record()
    live = duty_post.scan_start(data)
    turn, sense = duty_post.flag_turn(data, live)
    assert sense == 1 and turn == pytest.approx(scan.turn, abs=2e-9)
    data["duty_hi"] = VDD - data["duty_hi"]
    assert duty_post.flag_turn(data, live)[1] == -1


def test_turn_needs_a_flip(scan):
    data = scan.record()
    data["duty_hi"] = np.zeros(data["time"].size)
    with pytest.raises(MeasurementError, match="never flips"):
        duty_post.flag_turn(data, duty_post.scan_start(data))


def test_a_flip_while_the_buffer_settles_fails(scan):
    data = scan.record()
    live = duty_post.scan_start(data)
    early = (data["time"] > live + 2e-9) & (data["time"] < live + 3e-9)
    data["duty_hi"] = np.where(early, VDD - data["duty_hi"], data["duty_hi"])
    with pytest.raises(MeasurementError, match="ring"):
        duty_post.flip_error(data)


# ============================================================================
# The averages
# ============================================================================

def test_rc_response_matches_one_step_at_a_time():
    rng = np.random.default_rng(1)
    value = np.cumsum(rng.normal(size=9000)) * 1e-3
    time = np.arange(value.size) * 25e-12
    expected = plain_rc(time, value, 20e-9, 0.3)
    assert duty_post.rc_response(value, 25e-12, 20e-9, 0.3) == pytest.approx(expected, abs=1e-12)


def test_rc_response_lags_a_ramp_by_its_rc():
    time = np.arange(20000) * 25e-12
    response = duty_post.rc_response(1e6 * time, 25e-12, 20e-9, 0.0)
    assert 1e6 * time[-1] - response[-1] == pytest.approx(1e6 * 20e-9, rel=1e-6)


def test_golden_finds_a_minimum():
    assert duty_post.golden(lambda x: (x - 0.3) ** 2, 0.0, 1.0, 1e-9) == pytest.approx(0.3, abs=1e-8)


def test_fit_finds_the_rc_and_offset():
    time = np.arange(12000) * 25e-12
    clock_value = 0.9 + 0.1 * np.sin(2 * np.pi * time / 60e-9) + 0.05 * (time > 100e-9)
    probe = plain_rc(time, clock_value + 2e-3, 22e-9, 0.9) + 1e-3 * (np.arange(time.size) % 80 < 36)
    rc, offset, rms = duty_post.fit_average(clock_value, probe, 80)
    # the kicks' mean over a clock joins the offset
    assert (rc, offset) == (pytest.approx(22e-9, rel=1e-3), pytest.approx(2e-3 + 1e-3 * 36 / 80, abs=2e-5))
    assert rms < 5e-5


# ============================================================================
# Whole record
# ============================================================================

def test_known_answer_with_a_fine_clock():
    # A 0.5 ns clock leaves 0.05 % per ns x 0.25 ns of quantisation.
    data = Scan(tick=0.5e-9, late=0.3e-9).record()
    error, sides, common, found = duty_post.flip_error(data)
    assert error == pytest.approx(100 * (0.002 + 0.001), abs=0.015)
    assert common == pytest.approx(0.1, abs=0.005)
    assert sides == [pytest.approx(100 * (0.0035 + 0.001), abs=0.03), pytest.approx(100 * (0.0005 + 0.001), abs=0.03)]
    # on a short scan the fit trades some RC for offset, which the two flips' mean cancels
    assert found["fits"]["p"][0] == pytest.approx(20e-9, rel=0.02)
    assert found["fits"]["n"][0] == pytest.approx(20.4e-9, rel=0.02)


def test_known_answer_at_the_bench_clock(scan):
    error, sides, common, found = duty_post.flip_error(scan.record())
    assert error == pytest.approx(0.3, abs=0.05 + 0.005)
    assert found["sense"] == 1
    assert found["turn"] == pytest.approx(scan.turn, abs=duty_post.SLACK)


@pytest.mark.parametrize("threshold, common", [(-0.006, 0.004), (0.0, -0.003), (0.009, 0.0)])
def test_error_follows_threshold_and_common(threshold, common):
    error, _, found_common, _ = duty_post.flip_error(Scan(threshold=threshold, common=common, tick=0.5e-9,
                                                          late=0.3e-9).record())
    assert error == pytest.approx(100 * (threshold + common), abs=0.015)
    assert found_common == pytest.approx(100 * common, abs=0.005)


def test_error_is_within_the_quantisation_at_the_bench_clock():
    # a decision every 2 ns at 0.05 % per ns leaves the mean of the flips within 0.05 %
    for threshold in np.linspace(-0.004, 0.004, 5):
        error, _, _, _ = duty_post.flip_error(Scan(threshold=threshold, common=0.0).record())
        assert abs(error - 100 * threshold) < 0.05 + 0.005


def test_a_probe_that_does_not_follow_its_clock_fails(scan):
    data = scan.record()
    data["avp"] = data["avp"] + 5e-3 * np.sin(2 * np.pi * data["time"] / 15e-9)
    with pytest.raises(MeasurementError, match="departs"):
        duty_post.flip_error(data)


def test_a_flag_that_never_flips_back_fails(scan):
    data = scan.record()
    data["duty_hi"] = np.where(data["time"] > scan.turn - 0.2e-9, VDD, data["duty_hi"])
    with pytest.raises(MeasurementError):
        duty_post.flip_error(data)


def test_a_flag_that_never_flips_fails(scan):
    data = scan.record()
    data["duty_hi"] = np.zeros(data["time"].size)
    with pytest.raises(MeasurementError, match="never flips"):
        duty_post.flip_error(data)


def test_a_flip_that_no_decision_explains_is_not_taken(scan):
    data = scan.record()
    quiet = (data["time"] > scan.turn - 4.5e-9) & (data["time"] < scan.turn)
    data["ck"] = np.where(quiet, 0.0, data["ck"])
    with pytest.raises(MeasurementError, match="never rises"):
        duty_post.flip_error(data)


def test_a_scan_too_soon_for_the_probes_fails():
    with pytest.raises(MeasurementError, match="too soon"):
        duty_post.flip_error(Scan(hold=2e-9).record())


# ============================================================================
# Files and the post script
# ============================================================================

def test_record_round_trip(tmp_path, scan):
    data = scan.record()
    read = duty_post.read_record(write_record(tmp_path, data))
    assert read["clkp"] == pytest.approx(data["clkp"], abs=1e-9)
    assert read["ck"] == pytest.approx(data["ck"], abs=1e-9)
    assert read["vdd"][0] == pytest.approx(VDD)


BAD_FILES = ["duty_header.txt", "duty_short_row.txt", "duty_nan.txt", "duty_error_text.txt", "duty_backwards.txt",
             "duty_absent.txt"]


@pytest.mark.parametrize("name", BAD_FILES)
def test_record_rejects_bad_files(name):
    with pytest.raises(MeasurementError):
        duty_post.read_record(CASES / name)


def test_post_prints_the_error(tmp_path, monkeypatch, capsys, scan):
    write_record(tmp_path, scan.record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert duty_post.main() == 0
    printed = capsys.readouterr().out
    value = float(printed.split("error_pct = ")[1])
    assert value == pytest.approx(0.3, abs=0.055)
    assert float(printed.split("high for ")[1].split()[0]) == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("damage", ["missing", "never_flips", "garbled"])
def test_post_fails_without_a_figure(tmp_path, monkeypatch, capsys, scan, damage):
    data = scan.record()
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
