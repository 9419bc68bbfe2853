# ----------------------------------------------------------------------------
# logic_model.py    analog side of the PLL as the logic sees it
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

from model import loopmodel, tuning

N_DIVIDE     = 32
F_REF_HZ     = 125e6
BANDS        = 32
CENTRE_BAND  = 16
MID_TRIM     = 16
TRIM_BITS    = 5
FIXED_UNITS  = 24       # the pump's fixed units; the pump follows the tail's ratio
# pll_bias's range of IB_VCO and IB_CP by (rng_lo, rng_hi): half fixed, a half on
# unless RLO and a half on with RHI (both set, only by a manual write, gives 1.0)
RANGE_SCALES = {(0, 0): 1.0, (1, 0): 0.5, (0, 1): 1.5, (1, 1): 1.0}
AMP_TARGET   = 0.21     # of VDD, single-ended peak
VB_TAU_S     = 16e-6    # 10 kHz pole of the VB filter
PRECHARGE_S  = 1e-6
AM_FM_PCT    = 0.03     # residual pull at a window edge for a 10 % amplitude change
RAIL_MARGIN  = 0.40     # pump compliance from each rail, V
BAND_CODES   = ("lock_band",)
TRIM_CODES   = ("trim_lock_code", "amp_code_a", "amp_code_b")
CODES        = BAND_CODES + TRIM_CODES


class TableError(ValueError):
    pass


