"""Fine bank bench tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fine  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 2.5e-12


def sine(frequency, stop, amplitude=1.0, decay=None, phase=0.3):
    time = np.arange(0, stop, STEP)
    envelope = amplitude * (np.exp(-time / decay) if decay else np.ones_like(time))
    return time, envelope * np.sin(2 * math.pi * frequency * time + phase)


def lc_frequency(coarse, inter, fine_code=16):
    inductance = 1.0e-9
    capacitance = 1.7e-12 - 14e-15 * coarse - 2.8e-15 * inter - 0.4e-15 * fine_code
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def table_from_steps(steps, start=3.99e9):
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def test_trap_shift_matches_the_stated_figures():
    print("trap shift of a 4 GHz tank at 1.25 and 5 ps")
    assert fine.trap_shift(4e9, 1.25e-12) == pytest.approx(0.329e6, rel=0.01)
    assert fine.trap_shift(4e9, 5e-12) == pytest.approx(5.26e6, rel=0.01)
    with pytest.raises(ValueError):
        fine.trap_shift(4e9, 0.0)


def test_window_reads_a_known_sine():
    print("sine at 4.0007 GHz, 0.9 V")
    time, value = sine(4.0007e9, 4e-9, amplitude=0.9)
    frequency, peaks = fine.window(time, value, 0.2e-9, 4e-9, 4, 7)
    assert frequency == pytest.approx(4.0007e9, abs=2e3)
    assert len(peaks) == 14
    assert peaks.min() == pytest.approx(0.9, rel=1e-3)
    assert fine.is_settled(frequency, peaks, fine.settled_swing([(frequency, peaks)]))


def test_window_tells_two_codes_apart():
    print("two codes 0.5 MHz apart in one waveform")
    first_time, first = sine(4.0e9, 3.2e-9)
    second_time, second = sine(4.0005e9, 3.2e-9)
    time = np.concatenate((first_time, second_time + 3.2e-9))
    value = np.concatenate((first, second))
    low, _ = fine.window(time, value, 0.0, 3.2e-9, 4, 7)
    high, _ = fine.window(time, value, 3.2e-9, 6.4e-9, 4, 7)
    assert high - low == pytest.approx(0.5e6, abs=5e3)


def test_short_window_gives_no_frequency():
    print("window too short for its cycle count")
    time, value = sine(4.0e9, 4e-9)
    frequency, peaks = fine.window(time, value, 0.0, 1e-9, 4, 7)
    assert frequency is None
    assert not fine.is_settled(frequency, peaks, 1.0)


def test_dead_tank_is_not_settled():
    print("tank decaying with Q = 10 after a kick")
    quality = 10
    time, value = sine(4.0e9, 20e-9, decay=2 * quality / (2 * math.pi * 4.0e9))
    starts = [0.0, 3.2e-9, 6.4e-9, 9.6e-9]
    windows, swing, settled = fine.measure_windows(time, value, starts, [start + 3.2e-9 for start in starts], 4, 7)
    assert not any(settled)


def test_slowly_dying_tank_is_not_settled():
    print("tank decaying over 100 ns, 36 windows of 3.2 ns")
    time, value = sine(4.0e9, 116e-9, decay=100e-9)
    starts = [index * 3.2e-9 for index in range(36)]
    windows, swing, settled = fine.measure_windows(time, value, starts, [start + 3.2e-9 for start in starts], 4, 7)
    assert settled[0]
    assert not settled[-1]


def test_small_swing_is_not_settled():
    print("steady tank at 50 mV")
    time, value = sine(4.0e9, 4e-9, amplitude=0.05)
    result = fine.window(time, value, 0.0, 4e-9, 4, 7)
    assert not fine.is_settled(*result, fine.settled_swing([result]))


@pytest.mark.parametrize("reverse", [False, True])
def test_step_figures_of_a_known_table(reverse):
    print(f"known step table, reversed {reverse}")
    steps = np.full(31, 0.5e6)
    steps[3] = 0.75e6
    steps[20] = 0.2e6
    if reverse:
        steps = steps[::-1]
    figures = fine.step_figures(table_from_steps(steps))
    mean = (29 * 0.5e6 + 0.75e6 + 0.2e6) / 31
    assert figures["step_mhz"] == pytest.approx(mean / 1e6)
    assert figures["min_step_mhz"] == pytest.approx(0.2)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.2e6 / mean)
    assert figures["worst_code"] == (10 if reverse else 20)


def test_step_figures_flag_a_reversed_step():
    print("one step backwards")
    steps = np.full(31, 0.5e6)
    steps[7] = -0.1e6
    figures = fine.step_figures(table_from_steps(steps))
    assert figures["min_step_mhz"] == pytest.approx(-0.1)
    assert figures["dnl_lsb"] > 1


def test_step_figures_of_a_bank_that_lowers_frequency():
    print("bank with its sign swapped")
    figures = fine.step_figures(table_from_steps(np.full(31, -0.5e6)))
    assert figures["step_mhz"] == pytest.approx(-0.5)
    assert figures["min_step_mhz"] == pytest.approx(-0.5)


def test_step_figures_reject_bad_tables():
    print("tables too short, flat or holding nan")
    with pytest.raises(ValueError):
        fine.step_figures([4e9, 4.0005e9])
    with pytest.raises(ValueError):
        fine.step_figures(np.full(32, 4e9))
    with pytest.raises(ValueError):
        fine.step_figures([4e9, float("nan"), 4.001e9])


def test_fit_predicts_and_picks_the_nearest_codes():
    print("search on an LC tank with linear bank capacitance")
    frequencies = [lc_frequency(coarse, inter) for coarse, inter in fine.SEARCH_SETTINGS]
    coefficients = fine.fit_banks(fine.SEARCH_SETTINGS, frequencies)
    for coarse, inter in [(0, 0), (9, 6), (31, 7)]:
        assert fine.predict(coefficients, coarse, inter) == pytest.approx(lc_frequency(coarse, inter), abs=1e3)
    target = 4.0e9
    best = min((abs(lc_frequency(c, i) - target), c, i) for c in range(32) for i in range(8))
    assert fine.pick_codes(coefficients, target) == best[1:]


def test_fit_needs_every_bit():
    print("settings that never toggle inter bit 2")
    settings = [setting for setting in fine.SEARCH_SETTINGS if setting != (16, 5)]
    with pytest.raises(ValueError):
        fine.fit_banks(settings, [lc_frequency(*setting) for setting in settings])


def test_target_code_inside_and_outside_the_table():
    print("target at code 10.25, then outside the table")
    table = table_from_steps(np.full(31, 0.5e6), start=4.0e9 - 5.125e6)
    assert fine.target_code(table, 4.0e9) == pytest.approx(10.25)
    assert fine.target_code(table, 4.0e9 + 20e6) is None
    assert fine.target_code(table[::-1], 4.0e9) is None


def test_read_tank_garbled_file_fails():
    print("waveform file with a garbled row")
    with pytest.raises(fine.measure.MeasureError):
        fine.read_tank(CASES / "fine_garbled.dat", 1e-11)


def test_read_tank_missing_file_fails(tmp_path):
    print("no waveform file")
    with pytest.raises(fine.measure.MeasureError):
        fine.read_tank(tmp_path / "sweep.dat", 1e-11)


def test_read_tank_short_or_incomplete_file_fails():
    print("waveform ending early, waveform missing a side")
    time, tank = fine.read_tank(CASES / "fine_tank.dat", 1e-11)
    assert tank[1] == pytest.approx(0.2)
    with pytest.raises(fine.BenchError):
        fine.read_tank(CASES / "fine_tank.dat", 2e-11)
    with pytest.raises(fine.BenchError):
        fine.read_tank(CASES / "fine_one_side.dat", 1e-11)


def test_sweep_schedule_ends_with_a_fresh_step():
    print("sweep schedule")
    rows, stop = fine.sweep_schedule(16, 1)
    assert [row[3] for row in rows] == list(reversed(range(32))) + [1]
    assert rows[-3][3] == 1 and rows[-3][0] >= fine.LONG_OFF
    assert all(row[1:3] == (16, 1) for row in rows)
    assert stop == pytest.approx(rows[-1][0] + fine.SWEEP_HOLD)


def test_search_windows_taken_to_the_sweep_step():
    # Trap runs an ideal tank at atan(pi f h) / (pi h); a 5 ps window lands within 10 kHz of the 2.5 ps one
    def warped(frequency, step):
        return math.atan(math.pi * frequency * step) / (math.pi * step)

    for true in (3.5e9, 4.0e9, 4.5e9):
        assert fine.at_step(warped(true, 5e-12), 5e-12, 2.5e-12) == pytest.approx(warped(true, 2.5e-12), abs=10e3)
    assert fine.at_step(4e9, 2.5e-12, 2.5e-12) == pytest.approx(4e9, abs=1.0)
