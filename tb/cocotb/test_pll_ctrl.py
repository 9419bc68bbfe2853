# ----------------------------------------------------------------------------
# test_pll_ctrl.py    cases of pll_ctrl against the analog model
# ----------------------------------------------------------------------------

from dataclasses import replace

import cocotb
from cocotb.triggers import Timer

from harness import (AUTO_RECAL, BAND, COUNT_HI, COUNT_LO, CTRL, DONE, ENABLE, FAILED, LOCKED, LOSS, MANUAL,
                     RANGE_HI, RANGE_LO, RESTART, STATUS, TRIM, TRIMSTAT, WINDOW, Harness, corner, level, now)
from model.logic_model import F_REF_HZ, N_DIVIDE, RAIL_MARGIN

CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
CAL_LIMIT = 40e-6


def at_null(table, band):
    """Table whose band (a fraction allowed) gives 4 GHz at VCEN."""
    low = min(int(band), 30)
    share = band - low
    frequency = table.band_frequency(low) ** (1 - share) * table.band_frequency(low + 1) ** share
    return replace(table, lock_band_ghz=table.lock_band_ghz * N_DIVIDE * F_REF_HZ / frequency)


def searched(table):
    """Band that the logic's search reaches on the table."""
    return table.band_search()[0]


async def wait_us(value):
    await Timer(round(value * 1000), unit="ns")


def amplitude_in_band(model):
    """Amplitude inside the window bench's thresholds of the corner."""
    return model.corner.in_amplitude_band(model.amplitude())


async def locked_bench(dut, table_name="tt", control=ENABLE):
    bench = Harness(dut, corner(table_name))
    await bench.start()
    took = await bench.calibrate(control)
    assert took is not None, "calibration neither done nor failed in 60 us"
    assert await bench.wait_status(LOCKED, 3 * WINDOW) is not None, "not locked within three lock windows"
    return bench


# ============================================================================
# Calibration and lock
# ============================================================================

