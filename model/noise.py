# ----------------------------------------------------------------------------
# noise.py    VCO, pump and loop noise estimates
# ----------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import loopmodel, measure, ngspice, pump_bench, vco_bench

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "spice" / "pll_coil.spice"

F_OUT          = 4.0e9
F_REF          = 125e6
PERIOD_OUT     = 1 / F_OUT
REF_PN_DBC     = -150.0
JITTER_BAND_HZ = (10e3, 62.5e6)
SOURCES_FILE   = "noise_sources.json"

# ============================================================================
# Settings
# ============================================================================

# charge kicks, one transient
ISF_STEPS       = 200        # fixed step, per VCO cycle
ISF_WARMUP_S    = 10e-9      # bias nodes settle before the first kick
KICK_SPACING    = 10         # VCO cycles from one kick to the next
KICK_SETTLE     = 4          # cycles left out after a kick while the amplitude recovers
KICKS           = 20         # phases of the cycle at the main charge
CHECK_KICKS     = 4          # phases repeated at twice the charge
KICK_CHARGE_C   = 20e-15
KICK_EDGE_S     = 1.25e-12
KICK_FLAT_S     = 2.5e-12
DRIFT_ORDER     = 2          # local polynomial of the slow frequency drift
ISF_HARMONICS   = 5
LINEARITY_LIMIT = 0.10       # rms misfit of the doubled kicks, as a fraction of the ISF rms

# device noise, one .noise run per bias point of the cycle
BIAS_POINTS     = 8
FLICKER_HZ      = 1e6        # flicker densities are read here and taken as 1/f
NOISE_SWEEP     = "dec 10 10k 10g"
PUMP_SWEEP      = "dec 10 1k 100meg"
WORKERS         = 2

# device groups of the tank noise, by instance path
GROUPS = (
    ("pair", ("xvco.xcore.xm1.", "xvco.xcore.xm2.")),
    ("tail", ("xvco.xcore.xm3.", "xvco.xcore.xm4.", "xbias.", "xdcp.")),
    ("bank", ("xvco.xbank.xms", "xvco.xbank.xrs")),
    ("varactor", ("xvco.xbank.xmv", "xvco.xbank.xrb", "xvco.xbank.xcc")),
    ("coil", ("xvco.xcoil.",)),
)
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


class NoiseError(RuntimeError):
    pass


# ============================================================================
# Impulse sensitivity
# ============================================================================
# The kicks go from OUTN into OUTP, so the ISF is that of the differential
# tank, with q_max = C A of one side. Its noise source is the floating
# current across the tank, half the difference of the currents into OUTP and
# OUTN, and common-mode noise is left out.

