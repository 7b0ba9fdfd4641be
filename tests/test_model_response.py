"""Loop response tests"""

import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise, response  # noqa: E402

F_REF = 125e6


def test_one_fine_lsb_moves_the_edge_one_picosecond():
    print("lsb shift at 0.5 and 0.25 MHz")
    assert response.lsb_shift_s(0.5e6) == pytest.approx(1e-12, rel=1e-9)
    assert response.lsb_shift_s(0.25e6) == pytest.approx(0.5e-12, rel=1e-9)


def test_first_order_loop_has_its_known_bandwidth():
    # With Ki = 0 and a small gain a the loop is a/s, so f3dB = a fref / (2 pi).
    print("first-order loop bandwidth")
    a = 0.01
    kbb, lsb, kp = 1e12, 1e-12, a
    found = response.bandwidth_hz(kbb, lsb, kp, 0.0)
    assert found == pytest.approx(a * F_REF / (2 * math.pi), rel=0.02)


def test_type_two_loop_has_its_known_bandwidth():
    # For K (s + wz) / s^2 with zeta = 1, wn = K / 2 and w3dB = wn sqrt(3 + sqrt(10)).
    print("type-II loop bandwidth at zeta = 1")
    kp = 0.01
    gain = kp * F_REF
    ki = kp * gain / (4 * F_REF)
    expected = gain / 2 * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi)
    assert response.bandwidth_hz(1e12, 1e-12, kp, ki) == pytest.approx(expected, rel=0.03)


def test_bandwidth_follows_the_bang_bang_gain():
    print("bandwidth halves with twice the jitter")
    narrow = response.bandwidth_hz(response.bang_bang_gain(0.8e-12), 1e-12, 3 / 64, 1 / 2048)
    wide = response.bandwidth_hz(response.bang_bang_gain(0.4e-12), 1e-12, 3 / 64, 1 / 2048)
    assert 1.8 < wide / narrow < 2.2


def test_bang_bang_gain_matches_a_simulated_detector():
    # The mean decision slope of sign(e + n) near e = 0 for Gaussian n is sqrt(2/pi) / sigma.
    print("bang-bang gain against a simulated detector sequence")
    sigma = 0.4e-12
    rng = np.random.default_rng(7)
    offsets = np.array([-0.1, 0.1]) * sigma
    noise = rng.normal(0.0, sigma, 400_000)
    means = [np.mean(np.sign(offset + noise)) for offset in offsets]
    slope = (means[1] - means[0]) / (offsets[1] - offsets[0])
    assert slope == pytest.approx(response.bang_bang_gain(sigma), rel=0.03)
    assert response.bang_bang_gain(2 * sigma) == pytest.approx(response.bang_bang_gain(sigma) / 2)


def simulate_loop(lsb, kp, ki, reference_rms, wander_rms, cycles, seed):
    """Sampled bang-bang loop with the modulator, one cycle of latency, returning the slicer input."""
    rng = np.random.default_rng(seed)
    reference = rng.normal(0.0, reference_rms, cycles)
    wander = rng.normal(0.0, wander_rms, cycles)
    error, integrator, residue, applied = 0.0, 16.0, 0.0, 16
    seen = np.empty(cycles)
    for n in range(cycles):
        seen[n] = error + reference[n]
        sign = 1.0 if seen[n] > 0 else -1.0
        error += -lsb * (applied - 16) + wander[n]
        integrator += ki * sign
        level = integrator + kp * sign
        whole = math.floor(level)
        residue += level - whole
        carry = int(residue >= 1.0)
        residue -= carry
        applied = whole + carry
    return seen


def test_self_consistent_sigma_matches_a_simulated_loop():
    # R10: the detector gain comes from the loop's total jitter, not the modulator residue alone.
    print("self-consistent sigma against a simulated loop, 60k cycles")
    lsb, kp, ki = 0.6e-12, 3 / 64, 1 / 2048
    reference_rms, wander_rms = 0.25e-12, 0.07e-12
    seen = simulate_loop(lsb, kp, ki, reference_rms, wander_rms, 60_000, seed=3)
    simulated = float(np.std(seen[5000:]))
    budget = response.noise_budget(lsb, kp, ki, reference_rms, wander_rms)
    assert budget["sigma_s"] == pytest.approx(simulated, rel=0.12)
    assert budget["sigma_s"] > math.hypot(lsb / math.sqrt(12), reference_rms)