@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize(name=CORNERS)
async def calibration_and_lock(dut, name):
    # Besides the logic's own checks, the logic on the model must end where the
    # transistors do: the oscillator bench's lock band, and its trim code
    # (trim_lock_code, found under the logic's conditions) within one code.
    table = corner(name)
    bench = Harness(dut, table)
    await bench.start()
    took = await bench.calibrate()
    assert took is not None, "calibration neither done nor failed in 60 us"
    status = await bench.status()
    band = await bench.read(BAND)
    found_trim = await bench.read(TRIM)
    locked = await bench.wait_status(LOCKED, 3 * WINDOW)
    trim = await bench.read(TRIM)
    margin = min(abs(offset) for _, _, offset in bench.decisions)
    amp_slope, amp_offset = table.amp_law
    dut._log.info("%s: band %d (vco bench %d), trim %d at calibration (vco bench %d), %d in lock, calibration "
                  "%.1f us, STATUS %#04x, %d window reads, smallest lock point offset %.1f mV, amplitude "
                  "%.3f mV x (code + %.2f), AMP %+.2f / %+.2f %%", name, band, table.lock_band, found_trim,
                  table.trim_lock_code, trim, took * 1e6, status, len(bench.decisions), margin * 1e3, amp_slope * 1e3,
                  amp_offset, table.amp_lo_pct, table.amp_hi_pct)

    # every check is made, so that one failure does not hide another
    problems = []
    if not status & DONE or status & FAILED:
        problems.append(f"STATUS {status:#04x} after calibration")
    if took >= CAL_LIMIT:
        problems.append(f"calibration took {took * 1e6:.1f} us")
    if band != searched(table):
        problems.append(f"band {band} (lock point {table.lock_point(band):.3f} V), the model's search on the "
                        f"table ends at {searched(table)} ({table.lock_point(searched(table)):.3f} V)")
    if locked is None:
        problems.append("not locked within three lock windows")
    for bands, middle, offset in bench.wrong_decisions():
        problems.append(f"vc_mid {middle} on bands {bands} with the lock point {offset * 1e3:+.1f} mV from VCEN")
    if not amplitude_in_band(bench.model):
        problems.append(f"trim {trim} leaves the amplitude at {bench.model.amplitude():.3f} V, out of its band")
    if band != table.lock_band:
        problems.append(f"band {band}, the oscillator bench's lock band is {table.lock_band}")
    if abs(found_trim - table.trim_lock_code) > 1:
        problems.append(f"trim {found_trim} at calibration, the oscillator bench's search found "
                        f"{table.trim_lock_code} (more than one code apart)")
    assert not problems, "; ".join(problems)


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(f_ref_mhz=[140, 110])
async def no_band_in_window(dut, f_ref_mhz):
    # every band too slow at 140 MHz and too fast at 110 MHz
    bench = Harness(dut, corner("tt"))
    bench.model.set_reference(f_ref_mhz * 1e6)
    await bench.start()
    took = await bench.calibrate()
    assert took is not None, "calibration neither done nor failed in 60 us"
    status = await bench.status()
    assert status & FAILED, f"calibration failed not set, STATUS {status:#04x}"
    held = await bench.read(BAND)
    assert level(dut.band) == held and held == (0 if f_ref_mhz > 125 else 31), f"band {held} held"
    seen, _ = await bench.watch_status(WINDOW)
    assert await bench.read(BAND) == held, "band moved after the failed calibration"
    assert not seen & LOCKED, f"locked set at {f_ref_mhz} MHz"


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(name=CORNERS, f_ref_mhz=[122.5, 127.5])
async def calibrated_range_ends(dut, name, f_ref_mhz):
    # 3.92 and 4.08 GHz, the ends of the specification's range, on each corner's tables
    bench = Harness(dut, corner(name))
    bench.model.set_reference(f_ref_mhz * 1e6)
    await bench.start()
    took = await bench.calibrate()
    assert took is not None, "calibration neither done nor failed in 60 us"
    status = await bench.status()
    band = await bench.read(BAND)
    dut._log.info("%s at %.1f MHz: band %d, STATUS %#04x, calibration %.1f us", name, f_ref_mhz, band, status,
                  took * 1e6)
    assert status & DONE and not status & FAILED, f"STATUS {status:#04x} after calibration, band {band}"
    assert await bench.wait_status(LOCKED, 3 * WINDOW) is not None, "not locked within three lock windows"


# ============================================================================
# BR-3: the tank starts from EN_VCO
# ============================================================================

@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(name=CORNERS)
async def startup_from_en_vco(dut, name):
    # The model's tank gives no amplitude and no clock until the oscillator
    # bench's growth time from EN_VCO rising (startup_time_ns) has passed; the
    # first amplitude read must come after it and see the running tank.
    bench = await locked_bench(dut, name)
    table, rise = bench.model.corner, bench.model.en_vco_at
    assert rise is not None and bench.amplitude_reads, "en_vco never rose, or no amplitude was read"
    grown = rise + table.startup_time_ns * 1e-9
    first = bench.amplitude_reads[0][0]
    dut._log.info("%s: en_vco at %.3f us, tank grown %.1f ns later, first amplitude read %.3f us after en_vco",
                  name, rise * 1e6, table.startup_time_ns, (first - rise) * 1e6)
    assert first > grown, f"first amplitude read {first * 1e9:.1f} ns before the tank grows at {grown * 1e9:.1f} ns"


# ============================================================================
# DR-4: decisions on the window centre
# ============================================================================

@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(null=[13.0, 13.4, 12.6])
async def null_band_choice(dut, null):
    bench = Harness(dut, at_null(corner("tt"), null))
    await bench.start()
    took = await bench.calibrate()
    assert took is not None and await bench.status() & DONE, "calibration not done"
    band = await bench.read(BAND)
    assert band == 13, f"null at band {null} picked band {band}"
    assert not bench.wrong_decisions(), f"window reads against the lock point {bench.wrong_decisions()}"


# ============================================================================
# DR-5: lock windows
# ============================================================================