def kick_response(crossings, kicks, settle_s, guard_s=5e-12, order=DRIFT_ORDER):
    """Phase of each kick in the cycle and the phase shift it leaves (rad,
    positive when the oscillator advances), from the rising zero crossings
    of the tank.

    Each kick is read from the settled crossings on either side of it,
    fitted as a polynomial in the cycle count plus a step at the kick.
    Crossings from guard_s before a kick to settle_s after it are left out.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size < 1 or crossings.size < 4:
        raise NoiseError("need a list of crossings and a list of kicks")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kicks))):
        raise NoiseError("crossings or kicks hold nan or inf")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings or kicks do not increase")
    if not (settle_s > 0 and guard_s >= 0):
        raise NoiseError("settle time must be positive")
    if kicks[0] <= crossings[0] or kicks[-1] + settle_s >= crossings[-1]:
        raise NoiseError("kicks must lie inside the crossing record")

    keep = np.ones(crossings.size, dtype=bool)
    for kick in kicks:
        keep &= ~((crossings > kick - guard_s) & (crossings < kick + settle_s))
    count = np.arange(crossings.size)
    edges = np.concatenate([[-np.inf], kicks, [np.inf]])

    phase, shift, period = [], [], []
    for index, kick in enumerate(kicks):
        before = count[keep & (crossings > edges[index]) & (crossings < kick)]
        after = count[keep & (crossings > kick) & (crossings < edges[index + 2])]
        if before.size < order + 2 or after.size < order + 2:
            raise NoiseError(f"too few settled crossings around kick {index}")
        last = before[-1]
        used = np.concatenate([before, after])
        offset = (used - last).astype(float)
        design = np.column_stack([offset ** power for power in range(order + 1)] + [(used > last).astype(float)])
        solution, _, rank, _ = np.linalg.lstsq(design, crossings[used], rcond=None)
        if rank < design.shape[1]:
            raise NoiseError(f"fit around kick {index} is singular")
        local = solution[1]
        if not local > 0:
            raise NoiseError(f"fitted period around kick {index} is not positive")
        angle = 2 * np.pi * (kick - crossings[last]) / local
        if not 0 <= angle < 2 * np.pi * 1.05:
            raise NoiseError(f"kick {index} lies more than a cycle after its crossing")
        phase.append(np.mod(angle, 2 * np.pi))
        shift.append(-2 * np.pi * solution[-1] / local)
        period.append(local)
    return {"phase_rad": np.array(phase), "shift_rad": np.array(shift), "period_s": np.array(period)}


def sensitivity(shift_rad, charge_c, q_max_c):
    """Impulse sensitivity Gamma = q_max dphi / dq of each kick."""
    shift = np.asarray(shift_rad, dtype=float)
    charge = np.broadcast_to(np.asarray(charge_c, dtype=float), shift.shape)
    if shift.ndim != 1 or shift.size == 0 or not (np.all(np.isfinite(shift)) and np.all(np.isfinite(charge))):
        raise NoiseError("phase shifts and charges must be finite lists")
    if np.any(charge == 0) or not (np.isfinite(q_max_c) and q_max_c > 0):
        raise NoiseError("charges must be non-zero and q_max positive")
    return q_max_c * shift / charge


def fourier_fit(phase_rad, values, harmonics=ISF_HARMONICS):
    """Coefficients (c0, a1, b1, a2, b2, ...) of a periodic fit,
    c0 + sum(a_n cos(n x) + b_n sin(n x))."""
    phase = np.asarray(phase_rad, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise NoiseError("phases and values must be equal finite lists")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} points cannot fit {harmonics} harmonics")
    coefficients, _, rank, _ = np.linalg.lstsq(_fourier_basis(phase, harmonics), values, rcond=None)
    if rank < 2 * harmonics + 1:
        raise NoiseError("phases do not cover the cycle")
    return coefficients


def _fourier_basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase_rad):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return _fourier_basis(np.atleast_1d(np.asarray(phase_rad, dtype=float)), harmonics) @ coefficients


# ============================================================================
# Cyclostationary noise
# ============================================================================

def periodic_interp(phase_rad, points_rad, values):
    """Linear interpolation over one cycle, wrapping at 2 pi."""
    points = np.asarray(points_rad, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or points.shape != values.shape or points.size < 2:
        raise NoiseError("need two or more bias points with a value each")
    if np.any(np.diff(points) <= 0) or points[0] < 0 or points[-1] >= 2 * np.pi:
        raise NoiseError("bias points must increase within one cycle")
    return np.interp(np.mod(phase_rad, 2 * np.pi), points, values, period=2 * np.pi)


def effective_noise(isf_coefficients, points_rad, white_a2_per_hz, flicker_a2_per_hz, grid=720):
    """Products of the ISF with the noise densities at the cycle's bias points.

    white: mean(Gamma^2 S_white), the source of the 1/f^2 region (A^2/Hz)
    flicker: sum over devices of mean(Gamma sqrt(S_flicker))^2, the 1/f part
    that the ISF's mean converts; flicker_a2_per_hz holds one row per device,
    or one row in all
    """
    white = np.asarray(white_a2_per_hz, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker_a2_per_hz, dtype=float))
    if white.ndim != 1 or flicker.shape[1:] != white.shape:
        raise NoiseError("one white and one flicker density per device at each bias point")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise NoiseError("densities must be finite")
    if np.any(white <= 0) or np.any(flicker < 0):
        raise NoiseError("densities must be positive")
    phase = 2 * np.pi * np.arange(grid) / grid
    gamma = fourier_value(isf_coefficients, phase)
    s_white = periodic_interp(phase, points_rad, white)
    white_product = float(np.mean(gamma ** 2 * s_white))
    flicker_product = sum(float(np.mean(gamma * np.sqrt(periodic_interp(phase, points_rad, row)))) ** 2
                          for row in flicker)
    return {
        "white": white_product,
        "flicker": flicker_product,
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "isf_dc": float(np.mean(gamma)),
        "isf_eff_rms": float(np.sqrt(white_product / np.mean(s_white))),
    }


def vco_phase_noise(white_product, flicker_product, flicker_hz, q_max_c, offset_hz=1e6):
    """Phase noise (dBc/Hz) at offset_hz and the 1/f^3 corner (Hz), with
    flicker_product read at flicker_hz and taken as 1/f."""
    for value in (white_product, flicker_product, flicker_hz, q_max_c):
        if not np.isfinite(value):
            raise NoiseError("noise products must be finite")
    if white_product <= 0 or flicker_product < 0 or flicker_hz <= 0:
        raise NoiseError("white noise must be positive and flicker not negative")
    corner_hz = flicker_hz * flicker_product / white_product
    white_dbc = float(np.atleast_1d(loopmodel.vco_phase_noise_dbc(offset_hz, 1.0, white_product, q_max_c, 1.0))[0])
    return {"pn_dbc": float(white_dbc + 10 * np.log10(1 + corner_hz / offset_hz)),
            "white_dbc": white_dbc, "corner_hz": float(corner_hz)}


def pump_density(total_a2_per_hz, flicker_a2_per_hz, on_fraction):
    """Pump noise averaged over the reference period: white noise scales with
    the on-time fraction, noise slower than the period with its square."""
    total = np.asarray(total_a2_per_hz, dtype=float)
    flicker = np.asarray(flicker_a2_per_hz, dtype=float)
    if total.shape != flicker.shape or not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
        raise NoiseError("pump densities must be equal finite lists")
    if np.any(flicker < 0) or np.any(total < flicker * (1 - 1e-9)):
        raise NoiseError("pump flicker must lie between zero and the total")
    if not 0 < on_fraction <= 1:
        raise NoiseError(f"on-time fraction {on_fraction} outside (0, 1]")
    return on_fraction * (total - flicker) + on_fraction ** 2 * flicker


def source_spectra(params, f_hz, vco_white_1mhz_dbc, vco_corner_hz, pump_hz, pump_a2_per_hz, temperature_k,
                   ref_pn_dbc=REF_PN_DBC):
    """Output phase noise (rad^2/Hz) of each source at f_hz. The VCO is its
    white level at 1 MHz in a 1/f^2 profile, raised by (1 + corner / f)
    below its flicker corner."""
    f_hz = np.asarray(f_hz, dtype=float)
    pump_hz = np.asarray(pump_hz, dtype=float)
    pump_a2 = np.asarray(pump_a2_per_hz, dtype=float)
    if pump_hz.ndim != 1 or pump_hz.size < 2 or pump_a2.shape != pump_hz.shape or np.any(np.diff(pump_hz) <= 0):
        raise NoiseError("pump density needs increasing frequencies")
    if not (np.all(np.isfinite(pump_a2)) and np.all(pump_a2 > 0)):
        raise NoiseError("pump density must be positive and finite")
    if f_hz.ndim != 1 or f_hz.size < 2 or pump_hz[0] > f_hz[0] or pump_hz[-1] < f_hz[-1]:
        raise NoiseError("pump density does not cover the offsets")
    if not (np.isfinite(vco_corner_hz) and vco_corner_hz >= 0):
        raise NoiseError("VCO flicker corner must be finite and not negative")
    parts = loopmodel.output_phase_noise(params, f_hz, vco_white_1mhz_dbc, 1.0, temperature_k, ref_pn_dbc)
    return {
        "vco": parts["vco"] * (1 + vco_corner_hz / f_hz),
        "pump": parts["pump"] * np.exp(np.interp(np.log(f_hz), np.log(pump_hz), np.log(pump_a2))),
        "r": parts["resistor"],
        "ref": parts["reference"],
    }


def jitter_parts(params, vco_white_1mhz_dbc, vco_corner_hz, pump_hz, pump_a2_per_hz, temperature_k,
                 ref_pn_dbc=REF_PN_DBC, band_hz=JITTER_BAND_HZ, points=4000):
    """Rms jitter (s) of each source over the band and their sum in power."""
    f_hz = np.geomspace(band_hz[0], band_hz[1], points)
    densities = source_spectra(params, f_hz, vco_white_1mhz_dbc, vco_corner_hz, pump_hz, pump_a2_per_hz,
                               temperature_k, ref_pn_dbc)
    f_out = params.n * params.f_ref_hz
    jitter = {name: float(loopmodel.integrated_jitter(f_hz, density, f_out)) for name, density in densities.items()}
    jitter["total"] = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    return jitter


# ============================================================================
# Source record
# ============================================================================
# The loop parameters are left out of the record. A reader takes them from
# the bench's printed figures, so a mismatch between the two shows up as a
# jitter that no longer adds up.

SOURCE_KEYS = ("vco_white_1mhz_dbc", "vco_corner_hz", "pump_hz", "pump_a2_per_hz", "temperature_k", "ref_pn_dbc",
               "band_hz")


def write_sources(path, vco_white_1mhz_dbc, vco_corner_hz, pump_hz, pump_a2_per_hz, temperature_k,
                  ref_pn_dbc=REF_PN_DBC, band_hz=JITTER_BAND_HZ):
    record = {
        "vco_white_1mhz_dbc": float(vco_white_1mhz_dbc), "vco_corner_hz": float(vco_corner_hz),
        "pump_hz": [float(value) for value in pump_hz], "pump_a2_per_hz": [float(value) for value in pump_a2_per_hz],
        "temperature_k": float(temperature_k), "ref_pn_dbc": float(ref_pn_dbc),
        "band_hz": [float(value) for value in band_hz],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_sources(path):
    """The noise inputs that write_sources stored, checked for every key."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise NoiseError(f"{path}: not a record of noise sources")
    absent = [key for key in SOURCE_KEYS if key not in record]
    if absent:
        raise NoiseError(f"{path}: no " + ", ".join(absent))
    try:
        values = {key: np.asarray(record[key], dtype=float) for key in SOURCE_KEYS}
    except (TypeError, ValueError):
        raise NoiseError(f"{path}: a value is not a number") from None
    if not all(np.all(np.isfinite(value)) for value in values.values()):
        raise NoiseError(f"{path}: a value is nan or inf")
    band = values["band_hz"]
    if band.shape != (2,) or not 0 < band[0] < band[1]:
        raise NoiseError(f"{path}: band is not two increasing frequencies")
    for key in ("vco_white_1mhz_dbc", "vco_corner_hz", "temperature_k", "ref_pn_dbc"):
        if values[key].ndim != 0:
            raise NoiseError(f"{path}: {key} is not one number")
        values[key] = float(values[key])
    return values


