# ----------------------------------------------------------------------------
# harness.py    pll_ctrl closed around the analog model
# ----------------------------------------------------------------------------

import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.logic_model import AnalogModel, load_table
from model.tuning import RANGE_HI, RANGE_LO   # TRIM bits 5 and 6: rng_lo and rng_hi

# tb/tables, or the folder that run.py --tables names (scratch tables)
TABLES = Path(os.environ.get("LOGIC_TABLES") or Path(__file__).resolve().parents[1] / "tables")
PERIOD = 8e-9
WINDOW = 4096 * PERIOD

CTRL, BAND, STATUS, COUNT_LO, COUNT_HI, TRIM, TRIMSTAT = range(7)
ENABLE, MANUAL, AUTO_RECAL, RESTART = 1, 2, 4, 8
LOCKED, LOSS, DONE, FAILED = 1, 2, 4, 8
CONTROLS = ("band", "trim", "rng_lo", "rng_hi", "preset", "div_rst_n", "en_bias", "en_vco")


def corner(name, **changes):
    return replace(load_table(TABLES / f"{name}.json"), **changes)


def now():
    return get_sim_time("fs") * 1e-15


def level(signal, default=0):
    value = signal.value
    return int(value) if value.is_resolvable else default


class Harness:
    def __init__(self, dut, table, precharge=True):
        self.dut = dut
        self.model = AnalogModel(table, precharge)
        self.edges = {"wclk": [], "aclk": [], "dclk": []}
        self.first_window_read = None
        self.unknown = set()
        self.changed = True

        # Bands run since the loop was last released, and each window read as
        # (bands, vc_mid, mean lock point less VCEN in V)
        self.trial_bands = set()
        self.decisions = []
        self._preset = True

        # Amplitude comparator reads as (time, amp_hi, amp_lo), and trim codes
        # as (time, code) whenever the code moves
        self.amplitude_reads = []
        self.trim_codes = []

        # The simulator's time runs on from case to case, the model's from zero.
        self.origin = get_sim_time("fs")

    # ========================================================================
    # Start-up
    # ========================================================================

    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "fb_clk", "vc_hi", "vc_mid", "vc_lo", "amp_hi", "amp_lo", "duty_hi", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        for name in CONTROLS:
            cocotb.start_soon(self._watch(name))
        cocotb.start_soon(self._clocks())
        cocotb.start_soon(self._window())
        cocotb.start_soon(self._amplitude())
        cocotb.start_soon(self._duty())
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await self.cycles(4)

    async def reset(self, length_ns=100):
        self.dut.rst_n.value = 0
        await Timer(length_ns, unit="ns")
        self.dut.rst_n.value = 1
        await self.cycles(4)

    # ========================================================================
    # Analog side
    # ========================================================================

    def time(self):
        """Model time of the simulator's present step, s."""
        return (get_sim_time("fs") - self.origin) * 1e-15

    def _controls(self):
        dut = self.dut
        for name in CONTROLS:
            if not getattr(dut, name).value.is_resolvable and level(dut.rst_n):
                self.unknown.add(name)
        band, trim, preset = level(dut.band, 16), level(dut.trim, 16), level(dut.preset, 1)
        self.model.set_controls(band=band, trim=trim, preset=preset, div_run=level(dut.div_rst_n),
                                en_bias=level(dut.en_bias), en_vco=level(dut.en_vco),
                                trim_range=(level(dut.rng_lo), level(dut.rng_hi)))
        if not self.trim_codes or self.trim_codes[-1][1] != trim:
            self.trim_codes.append((self.time(), trim))
        if not preset:
            if self._preset:
                self.trial_bands = set()
            self.trial_bands.add(band)
        self._preset = preset
        self.changed = False

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changed = True

    async def _clocks(self):
        model = self.model
        self._controls()
        clock_edge = False
        while True:
            if self.changed:
                self._controls()
            time, signal, value = model.next_event()
            delay = self.origin + round(time * 1e15) - get_sim_time("fs")

            # Let the flops of a clk edge settle before the model moves on. A
            # control set on a clock edge otherwise reached the model one event
            # late, which started the divider half a reference period late.
            # Only a rising ref_clk edge moves clk, so other steps skip the wait.
            if delay > 0:
                if clock_edge:
                    await ReadOnly()
                    if self.changed:
                        self._controls()
                        time, signal, value = model.next_event()
                        delay = self.origin + round(time * 1e15) - get_sim_time("fs")
                await Timer(delay, unit="fs")

            model.take_event(time, signal, value)
            getattr(self.dut, signal).value = value
            clock_edge = signal == "ref_clk" and value == 1

    async def _window(self):
        while True:
            await RisingEdge(self.dut.wclk)
            time = self.time()
            self.edges["wclk"].append(time)
            if self.first_window_read is None:
                self.first_window_read = (time, self.model.vcen(time))
            high, middle, low = self.model.read_window(time)
            self.dut.vc_hi.value, self.dut.vc_mid.value, self.dut.vc_lo.value = high, middle, low
            if self.trial_bands:
                self.decisions.append((tuple(sorted(self.trial_bands)), middle, self.lock_offset(self.trial_bands)))

    def lock_offset(self, bands):
        """Mean lock point of bands run in turn, less VCEN, V."""
        corner, f_ref = self.model.corner, 1 / self.model.ref_period
        return sum(corner.lock_point(band, f_ref) for band in bands) / len(bands) - corner.vcen_v

    def wrong_decisions(self, tie_v=1e-3):
        """Window reads whose vc_mid disagrees with the side of the lock point."""
        return [(bands, middle, offset) for bands, middle, offset in self.decisions
                if abs(offset) >= tie_v and middle != (offset > 0)]

    async def _amplitude(self):
        while True:
            await RisingEdge(self.dut.aclk)
            self.edges["aclk"].append(self.time())
            high, low = self.model.read_amplitude()
            self.dut.amp_hi.value, self.dut.amp_lo.value = high, low
            self.amplitude_reads.append((self.time(), high, low))

    async def _duty(self):
        while True:
            await RisingEdge(self.dut.dclk)
            self.edges["dclk"].append(self.time())
            self.dut.duty_hi.value = self.model.read_duty()

    # ========================================================================
    # Register port
    # ========================================================================

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = address, data, 1
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        value = dut.reg_rdata.value
        assert value.is_resolvable, f"register {address} reads {value}"
        return int(value)

    async def status(self):
        return await self.read(STATUS)

    async def count(self):
        return await self.read(COUNT_LO) | (await self.read(COUNT_HI)) << 8

    # ========================================================================
    # Waits
    # ========================================================================

    async def wait_status(self, mask, timeout_s, step_s=0.5e-6, clear=False):
        """Time from the call until any bit of mask reads set (or all clear), or None."""
        start = now()
        while now() - start < timeout_s:
            value = await self.status()
            if (value & mask == 0) if clear else (value & mask):
                return now() - start
            await Timer(round(step_s * 1e9), unit="ns")
        return None

    async def watch_status(self, duration_s, step_s=1e-6):
        """OR and AND of every STATUS read over duration_s."""
        start, seen, held = now(), 0, 0xFF
        while now() - start < duration_s:
            value = await self.status()
            seen, held = seen | value, held & value
            await Timer(round(step_s * 1e9), unit="ns")
        return seen, held

    async def calibrate(self, control=ENABLE, timeout_s=60e-6):
        """Enable and wait for calibration done or failed; the time it took, or None."""
        await self.write(CTRL, control)
        return await self.wait_status(DONE | FAILED, timeout_s, step_s=0.1e-6)
