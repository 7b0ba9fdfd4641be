"""Fine bank bench tests, core mode"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fine  # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
       "SIGNOFF_CORNER": "tt"}


def levels(lines, name):
    """Levels of the source that feeds net name, in time order, from code_sources lines."""
    text = "\n".join(lines).replace("\n+ ", " ")
    source = re.search(rf"^V{name} source_{name} 0 (.*)$", text, re.M).group(1)
    resistor = re.search(rf"^R{name} source_{name} {name} (\S+)$", text, re.M).group(1)
    assert float(resistor) == fine.SOURCE_RESISTANCE
    if not source.startswith("pwl("):
        return [float(source)]
    values = [float(value) for value in source[4:-1].split()]
    return values[1::2]


def test_core_gates_are_the_complements_of_their_biases():
    print("sources of the core at inter 5, fine 31 then 30")
    schedule = [(0.0, 0, 5, 31), (1e-9, 0, 5, 30)]
    gates = fine.code_sources(schedule, 1.2, fine.CORE_BITS, fine.GATES, invert=True)
    biases = fine.code_sources(schedule, 1.2, fine.CORE_BITS)
    assert len(gates) == len(biases) == 2 * 34
    assert levels(gates, "inter0") == [0.0] and levels(biases, "code_i0") == [1.2]
    assert levels(gates, "inter1") == [1.2] and levels(biases, "code_i1") == [0.0]
    assert levels(gates, "fine29") == [0.0] and levels(biases, "code_f29") == [1.2]
    assert levels(gates, "fine30") == [0.0, 0.0, 1.2] and levels(biases, "code_f30") == [1.2, 1.2, 0.0]


def test_core_deck_holds_only_the_coil_and_the_core(tmp_path):
    print("core sweep deck")
    schedule, stop = fine.sweep_schedule(0, fine.CORE_INTER)
    text = fine.deck(dict(ENV, SIGNOFF_DIR=str(tmp_path)), "sweep", schedule, stop, fine.core_circuit,
                     fine.CORE_STEP).read_text()
    instances = re.findall(r"^X\w+", text, re.M)
    assert instances == ["Xcoil", "Xcore"]
    circuit = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    assert "coarse_bank" not in circuit and "bank_driver" not in circuit and "dco_buffer" not in circuit
    sources = re.findall(r"^V(\w+) source_\1 0 ", text, re.M)
    assert sorted(sources) == sorted(fine.GATES[5:] + fine.CODES[5:])
    assert f"tran {fine.CORE_STEP:.4e} {stop:.6e} 0 {fine.CORE_STEP:.4e}" in text


def test_product_deck_keeps_its_step_and_circuit(tmp_path):
    print("product sweep deck at the default arguments")
    schedule, stop = fine.sweep_schedule(15, 2)
    env = dict(ENV, SIGNOFF_DIR=str(tmp_path))
    default = fine.deck(env, "default", schedule, stop).read_text()
    named = fine.deck(env, "named", schedule, stop, fine.product_circuit, fine.STEP).read_text()
    assert default.replace("default", "named") == named
    assert re.findall(r"^X\w+", default, re.M) == ["Xcoil", "Xcore", "Xcoarse", "Xbias", "XMload", "Xdrivers", "Xbuffer"]


def test_decks_select_klu(tmp_path):
    print("solver of the product and core sweep decks")
    schedule, stop = fine.sweep_schedule(15, 2)
    env = dict(ENV, SIGNOFF_DIR=str(tmp_path))
    for circuit in (fine.product_circuit, fine.core_circuit):
        text = fine.deck(env, "sweep", schedule, stop, circuit).read_text()
        assert re.findall(r"^\.option .*$", text, re.M) == [".option klu"]


def core_output(monkeypatch, capsys, table, settled):
    monkeypatch.setattr(fine, "environment", lambda: dict(ENV, SIGNOFF_DIR="."))
    monkeypatch.setattr(fine, "sweep", lambda *args: (table, table[1], settled, settled, 1.3, 12.5))
    fine.core_main()
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_core_bench_prints_its_figures(monkeypatch, capsys):
    print("core bench on a table of even 0.85 MHz steps but one of 1.0 MHz")
    steps = np.full(31, 0.85e6)
    steps[12] = 1.0e6
    table = list(4.85e9 + np.concatenate(([0.0], np.cumsum(steps))))
    figures = core_output(monkeypatch, capsys, table, True)
    assert set(figures) == {"swing_v", "f_code0_ghz", "f_code31_ghz", "step_mhz", "min_step_mhz", "fine_dnl_lsb",
                            "cpu_s"}
    assert figures["fine_dnl_lsb"] == pytest.approx(fine.step_figures(table)["dnl_lsb"], rel=1e-5)
    assert figures["f_code0_ghz"] == pytest.approx(4.85)


def test_core_bench_fails_a_table_that_is_not_settled(monkeypatch, capsys):
    print("core bench with a dead tank")
    figures = core_output(monkeypatch, capsys, [None] * 32, False)
    assert figures["fine_dnl_lsb"] == 99
    assert "f_code0_ghz" not in figures


def test_unknown_mode_is_refused():
    print("fine.py with a mode it does not know")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "fine.py"), "cores"], capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
