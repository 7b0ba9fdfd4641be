"""Settling run tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fine  # noqa: E402
import settle  # noqa: E402

VDD = 1.2


def lc_frequency(coarse, inter, fine_code=16):
    capacitance = 1.58e-12 - 14e-15 * (coarse - 16) - 2.8e-15 * (inter - 1) - 0.4e-15 * (fine_code - 16)
    return 1 / (2 * math.pi * math.sqrt(1.0e-9 * capacitance))


def fitted_parameters():
    frequencies = [lc_frequency(coarse, inter) for coarse, inter in fine.SEARCH_SETTINGS]
    coefficients = fine.fit_banks(fine.SEARCH_SETTINGS, frequencies)
    fine_unit = (1 / lc_frequency(16, 1, 24) ** 2 - 1 / lc_frequency(16, 1, 16) ** 2) / 8
    return settle.stand_in_parameters(coefficients, fine_unit)


def square(period, stop, delay=0.0, rise=20e-12, step=1e-12):
    time = np.arange(0, stop, step)
    since_rise = np.mod(time - delay + period / 4, period) - period / 4
    rising = np.clip(since_rise / rise + 0.5, 0, 1)
    falling = np.clip((since_rise - period / 2) / rise + 0.5, 0, 1)
    return time, VDD * (rising - falling)


def test_stand_in_reproduces_the_tank():
    print("stand-in frequency against an LC tank at three codes")
    parameters = fitted_parameters()
    for coarse, inter, fine_code in [(16, 1, 16), (3, 6, 2), (29, 0, 30)]:
        assert settle.stand_in_frequency(parameters, coarse, inter, fine_code) == pytest.approx(
            lc_frequency(coarse, inter, fine_code), abs=2e3)


def test_presets_hold_the_target():
    print("presets of the fitted stand-in")
    parameters = fitted_parameters()
    coarse, inter, fine_preset = settle.presets(parameters)
    reached = settle.stand_in_frequency(parameters, coarse, inter, fine_preset / 8)
    assert reached == pytest.approx(settle.F_TARGET, abs=0.07e6)
    assert 2 <= fine_preset / 8 <= 29


def test_presets_refuse_an_unreachable_target():
    print("stand-in 1 GHz too slow")
    parameters = fitted_parameters()
    parameters["base"] *= 1.7
    with pytest.raises(settle.SettleError):
        settle.presets(parameters)


def test_divider_delay_and_count():
    print("divide-by-32 output 130 ps after its clock edge")
    clock_time, clock = square(1e-9, 100e-9, delay=0.25e-9)
    divider_time, divider = square(32e-9, 100e-9, delay=0.25e-9 + 130e-12)
    assert np.array_equal(clock_time, divider_time)
    delay, counts = settle.divider_delay(clock_time, clock, divider - VDD / 2, VDD)
    assert delay == pytest.approx(130e-12, abs=1e-12)
    assert counts == [32, 32, 32]


def test_divider_count_catches_a_wrong_ratio():
    print("divide-by-16 output")
    time, clock = square(1e-9, 100e-9, delay=0.25e-9)
    _, divider = square(16e-9, 100e-9, delay=0.25e-9 + 130e-12)
    _, counts = settle.divider_delay(time, clock, divider - VDD / 2, VDD)
    assert set(counts) == {16}


def test_divider_without_edges_fails():
    print("divider stuck low")
    time, clock = square(1e-9, 20e-9)
    with pytest.raises(settle.measure.MeasureError):
        settle.divider_delay(time, clock, np.full_like(time, -VDD / 2), VDD)


def test_rise_time_and_stage_delay():
    print("25 ps ramp edges, then 130 ps spread over the stand-in's stages")
    time, value = square(1e-9, 10e-9, rise=25e-12)
    assert settle.rise_time(time, value, VDD) == pytest.approx(0.8 * 25e-12, abs=1e-12)
    stage = settle.stage_delay(130e-12, 30e-12)
    assert 2 * settle.STAGES * stage + 15e-12 == pytest.approx(130e-12)
    with pytest.raises(settle.SettleError):
        settle.stage_delay(10e-12, 30e-12)


def test_schedule_releases_after_the_held_presets():
    print("bus writes for the presets and the release")
    schedule = settle.Schedule((16, 1, 130))
    rows = schedule.rows(0.0, True)
    writes = [row for row in rows if row[2]]
    assert [row[4] for row in writes] == [16, 1, 130, settle.HOLD_CONTROL, settle.RUN_CONTROL]
    assert writes[-1][0] == pytest.approx(schedule.release_edge(0.0) - settle.T_REF / 2)
    assert schedule.release == schedule.shift_from + settle.HOLD_CYCLES
    assert settle.HOLD_CONTROL & settle.loop.HOLD
    assert not settle.RUN_CONTROL & settle.loop.HOLD
    assert (settle.RUN_CONTROL >> 3) & 3 == 0


def test_shift_moves_the_release_edge_only_after_shift_from():
    print("reference shifted by 3 ns from shift_from on")
    schedule = settle.Schedule((16, 1, 130))
    assert schedule.release_edge(3e-9) - schedule.release_edge(0.0) == pytest.approx(3e-9)
    before = [row[0] for row in schedule.rows(3e-9, True) if row[2]][:3]
    assert before == [row[0] for row in schedule.rows(0.0, True) if row[2]][:3]


def test_deck_sets_the_options_before_the_transient(tmp_path):
    print("loop deck options and statistics around the transient")
    env = {"SIGNOFF_VDD": f"{VDD}", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    rows = settle.Schedule((16, 1, 130)).rows(0.0, False)
    path = settle.deck(env, "aligned", rows, 0.0, None, fitted_parameters(), 50e-9, ["v(ref_clk)"], 100e-12)
    lines = path.read_text().splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "set xtrtol=7" in settle.loop.XSPICE_TOLERANCE
    assert all(option in lines[:tran] for option in settle.loop.XSPICE_TOLERANCE)
    assert lines[tran + 1] == "rusage all"