async def manual_forced(dut, ppm, offset_s):
    table = corner("tt")
    bench = Harness(dut, table)
    await bench.start()
    await bench.write(BAND, searched(table))
    bench.model.force_feedback(ppm, offset_s)
    await bench.write(CTRL, ENABLE | MANUAL)
    return bench


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(ppm=[520, -520, 600, -600, 700, -700])
async def frequency_error_flagged(dut, ppm):
    bench = await manual_forced(dut, ppm, 0.0)
    await wait_us(4)
    counts = []
    for _ in range(4):
        seen, _ = await bench.watch_status(WINDOW, step_s=2e-6)
        counts.append(await bench.count())
        assert not seen & LOCKED, f"locked set at {ppm} ppm"
    assert all(abs(count - 4096) >= 2 for count in counts[1:]), f"counts {counts} at {ppm} ppm"


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(offset_ps=[-20, 0, 20])
async def locked_count_never_flagged(dut, offset_ps):
    bench = await manual_forced(dut, 0, offset_ps * 1e-12)
    assert await bench.wait_status(LOCKED, 3 * WINDOW) is not None, "not locked at 0 ppm"
    # The reference moves 4 ns later and the feedback stays where it was.
    bench.model.jump_reference(4e-9)
    bench.model.force_feedback(0, offset_ps * 1e-12 - 4e-9)
    seen, held = await bench.watch_status(3 * WINDOW)
    assert not seen & LOSS and held & LOCKED, f"flagged at 0 ppm, STATUS {seen:#04x}"
    count = await bench.count()
    assert abs(count - 4096) <= 1, f"count {count}"


# ============================================================================
# DR-10, DR-11: divider limit and manual mode
# ============================================================================

@cocotb.test(timeout_time=200, timeout_unit="us")
async def divider_limit_first_trial(dut):
    table = corner("ff")
    table = replace(table, div_max_ghz=0.998 * table.band_frequency(16) / 1e9)
    bench = Harness(dut, table)
    await bench.start()
    took = await bench.calibrate()
    status = await bench.status()
    band = await bench.read(BAND)
    assert took is not None, "calibration neither done nor failed"
    assert status & DONE and not status & FAILED and band == searched(table), \
        f"band {band} (good band {searched(table)}), STATUS {status:#04x}"


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(offset=[1, -1, 4, -4, 8, -8])
async def manual_band_off(dut, offset):
    # Null on band 12 at ss. With the measured band step and Kvco, one band off leaves the lock point
    # well inside the pump's range (0.4 V from each rail) and eight bands off far outside it. Four bands
    # off lies near an end of the range, so the model's lock point decides what is expected there: lock
    # inside the range, loss of lock where the clamped VCTRL leaves the frequency 2 counts in 4096 or
    # more off, and neither asserted in the strip between, where the count sits on the detector's limit.
    table = at_null(corner("ss"), 12)
    bench = Harness(dut, table)
    await bench.start()
    await bench.write(BAND, searched(table))
    await bench.write(TRIM, table.trim_lock_code)
    await bench.write(CTRL, ENABLE | MANUAL | AUTO_RECAL)
    assert await bench.wait_status(LOCKED, 4 * WINDOW) is not None, "manual band at the lock band did not lock"
    written = searched(table) + offset
    lock_v = table.lock_point(written)
    outside = max(RAIL_MARGIN - lock_v, lock_v - (table.vdd_v - RAIL_MARGIN), 0.0)
    tolerance = 2 / 4096 * N_DIVIDE * F_REF_HZ / (table.kvco_mhz_per_v * 1e6)
    if abs(offset) == 1:
        assert outside == 0, f"band {written}: lock point {lock_v:.3f} V outside the pump's range"
    if abs(offset) == 8:
        assert outside > tolerance, f"band {written}: lock point {lock_v:.3f} V not beyond the pump's range"
    await bench.write(BAND, written)
    seen, _ = await bench.watch_status(3 * WINDOW)
    band = await bench.read(BAND)
    last = await bench.status()
    assert band == written and level(dut.band) == written, f"band {band}, written {written}"
    assert not seen & FAILED, "calibration failed set in manual mode"
    if outside == 0:
        assert last & LOCKED, f"lock not reported {offset} bands off, STATUS {last:#04x}"
    elif outside > tolerance:
        assert seen & LOSS and not last & LOCKED, f"loss of lock not reported {offset} bands off, STATUS {last:#04x}"
    else:
        cocotb.log.info(f"band {written}: lock point {1e3 * outside:.1f} mV beyond the range, inside the "
                        f"detector's {1e3 * tolerance:.1f} mV; lock state not asserted")