def test_jitter_integral_of_known_spectra():
    print("integrals of a flat and a 1/f^2 density")
    grid = np.logspace(3, 8, 3000)
    assert response.integrate(grid, np.full_like(grid, 2e-30), 1e4, 1e7) == pytest.approx(2e-30 * (1e7 - 1e4), rel=1e-6)
    value = response.integrate(grid, 1e-20 / grid ** 2, 1e4, 1e6)
    assert value == pytest.approx(1e-20 * (1e-4 - 1e-6), rel=0.01)


def test_white_and_wander_densities_integrate_to_their_variance():
    print("densities integrate back to their variance")
    grid = response.frequency_grid(low_hz=1.0)
    white = response.white_psd(1e-24, grid)
    assert response.integrate(grid, white, grid[0], grid[-1]) == pytest.approx(1e-24, rel=1e-3)
    wander = response.wander_psd(1e-26, grid)
    low = wander[np.searchsorted(grid, 1e4)]
    assert low == pytest.approx(1e-26 * F_REF / (2 * math.pi ** 2 * 1e4 ** 2), rel=0.01)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e4, float("nan")], [1.0, 1.0, 1.0]),
    ([1e4, 1e3, 1e5], [1.0, 1.0, 1.0]),
    ([1e3, 1e4, 1e5], [1.0, -1.0, 1.0]),
    ([1e3, 1e4], [1.0, 1.0, 1.0]),
])
def test_garbled_spectrum_fails(frequency, psd):
    print("garbled spectrum")
    with pytest.raises(ValueError):
        response.integrate(frequency, psd, 1e3, 1e4)


def test_band_outside_the_data_fails():
    print("band outside the data")
    with pytest.raises(ValueError):
        response.integrate([1e3, 1e4, 1e5], [1.0, 1.0, 1.0], 1e2, 1e4)


@pytest.mark.parametrize("sigma", [0.0, -1e-12, float("inf"), float("nan")])
def test_bang_bang_gain_refuses_a_bad_sigma(sigma):
    with pytest.raises(ValueError):
        response.bang_bang_gain(sigma)


def test_budget_spectra_integrate_to_their_shares():
    print("returned output densities integrate to the returned shares")
    budget = response.noise_budget(1.129e-12, 1 / 32, 1 / 2048, 37.9e-15, 56.5e-15)
    grid = budget["frequency_hz"]
    assert set(budget["output_psd_s2_hz"]) == set(budget["shares_s"])
    for name, psd in budget["output_psd_s2_hz"].items():
        assert psd.shape == grid.shape
        share = math.sqrt(response.integrate(grid, psd, *response.JITTER_BAND_HZ))
        assert share == pytest.approx(budget["shares_s"][name], rel=1e-9)
    total = sum(budget["output_psd_s2_hz"].values())
    assert math.sqrt(response.integrate(grid, total, *response.JITTER_BAND_HZ)) == pytest.approx(budget["jitter_s"], rel=1e-9)

    # the modulator share is its high-passed white level, near lsb / sqrt(12) over the band
    assert 0.5 < budget["shares_s"]["modulator"] / (1.129e-12 / math.sqrt(12)) < 1.1


# Supply as a noise source
LOOP = (1.129e-12, 1 / 32, 1 / 2048, 37.9e-15, 56.5e-15)


def supply(pushing_hz_per_v, noise_rms_v=100e-6):
    return functools.partial(noise.supply_time_psd, noise_rms_v=noise_rms_v, points_hz=[1e4],
                             transfer_hz_per_v=[pushing_hz_per_v], output_hz=response.OUTPUT_HZ,
                             band_hz=response.JITTER_BAND_HZ)


def test_zero_pushing_adds_nothing():
    print("budget with a supply that does not push")
    quiet = response.noise_budget(*LOOP)
    budget = response.noise_budget(*LOOP, supply_psd=supply(0.0))
    assert budget["shares_s"]["supply"] == 0.0
    assert budget["jitter_s"] == pytest.approx(quiet["jitter_s"], rel=1e-9)
    assert budget["bandwidth_hz"] == pytest.approx(quiet["bandwidth_hz"], rel=1e-9)
    assert "supply" not in quiet["shares_s"]


