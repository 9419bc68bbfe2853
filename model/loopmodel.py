# ----------------------------------------------------------------------------
# loopmodel.py    sampled z-domain model of the charge-pump loop
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class LoopParameters:
    icp_a:         float
    r_ohm:         float
    c1_f:          float
    c2_f:          float
    kvco_hz_per_v: float
    n:             int   = 32
    f_ref_hz:      float = 125e6
    delay_s:       float = 0.0

    def __post_init__(self):
        for name in ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "f_ref_hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.number)) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive finite number, not {value!r}")
        if not isinstance(self.delay_s, (int, float, np.number)) or not np.isfinite(self.delay_s) or self.delay_s < 0:
            raise ValueError(f"delay_s must be zero or positive, not {self.delay_s!r}")
        if self.n != int(self.n):
            raise ValueError(f"n must be a whole number, not {self.n!r}")

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def series_c_f(self):
        return self.c1_f * self.c2_f / (self.c1_f + self.c2_f)


def _frequencies(f_hz):
    f_hz = np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ValueError("frequencies must be positive and finite")
    return f_hz


# ============================================================================
# Continuous loop
# ============================================================================

def filter_impedance(params, f_hz):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    s = 2j * np.pi * _frequencies(f_hz)
    p = params
    return (1 + s * p.r_ohm * p.c1_f) / (s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * p.series_c_f))


def open_loop_gain(params, f_hz):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco / (s N) exp(-s (delay + T/2)).

    The PFD samples once a reference period. Its hold of one period is taken
    to first order, as the delay exp(-s T/2) without the hold's gain droop.
    The sampled loop itself runs about T/2 ahead of this (sampled_loop_gain),
    so the margin found here errs low by about 3 deg at 2 MHz.
    """
    f_hz = _frequencies(f_hz)
    s = 2j * np.pi * f_hz
    p = params
    delay = p.delay_s + p.period_s / 2
    return (p.icp_a / (2 * np.pi) * filter_impedance(p, f_hz) * 2 * np.pi * p.kvco_hz_per_v / (s * p.n)
            * np.exp(-s * delay))


def open_loop_phase_deg(params, f_hz):
    """Unwrapped phase of open_loop_gain, from -180 deg at DC."""
    w = 2 * np.pi * _frequencies(f_hz)
    p = params
    return np.degrees(-np.pi + np.arctan(w * p.r_ohm * p.c1_f) - np.arctan(w * p.r_ohm * p.series_c_f)
                      - w * (p.delay_s + p.period_s / 2))


def bandwidth_and_margin(params):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open-loop gain."""
    def log_gain(f_hz):
        return np.log(np.abs(open_loop_gain(params, f_hz)))

    low, high = 1.0, params.f_ref_hz / 2
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("no unity-gain crossing below half the reference frequency")
    f_unity = brentq(log_gain, low, high, xtol=1e-6, rtol=1e-12)
    return f_unity, 180.0 + float(open_loop_phase_deg(params, f_unity))


# ============================================================================
# Sampled loop
# ============================================================================
# State x = (v1, v2, tau): the voltage on C1 behind R, VCTRL on C2, and the
# shift of the FB edge time. Each quantity is a departure from lock.
#   C1 dv1/dt = (v2 - v1) / R
#   C2 dv2/dt = (v1 - v2) / R + i
#   dtau/dt   = -Kvco T v2 / N
# Once a reference period the pump puts the charge q = Icp (tau - r) on
# VCTRL, delay_s after the edges, where r is the shift of the reference edge.

def _state_matrices(params):
    p = params
    a = np.array([[-1 / (p.r_ohm * p.c1_f), 1 / (p.r_ohm * p.c1_f), 0.0],
                  [1 / (p.r_ohm * p.c2_f), -1 / (p.r_ohm * p.c2_f), 0.0],
                  [0.0, -p.kvco_hz_per_v * p.period_s / p.n, 0.0]])
    b = np.array([0.0, 1 / p.c2_f, 0.0])
    return a, b


