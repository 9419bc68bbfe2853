# ----------------------------------------------------------------------------
# test_noise.py    noise estimates against hand results
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model.loopmodel import LoopParameters, jitter_rms
from model.noise import (NoiseError, coil_half_h, device_densities, effective_noise, fourier_fit, fourier_value,
                         jitter_parts, kick_plan, kick_response, pump_density, read_ascii_raw, sensitivity,
                         vco_phase_noise)

# pytest.approx keeps an absolute floor of 1e-12 unless abs is given, which
# would pass any noise density, so small figures set abs.
CASES     = Path(__file__).resolve().parent / "cases"
PERIOD    = 250e-12
AMPLITUDE = 0.35
C_NODE    = 1.6e-12
Q_MAX     = C_NODE * AMPLITUDE

LOOP = LoopParameters(icp_a=70e-6, r_ohm=30e3, c1_f=15e-12, c2_f=0.65e-12, kvco_hz_per_v=200e6, n=32,
                      f_ref_hz=125e6, delay_s=1.5e-9)


# ============================================================================
# Synthetic LC tank
# ============================================================================

def lc_tank(charges_c, first_s=2e-9, spacing=10, drift=1.25e3):
    """Rising crossings of v = A sin(theta) in a lossless tank, kicked by a
    charge into the node at every kick. The time axis is bent so that the
    period drifts by about 0.02 % over the record, as after start-up."""
    count = len(charges_c)
    kicks = first_s + (np.arange(count) * spacing + (np.arange(count) + 0.3) / count) * PERIOD
    omega = 2 * np.pi / PERIOD
    amplitude, phase = AMPLITUDE, 0.0
    true_gamma, true_phase = [], []
    crossings = []
    stop = kicks[-1] + (spacing + 2) * PERIOD
    start = 0.0
    for kick in list(kicks) + [stop]:
        first = math.ceil((start * omega + phase) / (2 * np.pi) - 1e-12)
        last = math.floor((kick * omega + phase) / (2 * np.pi))
        crossings += [(2 * np.pi * m - phase) / omega for m in range(first, last + 1)]
        if kick == stop:
            break
        theta = kick * omega + phase
        dv = charges_c[len(true_gamma)] / C_NODE
        sine, cosine = amplitude * math.sin(theta) + dv, amplitude * math.cos(theta)
        new_theta = math.atan2(sine, cosine)
        shift = (new_theta - theta + np.pi) % (2 * np.pi) - np.pi
        true_gamma.append(math.cos(theta) * AMPLITUDE / amplitude)
        true_phase.append(theta % (2 * np.pi))
        amplitude, phase = math.hypot(sine, cosine), phase + shift
        start = kick
    crossings = np.array(crossings)
    return crossings + drift * crossings ** 2, kicks + drift * kicks ** 2, np.array(true_phase), np.array(true_gamma)


def alternating(count, charge_c):
    return charge_c * (1 - 2 * (np.arange(count) % 2))


def wrapped(angle):
    return np.mod(np.asarray(angle) + np.pi, 2 * np.pi) - np.pi


def test_isf_of_lc_tank_is_cosine_from_rising_crossing():
    charges = alternating(24, 5e-15)
    crossings, kicks, true_phase, true_gamma = lc_tank(charges)
    response = kick_response(crossings, kicks, 4 * PERIOD)
    gamma = sensitivity(response["shift_rad"], charges, Q_MAX)

    assert wrapped(response["phase_rad"] - true_phase) == pytest.approx(np.zeros(24), abs=0.005)
    assert gamma == pytest.approx(true_gamma, abs=0.01)
    assert gamma == pytest.approx(np.cos(true_phase), abs=0.03)
    coefficients = fourier_fit(response["phase_rad"], gamma)
    assert coefficients[1] == pytest.approx(1.0, abs=0.03)
    assert coefficients[2] == pytest.approx(0.0, abs=0.03)
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    rms = np.sqrt(np.mean(fourier_value(coefficients, grid) ** 2))
    assert rms == pytest.approx(1 / math.sqrt(2), abs=0.02)


def test_negative_kick_at_the_rising_crossing_delays_the_tank():
    charges = -alternating(24, 5e-15)
    crossings, kicks, true_phase, true_gamma = lc_tank(charges)
    response = kick_response(crossings, kicks, 4 * PERIOD)
    assert charges[0] < 0 and abs(wrapped(true_phase[0])) < 0.2
    assert response["shift_rad"][0] < 0 < response["shift_rad"][1]
    assert sensitivity(response["shift_rad"], charges, Q_MAX) == pytest.approx(true_gamma, abs=0.01)