def amplitude_law(code_a, amp_a_v, code_b, amp_b_v):
    """(slope in V a code, offset in codes) of amplitude = slope (code + offset)
    through two trim readings on one band.

    The tail's fixed units, less what the core needs before it swings, make the
    offset; with them the amplitude is positive at every code, so the slope and
    the offset must both be positive. Swapped readings give a falling slope."""
    for name, value in (("code_a", code_a), ("amp_a_v", amp_a_v), ("code_b", code_b), ("amp_b_v", amp_b_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"amplitude law: {name} is not a finite number ({value!r})")
    if code_a == code_b:
        raise TableError(f"amplitude law: both readings at code {code_a}, so no slope")
    if amp_a_v <= 0 or amp_b_v <= 0:
        raise TableError(f"amplitude law: amplitudes {amp_a_v} and {amp_b_v} V must be positive")
    slope = (amp_b_v - amp_a_v) / (code_b - code_a)
    if slope <= 0:
        raise TableError(f"amplitude law: {amp_a_v} V at code {code_a} and {amp_b_v} V at code {code_b} fall "
                         "with the code (readings swapped or a sign lost)")
    offset = amp_a_v / slope - code_a
    if offset <= 0:
        raise TableError(f"amplitude law: offset {offset:.3g} codes leaves no amplitude at code 0 "
                         f"({amp_a_v} V at code {code_a}, {amp_b_v} V at code {code_b})")
    return slope, offset


def trim_search(flags):
    """Code that the logic's trim search (pll_trim_search, as tuning.trim_search
    runs it for the oscillator bench) reaches; flags(code) gives (amp_hi, amp_lo)."""
    return tuning.trim_search(lambda code: tuple(bool(flag) for flag in flags(code)), TRIM_BITS)[0]


@dataclass(frozen=True)
class Corner:
    name:            str
    vdd_v:           float
    vcen_v:          float
    window_lo_v:     float
    window_hi_v:     float
    kvco_mhz_per_v:  float
    band_table_ghz:  tuple
    lock_band_ghz:   float
    lock_band:       int
    div_max_ghz:     float
    startup_time_ns:      float
    trim_lock_code:  int
    amp_code_a:      int
    amp_a_v:         float
    amp_code_b:      int
    amp_b_v:         float
    amp_hi_pct:      float
    amp_lo_pct:      float
    r_kohm:          float
    c1_pf:           float
    c2_pf:           float
    icp_ua:          float

    def __post_init__(self):
        for item in fields(self)[1:]:
            if item.name == "band_table_ghz":
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{self.name}: {item.name} is not a finite number ({value!r})")
        table = self.band_table_ghz
        if not isinstance(table, (list, tuple)) or len(table) != BANDS:
            raise TableError(f"{self.name}: band_table_ghz does not hold {BANDS} frequencies")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value <= 0 for value in table):
            raise TableError(f"{self.name}: band_table_ghz holds a frequency that is not a positive number")
        if any(faster <= slower for faster, slower in zip(table, table[1:])):
            raise TableError(f"{self.name}: band_table_ghz does not fall from code 0 to code {BANDS - 1}")
        object.__setattr__(self, "band_table_ghz", tuple(float(value) for value in table))
        if not self.window_lo_v < self.vcen_v < self.window_hi_v:
            raise TableError(f"{self.name}: window edges do not straddle VCEN")
        for name, last in [(name, BANDS - 1) for name in BAND_CODES] + [(name, 2 ** TRIM_BITS - 1)
                                                                       for name in TRIM_CODES]:
            if getattr(self, name) != int(getattr(self, name)) or not 0 <= getattr(self, name) <= last:
                raise TableError(f"{self.name}: {name} is not a code from 0 to {last}")
        for name in ("vdd_v", "kvco_mhz_per_v", "lock_band_ghz", "div_max_ghz", "startup_time_ns", "r_kohm", "c1_pf",
                     "c2_pf", "icp_ua"):
            if getattr(self, name) <= 0:
                raise TableError(f"{self.name}: {name} must be positive")

        # The window bench prints each threshold over the target, less 100 %.
        if not self.amp_lo_pct < 0 < self.amp_hi_pct:
            raise TableError(f"{self.name}: amplitude thresholds {self.amp_lo_pct:+g} % and {self.amp_hi_pct:+g} % "
                             "do not straddle the target")
        try:
            self.amp_law
        except TableError as error:
            raise TableError(f"{self.name}: {error}") from None

    @property
    def amp_law(self):
        """(slope, V a code, and offset, codes) of the amplitude at the lock band."""
        return amplitude_law(self.amp_code_a, self.amp_a_v, self.amp_code_b, self.amp_b_v)

    def loop(self, trim=None, scale=1.0):
        """Loop values of loopmodel at a trim code and range; the pump follows the tail's ratio."""
        code = self.trim_lock_code if trim is None else trim
        icp = self.icp_ua * 1e-6 * scale * (FIXED_UNITS + code) / (FIXED_UNITS + self.trim_lock_code)
        return loopmodel.LoopParameters(icp_a=icp, r_ohm=self.r_kohm * 1e3, c1_f=self.c1_pf * 1e-12,
                                        c2_f=self.c2_pf * 1e-12, kvco_hz_per_v=self.kvco_mhz_per_v * 1e6,
                                        n=N_DIVIDE, f_ref_hz=F_REF_HZ)

    def band_frequency(self, band):
        """VCO frequency at VCEN on a band, Hz: the band table at 50 steps a
        cycle, scaled to the band choice's 200-step reading of the lock band.

        Both the trapezoidal rule at 50 steps and the centre band's shape
        applied to every band put the table 0.12 to 0.23 % slow, about half
        a band step. The bands' ratios hold to 0.001 % of a step."""
        return self.band_table_ghz[band] * 1e9 * self.lock_band_ghz / self.band_table_ghz[self.lock_band]

    def lock_point(self, band, f_ref_hz=F_REF_HZ):
        """VCTRL at which a band gives N f_ref, ignoring the amplitude pull."""
        return self.vcen_v + (N_DIVIDE * f_ref_hz - self.band_frequency(band)) / (self.kvco_mhz_per_v * 1e6)

    def amplitude(self, band, trim, scale=1.0):
        """Tank amplitude per side, V: slope (code + offset) as fitted at the lock
        band, moved to another band with the coil's Rp, which grows with f squared,
        and times the range of the tail's reference (the tail limits the swing)."""
        slope, offset = self.amp_law
        ratio = self.band_frequency(band) / self.band_frequency(self.lock_band)
        return scale * slope * (trim + offset) * ratio ** 2

    def amplitude_flags(self, amplitude):
        """(amp_hi, amp_lo) of comparators at the window bench's thresholds."""
        target = AMP_TARGET * self.vdd_v
        return (int(amplitude > (1 + self.amp_hi_pct / 100) * target),
                int(amplitude < (1 + self.amp_lo_pct / 100) * target))

    def in_amplitude_band(self, amplitude):
        return not any(self.amplitude_flags(amplitude))

    def trim_search(self, band):
        """Trim code that the logic's search reaches on a band in this model."""
        return trim_search(lambda code: self.amplitude_flags(self.amplitude(band, code)))

    def best_band(self, f_ref_hz=F_REF_HZ):
        """Band whose lock point lies nearest VCEN."""
        return min(range(BANDS), key=lambda band: abs(self.lock_point(band, f_ref_hz) - self.vcen_v))

    def band_trial(self, bands, f_ref_hz=F_REF_HZ):
        """(vc_hi, vc_mid, vc_lo) at the end of a trial that runs bands in
        turn: VCTRL settles at the mean of their lock points, held inside the
        pump's range. A band too fast for the divider reads as too fast, as
        pll_ctrl reads a short feedback count."""
        if any(self.band_frequency(band) > self.div_max_ghz * 1e9 for band in bands):
            return 0, 0, 1
        vctrl = sum(self.lock_point(band, f_ref_hz) for band in bands) / len(bands)
        vctrl = min(max(vctrl, RAIL_MARGIN), self.vdd_v - RAIL_MARGIN)
        return int(vctrl > self.window_hi_v), int(vctrl > self.vcen_v), int(vctrl < self.window_lo_v)

    def band_search(self, f_ref_hz=F_REF_HZ):
        """(band, failed) that pll_band_search reaches on this model: a binary
        search on vc_mid, MSB first, then a trial of the faster band found
        and the one after it, and the window check of its choice."""
        code, mask = CENTRE_BAND, CENTRE_BAND
        kept, rejected = None, None
        while True:
            high, middle, low = self.band_trial([code], f_ref_hz)
            if middle:
                rejected = (code, high, low)
                fast = kept or (0, 0, 0)
            else:
                kept = (code, high, low)
                fast = kept
            if mask > 1:
                mask >>= 1
                code = (kept[0] if kept else 0) | mask
                continue
            if fast[0] == BANDS - 1:
                return fast[0], bool(fast[1] or fast[2])
            break

        faster = fast if kept else None
        slower = rejected if rejected and rejected[0] == fast[0] + 1 else None
        _, middle, _ = self.band_trial([fast[0], fast[0] + 1], f_ref_hz)
        near, far = (faster, slower) if middle else (slower, faster)
        near_code = fast[0] if middle else fast[0] + 1
        far_code = fast[0] + 1 if middle else fast[0]
        if near is None or not (near[1] or near[2]):
            choice = near_code
        elif far is not None and not (far[1] or far[2]):
            choice = far_code
        else:
            return near_code, True
        high, _, low = self.band_trial([choice], f_ref_hz)
        return choice, bool(high or low)