# ============================================================================
# Raw files of .noise
# ============================================================================

def read_ascii_raw(path):
    """Names and data (points x variables) of an ASCII ngspice raw file of real vectors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise NoiseError(f"{path}: no Values section")
    fields, names = measure.raw_header(head.splitlines())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise NoiseError(f"{path}: {len(names)} real names for {count} variables")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if values.size != points * (count + 1):
        raise NoiseError(f"{path}: {values.size} values for {points} points of {count}")
    data = values.reshape(points, count + 1)
    if np.any(data[:, 0] != np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    return [name.lower() for name in names], data[:, 1:]


def device_densities(names, data):
    """Total and flicker noise power (A^2/Hz, 1 ohm transimpedance) of every
    device, by instance path, with the frequencies and the whole output."""
    if not names or names[0] != "frequency":
        raise NoiseError("first vector of the noise plot is not frequency")
    frequency = data[:, 0]
    if "onoise_spectrum" not in names:
        raise NoiseError("noise plot holds no onoise_spectrum")
    total = data[:, names.index("onoise_spectrum")] ** 2
    devices, flicker = {}, {}
    for index, name in enumerate(names):
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        path = name[len("onoise."):]
        parts = path.split(".")
        if parts[-1] in MOS_PARTS:
            if parts[-1] == "1overf":
                key = ".".join(parts[1:-2]) + "."
                flicker[key] = flicker.get(key, 0.0) + data[:, index] ** 2
            continue
        if parts[-1].endswith("_1overf"):
            key = ".".join(parts[1:-1]) + "."
            flicker[key] = flicker.get(key, 0.0) + data[:, index] ** 2
            continue
        if parts[-1].endswith("_thermal"):
            continue
        key = ".".join(parts[1:-1]) + "." if parts[0] == "m" else ".".join(parts[1:]) + "."
        devices[key] = devices.get(key, 0.0) + data[:, index] ** 2
    if not devices:
        raise NoiseError("noise plot holds no device contributions")
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > 0.02 * total):
        raise NoiseError("device contributions do not add up to the output noise")
    if any(np.any(value < 0) or np.any(~np.isfinite(value)) for value in devices.values()):
        raise NoiseError("a device gives negative or non-finite noise")
    return {"frequency": frequency, "total": total, "devices": devices, "flicker": flicker}


def group_of(key):
    for group, prefixes in GROUPS:
        if key.startswith(prefixes):
            return group
    return "other"


def at_frequency(frequency, density, f_hz):
    if not frequency[0] <= f_hz <= frequency[-1]:
        raise NoiseError(f"{f_hz:.3g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(f_hz), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


# ============================================================================
# Decks
# ============================================================================

def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def kick_plan(first_s, period_s=PERIOD_OUT, kicks=KICKS, checks=CHECK_KICKS, charge_c=KICK_CHARGE_C,
              spacing=KICK_SPACING):
    """Start time and charge of every kick. Every (kicks / checks)-th phase is
    repeated at twice the charge in the next slot, so that both sizes see the
    same drift."""
    if kicks % checks:
        raise NoiseError("checks must divide kicks")
    slots = []
    for index in range(kicks):
        slots.append((index / kicks, charge_c))
        if index % (kicks // checks) == 0:
            slots.append((index / kicks, 2 * charge_c))
    return [(first_s + (slot * spacing + fraction) * period_s, charge)
            for slot, (fraction, charge) in enumerate(slots)]


def kick_source(plan):
    """PWL current of trapezoid pulses, each carrying its charge."""
    width = KICK_EDGE_S + KICK_FLAT_S
    points = [(0.0, 0.0)]
    for start, charge in plan:
        level = charge / width
        points += [(start, 0.0), (start + KICK_EDGE_S, level), (start + width, level),
                   (start + width + KICK_EDGE_S, 0.0)]
    return _pwl(points)


def isf_deck(corner, band, vctrl_v, plan, stop_s, code=ngspice.MID_TRIM, steps=ISF_STEPS):
    """The oscillator bench's deck with a floating kick source from OUTN into OUTP."""
    text = vco_bench.deck(corner, band, [(0.0, vctrl_v)], [(0.0, 0.0)], stop_s, steps, code)
    if text.count("\n.control") != 1:
        raise NoiseError("oscillator deck has no single .control block")
    source = f"\n* charge kicks\nIQKICK OUTN OUTP {kick_source(plan)}\n"
    return text.replace("\n.control", source + "\n.control", 1)


