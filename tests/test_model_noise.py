"""Oscillator noise tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import measure  # noqa: E402
from model import noise  # noqa: E402

F0 = 4e9
PERIOD = 1 / F0


def kicked_waveform(sensitivity, charge, kicks, stop, step=0.5e-12, ramp_hz_per_s=0.0):
    """Sine whose phase jumps by h(x) q at each kick, x the phase after a rising crossing."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * (F0 * time + 0.5 * ramp_hz_per_s * time ** 2)
    jump = np.zeros_like(time)
    total = 0.0
    for kick in kicks:
        x = (2 * math.pi * (F0 * kick + 0.5 * ramp_hz_per_s * kick ** 2) + total) % (2 * math.pi)
        total += sensitivity(x) * charge
        jump[time >= kick] = total
    return time, np.sin(phase + jump)


def test_isf_extraction_recovers_a_known_sensitivity():
    print("impulse sensitivity of a synthetic kicked sine")
    h0 = 2e11
    sensitivity = lambda x: h0 * np.cos(x + 0.4)  # noqa: E731
    charge = 20e-15
    kicks = [3e-9 + (8 * number + number / 24) * PERIOD for number in range(24)]
    time, wave = kicked_waveform(sensitivity, charge, kicks, kicks[-1] + 10 * PERIOD)
    rising = measure.crossings(time, wave, 0.0, "rise")
    phases, found, period = noise.isf_from_crossings(rising, kicks, charge)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert len(found) == 24
    assert np.abs(found - sensitivity(phases)).max() < 0.02 * h0


def test_isf_extraction_ignores_a_slow_drift():
    # The tank drifts 5 MHz in 50 ns while the floating bank nodes settle after start-up.
    print("impulse sensitivity on a drifting sine")
    h0 = 2e11
    sensitivity = lambda x: h0 * np.sin(x - 1.0)  # noqa: E731
    kicks = [3e-9 + (8 * number + number / 24) * PERIOD for number in range(24)]
    time, wave = kicked_waveform(sensitivity, 20e-15, kicks, kicks[-1] + 10 * PERIOD, ramp_hz_per_s=1e14)
    rising = measure.crossings(time, wave, 0.0, "rise")
    phases, found, _ = noise.isf_from_crossings(rising, kicks, 20e-15)
    assert np.abs(found - sensitivity(phases)).max() < 0.03 * h0


def test_isf_sign_follows_the_charge():
    print("negative charge gives the same sensitivity")
    sensitivity = lambda x: 1e11 * np.sin(x)  # noqa: E731
    kicks = [3e-9 + (8 * number + number / 20) * PERIOD for number in range(20)]
    time, wave = kicked_waveform(sensitivity, -10e-15, kicks, kicks[-1] + 10 * PERIOD)
    rising = measure.crossings(time, wave, 0.0, "rise")
    phases, found, _ = noise.isf_from_crossings(rising, kicks, -10e-15)
    assert np.abs(found - sensitivity(phases)).max() < 0.02 * 1e11


def test_kicks_too_close_fail():
    print("kicks closer than their windows")
    kicks = [3e-9 + 3 * number * PERIOD for number in range(5)]
    time, wave = kicked_waveform(lambda x: 1e11 * np.sin(x), 10e-15, kicks, kicks[-1] + 10 * PERIOD)
    rising = measure.crossings(time, wave, 0.0, "rise")
    with pytest.raises(ValueError):
        noise.isf_from_crossings(rising, kicks, 10e-15)


def test_garbled_crossings_fail():
    print("garbled crossings")
    rising = np.arange(40) * PERIOD
    with pytest.raises(ValueError):
        noise.isf_from_crossings(np.append(rising, np.nan), [5e-9], 1e-15)
    with pytest.raises(ValueError):
        noise.isf_from_crossings(rising[::-1], [5e-9], 1e-15)
    with pytest.raises(ValueError):
        noise.isf_from_crossings(rising, [5e-9], 0.0)
    with pytest.raises(ValueError):
        noise.isf_from_crossings(rising, [0.5e-9], 1e-15)


def test_cycle_mean_of_a_squared_sine_is_one_half():
    print("cycle mean on uneven phases")
    phases = np.sort(np.random.default_rng(5).uniform(0, 2 * math.pi, 400))
    assert noise.cycle_mean(phases, np.sin(phases) ** 2) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(ValueError):
        noise.cycle_mean([0.0, 7.0], [1.0, 1.0])