# ============================================================================
# AR-3: cold start of VB
# ============================================================================

@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(precharge=[True, False])
async def cold_start(dut, precharge):
    table = corner("tt")
    bench = Harness(dut, table, precharge=precharge)
    await bench.start()
    took = await bench.calibrate()
    _, vcen = bench.first_window_read
    status = await bench.status()
    band = await bench.read(BAND)
    dut._log.info("precharge %s: VCEN %.3f V of %.3f V at the first window read, STATUS %#04x, band %d",
                  precharge, vcen, table.vcen_v, status, band)
    if precharge:
        assert abs(vcen - table.vcen_v) < 2e-3, f"VCEN {vcen:.3f} V at the first read"
        assert took is not None and status & DONE and band == searched(table)
    else:
        # Without the precharge only the hazard is checked: the first read sees a low VCEN.
        assert table.vcen_v - vcen > 0.05, f"VCEN {vcen:.3f} V at the first read without the precharge"


# ============================================================================
# Loss of lock, reset and trim
# ============================================================================

@cocotb.test(timeout_time=500, timeout_unit="us")
async def loss_and_recovery(dut):
    bench = await locked_bench(dut, control=ENABLE | AUTO_RECAL)
    table = bench.model.corner
    # six bands of drift put the lock point below the pump's range
    start = searched(table)
    moved = replace(table, lock_band_ghz=table.lock_band_ghz * table.band_frequency(start - 6)
                    / table.band_frequency(start))
    bench.model.corner = moved
    assert await bench.wait_status(LOSS, 3 * WINDOW) is not None, "loss of lock not set"
    assert await bench.wait_status(LOCKED, 5 * WINDOW) is not None, "not locked again"
    band = await bench.read(BAND)
    assert band == searched(moved), f"band {band} after recovery, the model's search ends at {searched(moved)}"
    await bench.write(STATUS, LOSS)
    assert not await bench.status() & LOSS, "loss of lock not cleared by writing 1"


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(stage=["trim", "band"])
async def reset_in_search(dut, stage):
    table = corner("tt")
    bench = Harness(dut, table)
    await bench.start()
    await bench.write(CTRL, ENABLE)
    await wait_us(3.3 if stage == "trim" else 10.0)
    await bench.reset()
    expected = dict(band=16, trim=16, preset=1, div_rst_n=0, en_bias=0, en_vco=0, wclk=0, aclk=0, dclk=0)
    found = {name: level(getattr(dut, name), None) for name in expected}
    assert found == expected, f"after reset {found}"
    took = await bench.calibrate()
    assert took is not None and await bench.status() & DONE, "calibration after reset not done"
    assert await bench.read(BAND) == searched(table)


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(scale=[0.2, 5.0])
async def trim_end_codes(dut, scale):
    bench = Harness(dut, corner("tt"))
    bench.model.amp_scale = scale
    await bench.start()
    assert await bench.calibrate() is not None, "calibration neither done nor failed"
    trim = await bench.read(TRIM)
    flags = await bench.read(TRIMSTAT)
    # the lock-band search steps the range once toward the amplitude, then ends at the end code
    expected = (RANGE_HI | 31) if scale < 1 else (RANGE_LO | 0)
    assert trim == expected, f"TRIM {trim:#04x} with the amplitude scaled by {scale}, expected {expected:#04x}"
    assert flags & 4, f"TRIMSTAT {flags:#04x} at an end code"


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(case=[("ss_cold", 9 / 11), ("ff_hot", 13 / 11)])
async def trim_range_for_coil(dut, case):
    # A coil of Q 9 at ss_cold and of Q 13 at ff_hot (the amplitude scales with
    # the coil's Rp): the lock-band search ends at an end code of the middle
    # range, steps the range and ends inside the band with codes to spare.
    name, scale = case
    bench = Harness(dut, corner(name))
    bench.model.amp_scale = scale
    await bench.start()
    took = await bench.calibrate()
    assert took is not None, "calibration neither done nor failed"
    assert await bench.status() & DONE, f"calibration not done at {name} with the amplitude scaled by {scale:.3f}"
    trim = await bench.read(TRIM)
    flags = await bench.read(TRIMSTAT)
    code, ranged = trim & 31, trim & (RANGE_LO | RANGE_HI)
    assert ranged == (RANGE_HI if scale < 1 else RANGE_LO), f"TRIM {trim:#04x} at {name}, scale {scale:.3f}"
    assert 0 < code < 31 and not flags & 4, f"TRIM {trim:#04x}, TRIMSTAT {flags:#04x} at {name}"
    assert amplitude_in_band(bench.model), f"amplitude out of its band at {name}, TRIM {trim:#04x}"
    assert (level(dut.rng_lo), level(dut.rng_hi)) == ((0, 1) if scale < 1 else (1, 0))
    dut._log.info("%s, amplitude x %.3f: range %s, code %d (%d and %d to the ends), calibration %.1f us", name,
                  scale, "1.5" if scale < 1 else "0.5", code, code, 31 - code, took * 1e6)