FIGURES = tuple(item.name for item in fields(Corner)[1:])


def load_table(path):
    """Corner from one table file written by model/logic_tables.py. Every figure
    is required: a table without one fails, and none takes a default."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise TableError(f"no {', '.join(missing)} (a table from before they were printed, so generate it "
                             "again with make logic-tables)")
        unknown = sorted(set(figures) - set(FIGURES))
        if unknown:
            raise TableError(f"unknown figures {', '.join(unknown)}")
        values = {name: figures[name] for name in FIGURES}
        if isinstance(values["band_table_ghz"], list):
            values["band_table_ghz"] = tuple(values["band_table_ghz"])
        return Corner(name=data["corner"], **values)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: {error}") from None


# ============================================================================
# Analog model
# ============================================================================

class AnalogModel:
    """Event model of every analog block around the logic. Times in seconds.

    The bench sets the logic's outputs with set_controls, asks for the next
    clock edge with next_event, and commits it with take_event once the
    simulator reaches it. Comparators are read with the read_ methods.
    """

    def __init__(self, corner, precharge=True):
        self.corner     = corner
        self.precharge  = precharge
        self.amp_scale  = 1.0
        self.duty_high  = False
        self.div_max_hz = corner.div_max_ghz * 1e9

        self.time = 0.0
        self.v1 = self.v2 = 0.0
        self.vb_state, self.vb_time, self.enabled_at = 0.0, 0.0, None
        self.fb_phase = 0.0
        self.up = self.down = False
        self.ref_period, self.ref_origin, self.ref_index = 1 / F_REF_HZ, 0.0, 2
        self.forced = None

        self.band, self.trim, self.range_scale = CENTRE_BAND, MID_TRIM, 1.0
        self._tuning_key = None
        self.preset, self.div_run, self.en_bias, self.en_vco = True, False, False, False
        self.en_vco_at = None
        self._set_loop()

    # ------------------------------------------------------------------------
    # Controls from the logic
    # ------------------------------------------------------------------------

    def set_controls(self, band=None, trim=None, preset=None, div_run=None, en_bias=None, en_vco=None,
                     trim_range=None):
        if en_bias is not None and bool(en_bias) != self.en_bias:
            self._settle_vb(self.time)
            self.en_bias = bool(en_bias)
            self.enabled_at = self.time if self.en_bias else None
        if band is not None:
            self.band = int(band)
        if trim is not None and int(trim) != self.trim:
            self.trim = int(trim)
            self._set_loop()
        if trim_range is not None and RANGE_SCALES[tuple(trim_range)] != self.range_scale:
            self.range_scale = RANGE_SCALES[tuple(trim_range)]
            self._set_loop()
        if preset is not None:
            self.preset = bool(preset)
        if div_run is not None and bool(div_run) != self.div_run:
            self.div_run = bool(div_run)
            self.fb_phase = 0.0
        if en_vco is not None and bool(en_vco) != self.en_vco:
            self.en_vco = bool(en_vco)
            self.en_vco_at = self.time if self.en_vco else None

    @property
    def tank_on(self):
        """The tank runs once its growth time from EN_VCO rising (the oscillator bench's kicked
        start-up, startup_time_ns) has passed; before that it gives no amplitude and no clock."""
        return self.en_vco and self.time - self.en_vco_at >= self.corner.startup_time_ns * 1e-9

    def _set_loop(self):
        loop = self.corner.loop(self.trim, self.range_scale)
        self.icp, self.r, self.c1, self.c2 = loop.icp_a, loop.r_ohm, loop.c1_f, loop.c2_f
        self.c_total = self.c1 + self.c2
        self.tau_series = self.r * self.c1 * self.c2 / self.c_total

    # ------------------------------------------------------------------------
    # Reference and forced feedback
    # ------------------------------------------------------------------------

    def set_reference(self, f_hz):
        """New reference frequency from the next rising edge on."""
        self.ref_origin = self._next_ref_rise()
        self.ref_index = 0 if self.ref_index % 2 == 0 else -1
        self.ref_period = 1 / f_hz

    def jump_reference(self, shift_s):
        """Delay every reference edge from the next rising one on by shift_s."""
        self.ref_origin = self._next_ref_rise() + shift_s
        self.ref_index = 0 if self.ref_index % 2 == 0 else -1

    def force_feedback(self, ppm, offset_s):
        """Feedback at f_ref (1 + ppm), its first rising edge offset_s after the
        next reference rising edge, whatever the loop does."""
        period = self.ref_period / (1 + ppm * 1e-6)
        start = self._next_ref_rise() + offset_s
        while start <= self.time:
            start += period
        self.forced = [start, period, 0]

    def _next_ref_rise(self):
        index = self.ref_index + self.ref_index % 2
        return self.ref_origin + index * self.ref_period / 2

    def _next_ref_edge(self):
        return self.ref_origin + self.ref_index * self.ref_period / 2, 1 - self.ref_index % 2

    # ------------------------------------------------------------------------
    # VB and window
    # ------------------------------------------------------------------------

    def _vb_tau(self, time):
        if self.en_bias and self.precharge and time - self.enabled_at < PRECHARGE_S:
            return PRECHARGE_S / 7
        return VB_TAU_S

    def vcen(self, time):
        target = self.corner.vcen_v if self.en_bias else 0.0
        start, value = self.vb_time, self.vb_state
        if self.en_bias and self.precharge and start - self.enabled_at < PRECHARGE_S < time - self.enabled_at:
            switch = self.enabled_at + PRECHARGE_S
            value = target + (value - target) * math.exp(-(switch - start) / self._vb_tau(start))
            start = switch
        return target + (value - target) * math.exp(-(time - start) / self._vb_tau(start))

    def _settle_vb(self, time):
        self.vb_state, self.vb_time = self.vcen(time), time

    def read_window(self, time):
        """(vc_hi, vc_mid, vc_lo) at a rising edge of the window clock."""
        if not self.en_bias:
            return 0, 0, 0
        centre = self.vcen(time)
        vctrl = self.vctrl(time)
        high = centre + self.corner.window_hi_v - self.corner.vcen_v
        low = centre - (self.corner.vcen_v - self.corner.window_lo_v)
        return int(vctrl > high), int(vctrl > centre), int(vctrl < low)

    # ------------------------------------------------------------------------
    # Amplitude and duty
    # ------------------------------------------------------------------------

    def amplitude(self):
        if not self.tank_on:
            return 0.0
        return self.corner.amplitude(self.band, self.trim, self.range_scale) * self.amp_scale

    def read_amplitude(self):
        """(amp_hi, amp_lo) at a rising edge of the amplitude clock."""
        if not self.en_bias:
            return 0, 0
        return self.corner.amplitude_flags(self.amplitude())

    def read_duty(self):
        return int(self.duty_high)

    # ------------------------------------------------------------------------
    # Loop
    # ------------------------------------------------------------------------
    # While released, C1 and C2 share the pump charge through R. The mean
    # voltage of the pair ramps with the current and their difference decays
    # with R C1 C2 / (C1 + C2), the same equations as loopmodel's sampled loop.
    # While preset, VCTRL follows VCEN and C1 charges to it through R.

    def _current(self):
        if self.preset:
            return 0.0
        return self.icp * (int(self.up) - int(self.down))

    def _segment(self, dt):
        """(v1, v2, integral of v2) after dt with the present pump current."""
        if self.preset:
            centre = self.vcen(self.time)
            v1 = centre + (self.v1 - centre) * math.exp(-dt / (self.r * self.c1))
            return v1, centre, centre * dt
        current = self._current()
        mean = (self.c1 * self.v1 + self.c2 * self.v2) / self.c_total
        diff = self.v2 - self.v1
        final = current * self.tau_series / self.c2
        decay = math.exp(-dt / self.tau_series)
        mean_end = mean + current * dt / self.c_total
        diff_end = final + (diff - final) * decay
        share = self.c1 / self.c_total
        integral = (mean * dt + current * dt * dt / (2 * self.c_total)
                    + share * (final * dt + (diff - final) * self.tau_series * (1 - decay)))
        v2 = mean_end + share * diff_end
        v1 = mean_end - (self.c2 / self.c_total) * diff_end
        return v1, v2, integral

    def vctrl(self, time):
        if time <= self.time and not self.preset:
            return self.v2
        low, high = RAIL_MARGIN, self.corner.vdd_v - RAIL_MARGIN
        return min(max(self._segment(max(time - self.time, 0.0))[1], low), high)

    def _tuning(self):
        """(f at VCEN, Kvco, VCEN, pull per volt). The first, second and last are
        kept until the band, trim or corner moves.

        The varactors sit between VB and VCTRL and the window centre is a
        replica at VB, so the null is taken at the present VCEN. A fixed table
        VCEN put the lock point off the window centre by VB's slow tail, which
        is still 0.15 mV about 25 us after enable."""
        key = (self.corner, self.band, self.trim, self.range_scale, self.amp_scale, self.tank_on)
        if key != self._tuning_key:
            corner = self.corner
            target = AMP_TARGET * corner.vdd_v
            half_width = (corner.window_hi_v - corner.window_lo_v) / 2
            pull = AM_FM_PCT / 100 / half_width * (self.amplitude() / target - 1) / 0.1
            self._tuning_key = key
            self._tuning_value = (corner.band_frequency(self.band), corner.kvco_mhz_per_v * 1e6, pull)
        f_centre, kvco, pull = self._tuning_value
        return f_centre, kvco, self.vcen(self.time), pull

    def frequency(self, vctrl):
        """VCO frequency, Hz, with the residual amplitude pull about the null."""
        if not self.tank_on:
            return 0.0
        f_centre, kvco, centre, pull = self._tuning()
        return (f_centre + kvco * (vctrl - centre)) * (1 + pull * (vctrl - centre))

    def _divided(self, f_hz):
        """Feedback frequency; above its limit the divider drops every other pulse."""
        if f_hz > self.div_max_hz:
            f_hz /= 2
        return f_hz / N_DIVIDE

    def _rate(self, vctrl):
        """(offset, slope) of the feedback rate, cycles/s, linear in VCTRL about vctrl."""
        f_now = self.frequency(vctrl)
        if f_now <= 0:
            return 0.0, 0.0
        f_centre, kvco, centre, pull = self._tuning()
        slope = kvco * (1 + pull * (vctrl - centre)) + (f_centre + kvco * (vctrl - centre)) * pull
        scale = self._divided(f_now) / f_now
        return (f_now - slope * vctrl) * scale, slope * scale

    def _ahead(self, dt, rate):
        """(feedback phase, v1, VCTRL) after dt; VCTRL held inside the pump's compliance."""
        v1, v2, integral = self._segment(dt)
        low, high = RAIL_MARGIN, self.corner.vdd_v - RAIL_MARGIN
        if not low <= v2 <= high:
            v2 = min(max(v2, low), high)
            v1 = min(max(v1, low), high)
            integral = dt * (min(max(self.v2, low), high) + v2) / 2
        if not (self.div_run and self.tank_on) or self.forced is not None:
            return self.fb_phase, v1, v2
        offset, slope = rate
        return self.fb_phase + max(offset * dt + slope * integral, 0.0), v1, v2

    def _fb_crossing(self, horizon):
        """Time of the next feedback edge up to horizon, or None."""
        if self.forced is not None:
            start, period, index = self.forced
            edge = start + index * period / 2
            return (edge, 1 - index % 2) if edge <= horizon else None
        if not (self.div_run and self.tank_on):
            return None
        rate = self._rate(self.vctrl(self.time))
        goal = (math.floor(self.fb_phase * 2) + 1) / 2
        span = horizon - self.time
        end = self._ahead(span, rate)[0]
        if end < goal:
            return None

        # Newton on the phase, bisection where it strays
        low, high = 0.0, span
        guess = span * (goal - self.fb_phase) / (end - self.fb_phase)
        offset, slope = rate
        for _ in range(40):
            phase, _, vctrl = self._ahead(guess, rate)
            error = phase - goal
            if abs(error) < 1e-9:
                break
            if error < 0:
                low = guess
            else:
                high = guess
            speed = offset + slope * vctrl
            step = guess - error / speed if speed > 0 else -1.0
            guess = step if low < step < high else (low + high) / 2
        level = 1 if round(goal * 2) % 2 == 1 else 0
        return self.time + guess, level

    def next_event(self):
        """(time, signal, level) of the next ref_clk or fb_clk edge."""
        ref_time, ref_level = self._next_ref_edge()
        fb = self._fb_crossing(ref_time)
        if fb is not None and fb[0] <= ref_time:
            return fb[0], "fb_clk", fb[1]
        return ref_time, "ref_clk", ref_level

    def advance(self, time):
        """Move the loop state on to time with the present controls."""
        dt = time - self.time
        if dt <= 0:
            return
        # An edge that falls on the horizon is left for the next event.
        rate = self._rate(self.vctrl(self.time)) if self.div_run and self.tank_on else (0.0, 0.0)
        phase, self.v1, self.v2 = self._ahead(dt, rate)
        if self.forced is None and self.div_run and self.tank_on:
            goal = (math.floor(self.fb_phase * 2) + 1) / 2
            self.fb_phase = min(phase, goal - 1e-12)
        self._settle_vb(time)
        self.time = time

    def take_event(self, time, signal, level):
        """Commit an edge from next_event; the tri-state PFD sees rising edges."""
        self.advance(time)
        if signal == "ref_clk":
            self.ref_index += 1
            if level:
                if self.down:
                    self.down = False
                else:
                    self.up = True
        else:
            if self.forced is None:
                self.fb_phase = 0.5 if level else 0.0
            else:
                self.forced[2] += 1
            if level:
                if self.up:
                    self.up = False
                else:
                    self.down = True