def tank_noise_deck(corner, band, vctrl_v, outp_v, outn_v, code=ngspice.MID_TRIM):
    """Bias, VCO and window with the tank held at one point of the cycle;
    the output is the difference of the currents into OUTP and OUTN (1 V/A)."""
    # The tail node and the varactor gates settle to their DC values for the
    # held tank, not to their values in the running cycle, so the noise
    # modulation is quasi-static.
    vdd = corner.vdd
    bits = "\n".join(f"VB{bit} B{bit} 0 {vdd if band >> bit & 1 else 0.0}" for bit in range(5))
    body = f"""
VDD    VDD    0  {vdd}
VSS    VSS    0  0
VEN    EN     0  {vdd}
VCLK   CLK    0  0
VACLK  ACLK   0  0
VCT    VCTRL  0  {vctrl_v:.6f}
{bits}
{ngspice.trim_sources(vdd, code)}
xbias  VDD VSS EN IBCP IBVCO IBDIV IBBUF IBWIN IBAUX RLO RHI EN      pll_bias
xvco   VDD VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VB VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
XDCP   IBCP IBCP VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* tank held, currents read through unit transresistances
VP     OUTP   0  DC {outp_v:.6f} AC 1
VN     OUTN   0  DC {outn_v:.6f}
HP     NP     0  VP 1
HN     NN     0  VN 1

.control
set num_threads=1
set filetype=ascii
noise v(NP,NN) VP {NOISE_SWEEP} 1
setplot noise1
write tank_noise.raw
.endc
"""
    return ngspice.deck(f"tank noise, OUTP {outp_v:.3f} V, OUTN {outn_v:.3f} V", corner, body,
                        includes=[ROOT / "spice" / "pll_vco.spice"])


