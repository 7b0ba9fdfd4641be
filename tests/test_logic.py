"""Logic bench tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def report(message):
    """Print progress past pytest's capture."""
    sys.__stderr__.write(f"  [logic] {message}\n")
    sys.__stderr__.flush()


def test_package_constants():
    constants = logic.package_constants()
    report(f"package: {constants['COARSE_WINDOW']}-cycle coarse window, "
           f"track state {constants['STATE_TRACK']}")
    assert constants["COARSE_WINDOW"] > 0 and constants["INTER_WINDOW"] > constants["COARSE_WINDOW"]
    assert [constants[name] for name in logic.STATES] == list(range(len(logic.STATES)))


def test_garbled_package_fails(tmp_path):
    text = logic.PACKAGE.read_text()
    garbled = tmp_path / "fuslo_pkg.sv"
    garbled.write_text(text.replace("COARSE_WINDOW", "COARSE_SPAN"))
    with pytest.raises(ValueError):
        logic.package_constants(garbled)
    garbled.write_text(text.replace("STATE_TRACK", "STATE_FOLLOW"))
    with pytest.raises(ValueError):
        logic.package_constants(garbled)
    with pytest.raises(FileNotFoundError):
        logic.package_constants(tmp_path / "missing.sv")


def test_graded_table():
    dco = logic.graded_dco(4.0e9, 14e6, 21e6, 3.6e6, 0.5e6)
    steps = np.diff(dco.coarse_hz)
    assert steps[0] == pytest.approx(14e6) and steps[-1] == pytest.approx(21e6)
    assert dco.frequency(16, 1, 16) == pytest.approx(4.0e9)
    assert dco.frequency(16, 2, 16) - dco.frequency(16, 1, 16) == pytest.approx(3.6e6)


def test_case_counting(capsys):
    bench = logic.Bench(logic.package_constants())
    bench.case("first", [("holds", True), ("also holds", True)], "figure 1")
    bench.case("second", [("holds", True), ("fails", False)], "figure 2")
    printed = capsys.readouterr().out
    assert bench.cases == 2 and bench.failures == 1
    assert "case 1 first: PASS" in printed and "case 2 second: MISS" in printed
    assert "missed: fails" in printed


def test_listed_miss_counts_apart(capsys):
    print("a listed case that misses, one that passes, and an unlisted miss")
    bench = logic.Bench(logic.package_constants(), {"known": "the fix is later work", "mended": "fixed since"})
    bench.case("known miss", [("holds", True), ("fails", False), ("fails too", False)], "figure 1", key="known")
    bench.case("mended", [("holds", True)], "figure 2", key="mended")
    bench.case("new miss", [("fails", False)], "figure 3", key="other")
    printed = capsys.readouterr().out
    assert bench.cases == 3 and bench.misses == 1 and bench.failures == 2
    assert "case 1 known miss: LISTED MISS" in printed
    assert "case 2 mended: PASS, but listed as a miss" in printed
    assert "case 3 new miss: MISS" in printed
    assert "logic_case_known: the fix is later work" in printed


def test_listed_misses_read_from_the_pending_list(tmp_path):
    print("pending list with two case keys among other rows")
    pending = tmp_path / "pending"
    pending.write_text("fuslo:spec:jitter    0.6 ps\n"
                       "logic_case_supply_step_30mv   searches after a 23.4 MHz step\n"
                       "  logic_case_other reason two\n"
                       "review_w2 not built\n")
    assert logic.listed_misses(pending) == {"supply_step_30mv": "searches after a 23.4 MHz step",
                                            "other": "reason two"}
    with pytest.raises(FileNotFoundError):
        logic.listed_misses(tmp_path / "missing")


@pytest.mark.parametrize("script, expected", [
    ("print('unknown_outputs = 0'); print('unsafe_codes = 0')", (0, 0)),
    ("print('checked outputs = 25'); print('unsafe_codes = 2'); print('unknown_outputs = 3')", (3, 2)),
])
def test_reset_test_reads_count(monkeypatch, script, expected):
    monkeypatch.setattr(logic, "RESET_COMMAND", [sys.executable, "-c", script])
    assert logic.reset_test() == expected


@pytest.mark.parametrize("script", [
    "print('checked outputs = 25')",
    "print('unknown_outputs = many'); print('unsafe_codes = 0')",
    "print('unknown_outputs = 0')",
    "print('unknown_outputs = 0'); print('unsafe_codes = 0'); print('unsafe_codes = 1')",
    "import sys; print('unknown_outputs = 0'); print('unsafe_codes = 0'); sys.exit(2)",
])
def test_reset_test_fails_without_count(monkeypatch, script):
    monkeypatch.setattr(logic, "RESET_COMMAND", [sys.executable, "-c", script])
    with pytest.raises(RuntimeError):
        logic.reset_test()


def test_missing_harness_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "HARNESS", tmp_path / "libfuslo_harness.so")
    assert logic.main() == 1


# Frequency monitor runs
def nominal_dco(centre_hz=logic.TARGET_HZ):
    return logic.Dco.linear(centre_hz, *logic.NOMINAL)


def test_monitor_span_counts_five_sub_windows_and_latency():
    constants = logic.package_constants()
    assert logic.monitor_span_cycles(constants) == 5 * 256 + logic.MONITOR_LATENCY_CYCLES