@cocotb.test(timeout_time=600, timeout_unit="us")
@cocotb.parametrize(case=[("ss_cold", -1), ("ff_hot", 1)])
async def range_step_in_lock(dut, case):
    # A drift that runs the tracking past an end code: at ss_cold (lock code
    # 30) the amplitude falls 2 % a lock window, at ff_hot (code 2) it rises.
    # The range steps in lock with the code moved to the same tail, and the
    # tracking goes on from there without losing lock.
    name, sign = case
    bench = await locked_bench(dut, name)
    start_trim = await bench.read(TRIM)
    codes = [start_trim]
    for window in range(6):
        bench.model.amp_scale = 1 + sign * 0.02 * (window + 1)
        seen, held = await bench.watch_status(WINDOW, step_s=2e-6)
        assert held & LOCKED and not seen & LOSS, f"lock lost in drift window {window} at {name}, TRIM {codes}"
        codes.append(await bench.read(TRIM))
    # one window more at the last amplitude, for the tracking to catch up
    seen, held = await bench.watch_status(2 * WINDOW, step_s=2e-6)
    assert held & LOCKED and not seen & LOSS, f"lock lost after the drift at {name}"
    codes.append(await bench.read(TRIM))
    ranged = [trim for trim in codes if trim & (RANGE_LO | RANGE_HI)]
    assert ranged, f"no range step at {name}: TRIM {[hex(trim) for trim in codes]}"
    assert ranged[0] & (RANGE_HI if sign < 0 else RANGE_LO), f"range stepped the wrong way: {ranged[0]:#04x}"
    assert amplitude_in_band(bench.model) and not await bench.read(TRIMSTAT) & 4, \
        f"amplitude out of its band at {name}, TRIM {[hex(trim) for trim in codes]}"
    dut._log.info("%s: TRIM %s over the drift", name, " ".join(f"{trim:#04x}" for trim in codes))


