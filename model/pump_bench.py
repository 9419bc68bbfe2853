# ----------------------------------------------------------------------------
# pump_bench.py    PFD and charge-pump currents, reset and charge
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from model import measure, ngspice

NS = 1e-9
PS = 1e-12

PERIOD     = 8 * NS
FIRST_EDGE = 3 * NS
# The flip-flops of pll_pfd power up in either state, and with DN set the
# first REF edge only clears it, so a run with REF 2 ns ahead held DN for 6 ns
# a cycle (ss_cold, kit cells extracted). REF and FB therefore share one extra
# edge ahead of the first, which leaves the PFD idle from any state with no
# more disturbance than a pulse in lock.
FLUSH_EDGE = 0.5 * NS
FLUSH_HIGH = 1 * NS
OFFSET     = 2 * NS
NEAR_LEADS = (-30 * PS, -15 * PS, 0.0, 15 * PS, 30 * PS)
NEAR_SPAN  = 20 * PS
QUIET      = 3 * NS
# One warm-up cycle and one window cycle gave the currents of two and three
# (the full window) within 0.3 %, and reset, delay and charge within 0.1 %, at ss.
WARM_UP    = 1
CYCLES     = 1
FULL_WARM_UP = 2
FULL_CYCLES  = 3
STOP       = FIRST_EDGE + OFFSET + (WARM_UP + CYCLES) * PERIOD
STEP       = 5 * PS
VCTRL_LOW  = 0.40
VCTRL_MID  = 0.90
HEADROOM   = 0.40
COLUMNS    = ["i_vctrl", "ref", "fb", "up", "dn", "upb"]

# Consumer diodes on the other bias outputs, nfet W=2 L=1 per 10 uA
LOADS = {"IBVCO": 10, "IBDIV": 5, "IBBUF": 5, "IBWIN": 2, "IBAUX": 2}
BIAS_NAMES = ["ib_cp", "ib_vco", "ib_div", "ib_buf", "ib_win", "ib_aux"]

# pll_top's wire estimates, by this deck's net and pll_top's
TOP   = Path(__file__).resolve().parents[1] / "spice" / "pll_top.spice"
WIRES = {"REF": "REF", "FB": "FB", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "IBCP": "IB_CP"}


class PumpError(RuntimeError):
    pass


# ============================================================================
# Measurements
# ============================================================================

def charge(time, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated."""
    time, current = measure.waveform(time, current, PumpError)
    if not time[0] <= start < stop <= time[-1]:
        raise PumpError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def pulse_current(charge_offset, charge_lock, offset):
    """Average current over the extra pulse: charge per cycle with edges offset, less that with edges together."""
    if not offset > 0:
        raise PumpError(f"offset must be positive, got {offset}")
    for value in (charge_offset, charge_lock):
        if not np.isfinite(value):
            raise PumpError("charge is not a finite number")
    return (charge_offset - charge_lock) / offset


def pulse_widths(time, value, level, start=None, stop=None):
    """High time of every whole pulse (rise followed by fall) that rises between start and stop."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises < stop]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise PumpError(f"no whole pulse above {level} V")
    return np.array(widths)


def small_signal_gain(leads, charges, span=NEAR_SPAN):
    """Lead at which the charge per cycle crosses zero, and the slope of the
    charge against the lead (A) over the points within span of it.

    leads are REF ahead of FB (s) and charges the net charge per cycle into
    VCTRL (C), which must rise with the lead.
    """
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.ndim != 1 or leads.size < 3 or charges.shape != leads.shape:
        raise PumpError("need three or more leads, each with its charge")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges))):
        raise PumpError("leads or charges hold nan or inf")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    if np.any(np.diff(leads) <= 0) or np.any(np.diff(charges) <= 0):
        raise PumpError("charge does not rise with the lead")
    if not charges[0] < 0 < charges[-1]:
        raise PumpError(f"charge does not cross zero between leads {leads[0] / PS:.0f} and {leads[-1] / PS:.0f} ps")
    lock = float(np.interp(0.0, charges, leads))
    near = np.abs(leads - lock) <= span
    if np.count_nonzero(near) < 2:
        near = np.argsort(np.abs(leads - lock))[:2]
    slope = np.polyfit(leads[near], charges[near], 1)[0]
    return lock, float(slope)