def test_doubled_kicks_agree_in_linear_tank():
    plan = kick_plan(2e-9, PERIOD, kicks=24, checks=6, charge_c=5e-15)
    charges = np.array([charge for _, charge in plan])
    assert charges.size == 30 and np.sum(charges == 10e-15) == 6
    charges = charges * (1 - 2 * (np.arange(30) % 2))
    crossings, kicks, _, true_gamma = lc_tank(charges)
    gamma = sensitivity(kick_response(crossings, kicks, 4 * PERIOD)["shift_rad"], charges, Q_MAX)
    assert gamma == pytest.approx(true_gamma, abs=0.02)


def test_kick_plan_holds_the_order_of_time():
    plan = kick_plan(10e-9)
    starts = np.array([start for start, _ in plan])
    assert np.all(np.diff(starts) > 5 * PERIOD)
    with pytest.raises(NoiseError):
        kick_plan(10e-9, kicks=24, checks=5)


@pytest.mark.parametrize("change", ["nan", "backwards", "outside", "crowded"])
def test_garbled_kick_record_raises(change):
    crossings, kicks, _, _ = lc_tank(np.full(24, 5e-15))
    if change == "nan":
        crossings[40] = np.nan
    elif change == "backwards":
        crossings[[40, 41]] = crossings[[41, 40]]
    elif change == "outside":
        kicks = np.append(kicks, crossings[-1] + PERIOD)
    else:
        kicks = np.sort(np.append(kicks, kicks[3] + 1.5 * PERIOD))
    with pytest.raises(NoiseError):
        kick_response(crossings, kicks, 4 * PERIOD)


def test_sensitivity_rejects_zero_charge():
    with pytest.raises(NoiseError):
        sensitivity([0.01, 0.02], [1e-15, 0.0], Q_MAX)
    with pytest.raises(NoiseError):
        sensitivity([0.01], 1e-15, -Q_MAX)


# ============================================================================
# Cyclostationary noise and phase noise
# ============================================================================

def cosine_isf(offset=0.0):
    return np.array([offset, 1.0, 0.0, 0.0, 0.0])


def test_stationary_white_noise_takes_half_power():
    points = 2 * np.pi * np.arange(8) / 8
    result = effective_noise(cosine_isf(), points, np.full(8, 4e-24), np.zeros(8))
    assert result["white"] == pytest.approx(2e-24, rel=1e-3, abs=0)
    assert result["isf_rms"] == pytest.approx(1 / math.sqrt(2), rel=1e-3, abs=0)
    assert result["flicker"] == pytest.approx(0.0, abs=1e-30)


def test_noise_at_the_peaks_counts_less_than_at_the_crossings():
    points = 2 * np.pi * np.arange(64) / 64
    at_crossing = 1 + np.cos(2 * points)
    at_peak = 1 - np.cos(2 * points)
    crossing = effective_noise(cosine_isf(), points, 1e-24 * at_crossing + 1e-30, np.zeros(64))
    peak = effective_noise(cosine_isf(), points, 1e-24 * at_peak + 1e-30, np.zeros(64))
    assert crossing["white"] == pytest.approx(0.75e-24, rel=0.01, abs=0)
    assert peak["white"] == pytest.approx(0.25e-24, rel=0.02, abs=0)


def test_flicker_converts_through_the_isf_mean():
    points = 2 * np.pi * np.arange(8) / 8
    result = effective_noise(cosine_isf(0.2), points, np.full(8, 1e-24), np.full(8, 9e-24))
    assert result["flicker"] == pytest.approx(0.04 * 9e-24, rel=1e-3, abs=0)
    assert result["isf_dc"] == pytest.approx(0.2, rel=1e-3, abs=0)


def test_flicker_of_separate_devices_adds_in_power():
    points = 2 * np.pi * np.arange(8) / 8
    one = effective_noise(cosine_isf(0.2), points, np.full(8, 1e-24), [np.full(8, 9e-24)])
    two = effective_noise(cosine_isf(0.2), points, np.full(8, 1e-24), [np.full(8, 4.5e-24)] * 2)
    assert two["flicker"] == pytest.approx(one["flicker"], rel=1e-9, abs=0)

    # devices on opposite halves of the cycle convert apart, not as one source
    front = np.where(np.cos(points) > 0.1, 1e-24, 0.0)
    back = np.roll(front, 4)
    halves = effective_noise(cosine_isf(), points, np.full(8, 1e-24), [front, back])
    joined = effective_noise(cosine_isf(), points, np.full(8, 1e-24), [front + back])
    assert halves["flicker"] > 1e-25 and joined["flicker"] == pytest.approx(0.0, abs=1e-40)