@cocotb.test(timeout_time=600, timeout_unit="us")
async def amplitude_drift_in_lock(dut):
    bench = await locked_bench(dut)
    start_trim = await bench.read(TRIM)
    start = bench.time()
    codes = [start_trim]
    for window in range(8):
        bench.model.amp_scale = 1 - 0.02 * (window + 1)
        seen, held = await bench.watch_status(WINDOW, step_s=2e-6)
        assert held & LOCKED and not seen & LOSS, f"lock lost in drift window {window}"
        codes.append(await bench.read(TRIM))
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])]
    assert all(step in (0, 1) for step in steps), f"trim codes {codes}"
    assert codes[-1] > start_trim, f"trim codes {codes}"
    assert amplitude_in_band(bench.model) or codes[-1] == 31, f"amplitude left its band, codes {codes}"

    # Each read in lock moves the trim one LSB toward the band when a flag is
    # set, and leaves it when none is. Pulses under 1 us apart are one read,
    # and a read whose pulses disagree (a drift step between them) is left out.
    reads = []
    for time, high, low in bench.amplitude_reads:
        if time < start:
            continue
        if reads and time - reads[-1][-1][0] < 1e-6:
            reads[-1].append((time, high, low))
        else:
            reads.append([(time, high, low)])
    flagged = 0
    for pulses in reads[:-1]:
        time, high, low = pulses[-1]
        if any(pulse[1:] != (high, low) for pulse in pulses):
            continue
        before = [code for moved, code in bench.trim_codes if moved <= pulses[0][0]][-1]
        after = [code for moved, code in bench.trim_codes if moved <= time + 1e-6][-1]
        expected = before - 1 if high else before + 1 if low else before
        assert after == min(max(expected, 0), 31), \
            f"read at {time * 1e6:.1f} us with amp_hi {high}, amp_lo {low} moved the trim {before} to {after}"
        flagged += high or low
    dut._log.info("trim codes %s, %d reads in lock, %d flagged", codes, len(reads), flagged)
    assert flagged >= 2, f"{flagged} of {len(reads)} reads in lock flagged"

    assert await bench.read(TRIMSTAT) & 8, "TRIMSTAT bit 3 not set"
    await bench.write(TRIMSTAT, 8)
    assert not await bench.read(TRIMSTAT) & 8, "TRIMSTAT bit 3 not cleared by writing 1"


# ============================================================================
# Registers and comparator clocks
# ============================================================================

@cocotb.test(timeout_time=400, timeout_unit="us")
async def registers(dut):
    table = corner("tt")
    bench = Harness(dut, table)
    await bench.start()
    readings = [await bench.read(address) for address in range(8)]
    assert readings == [0, 16, 0, 0, 0, 16, 0, 0], f"after reset {readings}"

    # manual codes
    await bench.write(BAND, 0xE0 | 21)
    await bench.write(TRIM, 0x80 | RANGE_HI | 9)
    await bench.write(CTRL, ENABLE | MANUAL)
    assert await bench.read(CTRL) == ENABLE | MANUAL
    await bench.cycles(4)
    assert await bench.read(BAND) == 21 and await bench.read(TRIM) == RANGE_HI | 9
    assert level(dut.band) == 21 and level(dut.trim) == 9
    assert level(dut.rng_hi) == 1 and level(dut.rng_lo) == 0

    # read-only registers
    for address in (COUNT_LO, COUNT_HI, 7):
        before = await bench.read(address)
        await bench.write(address, 0xFF)
        assert await bench.read(address) == before, f"register {address} took a write"
    await bench.write(STATUS, 0xFF)
    assert await bench.status() & (DONE | FAILED | LOSS) == 0

    # automatic mode, then a self-clearing restart
    await bench.write(CTRL, ENABLE)
    assert await bench.wait_status(DONE, 60e-6) is not None, "calibration not done"
    assert await bench.wait_status(LOCKED, 3 * WINDOW) is not None, "not locked"
    count = await bench.count()
    assert abs(count - 4096) <= 1, f"COUNT {count}"
    await bench.write(CTRL, ENABLE | AUTO_RECAL | RESTART)
    assert await bench.read(CTRL) == ENABLE | AUTO_RECAL, "restart bit did not clear"
    assert await bench.wait_status(DONE, 5e-6, step_s=0.1e-6, clear=True) is not None, "restart did not start"
    assert await bench.wait_status(DONE, 60e-6) is not None, "calibration after restart not done"


@cocotb.test(timeout_time=400, timeout_unit="us")
async def quiet_clocks_in_lock(dut):
    bench = await locked_bench(dut)
    await wait_us(2)
    start = now()
    for name in bench.edges:
        bench.edges[name] = []
    seen, held = await bench.watch_status(3 * WINDOW)
    assert held & LOCKED, "lock not held"
    assert not bench.edges["wclk"], f"{len(bench.edges['wclk'])} window clock edges in lock"
    reads, last = 0, None
    for time in bench.edges["aclk"]:
        if last is None or time - last > 1e-6:
            reads += 1
        last = time
    assert 2 <= reads <= 4, f"{reads} amplitude reads in three lock windows"
    assert not bench.unknown, f"unknown outputs {sorted(bench.unknown)} after {now() - start:.2e} s"