def pump_noise_deck(corner, vctrl_v, code=ngspice.MID_TRIM):
    """Pump with UP and DN both on, as during the reset pulse, VCTRL held."""
    vdd = corner.vdd
    body = pump_bench.bias_lines(vdd, code) + [
        "XCP VDD 0 UP UPB DN DNB IBPUMP T0 T1 T2 T3 T4 PRESET VPRE VCTRL pll_cp",
        f"VUP UP 0 {vdd}",
        "VUPB UPB 0 0",
        f"VDN DN 0 {vdd}",
        "VDNB DNB 0 0",
        "VPRESET PRESET 0 0",
        f"VVPRE VPRE 0 {vctrl_v:.6f}",
        f"VCT VCTRL 0 DC {vctrl_v:.6f} AC 1",
        "HCT NCT 0 VCT 1",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(NCT) VCT {PUMP_SWEEP} 1",
        "setplot noise1",
        "write pump_noise.raw",
        ".endc",
    ]
    return ngspice.deck(f"pump noise, UP and DN on, VCTRL {vctrl_v:.3f} V", corner, "\n".join(body))


# ============================================================================
# Measurements
# ============================================================================

def coil_half_h(text=None):
    """Inductance of one coil half from the coil model."""
    text = COIL.read_text() if text is None else text
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper() == "LP":
            value = fields[3].lower().replace("n", "e-9").replace("p", "e-12")
            try:
                inductance = float(value)
            except ValueError:
                break
            if inductance > 0:
                return inductance
    raise NoiseError("coil model gives no LP inductance")