def mismatch_pct(i_up, i_dn):
    """Difference of the UP and DN currents in % of their mean, signed (UP larger is positive)."""
    i_up, i_dn = float(i_up), float(i_dn)
    if not (np.isfinite(i_up) and np.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
        raise PumpError(f"pump currents must be positive, got UP {i_up} and DN {i_dn}")
    return 200 * (i_up - i_dn) / (i_up + i_dn)


def worst_mismatch_pct(i_up, i_dn):
    """Largest mismatch in magnitude over matching lists of UP and DN currents."""
    if len(i_up) != len(i_dn) or not len(i_up):
        raise PumpError("UP and DN lists must be equal and not empty")
    values = [mismatch_pct(up, dn) for up, dn in zip(i_up, i_dn)]
    return max(abs(value) for value in values)


# ============================================================================
# Decks
# ============================================================================

def bias_lines(vdd, code=ngspice.MID_TRIM):
    lines = [f"VDD VDD 0 {vdd}",
             "XB VDD 0 VDD IBCP IBVCO IBDIV IBBUF IBWIN IBAUX RLO RHI VDD pll_bias",
             "VIB IBCP IBPUMP 0",
             ngspice.trim_sources(vdd, code)]
    for net, units in LOADS.items():
        lines.append(f"VM{net} {net} {net}D 0")
        lines.append(f"XL{net} {net}D {net}D 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 mult={units} m={units}")
    return lines


def wire_lines():
    from model.loop_bench import wire_capacitance

    text = TOP.read_text()
    return [f"CW{net} {net} 0 {wire_capacitance(text, top):.6g}" for net, top in WIRES.items()]


def flush_pulse(vdd):
    return f"pulse(0 {vdd} {FLUSH_EDGE:.4e} 100p 100p {FLUSH_HIGH:.4e} 1)"


def stop_time(warm_up=WARM_UP, cycles=CYCLES):
    return FIRST_EDGE + OFFSET + (warm_up + cycles) * PERIOD


def transient_deck(corner, vctrl, lead, code=ngspice.MID_TRIM, stop=STOP):
    """REF and FB through 50 ohm; lead is the time by which REF leads FB (negative when FB leads)."""
    vdd = corner.vdd
    ref_delay = FIRST_EDGE + max(-lead, 0.0)
    fb_delay = FIRST_EDGE + max(lead, 0.0)
    high = PERIOD / 2 - 100 * PS
    body = bias_lines(vdd, code) + wire_lines() + [
        f"VREF REFS 0 pulse(0 {vdd} {ref_delay:.4e} 100p 100p {high:.4e} {PERIOD:.4e})",
        f"VFB FBS 0 pulse(0 {vdd} {fb_delay:.4e} 100p 100p {high:.4e} {PERIOD:.4e})",
        f"VREFX REFX REFS {flush_pulse(vdd)}",
        f"VFBX FBX FBS {flush_pulse(vdd)}",
        "RREF REFX REF 50",
        "RFB FBX FB 50",
        "XPFD VDD 0 REF FB UP UPB DN DNB pll_pfd",
        "XCP VDD 0 UP UPB DN DNB IBPUMP T0 T1 T2 T3 T4 PRESET VPRE VCTRL pll_cp",
        "VPRESET PRESET 0 0",
        f"VVPRE VPRE 0 {VCTRL_MID}",
        f"VCTRL VCTRL 0 {vctrl}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        "wrdata pump.txt i(VCTRL) v(REF) v(FB) v(UP) v(DN) v(UPB)",
        ".endc",
    ]
    return ngspice.deck(f"pump transient, VCTRL {vctrl:.2f} V, REF lead {lead / NS:+.1f} ns", corner, "\n".join(body))


def static_deck(corner, vctrl_values, code=ngspice.MID_TRIM):
    """Bias and idle pump at each VCTRL: leakage into VCTRL and the bias currents."""
    vdd = corner.vdd
    body = bias_lines(vdd, code) + [
        "XCP VDD 0 0 UPB 0 DNB IBPUMP T0 T1 T2 T3 T4 0 VPRE VCTRL pll_cp",
        f"VUPB UPB 0 {vdd}",
        f"VDNB DNB 0 {vdd}",
        f"VVPRE VPRE 0 {VCTRL_MID}",
        f"VCTRL VCTRL 0 {vctrl_values[0]}",
        ".control",
        "set num_threads=1",
    ]
    for index, vctrl in enumerate(vctrl_values):
        body += [f"alter VCTRL dc = {vctrl}", "op", f"let leak_{index} = i(VCTRL)", f"print leak_{index}"]
    for net in ["IBCP"] + list(LOADS):
        name = "ib_" + net[2:].lower()
        ammeter = "VIB" if net == "IBCP" else f"VM{net}"
        body += [f"let {name} = i({ammeter})", f"print {name}"]
    body += ["let idd = -i(VDD)", "print idd", ".endc"]
    return ngspice.deck("pump leakage and bias currents", corner, "\n".join(body))


# ============================================================================
# Bench
# ============================================================================

def _window_charge(table, vdd, warm_up=WARM_UP, cycles=CYCLES):
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    ref = ref[ref > FLUSH_EDGE + FLUSH_HIGH]
    if ref.size < warm_up + 1:
        raise PumpError(f"{ref.size} reference edges, expected at least {warm_up + 1}")
    start = ref[warm_up] - QUIET
    return charge(table["time"], table["i_vctrl"], start, start + cycles * PERIOD) / cycles, start


def _edges_in(edges, start, cycles=CYCLES):
    chosen = edges[(edges >= start) & (edges < start + cycles * PERIOD)]
    if chosen.size != cycles:
        raise PumpError(f"{chosen.size} edges in the window, expected {cycles}")
    return chosen


def pump(corner, folder, vctrl_lock=VCTRL_MID, code=ngspice.MID_TRIM, workers=2, sweep=True, warm_up=WARM_UP,
         cycles=CYCLES):
    """Pump currents at three control voltages (or at the middle one alone
    without sweep), PFD reset and delay, leakage, charge per cycle, and the
    small-signal gain at vctrl_lock and the trim code, each charge averaged
    over cycles reference cycles after warm_up."""
    if warm_up < 1 or cycles < 1:
        raise PumpError(f"need a warm-up cycle and a window cycle, got {warm_up} and {cycles}")
    vdd = corner.vdd
    stop = stop_time(warm_up, cycles)
    vctrl_values = [VCTRL_LOW, VCTRL_MID, round(vdd - HEADROOM, 3)] if sweep else [VCTRL_MID]
    if not VCTRL_LOW <= vctrl_lock <= vdd - HEADROOM:
        raise PumpError(f"lock point {vctrl_lock:.3f} V outside the pump's range")
    jobs, keys = [], []
    for vctrl in vctrl_values:
        for name, lead in (("lock", 0.0), ("up", OFFSET), ("dn", -OFFSET)):
            keys.append((vctrl, name))
            jobs.append((folder / f"pump_{name}_{vctrl:.2f}".replace(".", "p"),
                         transient_deck(corner, vctrl, lead, code, stop), ()))
    for index, lead in enumerate(NEAR_LEADS):
        keys.append(("near", index))
        jobs.append((folder / f"pump_near{index}", transient_deck(corner, vctrl_lock, lead, code, stop), ()))
    static_folder = folder / "pump_static"
    jobs.append((static_folder, static_deck(corner, vctrl_values, code),
                 [f"leak_{index}" for index in range(len(vctrl_values))] + BIAS_NAMES + ["idd"]))
    results = ngspice.run_all(jobs, workers=workers)
    static = results[-1]

    tables = {key: ngspice.read_table(job[0] / "pump.txt", COLUMNS) for key, job in zip(keys, jobs)}
    charges = {key: _window_charge(table, vdd, warm_up, cycles)[0] for key, table in tables.items()}
    i_up = [pulse_current(charges[(v, "up")], charges[(v, "lock")], OFFSET) for v in vctrl_values]
    i_dn = [-pulse_current(charges[(v, "dn")], charges[(v, "lock")], OFFSET) for v in vctrl_values]
    lock_lead, i_small = small_signal_gain(NEAR_LEADS, [charges[("near", index)] for index in range(len(NEAR_LEADS))])

    lock = tables[(VCTRL_MID, "lock")]
    _, start = _window_charge(lock, vdd, warm_up, cycles)
    drives = (vdd - lock["upb"], lock["dn"])
    widths = [pulse_widths(lock["time"], drive, vdd / 2, start, start + cycles * PERIOD) for drive in drives]
    if any(width.size != cycles for width in widths):
        raise PumpError(f"reset pulses in the window: {[width.size for width in widths]}, expected {cycles} each")

    leading = tables[(VCTRL_MID, "up")]
    _, start = _window_charge(leading, vdd, warm_up, cycles)
    ref = _edges_in(measure.crossings(leading["time"], leading["ref"], vdd / 2, "rise"), start, cycles)
    switch_on = _edges_in(measure.crossings(leading["time"], leading["upb"], vdd / 2, "fall"), start, cycles)
    delay = switch_on - ref
    if np.any(delay <= 0) or np.any(delay > OFFSET):
        raise PumpError(f"UPB does not follow REF: delays {delay}")

    middle = vctrl_values.index(VCTRL_MID)
    leakage = [static[f"leak_{index}"] for index in range(len(vctrl_values))]
    return {
        "vctrl_v": vctrl_values,
        "i_up_a": i_up,
        "i_dn_a": i_dn,
        "icp_a": (i_up[middle] + i_dn[middle]) / 2,
        "mismatch_pct": worst_mismatch_pct(i_up, i_dn),
        "reset_s": float(np.mean(widths)),
        "pfd_delay_s": float(np.mean(delay)),
        "icp_small_a": i_small,
        "lock_lead_s": lock_lead,
        "vctrl_lock_v": float(vctrl_lock),
        "trim_code": int(code),
        "charge_per_cycle_c": charges[(VCTRL_MID, "lock")],
        "charge_per_cycle_by_vctrl_c": [charges[(v, "lock")] for v in vctrl_values],
        "leakage_a": leakage,
        "bias_a": {name[3:]: static[name] for name in BIAS_NAMES},
        "idd_static_a": static["idd"],
    }


# ============================================================================
# Window against the full window
# ============================================================================

CHECK_FIGURES = (
    ("icp_a",              "uA", 1e6,  0.01),
    ("icp_small_a",        "uA", 1e6,  0.01),
    ("reset_s",            "ps", 1e12, 2.0),
    ("pfd_delay_s",        "ps", 1e12, 2.0),
    ("charge_per_cycle_c", "fC", 1e15, 0.02),
)


def pump_full(corner, folder, vctrl_lock=VCTRL_MID, code=ngspice.MID_TRIM, workers=2, sweep=True):
    return pump(corner, folder, vctrl_lock, code, workers, sweep, FULL_WARM_UP, FULL_CYCLES)


def check_pump(corner, folder, vctrl_lock=VCTRL_MID, code=ngspice.MID_TRIM):
    """The pump bench at its window (derived) against the full window, one row a
    figure; the currents' tolerance is 1 % of the full value."""
    folder = Path(folder)
    full = pump_full(corner, folder / "full", vctrl_lock, code)
    derived = pump(corner, folder / "derived", vctrl_lock, code)
    rows = []
    for key, unit, scale, tolerance in CHECK_FIGURES:
        value = scale * full[key]
        if unit == "uA":
            tolerance *= abs(value)
        rows.append({"quantity": key, "derived": scale * derived[key], "full": value, "unit": unit,
                     "tolerance": tolerance})
    for index, vctrl in enumerate(full["vctrl_v"]):
        for key in ("i_up_a", "i_dn_a"):
            value = 1e6 * full[key][index]
            rows.append({"quantity": f"{key}_{vctrl:.2f}v", "derived": 1e6 * derived[key][index], "full": value,
                         "unit": "uA", "tolerance": 0.01 * abs(value)})
    return rows