def test_supply_share_follows_the_high_passed_density():
    print("supply share against its density through the loop's DCO transfer")
    budget = response.noise_budget(*LOOP, supply_psd=supply(-890e6))
    grid = budget["frequency_hz"]
    _, high_pass = response.closed_loop(response.loop_gain(grid, budget["kbb"], *LOOP[:3]))
    expected = response.integrate(grid, supply(-890e6)(grid) * np.abs(high_pass) ** 2, *response.JITTER_BAND_HZ)
    assert budget["shares_s"]["supply"] == pytest.approx(math.sqrt(expected), rel=1e-9)
    total = math.sqrt(sum(value ** 2 for value in budget["shares_s"].values()))
    assert budget["jitter_s"] == pytest.approx(total, rel=1e-9)


def test_small_supply_share_scales_with_the_pushing_and_the_noise():
    # The supply widens the slicer error a little, so the scaling is close but not exact.
    print("supply share at 1, 2 and 4 times a small supply noise")
    base = response.noise_budget(*LOOP, supply_psd=supply(-89e6, 10e-6))["shares_s"]["supply"]
    pushed = response.noise_budget(*LOOP, supply_psd=supply(-178e6, 10e-6))["shares_s"]["supply"]
    louder = response.noise_budget(*LOOP, supply_psd=supply(-89e6, 40e-6))["shares_s"]["supply"]
    assert pushed / base == pytest.approx(2.0, rel=0.01)
    assert louder / base == pytest.approx(4.0, rel=0.02)


def test_supply_noise_widens_the_slicer_error_and_narrows_the_loop():
    # The supply's share is larger than the quiet loop would pass, since Kbb falls with sigma.
    print("budget with 100 uV at -890 MHz/V against a quiet supply")
    quiet = response.noise_budget(*LOOP)
    budget = response.noise_budget(*LOOP, supply_psd=supply(-890e6))
    assert budget["sigma_s"] > quiet["sigma_s"]
    assert budget["bandwidth_hz"] < quiet["bandwidth_hz"]
    grid = quiet["frequency_hz"]
    _, high_pass = response.closed_loop(response.loop_gain(grid, quiet["kbb"], *LOOP[:3]))
    passed = response.integrate(grid, supply(-890e6)(grid) * np.abs(high_pass) ** 2, *response.JITTER_BAND_HZ)
    assert budget["shares_s"]["supply"] > math.sqrt(passed)


def test_supply_sigma_matches_a_simulated_loop():
    # Supply noise white in frequency walks like the DCO, sigma^2 = |K|^2 S_v / (2 f0^2 fref) a cycle.
    print("self-consistent sigma with supply noise against a simulated loop, 60k cycles")
    lsb, kp, ki, reference_rms, wander_rms = LOOP
    level = 100e-6 ** 2 / (response.JITTER_BAND_HZ[1] - response.JITTER_BAND_HZ[0])
    supply_rms = math.sqrt(890e6 ** 2 * level / (2 * response.OUTPUT_HZ ** 2 * F_REF))
    seen = simulate_loop(lsb, kp, ki, reference_rms, math.hypot(wander_rms, supply_rms), 60_000, seed=5)
    budget = response.noise_budget(*LOOP, supply_psd=supply(-890e6))
    assert budget["sigma_s"] == pytest.approx(float(np.std(seen[5000:])), rel=0.12)


def test_garbled_supply_density_fails():
    print("supply density of the wrong shape or sign")
    with pytest.raises(ValueError):
        response.noise_budget(*LOOP, supply_psd=lambda grid: np.ones(3))
    with pytest.raises(ValueError):
        response.noise_budget(*LOOP, supply_psd=lambda grid: -np.ones_like(grid))


# Budget at a measured gain
def test_budget_at_the_linearised_gain_repeats_the_solved_budget():
    print("budget at the solved Kbb against the solved budget")
    solved = response.noise_budget(*LOOP, supply_psd=supply(-620e6))
    given = response.noise_budget(*LOOP, supply_psd=supply(-620e6), kbb=solved["kbb"])
    assert given["sigma_s"] == pytest.approx(solved["sigma_s"], rel=1e-6)
    assert given["jitter_s"] == pytest.approx(solved["jitter_s"], rel=1e-6)
    assert given["shares_s"]["bang_bang"] == pytest.approx(solved["shares_s"]["bang_bang"], rel=1e-6)