def test_phase_noise_of_a_known_diffusion():
    # A constant h0 and white S give D = h0^2 S / 2 and L = D / (4 pi^2 df^2).
    print("phase noise from a constant sensitivity")
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    diffusion = noise.phase_diffusion(phases, np.full(32, 1e11), np.full(32, 4e-24))
    assert diffusion == pytest.approx(1e22 * 4e-24 / 2)
    level = noise.phase_noise_dbc(diffusion, [1e6, 1e7])
    assert level[0] == pytest.approx(10 * math.log10(0.02 / (4 * math.pi ** 2 * 1e12)), abs=1e-9)
    assert level[0] - level[1] == pytest.approx(20.0)


def test_flicker_of_a_constant_sensitivity_and_current():
    # c = h0 a, S_phi = c^2 / (2 pi df)^2 and L = S_phi / 2
    print("flicker from a constant sensitivity and current")
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    level = noise.flicker_phase_noise_dbc(phases, np.full(32, 1e12), np.full((1, 32), 2e-11), 1e6)
    assert level == pytest.approx(10 * math.log10((1e12 * 2e-11) ** 2 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-9)
    two = noise.flicker_phase_noise_dbc(phases, np.full(32, 1e12), np.full((2, 32), 2e-11), 1e6)
    assert two - level == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_follows_the_overlap_of_current_and_sensitivity():
    # h0 sin x against a current a on the first half cycle: c = h0 a / pi; on the whole cycle c = 0
    print("flicker of a half-cycle current against a sine sensitivity")
    phases = np.linspace(0, 2 * math.pi, 2000, endpoint=False)
    sensitivity = 1e12 * np.sin(phases)
    half = np.where(phases < math.pi, 2e-11, 0.0)
    level = noise.flicker_phase_noise_dbc(phases, sensitivity, [half], 1e6)
    expected = 10 * math.log10((1e12 * 2e-11 / math.pi) ** 2 / (2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=0.01)
    signed = np.where(phases < math.pi, 2e-11, -2e-11)
    doubled = noise.flicker_phase_noise_dbc(phases, sensitivity, [signed], 1e6)
    assert doubled == pytest.approx(expected + 20 * math.log10(2), abs=0.01)
    assert noise.flicker_phase_noise_dbc(phases, sensitivity, [half], 1e5) - level == pytest.approx(20.0)
    with pytest.raises(ValueError):
        noise.flicker_phase_noise_dbc(phases, sensitivity, [np.full(2000, 2e-11)], 1e6)
    with pytest.raises(ValueError):
        noise.flicker_phase_noise_dbc(phases, sensitivity, [half], 0.0)


def test_flicker_corner_and_power_sum():
    print("flicker corner and power sum")
    assert noise.flicker_corner_hz(-110.0, -107.0, 1e6) == pytest.approx(1.995e6, rel=1e-3)
    assert noise.flicker_corner_hz(-107.0, -110.0, 1e6) == pytest.approx(0.501e6, rel=1e-3)
    assert noise.power_sum_dbc([-110.0, -110.0]) == pytest.approx(-106.99, abs=0.01)
    assert noise.power_sum_dbc([-100.0, -120.0]) == pytest.approx(-99.957, abs=0.001)
    with pytest.raises(ValueError):
        noise.power_sum_dbc([])


def test_wander_at_the_stretch_phase_noise():
    # -110 dBc/Hz at 1 MHz from 4 GHz walks 0.071 ps a reference cycle (design review, R5).
    print("DCO wander at -110 dBc/Hz")
    diffusion = 4 * math.pi ** 2 * 1e12 * 10 ** (-11)
    assert float(noise.phase_noise_dbc(diffusion, 1e6)) == pytest.approx(-110.0)
    assert noise.wander_step_rms_s(diffusion, F0, 125e6) == pytest.approx(0.0707e-12, rel=0.01)


def test_slope_jitter():
    print("jitter from noise and slope")
    assert noise.slope_jitter_s(1e-3, -10e9) == pytest.approx(0.1e-12)
    with pytest.raises(ValueError):
        noise.slope_jitter_s(1e-3, 0.0)
    time = np.linspace(0, 1e-9, 1001)
    assert noise.crossing_slope(time, 3e9 * time, 0.5e-9, 20e-12) == pytest.approx(3e9)
    with pytest.raises(ValueError):
        noise.crossing_slope(time, 3e9 * time, 0.999e-9, 20e-12)


# Supply noise
BAND = (10e3, 62.5e6)


def test_supply_density_holds_its_rms_over_the_band():
    print("white supply density over 10 kHz to 62.5 MHz")
    grid = np.logspace(3, math.log10(62.5e6), 20000)
    density = noise.white_supply_psd(100e-6, grid, BAND)
    assert density[grid > 1e6][0] == pytest.approx(1e-8 / (62.5e6 - 10e3))
    assert (density[grid < 10e3] == 0).all()
    inside = grid >= BAND[0]
    assert np.trapezoid(density[inside], grid[inside]) == pytest.approx(1e-8, rel=1e-3)


def test_supply_transfer_follows_log_frequency_and_holds_beyond_its_points():
    print("transfer between and beyond its points")
    transfer = noise.supply_transfer([1e3, 1e5, 1e7, 1e9], [1e4, 1e6, 1e8], [-900e6, -880e6, -700e6])
    assert list(transfer) == pytest.approx([900e6, 890e6, 790e6, 700e6])
    with pytest.raises(ValueError):
        noise.supply_transfer([1e5], [1e6, 1e4], [1.0, 1.0])
    with pytest.raises(ValueError):
        noise.supply_transfer([1e5], [1e4, 1e6], [1.0])


def test_flat_transfer_against_a_hand_integral():
    # S_x = K^2 S_v / f^2 / (2 pi f0)^2 integrates to K^2 S_v (1/f1 - 1/f2) / (2 pi f0)^2.
    print("supply time error of a flat transfer against its closed form")
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 20000)
    density = noise.supply_time_psd(grid, 100e-6, [1e4, 1e7], [-890e6, -890e6], F0, BAND)
    level = 1e-8 / (BAND[1] - BAND[0])
    expected = 890e6 ** 2 * level * (1 / BAND[0] - 1 / BAND[1]) / (2 * math.pi * F0) ** 2
    assert np.trapezoid(density, grid) == pytest.approx(expected, rel=1e-4)

    # An open loop at -890 MHz/V gathers about 4.5 ps from 100 uV over the band.
    assert math.sqrt(expected) == pytest.approx(4.48e-12, rel=0.01)


def test_supply_time_error_scales_with_the_pushing_and_the_noise():
    print("supply time error against pushing and noise level")
    grid = np.logspace(4, 7, 50)
    base = noise.supply_time_psd(grid, 100e-6, [1e4], [-890e6], F0, BAND)
    assert noise.supply_time_psd(grid, 100e-6, [1e4], [-1780e6], F0, BAND) == pytest.approx(4 * base, rel=1e-12)
    assert noise.supply_time_psd(grid, 300e-6, [1e4], [-890e6], F0, BAND) == pytest.approx(9 * base, rel=1e-12)
    assert (noise.supply_time_psd(grid, 100e-6, [1e4], [0.0], F0, BAND) == 0).all()
    assert (noise.supply_time_psd(grid, 0.0, [1e4], [-890e6], F0, BAND) == 0).all()


def test_supply_time_error_matches_the_wander_of_equal_frequency_noise():
    # White frequency noise S_f walks sigma^2 = S_f T / (2 f0^2) a reference cycle, the DCO's own form.
    print("supply time error against the sampled wander at 100 kHz")
    fref = 125e6
    frequency_noise = 890e6 ** 2 * 1e-8 / (BAND[1] - BAND[0])
    step_variance = frequency_noise / fref / (2 * F0 ** 2)
    supply = noise.supply_time_psd(1e5, 100e-6, [1e4], [-890e6], F0, BAND)
    wander = 2 * step_variance / fref / abs(1 - np.exp(-2j * math.pi * 1e5 / fref)) ** 2
    assert float(supply) == pytest.approx(wander, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: noise.white_supply_psd(-1e-6, [1e6], BAND),
    lambda: noise.white_supply_psd(1e-6, [1e6], (1e6, 1e5)),
    lambda: noise.supply_phase_psd([0.0, 1e6], [1.0, 1.0], [1.0, 1.0]),
    lambda: noise.supply_time_psd([1e6], 1e-6, [1e4], [float("nan")], F0, BAND),
])
def test_garbled_supply_inputs_fail(call):
    print("garbled supply inputs")
    with pytest.raises(ValueError):
        call()