def test_phase_noise_by_hand():
    white = 1e-24
    hand = 10 * math.log10(white / (2 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2))
    plain = vco_phase_noise(white, 0.0, 1e6, Q_MAX)
    assert plain["pn_dbc"] == pytest.approx(hand, abs=0.01)
    assert plain["corner_hz"] == 0.0

    # flicker product equal to the white one at 100 kHz puts the corner there
    flicker = vco_phase_noise(white, white, 100e3, Q_MAX)
    assert flicker["corner_hz"] == pytest.approx(100e3, rel=1e-6, abs=0)
    assert flicker["pn_dbc"] - hand == pytest.approx(10 * math.log10(1.1), abs=0.01)


@pytest.mark.parametrize("values", [(np.nan, 0.0), (0.0, 0.0), (1e-24, -1e-25)])
def test_bad_noise_products_raise(values):
    with pytest.raises(NoiseError):
        vco_phase_noise(values[0], values[1], 1e6, Q_MAX)


def test_bad_bias_point_densities_raise():
    points = 2 * np.pi * np.arange(8) / 8
    with pytest.raises(NoiseError):
        effective_noise(cosine_isf(), points, np.full(7, 1e-24), np.zeros(7))
    with pytest.raises(NoiseError):
        effective_noise(cosine_isf(), points[::-1].copy(), np.full(8, 1e-24), np.zeros(8))
    with pytest.raises(NoiseError):
        effective_noise(cosine_isf(), points, np.full(8, -1e-24), np.zeros(8))


# ============================================================================
# Pump and jitter
# ============================================================================

def test_pump_density_scales_white_by_duty_and_flicker_by_its_square():
    density = pump_density([10e-24, 4e-24], [6e-24, 0.0], 0.1)
    assert density == pytest.approx([0.1 * 4e-24 + 0.01 * 6e-24, 0.4e-24], rel=1e-9, abs=0)


@pytest.mark.parametrize("fraction", [0.0, 1.5, np.nan])
def test_pump_density_rejects_a_bad_fraction(fraction):
    with pytest.raises(NoiseError):
        pump_density([1e-24], [0.0], fraction)


def test_pump_density_rejects_flicker_above_total():
    with pytest.raises(NoiseError):
        pump_density([1e-24], [2e-24], 0.1)


def test_jitter_parts_match_the_loop_model():
    f_hz = np.geomspace(1e3, 1e8, 50)
    pump = np.full(f_hz.size, 2e-24)
    parts = jitter_parts(LOOP, -115.0, 0.0, f_hz, pump, 398.0)
    whole = jitter_rms(LOOP, -115.0, 2e-24, 398.0, -150.0)
    assert parts["total"] == pytest.approx(whole, rel=1e-6, abs=0)
    assert parts["pump"] > parts["ref"] > 0

    # a flicker corner adds to the VCO alone
    cornered = jitter_parts(LOOP, -115.0, 1e6, f_hz, pump, 398.0)
    assert cornered["vco"] > 1.2 * parts["vco"]
    assert cornered["pump"] == pytest.approx(parts["pump"], rel=1e-9, abs=0)


def test_jitter_parts_reject_short_pump_sweep():
    with pytest.raises(NoiseError):
        jitter_parts(LOOP, -115.0, 0.0, [1e5, 1e7], [1e-24, 1e-24], 300.0)


# ============================================================================
# Noise raw files
# ============================================================================

def test_raw_case_adds_up_by_device():
    names, data = read_ascii_raw(CASES / "noise_tank.txt")
    table = device_densities(names, data)
    assert table["frequency"] == pytest.approx([1e6, 4e9])
    assert set(table["devices"]) == {"xvco.xcore.xm1.", "xvco.xcoil.rp."}
    assert table["devices"]["xvco.xcore.xm1."] == pytest.approx([16e-24, 9e-24], rel=1e-9, abs=0)
    assert table["flicker"]["xvco.xcore.xm1."] == pytest.approx([7e-24, 0.0], rel=1e-9, abs=1e-40)
    assert table["total"] == pytest.approx([20e-24, 25e-24], rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["noise_no_values.txt", "noise_short.txt", "noise_sum.txt"])
def test_garbled_raw_raises(name):
    with pytest.raises(NoiseError):
        device_densities(*read_ascii_raw(CASES / name))


def test_missing_raw_raises(tmp_path):
    with pytest.raises(NoiseError):
        read_ascii_raw(tmp_path / "none.raw")


def test_coil_half_from_model_text():
    assert coil_half_h("LP    OUTP  MIDP  1.0n\nRP MIDP VDD 2.3\n") == pytest.approx(1e-9, rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        coil_half_h("LN OUTN MIDN 1.0n\n")
    with pytest.raises(NoiseError):
        coil_half_h("LP OUTP MIDP one\n")
