"""Time-domain loop and detector tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as fine_filter  # noqa: E402
from model import loop, response  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.detector import Detector, DividerPull  # noqa: E402

CENTRE = 4.0e9
FINE_STEP = 0.52e6
PRESETS = (16, 1, 16 * 8)


def report(message):
    """Print progress past pytest's capture."""
    sys.__stderr__.write(f"  [loop] {message}\n")
    sys.__stderr__.flush()


@pytest.fixture(scope="session")
def harness(tmp_path_factory):
    build = tmp_path_factory.mktemp("harness_build")
    report(f"building the logic harness in {build}")
    command = ["make", "--no-print-directory", "-f", "rtl/rtl.mk", "-f", "model/model.mk",
               f"HARNESS_BUILD={build}", "harness"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    library = build / "harness" / "libfuslo_harness.so"
    assert result.returncode == 0 and library.is_file(), result.stdout + result.stderr
    return library


def linear_dco():
    return Dco.linear(CENTRE, 17.86e6, 3.6e6, FINE_STEP)


# Detector
def test_detector_sign():
    detector = Detector(10e-12, 0.0)
    assert detector.decide(10.5e-12) == 1
    assert detector.decide(9.5e-12) == 0
    assert detector.decide(-30e-12) == 0
    assert Detector(-10e-12, 0.0).decide(-9.5e-12) == 1


def test_detector_noise():
    detector = Detector(0.0, 2e-12, seed=3)
    late = np.mean([detector.decide(2e-12) for _ in range(4000)])
    report(f"late fraction one sigma past the threshold: {late:.3f}")
    assert abs(late - 0.841) < 0.03
    first = [Detector(0.0, 2e-12, seed=5).decide(0.0) for _ in range(3)]
    assert first == [first[0]] * 3


def test_detector_rejects_bad_input():
    with pytest.raises(ValueError):
        Detector(0.0, -1e-12)
    with pytest.raises(ValueError):
        Detector(0.0, 1e-12).decide(float("nan"))


# Phase noise
def test_walk_per_reference_cycle():
    walk = loop.walk_coefficient(-110.0, 1e6)
    per_cycle = np.sqrt(walk * loop.T_REF)
    report(f"-110 dBc/Hz at 1 MHz walks {per_cycle * 1e12:.4f} ps a reference cycle")
    assert per_cycle == pytest.approx(0.0707e-12, rel=0.01)


# Harness
def test_missing_harness_fails(tmp_path):
    missing = tmp_path / "libfuslo_harness.so"
    with pytest.raises(loop.HarnessMissing):
        loop.Logic(missing)
    with pytest.raises(loop.HarnessMissing):
        loop.phase_step_response(linear_dco(), Detector(0.0, 0.0), PRESETS, 10e-12, 4,
                                 harness=missing)


def test_garbled_harness_fails(tmp_path):
    garbled = tmp_path / "libfuslo_harness.so"
    garbled.write_text("not a library\n")
    with pytest.raises(OSError):
        loop.Logic(garbled)


# Open-loop drift
@pytest.mark.parametrize("error_hz", [2e6, -0.7e6])
def test_open_loop_drift(harness, error_hz):
    held = loop.preset_loop(linear_dco(), Detector(0.0, 0.0), PRESETS,
                            freq_error_hz=error_hz, harness=harness)
    errors = [held.step(align_error_s=0.0)] + [held.step() for _ in range(40)]
    drift = np.diff(errors)
    expected = loop.RATIO / (CENTRE + error_hz) - loop.T_REF
    report(f"{error_hz / 1e6:+.1f} MHz drifts {drift.mean() * 1e12:+.4f} ps a cycle, "
           f"expected {expected * 1e12:+.4f}")
    assert np.allclose(drift, expected, rtol=0, atol=1e-16)
    assert np.sign(drift[0]) == -np.sign(error_hz)


# Divider release
@pytest.mark.parametrize("dco_phase, release_cycles", [(0.3, 32), (0.9, 30)])
def test_divider_release(harness, dco_phase, release_cycles):
    running = loop.Loop(linear_dco(), Detector(0.0, 0.0), dco_phase=dco_phase,
                        release_cycles=release_cycles, harness=harness)
    running.update(running.outputs._replace(div_rst=1))
    assert running.divider() == -release_cycles and running.div8_level == 1
    running.update(running.outputs._replace(div_rst=0))

    # Find the DCO rise that makes the first div edge
    first_rise = running.phase_anchor - running.divider_anchor
    rises = first_rise - np.ceil(dco_phase) + 1
    report(f"release at DCO phase {dco_phase}: div first rises on DCO rise {rises:.0f}")
    assert rises == release_cycles
    assert running.divider(first_rise - 0.01) % loop.RATIO > loop.RATIO / 2


# Cycle slips under a lock output
@pytest.mark.parametrize("error_hz, held", [(0.5e6, True), (5e6, False), (-5e6, False)])
def test_slip_check(harness, error_hz, held):
    running = loop.preset_loop(linear_dco(), Detector(0.0, 0.0), PRESETS,
                               freq_error_hz=error_hz, harness=harness)
    phase, edge = running.phase, running.edge
    running.run(100)
    assert running.frequency_held(phase, edge) == held
    report(f"{error_hz / 1e6:+.1f} MHz held for 100 cycles slips {running.slip_cycles:+.2f} cycles")
    assert running.slip_cycles == pytest.approx(error_hz * 100 * loop.T_REF, rel=0.05)


# Closed-loop step against the filter equations
@pytest.mark.parametrize("gear, presets, start_error_s", [
    ("acquisition", PRESETS, 25e-12),
    ("acquisition", (15, 6, 16 * 8), -18e-12),
    ("middle", (16, 2, 9 * 8), 12e-12),
    ("tracking", (16, 0, 23 * 8), -9e-12),
])
def test_step_follows_filter(harness, gear, presets, start_error_s):
    cycles = 40
    threshold = 3e-12
    dco = linear_dco()
    errors = loop.phase_step_response(dco, Detector(threshold, 0.0), presets, start_error_s,
                                      cycles, gear=gear, harness=harness)
    decisions = (errors > threshold).astype(int)

    # Replay the decisions through the filter from the release edge
    bb_up = np.concatenate(([0], decisions[:-1]))
    hold = np.zeros(cycles, int)
    hold[0] = 1
    _, _, codes = fine_filter.run(bb_up, np.zeros(cycles, int), hold, [gear] * cycles,
                                  np.full(cycles, presets[2]))

    # Integrate the divider edge against the reference
    expected = [start_error_s]
    for code in codes[:-1]:
        frequency = dco.frequency(presets[0], presets[1], int(code))
        expected.append(expected[-1] + loop.RATIO / frequency - loop.T_REF)
    report(f"{gear} step from {start_error_s * 1e12:+.0f} ps at {presets}: model "
           f"{errors[-1] * 1e12:+.2f} ps, equations {expected[-1] * 1e12:+.2f} ps after {cycles} cycles")
    assert np.allclose(errors, expected, rtol=0, atol=0.05e-12)
    assert np.ptp(codes) > 0


@pytest.mark.parametrize("offset_hz, limit_us, outcomes", [
    (0.0, 5.0, {"no lock"}),
    (400e6, 40.0, {"cal_fail", "false lock", "no lock"}),
])
def test_lock_time_fails(harness, offset_hz, limit_us, outcomes):
    dco = Dco.linear(CENTRE + offset_hz, 17.86e6, 3.6e6, FINE_STEP)
    held = loop.Loop(dco, Detector(0.0, 0.0), harness=harness)
    figure = held.lock_from_reset(limit_us=limit_us, confirm_us=5.0)
    report(f"{offset_hz / 1e6:.0f} MHz off, {limit_us} us limit: {figure} us, {held.outcome}")
    assert figure == limit_us and held.outcome in outcomes
    if held.outcome == "no lock":
        bound = round(limit_us * 1e-6 / loop.T_REF) + loop.RESET_EDGES + loop.SYNCHRONISER_EDGES + 1
        report(f"ran {held.edge} edges, bound {bound}")
        assert held.edge <= bound
    worst, times = loop.lock_time(dco, Detector(0.0, 0.0), phases=2, limit_us=limit_us,
                                  confirm_us=5.0, harness=harness)
    assert worst == limit_us and times == [limit_us]


def test_lock_time_stops_at_first_miss(monkeypatch):
    remaining = [12.5, 120.0, 30.0]

    class StubLoop:
        def __init__(self, dco, detector, **options):
            pass

        def lock_from_reset(self, limit_us, confirm_us):
            return remaining.pop(0)

    monkeypatch.setattr(loop, "Loop", StubLoop)
    worst, times = loop.lock_time(linear_dco(), Detector(0.0, 0.0), phases=3, limit_us=120.0)
    report(f"phases run: {times}")
    assert worst == 120.0 and times == [12.5, 120.0] and remaining == [30.0]


@pytest.mark.parametrize("figures", [[12.5, 47.0, 30.0], [47.0, 30.0, 12.5]])
def test_lock_time_picks_worst(monkeypatch, figures):
    remaining = list(figures)

    class StubLoop:
        def __init__(self, dco, detector, **options):
            pass

        def lock_from_reset(self, limit_us, confirm_us):
            return remaining.pop(0)

    monkeypatch.setattr(loop, "Loop", StubLoop)
    worst, times = loop.lock_time(linear_dco(), Detector(0.0, 0.0), phases=3)
    assert worst == 47.0 and times == figures


def test_lock_time_locks(harness):
    worst, times = loop.lock_time(linear_dco(), Detector(8e-12, 1e-12), phases=2,
                                  confirm_us=5.0, harness=harness)
    report(f"lock from reset at the centre: {', '.join(f'{t:.2f}' for t in times)} us")
    assert worst == max(times) and len(times) == 2
    assert 5.0 < worst < 60.0


def test_bad_presets_fail(harness):
    with pytest.raises(ValueError):
        loop.preset_loop(linear_dco(), Detector(0.0, 0.0), (32, 1, 128), harness=harness)
    with pytest.raises(ValueError):
        loop.phase_step_response(linear_dco(), Detector(0.0, 0.0), PRESETS, 0.0, 10,
                                 gear="automatic", harness=harness)


# Divider edge pulled by the detector
def test_pulled_step_follows_the_equations(harness):
    print("acquisition step with the divider edge pulled 0.15 ps a ps between 5 and 25 ps")
    cycles, threshold, start_error_s = 30, 12e-12, 4e-12
    errors_s = np.array([-20, 5, 25, 60]) * 1e-12
    pull = DividerPull(errors_s, 164e-12 + np.array([0.0, 0.0, 3.0, 3.0]) * 1e-12, threshold)
    dco = linear_dco()
    errors = loop.phase_step_response(dco, Detector(threshold, 0.0), PRESETS, start_error_s,
                                      cycles, gear="acquisition", harness=harness, pull=pull)
    decisions = (errors > threshold).astype(int)
    bb_up = np.concatenate(([0], decisions[:-1]))
    hold = np.zeros(cycles, int)
    hold[0] = 1
    _, _, codes = fine_filter.run(bb_up, np.zeros(cycles, int), hold, ["acquisition"] * cycles,
                                  np.full(cycles, PRESETS[2]))

    # the DCO moves the unpulled edge, and the detector sees it pulled
    unpulled = [pull.unpulled(start_error_s)]
    for code in codes[:-1]:
        frequency = dco.frequency(PRESETS[0], PRESETS[1], int(code))
        unpulled.append(unpulled[-1] + loop.RATIO / frequency - loop.T_REF)
    expected = [pull.pulled(value) for value in unpulled]
    assert errors[0] == pytest.approx(start_error_s, abs=1e-16)
    assert np.allclose(errors, expected, rtol=0, atol=0.05e-12)
    assert errors.max() > 14e-12


def test_pull_is_zero_at_the_threshold_and_undoes_itself():
    pull = DividerPull(np.array([30, 0, 10, 20]) * 1e-12, np.array([166.0, 164.0, 164.5, 165.5]) * 1e-12, 15e-12)
    assert pull.pulled(pull.unpulled(15e-12)) == pytest.approx(15e-12)
    assert pull.unpulled(15e-12) == pytest.approx(15e-12)
    for error in np.array([-50, 3, 12, 27, 80]) * 1e-12:
        assert pull.pulled(pull.unpulled(error)) == pytest.approx(error, abs=1e-18)
    assert pull.pulled(100e-12) - 100e-12 == pytest.approx(1e-12)
    assert pull.pulled(-100e-12) + 100e-12 == pytest.approx(-1e-12)


@pytest.mark.parametrize("errors, delays", [
    ([0.0, 10e-12], [0.0, float("nan")]),
    ([0.0, 0.0, 1e-12], [0.0, 1e-12, 2e-12]),
    ([0.0, 10e-12], [0.0, 12e-12]),
    ([0.0], [0.0]),
])
def test_pull_refuses_a_table_that_cannot_place_the_edge(errors, delays):
    with pytest.raises(ValueError):
        DividerPull(errors, delays, 5e-12)


# Reference modulation and DCO frequency noise
def test_reference_shift_moves_the_error(harness):
    # shift every other reference edge after the release edge, where the divider is placed
    errors = []
    for shift in (0.0, 5e-12, -3e-12):
        held = loop.preset_loop(linear_dco(), Detector(0.0, 0.0), PRESETS, harness=harness)
        release = held.edge + 1
        held.ref_shift_s = lambda edge, shift=shift: shift if edge > release and (edge - release) % 2 else 0.0
        errors.append(np.array([held.step(align_error_s=0.0)] + [held.step() for _ in range(6)]))
    report("a reference edge moved 5 ps late reads 5 ps earlier at the detector")
    moved_edges = np.arange(7) % 2 == 1
    for shift, moved in zip((5e-12, -3e-12), errors[1:]):
        assert np.allclose(moved - errors[0], np.where(moved_edges, -shift, 0.0), rtol=0, atol=1e-16)


def test_frequency_noise_acts_as_an_offset(harness):
    noisy = loop.preset_loop(linear_dco(), Detector(0.0, 0.0), PRESETS, harness=harness,
                             frequency_noise_hz=np.full(60, 0.8e6))
    offset = loop.preset_loop(linear_dco(), Detector(0.0, 0.0), PRESETS, harness=harness, freq_error_hz=0.8e6)
    first = [noisy.step(align_error_s=0.0)] + [noisy.step() for _ in range(20)]
    second = [offset.step(align_error_s=0.0)] + [offset.step() for _ in range(20)]
    report(f"0.8 MHz of frequency noise drifts {np.diff(first).mean() * 1e12:+.4f} ps a cycle")
    assert np.allclose(first, second, rtol=0, atol=1e-16)

    # a run longer than its noise fails
    with pytest.raises(ValueError, match="frequency noise"):
        noisy.run(60)


def test_supply_noise_has_its_variance_and_band():
    transfer = lambda frequency: np.full(np.shape(frequency), 620e6)  # noqa: E731
    sequence = loop.supply_frequency_noise(1 << 16, 100e-6, transfer, (10e3, 62.5e6), seed=4)
    report(f"100 uV over the band at 620 MHz/V gives {sequence.std() / 1e3:.1f} kHz rms a cycle")
    assert sequence.std() == pytest.approx(620e6 * 100e-6, rel=0.03)
    narrow = loop.supply_frequency_noise(1 << 16, 100e-6, transfer, (10e3, 62.5e6 / 4), seed=4)
    assert narrow.std() == pytest.approx(620e6 * 100e-6, rel=0.03)
    assert np.abs(np.fft.rfft(narrow))[np.fft.rfftfreq(1 << 16, loop.T_REF) > 62.5e6 / 4].max() < 1e-6
    same = loop.supply_frequency_noise(1 << 16, 100e-6, transfer, (10e3, 62.5e6), seed=4)
    assert np.array_equal(sequence, same)
    assert not loop.supply_frequency_noise(64, 0.0, transfer, (10e3, 62.5e6)).any()
    with pytest.raises(ValueError):
        loop.supply_frequency_noise(64, 100e-6, lambda frequency: np.ones(3), (10e3, 62.5e6))
    with pytest.raises(ValueError):
        loop.supply_frequency_noise(64, 100e-6, transfer, (62.5e6, 10e3))


def test_tone_bins_fill_whole_periods():
    bins = loop.tone_bins([0.3e6, 1.2e6, 6e6], 8192)
    assert list(bins) == [19, 79, 393]
    assert (bins % 2 == 1).all()
    with pytest.raises(ValueError):
        loop.tone_bins([1e6, 70e6], 8192)
    with pytest.raises(ValueError):
        loop.tone_bins([2e6, 1e6], 8192)


# Jitter transfer against the linear loop
TRANSFER_TONES = [0.3e6, 0.7e6, 1.2e6, 2e6, 3.5e6, 6e6]
TRANSFER_NOISE = 0.6e-12


def transfer_of(dco, eighths, harness, cycles=16384):
    """Mean transfer over fine eighths, each from a pair of runs with the tones' sign flipped."""
    bins = loop.tone_bins(TRANSFER_TONES, cycles)
    sigma = math.hypot(TRANSFER_NOISE, response.lsb_shift_s(FINE_STEP) / math.sqrt(12))
    amplitude = 0.15 * sigma * math.sqrt(2 / len(bins))
    transfers, sigmas = [], []
    for eighth in eighths:
        offset = CENTRE - dco.frequency(16, 1, 16 + eighth / 8)
        runs = [loop.jitter_transfer(dco, Detector(2e-12, TRANSFER_NOISE), (16, 1, 128 + eighth), bins, cycles,
                                     amplitude, 3000, seed=3, sign=sign, offset_hz=loop.constant(offset),
                                     harness=harness)
                for sign in (1, -1)]
        transfers.append((runs[0]["output"] - runs[1]["output"]) / (runs[0]["input"] - runs[1]["input"]))
        sigmas.append(math.hypot(runs[0]["sigma_s"], TRANSFER_NOISE))
    return bins * loop.F_REF / cycles, np.mean(transfers, axis=0), float(np.mean(sigmas))


def test_transfer_agrees_with_the_linear_loop_at_the_fitted_gain(harness):
    # With the detector's noise above the modulator's residue the error is nearly Gaussian, so the
    # fitted gain must sit near sqrt(2/pi) / sigma; this loop gave about 1.2 times that.
    lsb = response.lsb_shift_s(FINE_STEP)
    kp, ki = (value / fine_filter.ONE for value in fine_filter.gains("tracking"))
    tones, transfer, sigma = transfer_of(linear_dco(), (1, 4), harness)
    kbb, misfit = response.fit_gain(tones, np.abs(transfer), lsb, kp, ki)
    linear = response.closed_loop(response.loop_gain(tones, kbb, lsb, kp, ki))[0]
    report(f"transfer fits Kbb {kbb * 1e-12:.3f} /ps ({misfit:.2f} dB rms), Gaussian "
           f"{response.bang_bang_gain(sigma) * 1e-12:.3f} /ps at {sigma * 1e12:.3f} ps; |H| dB "
           + " ".join(f"{20 * math.log10(abs(value)):+.1f}" for value in transfer))
    assert np.abs(20 * np.log10(np.abs(transfer) / np.abs(linear))).max() < 3.0
    assert 0.8 < kbb / response.bang_bang_gain(sigma) < 1.6

    # the output follows the reference in phase below the bandwidth
    assert abs(transfer[0]) == pytest.approx(1.0, abs=0.4)
    assert abs(np.angle(transfer[0] / linear[0], deg=True)) < 30
    bandwidth = response.measured_bandwidth_hz(tones, np.abs(transfer))
    assert bandwidth == pytest.approx(response.bandwidth_hz(kbb, lsb, kp, ki), rel=0.25)


@pytest.mark.parametrize("fine_step_hz, failure", [(0.0, ValueError), (-FINE_STEP, loop.LogicError)])
def test_dead_or_inverted_fine_bank_gives_no_transfer(harness, fine_step_hz, failure):
    dco = Dco.linear(CENTRE, 17.86e6, 3.6e6, fine_step_hz)
    with pytest.raises(failure):
        tones, transfer, _ = transfer_of(dco, (1,), harness, cycles=8192)
        response.measured_bandwidth_hz(tones, np.abs(transfer))


def test_transfer_refuses_bad_tones(harness):
    with pytest.raises(ValueError):
        loop.jitter_transfer(linear_dco(), Detector(0.0, 0.0), PRESETS, [0, 5], 1024, 1e-13, 10, harness=harness)
    with pytest.raises(ValueError):
        loop.jitter_transfer(linear_dco(), Detector(0.0, 0.0), PRESETS, [5, 600], 1024, 1e-13, 10, harness=harness)
    with pytest.raises(ValueError):
        loop.jitter_transfer(linear_dco(), Detector(0.0, 0.0), PRESETS, [5, 9], 1024, 0.0, 10, harness=harness)
