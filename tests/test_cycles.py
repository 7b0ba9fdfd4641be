"""Ten-cycle run tests"""
import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import cycles  # noqa: E402
import loop  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.detector import DividerPull  # noqa: E402

THRESHOLD = 10.8e-12


# Figures

def test_figures_of_a_correction_toward_the_threshold():
    print("stepping 40 ps early and ending 24 ps early, with one model gap of 5 ps")
    errors = THRESHOLD + np.array([-40.0, -38.0, -34.0, -29.0, -24.0]) * 1e-12
    response = errors + np.array([0.0, 0.0, 5.0, 0.0, -2.5]) * 1e-12
    correction, model_error = cycles.figures(errors, response, THRESHOLD)
    assert correction == pytest.approx(16e-12)
    assert model_error == pytest.approx(12.5)


def test_figures_of_a_late_start():
    errors = THRESHOLD + np.array([40.0, 32.0, 25.0]) * 1e-12
    correction, _ = cycles.figures(errors, errors, THRESHOLD)
    assert correction == pytest.approx(15e-12)


def test_figures_of_a_correction_the_wrong_way():
    print("stepping 40 ps early and drifting 4 ps further away")
    errors = THRESHOLD + np.array([-40.0, -42.0, -44.0]) * 1e-12
    correction, _ = cycles.figures(errors, errors, THRESHOLD)
    assert correction == pytest.approx(-4e-12)


@pytest.mark.parametrize("gaps", [[0.0, 5.0, 10.0], [0.0, -10.0, 5.0]])
def test_figures_take_the_largest_gap_in_either_order(gaps):
    errors = THRESHOLD + np.array([-40.0, -37.0, -33.0]) * 1e-12
    _, model_error = cycles.figures(errors, errors + np.array(gaps) * 1e-12, THRESHOLD)
    assert model_error == pytest.approx(25.0)


@pytest.mark.parametrize("errors, response", [
    ([10.0e-12, 11.0e-12], [10.0e-12, 11.0e-12]),
    ([2.8e-12, 4.0e-12], [2.8e-12]),
    ([2.8e-12, float("nan")], [2.8e-12, 4.0e-12]),
    ([2.8e-12], [2.8e-12]),
])
def test_figures_refuse_a_run_that_shows_no_step(errors, response):
    with pytest.raises(loop.BenchError):
        cycles.figures(errors, response, THRESHOLD)


# Block measurements

def blocks():
    return {"dco": Dco.linear(4.0e9, 17.9e6, 3.6e6, 0.52e6), "detector_threshold_s": THRESHOLD,
            "fine_step_hz": 0.52e6, "divider_pull": DividerPull([0.0, 20e-12], [164e-12, 165e-12], THRESHOLD)}


def test_good_blocks_pass():
    cycles.check_blocks(blocks())


@pytest.mark.parametrize("change", [("dco", None), ("fine_step_hz", None), ("detector_threshold_s", float("nan")),
                                    ("divider_pull", None),
                                    ("fine_step_hz", -0.5e6)])
def test_bad_blocks_are_refused(change):
    name, value = change
    given = blocks()
    if value is None:
        del given[name]
    else:
        given[name] = value
    with pytest.raises(loop.BenchError):
        cycles.check_blocks(given)


# Presets

def uneven_dco():
    coarse = 4.0e9 + 17.9e6 * (np.arange(32) - 16) + 2.5e6 * np.sin(np.arange(32))
    inter = 3.6e6 * (np.arange(8) - 1) + 0.4e6 * np.cos(np.arange(8))
    fine = 0.52e6 * (np.arange(32) - 16) * (1 + 0.002 * np.arange(32))
    return Dco(coarse, inter, fine)


