"""Deck runner tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

from spice import BenchError, progress, run_ngspice, stop_time, time_points  # noqa: E402

RC_DECK = """* RC step
V1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 20n 0 10p
rusage all
quit 0
.endc
.end
"""


def test_stop_time_reads_the_transient():
    assert stop_time("* deck\n.control\ntran 1p 3.2e-08 0 5e-12\n.endc\n") == pytest.approx(3.2e-8)
    assert stop_time("* deck\n.control\n  TRAN 2.5e-12 1.1e-07 0 2.5e-12\n.endc\n") == pytest.approx(1.1e-7)


def test_stop_time_of_a_deck_without_transient():
    assert stop_time("* deck\n.control\nnoise v(out) v1 dec 10 1 1e6\n.endc\n") is None


def test_progress_takes_the_last_reported_time(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Note: start\nReference value :  1.20000e-08\rReference value :  1.53456e-08\r")
    assert progress("loop.sp", log, 3.2e-8) == "loop.sp: 15.3 of 32.0 ns simulated"


def test_progress_before_any_report(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Circuit: * loop\n")
    assert progress("loop.sp", log, 3.2e-8) == "loop.sp: running"


def test_time_points_need_every_count():
    text = "Transient iterations = 120\nTransient timepoints = 50\nAccepted timepoints = 45\nRejected timepoints = 5\n"
    assert time_points(text) == "45 accepted and 5 rejected time points, 120 Newton iterations"
    assert time_points("Accepted timepoints = 45\n") == ""


def test_run_prints_the_statistics(tmp_path, capsys):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    text, seconds = run_ngspice(deck)
    assert "Accepted timepoints" in text
    assert seconds >= 0
    assert "rc.sp: " in capsys.readouterr().out


def test_run_refuses_a_failed_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(RC_DECK.replace("C1 out 0 1p", "M1 out in 0 0 nosuchmodel w=1u l=1u"))
    with pytest.raises(BenchError):
        run_ngspice(deck)


def test_stop_time_with_a_scale_suffix():
    assert stop_time("tran 1p 20n 0 10p\n") == pytest.approx(20e-9)
    assert stop_time("tran 1p 1.5u\n") == pytest.approx(1.5e-6)
    assert stop_time("tran 1p 2ns\n") == pytest.approx(2e-9)


def test_progress_skips_a_value_still_being_written(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Reference value :  1.20000e-08\rReference value :  1.5e-")
    assert progress("loop.sp", log, 3.2e-8) == "loop.sp: 12.0 of 32.0 ns simulated"