def read_tank(folder, stop_s):
    # the oscillator bench's own reader, so the columns follow its deck
    table = vco_bench._table(folder, stop_s)
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    return table["time"][keep], table["outp"][keep], table["outn"][keep]


def isf_run(corner, folder, band, vctrl_v, code=ngspice.MID_TRIM, steps=ISF_STEPS):
    """Impulse sensitivity of the tank from one transient of charge kicks."""
    folder = Path(folder)
    plan = kick_plan(ISF_WARMUP_S)
    stop = plan[-1][0] + (KICK_SPACING + 1) * PERIOD_OUT
    ngspice.run(folder, isf_deck(corner, band, vctrl_v, plan, stop, code, steps))
    time, outp, outn = read_tank(folder, stop)
    differential = outp - outn
    rising = measure.crossings(time, differential, 0.0, "rise")
    rising = rising[rising > ISF_WARMUP_S - 3e-9]
    starts = np.array([start for start, _ in plan])
    centres = starts + KICK_EDGE_S + KICK_FLAT_S / 2
    charges = np.array([charge for _, charge in plan])
    response = kick_response(rising, centres, KICK_SETTLE * PERIOD_OUT)

    # tank swing and node charge from the last cycles before the first kick
    quiet = (time > ISF_WARMUP_S - 4 * PERIOD_OUT) & (time < starts[0])
    amplitude = 0.5 * (outp[quiet].max() - outp[quiet].min())
    frequency = measure.frequency(time, differential, 0.0, ISF_WARMUP_S - 8 * PERIOD_OUT, starts[0])
    if not 0.05 < amplitude < 1.0:
        raise NoiseError(f"tank amplitude {amplitude:.3f} V before the kicks")
    c_node = 1 / ((2 * np.pi * frequency) ** 2 * coil_half_h())
    q_max = c_node * amplitude
    gamma = sensitivity(response["shift_rad"], charges, q_max)

    main = charges == charges.min()
    check = ~main
    coefficients = fourier_fit(response["phase_rad"][main], gamma[main])
    isf_rms = float(np.sqrt(np.mean(fourier_value(coefficients, np.linspace(0, 2 * np.pi, 720, endpoint=False)) ** 2)))
    misfit = gamma[check] - fourier_value(coefficients, response["phase_rad"][check])
    linearity = float(np.sqrt(np.mean(misfit ** 2)) / isf_rms)
    if linearity > LINEARITY_LIMIT:
        raise NoiseError(f"kicks of twice the charge miss the ISF by {100 * linearity:.0f} % rms")

    # tank voltages at the bias points, from the cycle before the first kick
    last = rising[rising < starts[0] - 2 * PERIOD_OUT][-1]
    period = 1 / frequency
    points = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    when = last + points / (2 * np.pi) * period
    return {
        "coefficients": coefficients, "isf_rms": isf_rms, "linearity": linearity,
        "phase_rad": response["phase_rad"], "gamma": gamma, "charges": charges,
        "amplitude_v": float(amplitude), "frequency_hz": float(frequency), "c_node_f": float(c_node),
        "q_max_c": float(q_max), "points_rad": points,
        "outp_v": np.interp(when, time, outp), "outn_v": np.interp(when, time, outn),
    }


