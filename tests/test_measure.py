"""Loop measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    amplitude,
    crossings,
    cycle_counts,
    edge_errors,
    frequency,
    last_values,
    mean_power,
    peak_to_peak,
    read_wrdata,
)

CASES = ROOT / "tests" / "cases"
REF_PERIOD = 8e-9
RAMP = 20e-12


def write_wrdata(path, names, columns):
    """Write columns the way ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time, period, delays, high_fraction=0.5):
    """Sampled clock of 0 to 1.2 V with linear edges, each cycle's rising edge delayed by delays[k]."""
    breakpoints = [time[0]]
    levels = [0.0]
    for k, delay in enumerate(delays):
        rise = (k + 0.5) * period + delay
        fall = rise + high_fraction * period
        breakpoints += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [0.0, 1.2, 1.2, 0.0]
    return np.interp(time, breakpoints, levels)


# Waveform file reading

@pytest.fixture(scope="module")
def ngspice_output(tmp_path_factory):
    """Run the sample deck once and return its wrdata file."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder = tmp_path_factory.mktemp("wrdata")
    deck = shutil.copy(CASES / "wrdata_sine.sp", folder)
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wrdata_sine.txt"


def test_reads_ngspice_output(ngspice_output):
    data = read_wrdata(ngspice_output)
    assert set(data) == {"time", "v(sig)", "i(vsupply)"}
    assert len(data["time"]) > 200 and data["time"][-1] == pytest.approx(30e-9)
    expected = np.sin(2 * math.pi * 125e6 * data["time"])
    assert np.max(np.abs(data["v(sig)"] - expected)) < 1e-7
    assert mean_power(data["time"], data["i(vsupply)"], 1.2, 0.0, 30e-9) == pytest.approx(
        1.44e-3, rel=1e-9
    )
    assert frequency(data["time"], data["v(sig)"], 0.0, 0.0, 30e-9) == pytest.approx(
        125e6, rel=1e-6
    )


def test_reads_synthetic_file(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    path = write_wrdata(tmp_path / "wave.txt", ["time", "v(a)", "v(b)"], [time, 2 * time, -time])
    data = read_wrdata(path)
    np.testing.assert_allclose(data["time"], time, rtol=1e-8)
    np.testing.assert_allclose(data["v(a)"], 2 * time, rtol=1e-8)
    np.testing.assert_allclose(data["v(b)"], -time, rtol=1e-8)


GOOD = (
    " time            v(a)            v(b)            \n"
    " 0.00000000e+00  1.00000000e+00 -1.00000000e+00 \n"
    " 1.00000000e-12  1.10000000e+00 -1.10000000e+00 \n"
    " 2.00000000e-12  1.20000000e+00 -1.20000000e+00 \n"
)

GARBLED = {
    "empty file": "",
    "blank lines only": "\n  \n\n",
    "header without data": GOOD.splitlines(keepends=True)[0],
    "truncated last line": GOOD[: GOOD.rindex("-1.2")],
    "truncated number": GOOD[: GOOD.rindex("e+00")] + "e\n",
    "text in a number field": GOOD.replace("1.10000000e+00 ", "1.1O000000e+00 ", 1),
    "nan value": GOOD.replace("-1.10000000e+00", "nan"),
    "infinite value": GOOD.replace("-1.10000000e+00", "inf"),
    "time repeated": GOOD.replace("2.00000000e-12", "1.00000000e-12"),
    "time going back": GOOD.replace("2.00000000e-12", "5.00000000e-13"),
    "row missing a vector": GOOD.replace(" 1.10000000e+00 -1.10000000e+00 ", " 1.10000000e+00 "),
    "extra column": GOOD.replace("-1.20000000e+00 ", "-1.20000000e+00  3.0 "),
    "no vector names": "".join(GOOD.splitlines(keepends=True)[1:]),
    "two time columns": GOOD.replace("v(b)   ", "time   "),
}


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(tmp_path, case):
    path = tmp_path / "wave.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_good_file_passes_the_garbled_checks(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD)
    data = read_wrdata(path)
    np.testing.assert_array_equal(data["v(b)"], [-1.0, -1.1, -1.2])


# Edges and their errors

def test_crossings_of_a_ramp_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), [1.25])
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), [3.75])


def test_crossings_rise_and_fall_differ():
    time = np.arange(0.0, 40e-9, 1e-12)
    value = clock(time, REF_PERIOD, [0.0] * 5, high_fraction=0.3)
    rises = crossings(time, value, 0.6, "rise")
    falls = crossings(time, value, 0.6, "fall")
    expected_rises = (np.arange(5) + 0.5) * REF_PERIOD
    np.testing.assert_allclose(rises, expected_rises, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falls, expected_rises + 0.3 * REF_PERIOD, rtol=0, atol=1e-16)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_edge_errors_sign_and_size():
    time = np.arange(0.0, 80e-9, 1e-12)
    delays = [7e-12] * 5 + [-3e-12] * 5
    reference = clock(time, REF_PERIOD, [0.0] * 10)
    divider = clock(time, REF_PERIOD, delays, high_fraction=0.4)
    ref_edges = crossings(time, reference, 0.6, "rise")
    div_edges = crossings(time, divider, 0.6, "rise")
    print(f"{len(ref_edges)} reference edges, {len(div_edges)} divider edges")
    errors = edge_errors(ref_edges, div_edges)
    np.testing.assert_allclose(errors, delays, rtol=0, atol=1e-16)

    # swap the divider edge
    fall_errors = edge_errors(ref_edges, crossings(time, divider, 0.6, "fall"))
    assert np.min(np.abs(fall_errors - delays)) > 1e-9


def test_edge_errors_pairs_nearest_edge():
    ref_edges = np.arange(4) * REF_PERIOD
    div_edges = ref_edges + np.array([-10e-12, 3e-12, 0.0, 2e-12])
    np.testing.assert_allclose(edge_errors(ref_edges, div_edges), [-10e-12, 3e-12, 0.0, 2e-12])


def test_edge_errors_missing_divider_edge_raises():
    ref_edges = np.arange(6) * REF_PERIOD
    div_edges = np.delete(ref_edges + 5e-12, 3)
    with pytest.raises(MeasureError, match="no divider edge"):
        edge_errors(ref_edges, div_edges)


def test_edge_errors_divider_at_twice_the_rate_raises():
    ref_edges = np.arange(6) * REF_PERIOD
    div_edges = np.arange(12) * REF_PERIOD / 2 + 5e-12
    with pytest.raises(MeasureError, match="differ in rate"):
        edge_errors(ref_edges, div_edges)


def test_edge_errors_needs_two_reference_edges():
    with pytest.raises(MeasureError):
        edge_errors([0.0], [1e-12])


# Last values and peak-to-peak

@pytest.mark.parametrize("values", [[1.0, 5.0, -2.0], [-2.0, 5.0, 1.0]])
def test_peak_to_peak_both_orders(values):
    assert peak_to_peak(values) == 7.0


def test_last_values_keep_only_the_tail():
    np.testing.assert_array_equal(last_values([100.0, -50.0, 1.0, 5.0, -2.0], 3), [1.0, 5.0, -2.0])
    assert peak_to_peak(last_values([1.0, 5.0, -2.0, 4.0], 2)) == 6.0


def test_last_values_too_few_raise():
    with pytest.raises(MeasureError):
        last_values([1.0, 5.0, -2.0], 4)
    with pytest.raises(MeasureError):
        last_values([1.0, 5.0, -2.0], 1)


def test_last_values_not_finite_raise():
    with pytest.raises(MeasureError):
        last_values([1.0, float("nan"), 2.0], 2)


def test_peak_to_peak_needs_two_values():
    with pytest.raises(MeasureError):
        peak_to_peak([3.0])


# Supply power

def test_mean_power_of_constant_current():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert mean_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(2.4e-3, rel=1e-12)
    assert mean_power(time, current, 1.2, 1.05e-9, 3.333e-9) == pytest.approx(2.4e-3, rel=1e-12)

    # check the sign of a sinking source
    assert mean_power(time, -current, 1.2, 1e-9, 9e-9) == pytest.approx(-2.4e-3, rel=1e-12)


def test_mean_power_of_square_wave_current():
    time = np.arange(0.0, 40e-9, 1e-12)
    current = -2e-3 * clock(time, REF_PERIOD, [0.0] * 5) / 1.2
    power = mean_power(time, current, 1.2, REF_PERIOD / 4, 4.25 * REF_PERIOD)
    assert power == pytest.approx(1.2e-3, rel=1e-9)


def test_mean_power_follows_supply_waveform():
    time = np.linspace(0.0, 1e-9, 1001)
    volts = np.where(time < 0.5e-9, 1.2, 1.0)
    current = np.full_like(time, -1e-3)
    assert mean_power(time, current, volts, 0.0, 1e-9) == pytest.approx(1.1e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_mean_power_window_outside_data_raises(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, -1e-3), 1.2, start, stop)


# Frequency

def test_frequency_of_a_sine():
    known = 3.99987e9
    time = np.arange(0.0, 20e-9, 5e-12)
    value = 0.3 * np.sin(2 * math.pi * known * time + 0.7)
    measured = frequency(time, value, 0.0, 2e-9, 20e-9 - 5e-12)
    print(f"known {known:.6e} Hz, measured {measured:.6e} Hz")
    assert measured == pytest.approx(known, rel=1e-6)


def test_frequency_of_the_reference_clock():
    time = np.arange(0.0, 80e-9, 1e-12)
    value = clock(time, REF_PERIOD, [0.0] * 10)
    assert frequency(time, value, 0.6, 0.0, time[-1]) == pytest.approx(125e6, rel=1e-9)


def test_frequency_with_one_edge_raises():
    time = np.arange(0.0, 80e-9, 1e-12)
    value = clock(time, REF_PERIOD, [0.0] * 10)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6, 0.0, 6e-9)


# Amplitude

def test_amplitude_of_a_sine_window():
    time = np.arange(0.0, 10e-9, 1e-12)
    value = np.where(time < 5e-9, 0.2, 0.5) * np.sin(2 * math.pi * 4e9 * time)
    assert amplitude(time, value, 1e-9, 4.9e-9) == pytest.approx(0.2, rel=1e-3)
    assert amplitude(time, value, 5.1e-9, 9.9e-9) == pytest.approx(0.5, rel=1e-3)


def test_amplitude_window_outside_data_raises():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        amplitude(time, np.sin(time * 1e10), 0.5e-9, 2e-9)


# Cycle counts

def test_cycle_counts_of_a_divided_clock():
    fast = np.arange(200) * 0.25e-9
    slow = fast[[3, 35, 67, 100, 132]] - 0.1e-9
    print(f"slow edges at {slow * 1e9} ns")
    np.testing.assert_array_equal(cycle_counts(fast, slow), [32, 32, 33, 32])


def test_cycle_counts_needs_an_interval():
    with pytest.raises(MeasureError):
        cycle_counts(np.arange(10.0), [2.5])


def test_cycle_counts_rejects_unordered_edges():
    with pytest.raises(MeasureError):
        cycle_counts(np.arange(10.0), [5.5, 2.5])