@pytest.mark.parametrize("shift_lsb", [0.0, -2.2, 7.4])
def test_whole_code_presets_land_nearest_the_target(shift_lsb):
    dco = nominal_dco(logic.TARGET_HZ + shift_lsb * logic.NOMINAL[2])
    coarse, inter, fine = logic.whole_code_presets(dco)
    assert fine % 8 == 0 and 4 <= fine // 8 <= 27
    miss = dco.frequency(coarse, inter, fine // 8) - logic.TARGET_HZ
    assert abs(miss) <= 0.5 * logic.NOMINAL[2] + 1.0


def test_monitor_reads_nothing_until_its_sum_is_whole():
    running = loop.preset_loop(nominal_dco(), logic.Detector(11e-12, 0.0), (16, 1, 16 << 3), gear="tracking")
    assert running.monitor() == (False, False, 0)
    running.run(logic.monitor_span_cycles(logic.package_constants()))
    valid, flag, count = running.monitor()
    report(f"monitor on frequency: valid {valid}, flag {flag}, count {count}")
    assert valid and not flag and abs(count - 4096) <= 1


@pytest.mark.parametrize("error, flags", [(0.05, True), (-0.01, True), (0.0, False), (0.0045, False)])
def test_held_error_flags_beyond_the_limit_only(error, flags):
    constants = logic.package_constants()
    span = logic.monitor_span_cycles(constants)
    cycles, early = logic.held_error_run(nominal_dco(), logic.Detector(11e-12, 0.0), constants, error, 0, span)
    report(f"held error {error:+.4f}: flag after {cycles} cycles")
    assert not early
    assert (cycles is not None) == flags
    if error == 0.05:
        assert cycles <= 256 + logic.MONITOR_LATENCY_CYCLES


def test_flag_time_takes_the_worst_in_either_order():
    constants = logic.package_constants()
    detector = logic.Detector(11e-12, 0.0)
    first, by_error, early = logic.monitor_flag_time(nominal_dco(), detector, constants, (0.05, 0.005), 2)
    second, _, _ = logic.monitor_flag_time(nominal_dco(), detector, constants, (0.005, 0.05), 2)
    assert first == second == by_error[0.005] > by_error[0.05]
    assert early == 0


def test_dead_monitor_gives_a_failing_flag_time(monkeypatch):
    monkeypatch.setattr(logic, "held_error_run", lambda *args, **options: (None, False))
    worst, _, _ = logic.monitor_flag_time(nominal_dco(), logic.Detector(11e-12, 0.0), logic.package_constants(),
                                          (0.005,), 2)
    assert worst > logic.MONITOR_FLAG_LIMIT_US


def test_false_flag_run_counts_none_while_locked():
    result = logic.monitor_false_flags(nominal_dco(), logic.Detector(11e-12, 1e-12), logic.package_constants(),
                                       0.0, 20.0)
    report(f"false-flag run: {result}")
    assert result["held"] and result["flags"] == 0
    assert 4095 <= result["count_low"] <= result["count_high"] <= 4097


# Drift and step sizes
def test_binary_table_carries():
    step, fine = 19e6, 0.5e6
    dco = logic.binary_dco(4.0e9, step, 3.5e6, fine, carry_lsb=2.8)
    steps = np.diff(dco.coarse_hz)
    report(f"binary table: steps into 8 and 16 of {steps[7] / 1e6:.2f} and {steps[15] / 1e6:.2f} MHz")
    assert dco.frequency(16, 1, 16) == pytest.approx(4.0e9)
    assert steps[0] == pytest.approx(step) and steps[2] == pytest.approx(step)
    assert steps[15] == pytest.approx(step + 2.8 * fine)
    assert steps[7] == pytest.approx(step - 2.8 * fine)
    assert steps[1] == pytest.approx(step - 2.8 * fine) and steps[3] == pytest.approx(step + 2.8 * fine)
    even = logic.binary_dco(4.0e9, step, 3.5e6, fine, carry_lsb=0.0)
    assert np.allclose(np.diff(even.coarse_hz), step)


@pytest.mark.parametrize("hot_first", [False, True])
def test_temperature_drift_takes_the_larger_pair(hot_first):
    centres = dict(logic.CENTRE_HZ)
    assert logic.temperature_drift_hz(centres) == pytest.approx(43e6)
    if hot_first:
        centres["ff"], centres["ff_hot"] = centres["ff_hot"] - 50e6, centres["ff"]
    else:
        centres["ff"] += 50e6
    assert logic.temperature_drift_hz(centres) == pytest.approx(69e6)
    del centres["ss_cold"]
    with pytest.raises(KeyError):
        logic.temperature_drift_hz(centres)


def test_supply_drift_takes_the_largest_pushing():
    assert logic.supply_drift_hz() == pytest.approx(780e6 * 0.12)
    assert logic.supply_drift_hz({"a": -100e6, "b": 500e6}) == pytest.approx(60e6)
    assert logic.supply_drift_hz({"b": 500e6, "a": -900e6}) == pytest.approx(108e6)
    with pytest.raises(ValueError):
        logic.supply_drift_hz({})


def test_search_states_are_recognised():
    bench = logic.Bench(logic.package_constants())
    constants = bench.constants
    assert bench.searched({constants["STATE_TRACK"], constants["STATE_COARSE"]})
    assert bench.searched({constants["STATE_STARTUP"]})
    assert not bench.searched({constants["STATE_TRACK"], constants["STATE_ACQUIRE"]})