def tank_noise(corner, folder, band, vctrl_v, outp_v, outn_v, code=ngspice.MID_TRIM):
    """White and flicker density of the floating noise current across the
    tank at each bias point, with the white part by device group."""
    folder = Path(folder)
    jobs = [(folder / f"point{index}", tank_noise_deck(corner, band, vctrl_v, p, n, code), ())
            for index, (p, n) in enumerate(zip(outp_v, outn_v))]
    ngspice.run_all(jobs, workers=WORKERS)
    white, flicker, groups = [], {}, []
    for index, job in enumerate(jobs):
        table = device_densities(*read_ascii_raw(job[0] / "tank_noise.raw"))
        frequency = table["frequency"]

        # the floating source across the tank is half the difference current
        white.append(at_frequency(frequency, table["total"], F_OUT) / 4)
        for key, value in table["flicker"].items():
            flicker.setdefault(key, np.zeros(len(jobs)))[index] = at_frequency(frequency, value, FLICKER_HZ) / 4
        shares = {}
        for key, value in table["devices"].items():
            group = group_of(key)
            shares[group] = shares.get(group, 0.0) + at_frequency(frequency, value, F_OUT) / 4
        groups.append(shares)
    if not flicker:
        raise NoiseError("tank noise holds no flicker entries")
    return {"white": np.array(white), "flicker": np.array(list(flicker.values())), "groups": groups}


