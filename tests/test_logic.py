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


@pytest.mark.parametrize("script, expected", [
    ("print('unknown_outputs = 0')", 0),
    ("print('checked outputs = 25'); print('unknown_outputs = 3')", 3),
])
def test_reset_test_reads_count(monkeypatch, script, expected):
    monkeypatch.setattr(logic, "RESET_COMMAND", [sys.executable, "-c", script])
    assert logic.reset_test() == expected


@pytest.mark.parametrize("script", [
    "print('checked outputs = 25')",
    "print('unknown_outputs = many')",
    "import sys; print('unknown_outputs = 0'); sys.exit(2)",
])
def test_reset_test_fails_without_count(monkeypatch, script):
    monkeypatch.setattr(logic, "RESET_COMMAND", [sys.executable, "-c", script])
    with pytest.raises(RuntimeError):
        logic.reset_test()


def test_missing_harness_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "HARNESS", tmp_path / "libfuslo_harness.so")
    assert logic.main() == 1