def test_lower_gain_narrows_the_loop_and_passes_more_supply():
    print("budget at 0.7 and 1.15 times the solved Kbb")
    solved = response.noise_budget(*LOOP, supply_psd=supply(-620e6))
    low = response.noise_budget(*LOOP, supply_psd=supply(-620e6), kbb=0.7 * solved["kbb"])
    high = response.noise_budget(*LOOP, supply_psd=supply(-620e6), kbb=1.15 * solved["kbb"])
    assert low["bandwidth_hz"] < solved["bandwidth_hz"] < high["bandwidth_hz"]
    assert low["shares_s"]["supply"] > solved["shares_s"]["supply"] > high["shares_s"]["supply"]
    assert low["kbb"] == pytest.approx(0.7 * solved["kbb"])


@pytest.mark.parametrize("kbb", [0.0, -1e12, float("nan"), 1e15])
def test_budget_refuses_a_bad_or_impossible_gain(kbb):
    # Kbb can't exceed 1 / sigma, and 1e15 /s is far above it for picosecond errors
    print(f"budget at Kbb {kbb:g}")
    with pytest.raises(ValueError):
        response.noise_budget(*LOOP, kbb=kbb)


# Measured transfer
def first_order(frequency_hz, corner_hz):
    return 1 / np.sqrt(1 + (np.asarray(frequency_hz) / corner_hz) ** 2)


def test_measured_bandwidth_of_a_known_low_pass():
    print("-3 dB point of a sampled first-order low-pass at 1.3 MHz")
    tones = np.array([0.3, 0.6, 0.9, 1.1, 1.3, 1.6, 2.0, 2.6, 3.5, 5.0]) * 1e6
    assert response.measured_bandwidth_hz(tones, first_order(tones, 1.3e6)) == pytest.approx(1.3e6, rel=0.01)
    assert response.measured_bandwidth_hz(tones, first_order(tones, 2.4e6)) == pytest.approx(2.4e6, rel=0.03)

    # peaking below the corner is passed over
    peaked = first_order(tones, 1.3e6) * np.where(tones < 1e6, 1.3, 1.0)
    assert response.measured_bandwidth_hz(tones, peaked) == pytest.approx(1.3e6, rel=0.01)


@pytest.mark.parametrize("frequency, magnitude", [
    ([0.3e6, 1e6, 3e6], [0.5, 0.3, 0.1]),
    ([0.3e6, 1e6, 3e6], [1.0, 0.9, 0.8]),
    ([0.3e6, 3e6, 1e6], [1.0, 0.5, 0.3]),
    ([0.3e6, 1e6, 3e6], [1.0, float("nan"), 0.3]),
    ([0.3e6, 1e6, 3e6], [1.0, 0.0, 0.3]),
    ([0.3e6, 1e6], [1.0, 0.5, 0.3]),
])
def test_measured_bandwidth_outside_or_garbled_fails(frequency, magnitude):
    print("transfer that does not cross -3 dB, or is garbled")
    with pytest.raises(ValueError):
        response.measured_bandwidth_hz(frequency, magnitude)


@pytest.mark.parametrize("kbb", [0.6e12, 1.4e12])
def test_gain_fit_recovers_a_known_gain(kbb):
    print(f"fit of the linear loop's own |H| at Kbb {kbb * 1e-12:g} /ps")
    lsb, kp, ki = LOOP[:3]
    tones = np.array([0.3, 0.6, 0.9, 1.3, 2.0, 3.5, 5.0]) * 1e6
    magnitude = np.abs(response.closed_loop(response.loop_gain(tones, kbb, lsb, kp, ki))[0])
    found, misfit = response.fit_gain(tones, magnitude, lsb, kp, ki)
    assert found == pytest.approx(kbb, rel=1e-4)
    assert misfit < 1e-3
    noisy, _ = response.fit_gain(tones, magnitude * 10 ** (0.02 * np.array([1, -1, 1, -1, 1, -1, 1])), lsb, kp, ki)
    assert noisy == pytest.approx(kbb, rel=0.1)


def test_gain_fit_refuses_a_dead_transfer():
    print("fit of a transfer that no gain reaches")
    lsb, kp, ki = LOOP[:3]
    tones = np.array([0.3, 1.0, 3.0]) * 1e6
    with pytest.raises(ValueError):
        response.fit_gain(tones, np.full(3, 1e-9), lsb, kp, ki)
    with pytest.raises(ValueError):
        response.fit_gain(tones, np.array([1.0, 0.0, 0.3]), lsb, kp, ki)