def pump_spectrum(folder):
    table = device_densities(*read_ascii_raw(Path(folder) / "pump_noise.raw"))
    flicker = sum(table["flicker"].values()) if table["flicker"] else np.zeros_like(table["total"])
    return table["frequency"], table["total"], np.minimum(flicker, table["total"])


def estimate(corner, folder, band, vctrl_v, reset_s, params, code=ngspice.MID_TRIM, isf_steps=ISF_STEPS):
    """Noise figures of the locked loop: VCO phase noise from the ISF and
    .noise, pump noise from .noise, and the jitter of each source."""
    folder = Path(folder)
    if not (np.isfinite(reset_s) and 0 < reset_s < 1 / F_REF):
        raise NoiseError(f"reset pulse {reset_s:.3g} s outside one reference period")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        isf_job = pool.submit(isf_run, corner, folder / "isf", band, vctrl_v, code, isf_steps)
        pump_job = pool.submit(ngspice.run, folder / "pump", pump_noise_deck(corner, vctrl_v, code))
        isf = isf_job.result()
        pump_job.result()
    tank = tank_noise(corner, folder / "tank", band, vctrl_v, isf["outp_v"], isf["outn_v"], code)

    products = effective_noise(isf["coefficients"], isf["points_rad"], tank["white"], tank["flicker"])
    vco = vco_phase_noise(products["white"], products["flicker"], FLICKER_HZ, isf["q_max_c"])

    on_fraction = reset_s * F_REF
    frequency, total, flicker = pump_spectrum(folder / "pump")
    pump_a2 = pump_density(total, flicker, on_fraction)
    temperature = corner.temp + 273.15
    jitter = jitter_parts(params, vco["white_dbc"], vco["corner_hz"], frequency, pump_a2, temperature)
    write_sources(folder / SOURCES_FILE, vco["white_dbc"], vco["corner_hz"], frequency, pump_a2, temperature)

    shares = {}
    for group in [name for name, _ in GROUPS] + ["other"]:
        values = np.array([point.get(group, 0.0) for point in tank["groups"]])
        shares[group] = effective_noise(isf["coefficients"], isf["points_rad"], np.maximum(values, 1e-300),
                                        np.zeros_like(values))["white"] / products["white"]
    return {
        "vco_pn_1mhz_dbc": vco["pn_dbc"], "vco_white_1mhz_dbc": vco["white_dbc"],
        "vco_flicker_corner_khz": vco["corner_hz"] / 1e3,
        "vco_isf_rms": isf["isf_rms"], "vco_isf_eff_rms": products["isf_eff_rms"],
        "vco_isf_dc": products["isf_dc"], "vco_isf_linearity_pct": 100 * isf["linearity"],
        "vco_amplitude_v": isf["amplitude_v"], "vco_q_max_fc": isf["q_max_c"] * 1e15,
        **{f"vco_share_{group}_pct": 100 * value for group, value in shares.items()},
        "pump_noise_pa_per_rthz": float(np.sqrt(at_frequency(frequency, total, 1e6))) * 1e12,
        "pump_on_fraction": on_fraction,
        "jitter_ps": jitter["total"] * 1e12, "jitter_vco_ps": jitter["vco"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12, "jitter_r_ps": jitter["r"] * 1e12,
        "jitter_ref_ps": jitter["ref"] * 1e12,
    }