@pytest.mark.parametrize("centre", [4.0e9 - 26e6, 4.0e9 + 9e6, 4.0e9])
def test_presets_reach_the_target_on_uneven_tables(centre):
    dco = uneven_dco()
    presets, predicted = cycles.choose_presets(centre, (16, 1, 16), dco, dco.fine_step_hz)
    coarse, inter, fine = presets
    print(f"centre {centre / 1e9:.4f} GHz: presets {presets}, predicted {predicted / 1e9:.6f} GHz")
    assert fine % 8 == 0 and abs(fine // 8 - 16) <= cycles.FINE_SPREAD
    reached = centre - dco.frequency(16, 1, 16) + dco.frequency(coarse, inter, fine // 8)
    assert predicted == pytest.approx(reached)
    assert abs(reached - loop.F_TARGET) <= dco.fine_step_hz / 2


def test_presets_follow_the_measured_codes():
    print("measuring 3 MHz above the tables at coarse 12, inter 4, fine 20")
    dco = uneven_dco()
    presets, predicted = cycles.choose_presets(dco.frequency(12, 4, 20) + 3e6, (12, 4, 20), dco, dco.fine_step_hz)
    coarse, inter, fine = presets
    assert predicted == pytest.approx(dco.frequency(coarse, inter, fine // 8) + 3e6)
    assert abs(predicted - loop.F_TARGET) <= dco.fine_step_hz / 2


def test_presets_move_the_coarse_code_last():
    print("asking for 3.5 MHz more than coarse 8, inter 0, fine 18 gives")
    dco = Dco.linear(4.13e9, 16.2e6, 3.0e6, 0.44e6)
    measured = 4.0e9 - 3.5e6
    presets, predicted = cycles.choose_presets(measured, (8, 0, 18), dco, 0.44e6)
    print(presets)
    assert presets[:2] == (8, 1) and abs(presets[2] // 8 - 16) <= cycles.FINE_SPREAD
    assert abs(predicted - loop.F_TARGET) <= 0.22e6


def test_presets_move_against_the_centre():
    dco = Dco.linear(4.0e9, 17.9e6, 3.6e6, 0.52e6)
    low, _ = cycles.choose_presets(4.0e9 - 20e6, (16, 1, 16), dco, 0.52e6)
    high, _ = cycles.choose_presets(4.0e9 + 20e6, (16, 1, 16), dco, 0.52e6)
    assert dco.frequency(low[0], low[1], low[2] // 8) > dco.frequency(high[0], high[1], high[2] // 8) + 35e6


def test_presets_out_of_range_fail():
    with pytest.raises(loop.BenchError):
        cycles.choose_presets(4.0e9 - 800e6, (16, 1, 16), Dco.linear(4.0e9, 17.9e6, 3.6e6, 0.52e6), 0.52e6)


# Reference shift

@pytest.mark.parametrize("predicted", [3.9995e9, 4.0031e9])
def test_shift_puts_the_divider_at_the_target(predicted):
    schedule = loop.Schedule((17, 1, 128), hold_cycles=1)
    centre, change, divider_edge, buffer_delay, target = 4.001e9, 65.25e-9, 66.0e-9, 40e-12, 2.8e-12
    shift = cycles.reference_shift(schedule, change, divider_edge, centre, predicted, buffer_delay, target)
    print(f"preset frequency {predicted / 1e9:.4f} GHz: shift {shift * 1e12:.2f} ps")
    assert 0 <= shift < loop.T_REF

    # count oscillator cycles from the change to the divider edge
    first = centre * (divider_edge - change)
    release = loop.edge_time(schedule.release) + shift + buffer_delay
    periods = ((release + target - change) * predicted - first) / loop.RATIO
    assert periods == pytest.approx(round(periods), abs=1e-6) and periods > 0


# Cycle counts

def tank_waves(stop):
    time = np.arange(0.0, stop, 2e-12)
    swing = 0.4 * np.sin(2 * math.pi * (4e9 * time - 0.3))
    return {"time": time, "v(xtop.tank_p)": 0.6 + swing / 2, "v(xtop.tank_n)": 0.6 - swing / 2}


def test_counts_find_a_long_and_a_short_cycle():
    print("moving one divider edge by a whole oscillator cycle")
    reference = 1e-9 + np.arange(11) * loop.T_REF
    errors = np.full(11, 3e-12)
    errors[5] += 250e-12
    failures, counts = cycles.count_errors(tank_waves(100e-9), reference, errors)
    np.testing.assert_array_equal(counts, [32, 32, 32, 32, 33, 31, 32, 32, 32, 32])
    assert failures == 2


def test_counts_of_a_clean_run():
    reference = 1e-9 + np.arange(11) * loop.T_REF
    errors = np.linspace(2e-12, 9e-12, 11)
    failures, counts = cycles.count_errors(tank_waves(100e-9), reference, errors)
    assert failures == 0 and len(counts) == 10


# Failure paths

def test_failed_simulation_fails(tmp_path, monkeypatch):
    print("running the ten cycles on a simulator that stops with an error")
    assert loop.COSIM.exists(), "build the logic with make cosim"
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: timestep too small'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(loop.BenchError, match="timestep too small"):
        cycles.run(env, blocks())


# Decision margin

@pytest.mark.parametrize("errors, margin, index", [
    ([-30.0, -25.0, -18.0, -12.0, 40.0], 22.8, 3),
    ([20.0, 12.5, 9.5, 14.0, 18.0], 1.3, 2),
    ([-5.0, 30.0, 25.0, 11.0, 10.8], 0.2, 3),
])
def test_margin_is_the_closest_decided_cycle(errors, margin, index):
    print(f"errors {errors} ps against a {THRESHOLD * 1e12} ps threshold")
    found, at = cycles.decision_margin(np.array(errors) * 1e-12, THRESHOLD)
    assert found == pytest.approx(margin * 1e-12) and at == index


@pytest.mark.parametrize("errors", [[1.0e-12], [1.0e-12, float("nan"), 3.0e-12], [[1.0e-12, 2.0e-12]]])
def test_margin_refuses_garbled_errors(errors):
    with pytest.raises(loop.BenchError):
        cycles.decision_margin(errors, THRESHOLD)


# Model response

def flat_blocks(centre_hz=4.0e9):
    given = blocks()
    given["dco"] = Dco.linear(centre_hz, 17.9e6, 3.6e6, 0.52e6)
    given["divider_pull"] = DividerPull([0.0, 20e-12], [164e-12, 164e-12], THRESHOLD)
    return given


@pytest.mark.parametrize("side", [-1, 1])
def test_model_slews_toward_the_threshold(side):
    print(f"starting 40 ps {'early' if side < 0 else 'late'} of the threshold")
    assert loop.COSIM.exists(), "build the logic with make cosim"
    response = cycles.model_response(flat_blocks(), (16, 1, 128), THRESHOLD + side * 40e-12)
    moves = np.diff(response) * 1e12
    print("moves " + " ".join(f"{move:.2f}" for move in moves) + " ps")

    # One fine code for one cycle moves the edge 0.52 MHz / 4 GHz of 8 ns, 1.04 ps.
    # Kp is one code and Ki an eighth, so cycles 1 to 9 slew 9 + 45 / 8 codes.
    assert len(response) == cycles.CYCLES + 1
    assert response[0] == pytest.approx(THRESHOLD + side * 40e-12)
    assert (-side * moves[1:] > 0).all()
    assert -side * (response[-1] - response[0]) == pytest.approx((9 + 45 / 8) * 1.04e-12, rel=0.1)


def test_model_starts_in_lock_whatever_its_tables_centre():
    print("moving the tables 7 MHz leaves the response as it was")
    low = cycles.model_response(flat_blocks(4.0e9), (16, 1, 128), THRESHOLD - 40e-12)
    high = cycles.model_response(flat_blocks(4.007e9), (16, 1, 128), THRESHOLD - 40e-12)
    np.testing.assert_allclose(high, low, rtol=0, atol=1e-15)


def test_trap_warping_undoes_the_model_correction():
    step = 5e-12
    for frequency in (3.6e9, 4.0e9, 4.4e9):
        corrected = math.tan(math.pi * frequency * step) / (math.pi * step)
        assert cycles.trap_warped(corrected, step) == pytest.approx(frequency, rel=1e-12)


def test_trap_warping_lowers_the_frequency():
    assert cycles.trap_warped(4.0e9, 5e-12) == pytest.approx(4.0e9 * (1 - (math.pi * 4.0e9 * 5e-12) ** 2 / 3), rel=1e-5)