def _sampled_matrices(params):
    """State advance over one period, the state change per unit pump charge,
    and the whole periods by which the pump pulse trails its edges."""
    a, b = _state_matrices(params)
    period = params.period_s
    whole = int(params.delay_s // period)
    part = params.delay_s - whole * period
    return expm(a * period), expm(a * (period - part)) @ b, whole


def _simulate(params, reference_shift, state):
    """FB edge shifts, one per reference cycle, for the given reference edge shifts."""
    advance, kick, whole = _sampled_matrices(params)

    charges = [0.0] * whole
    shifts = np.empty(len(reference_shift))
    for cycle, reference in enumerate(reference_shift):
        shifts[cycle] = state[2]
        charges.append(params.icp_a * (state[2] - reference))
        state = advance @ state + kick * charges.pop(0)
    return shifts


def sampled_loop_gain(params, f_hz):
    """Open-loop gain of the sampled loop, L(z) at z = exp(j 2 pi f T), from
    the FB edge error to the FB edge shift one loop later.

    Only VCTRL steps at a pump pulse, while the FB edge time stays
    continuous, so the sampled loop carries the pump delay but no hold of
    half a period. Its phase at 2 MHz is about 3 deg ahead of
    open_loop_gain, which keeps the hold and so gives the lower margin.
    """
    f_hz = _frequencies(f_hz)
    advance, kick, whole = _sampled_matrices(params)

    gain = np.empty(f_hz.shape, dtype=complex)
    for index, f in np.ndenumerate(f_hz):
        z = np.exp(2j * np.pi * f * params.period_s)
        gain[index] = -params.icp_a * np.linalg.solve(z * np.eye(3) - advance, kick)[2] * z ** -whole
    return gain


def _cycles(cycles):
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    return int(cycles)


def step_response(params, step_s, cycles):
    """Change of the FB edge time at each reference cycle after every reference
    edge from cycle 0 on is delayed by step_s (s, positive when FB moves later).

    Cycle 0 reads zero, because its pump pulse has not acted yet.
    """
    if not np.isfinite(step_s):
        raise ValueError("step must be finite")
    cycles = _cycles(cycles)
    return _simulate(params, np.full(cycles, float(step_s)), np.zeros(3))


def settle_model(params, phase_error_s, vctrl_error_v, cycles):
    """Phase error (FB minus reference, s) at each reference cycle of a loop that
    starts phase_error_s and vctrl_error_v away from lock, with both filter
    capacitors preset together.

    The model is linear, so it holds while the phase error stays well within
    one reference period.
    """
    if not (np.isfinite(phase_error_s) and np.isfinite(vctrl_error_v)):
        raise ValueError("start errors must be finite")
    cycles = _cycles(cycles)
    state = np.array([vctrl_error_v, vctrl_error_v, phase_error_s], dtype=float)
    return _simulate(params, np.zeros(cycles), state)


def continuous_step_response(params, step_s, cycles, substeps=64):
    """Step response of the continuous loop, G(s) / (1 + G(s)), sampled once a
    reference period, for comparison with step_response.

    The pump current is the averaged Icp (tau - r) / T, applied delay_s + T/2
    late, and the state is advanced exactly over substeps of the period.
    """
    if not np.isfinite(step_s):
        raise ValueError("step must be finite")
    cycles = _cycles(cycles)
    substeps = _cycles(substeps)
    a, b = _state_matrices(params)
    dt = params.period_s / substeps
    lag = (params.delay_s + params.period_s / 2) / dt
    lag_whole = int(np.floor(lag))
    lag_part = lag - lag_whole

    advance = expm(a * dt)
    block = expm(np.block([[a, b[:, None]], [np.zeros((1, 4))]]) * dt)
    hold = block[:3, 3]

    history = np.zeros(lag_whole + 2)
    state = np.zeros(3)
    shifts = np.empty(cycles)
    for index in range(cycles * substeps):
        if index % substeps == 0:
            shifts[index // substeps] = state[2]
        history = np.roll(history, 1)
        history[0] = state[2] - step_s
        late = (1 - lag_part) * history[lag_whole] + lag_part * history[lag_whole + 1]
        state = advance @ state + hold * params.icp_a * late / params.period_s
    return shifts


# ============================================================================
# Noise estimates
# ============================================================================
# First-cut estimates, not simulations. Each source is a single-sided density,
# and the output phase noise S(f) (rad^2/Hz at the VCO) is its density times
# the loop's transfer to the output:
#   reference      2 10^(L_ref/10) N^2 |H|^2                    H = G/(1+G)
#   pump           i_n^2 (2 pi N / Icp)^2 |H|^2
#   resistor       4kTR |C1/(C1+C2) / (1 + s R Cs)|^2 (2 pi Kvco/w)^2 |1 - H|^2
#   VCO            2 10^(L_vco(1 MHz)/10) (1 MHz / f)^2 |1 - H|^2
# The reference floor is flat. The pump density i_n^2 must be averaged over
# the reference period, that is the density while its sources conduct times
# the fraction of the period they conduct. The VCO is a pure 1/f^2 profile
# with its flicker upconversion left out, and the dividers are not included.
# The rms jitter integrates S from f1 to f2 and divides by 2 pi f_out.

def output_phase_noise(params, f_hz, vco_pn_dbc_at_1mhz, icp_noise_a2_per_hz, temperature_k=300.0,
                       ref_pn_dbc=-150.0):
    """Output phase noise density (rad^2/Hz) of each source, by name."""
    f_hz = _frequencies(f_hz)
    p = params
    for value in (vco_pn_dbc_at_1mhz, icp_noise_a2_per_hz, temperature_k, ref_pn_dbc):
        if not np.isfinite(value):
            raise ValueError("noise inputs must be finite")
    if icp_noise_a2_per_hz < 0 or temperature_k <= 0:
        raise ValueError("pump noise and temperature must not be negative")

    w = 2 * np.pi * f_hz
    gain = open_loop_gain(p, f_hz)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    divider = p.c1_f / (p.c1_f + p.c2_f) / (1 + 1j * w * p.r_ohm * p.series_c_f)

    return {
        "reference": 2 * 10 ** (ref_pn_dbc / 10) * p.n ** 2 * low_pass,
        "pump":      icp_noise_a2_per_hz * (2 * np.pi * p.n / p.icp_a) ** 2 * low_pass,
        "resistor":  4 * BOLTZMANN * temperature_k * p.r_ohm * np.abs(divider) ** 2
                     * (2 * np.pi * p.kvco_hz_per_v / w) ** 2 * high_pass,
        "vco":       2 * 10 ** (vco_pn_dbc_at_1mhz / 10) * (1e6 / f_hz) ** 2 * high_pass,
    }


def integrated_jitter(f_hz, phase_noise_rad2_per_hz, f_out_hz):
    """Rms jitter (s) of a phase noise density integrated over f_hz."""
    f_hz = _frequencies(f_hz)
    density = np.asarray(phase_noise_rad2_per_hz, dtype=float)
    if f_hz.size < 2 or density.shape != f_hz.shape or np.any(np.diff(f_hz) <= 0):
        raise ValueError("frequencies must increase and match the density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f_hz))
    return np.sqrt(area) / (2 * np.pi * f_out_hz)


def jitter_rms(params, vco_pn_dbc_at_1mhz, icp_noise_a2_per_hz, temperature_k=300.0, ref_pn_dbc=-150.0,
               f1_hz=10e3, f2_hz=62.5e6, points=4000):
    """Estimated rms jitter (s) of the output from f1 to f2, all sources in power."""
    if not (0 < f1_hz < f2_hz):
        raise ValueError("need 0 < f1 < f2")
    f_hz = np.geomspace(f1_hz, f2_hz, points)
    density = sum(output_phase_noise(params, f_hz, vco_pn_dbc_at_1mhz, icp_noise_a2_per_hz,
                                     temperature_k, ref_pn_dbc).values())
    return integrated_jitter(f_hz, density, params.n * params.f_ref_hz)


def ref_spur_dbc(params, charge_per_cycle_c=None, ripple_v=None):
    """Estimated reference spur (dBc) from narrow-band FM of VCTRL at f_ref,
    20 log10(Kvco V / (2 f_ref)), where V is the peak ripple at f_ref.

    Given a charge q each cycle instead, V = 2 q f_ref |Z(f_ref)|, the
    fundamental of an impulse train of q. The real pump pulse pair has a
    smaller fundamental, so this errs high.
    """
    if (charge_per_cycle_c is None) == (ripple_v is None):
        raise ValueError("give either charge_per_cycle_c or ripple_v")
    if ripple_v is None:
        if not np.isfinite(charge_per_cycle_c):
            raise ValueError("charge must be finite")
        ripple_v = 2 * abs(charge_per_cycle_c) * params.f_ref_hz * abs(filter_impedance(params, params.f_ref_hz))
    if not np.isfinite(ripple_v) or ripple_v <= 0:
        raise ValueError("ripple must be positive and finite")
    return float(20 * np.log10(params.kvco_hz_per_v * abs(ripple_v) / (2 * params.f_ref_hz)))


def vco_phase_noise_dbc(offset_hz, isf_rms, noise_a2_per_hz, c_tank_f, amplitude_v):
    """Estimated VCO phase noise (dBc/Hz) in the 1/f^2 region from the impulse
    sensitivity: L = 10 log10(sum(Gamma_rms^2 i_n^2/df) / (2 q_max^2 (2 pi df)^2)),
    q_max = C V (Hajimiri and Lee). isf_rms and noise_a2_per_hz can be lists,
    one entry per noise source on the same node.
    """
    isf_rms = np.atleast_1d(np.asarray(isf_rms, dtype=float))
    noise = np.atleast_1d(np.asarray(noise_a2_per_hz, dtype=float))
    offset_hz = _frequencies(offset_hz)
    if isf_rms.shape != noise.shape or not (np.all(np.isfinite(isf_rms)) and np.all(np.isfinite(noise))):
        raise ValueError("one finite sensitivity for each noise source")
    if np.any(noise < 0) or not np.sum(isf_rms ** 2 * noise) > 0 or not (c_tank_f > 0 and amplitude_v > 0):
        raise ValueError("noise, capacitance and amplitude must be positive")
    q_max = c_tank_f * amplitude_v
    return 10 * np.log10(np.sum(isf_rms ** 2 * noise) / (2 * q_max ** 2 * (2 * np.pi * offset_hz) ** 2))


def leeson_dbc(offset_hz, f0_hz, q_loaded, signal_power_w, noise_factor, temperature_k=300.0):
    """Leeson's 1/f^2 form, 10 log10(2 F k T / P (1 + (f0 / (2 Q df))^2)), as a check."""
    offset_hz = _frequencies(offset_hz)
    if not all(np.isfinite(v) and v > 0 for v in (f0_hz, q_loaded, signal_power_w, noise_factor, temperature_k)):
        raise ValueError("Leeson inputs must be positive and finite")
    return 10 * np.log10(2 * noise_factor * BOLTZMANN * temperature_k / signal_power_w
                         * (1 + (f0_hz / (2 * q_loaded * offset_hz)) ** 2))
