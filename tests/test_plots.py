"""Plot script tests"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT))

import lock_transient  # noqa: E402
import phase_noise  # noqa: E402
import runs  # noqa: E402
import tuning_curves  # noqa: E402
from runs import PlotError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def lay_out(folder, bench, corner, log, name="command.log", values=None):
    """Place a log as signoff sim leaves it under folder."""
    target = runs.run_folder(folder, bench, corner)
    target.mkdir(parents=True, exist_ok=True)
    (target / name).write_text(log)
    if values is not None:
        (folder / f"{bench}_{corner}" / "spec" / "values.csv").write_text(values)
    (folder / runs.STAMP).write_text("commit 1234abc\n")
    return target


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Shared readers
def test_value_reads_one_number_line():
    print("one figure line")
    assert runs.value("a = 1\nkp_lsb = 0.031250\n", "kp_lsb") == pytest.approx(1 / 32)


@pytest.mark.parametrize("text", ["", "kp_lsb = fast\n", "kp_lsb = 1\nkp_lsb = 2\n", "kp = 1\n"])
def test_value_refuses_a_missing_garbled_or_repeated_line(text):
    print("missing, garbled or repeated figure line")
    with pytest.raises(PlotError):
        runs.value(text, "kp_lsb")


def test_missing_log_and_stamp_fail(tmp_path):
    print("missing log and stamp")
    with pytest.raises(PlotError, match="missing"):
        runs.read_log(tmp_path, "model", "tt")
    with pytest.raises(PlotError, match="missing"):
        runs.read_stamp(tmp_path)
    (tmp_path / runs.STAMP).write_text("dirty\n")
    with pytest.raises(PlotError, match="does not name a commit"):
        runs.read_stamp(tmp_path)


def test_row_value_reads_values_csv(tmp_path):
    print("row figure from values.csv")
    lay_out(tmp_path, "model", "tt", "x\n", values=case("plots_model_tt_values.csv"))
    assert runs.row_value(tmp_path, "model", "tt", "lock_time") == pytest.approx(34.592)
    with pytest.raises(PlotError):
        runs.row_value(tmp_path, "model", "tt", "monitor_flag")


# Lock transient
def test_model_log_gives_the_tables_and_detector():
    print("model log at tt")
    fitted = lock_transient.parse_model_log(case("plots_model_tt.log"))
    assert fitted["coarse_hz"][0] == pytest.approx(3759.9119e6)
    assert fitted["coarse_hz"][16] == pytest.approx(4018.7417e6)
    assert fitted["inter_hz"][0] == pytest.approx(-3.4188e6)
    assert (fitted["fine_hz"][31] - fitted["fine_hz"][0]) / 31 == pytest.approx(0.5645e6, rel=1e-3)
    assert fitted["threshold_s"] == pytest.approx(10.41e-12)
    assert fitted["buffer_jitter_s"] == pytest.approx(36.3e-15)
    assert fitted["pn_white_1mhz_dbc"] == pytest.approx(-111.95)


@pytest.mark.parametrize("change", [
    lambda text: without(text, "fine table MHz:"),
    lambda text: replaced(text, "inter table MHz: -3.4188", "inter table MHz: -3.4188 1.0"),
    lambda text: replaced(text, "detector_threshold_ps = 10.41", "detector_threshold_ps = n/a"),
    lambda text: without(text, "detector_jitter_fs"),
])
def test_model_log_missing_or_garbled_fails(change):
    print("model log with a line missing or garbled")
    with pytest.raises(PlotError):
        lock_transient.parse_model_log(change(case("plots_model_tt.log")))


def test_loop_log_gives_every_cycle():
    print("loop log at tt")
    cycles = lock_transient.parse_loop_log(case("plots_loop_tt.log"))
    assert len(cycles["errors_s"]) == 62
    assert cycles["errors_s"][0] == pytest.approx(-4.25e-12)
    assert cycles["spread_s"] == pytest.approx(5.161e-12)
    assert cycles["presets"] == "(15, 1, 18.25)"
    assert cycles["core"] == "extracted core"


@pytest.mark.parametrize("change", [
    lambda text: without(text, "cycle  40 "),
    lambda text: replaced(text, "reference     9.07 ps", "reference     9.0x ps"),
    lambda text: replaced(text, "phase_error_pp_ps = 5.161", "phase_error_pp_ps = 10.322"),
    lambda text: without(text, "cycle "),
    lambda text: without(text, "dco_core netlist"),
])
def test_loop_log_missing_or_garbled_fails(change):
    print("loop log with a cycle missing or garbled")
    with pytest.raises(PlotError):
        lock_transient.parse_loop_log(change(case("plots_loop_tt.log")))


# The stored tt log is from a run before the coarse step measurement, whose lock_time row read
# 34.592 us. The present logic, which adds the measurement, locks on its tables in 37.744 us.
RERUN_LOCK_US = 37.744


def test_model_rerun_locks_as_the_row_says():
    # The slowest of the 8 phases, rerun from the printed tables, gives the lock_time row.
    print("lock from reset on the model from the tt log")
    run = lock_transient.lock_run(lock_transient.parse_model_log(case("plots_model_tt.log")))
    assert run["worst_us"] == pytest.approx(RERUN_LOCK_US, abs=0.01)
    assert run["lock_us"] == pytest.approx(run["worst_us"])
    assert run["state"][0] == 0 and run["state"][-1] == 4
    assert run["lock"][-1] == 1


# Phase noise
def test_density_converts_to_dbc():
    # 1e-30 s^2/Hz at 4 GHz is 0.5 (2 pi 4e9)^2 1e-30 = 3.16e-10, -95.0 dBc/Hz
    print("time-error density to dBc/Hz")
    assert phase_noise.dbc_per_hz(1e-30) == pytest.approx(-95.0, abs=0.01)
    assert phase_noise.dbc_per_hz(2e-30) - phase_noise.dbc_per_hz(1e-30) == pytest.approx(3.01, abs=0.01)


def test_budget_gives_the_rows_at_tt(tmp_path):
    print("noise budget from the tt figures against the rows")
    lay_out(tmp_path, "model", "tt", case("plots_model_tt.log"), values=case("plots_model_tt_values.csv"))
    result = phase_noise.budget(phase_noise.parse_model_log(case("plots_model_tt.log")))
    assert result["jitter_s"] == pytest.approx(0.3744e-12, rel=1e-3)
    assert result["shares_s"]["dco"] == pytest.approx(0.1559e-12, rel=1e-3)
    assert phase_noise.check_rows(result, tmp_path, "tt") == pytest.approx(-111.95, abs=0.02)


def test_budget_against_a_wrong_row_fails(tmp_path):
    print("noise budget against rows that it does not give")
    values = replaced(case("plots_model_tt_values.csv"), "phase_noise,tt,-108.68", "phase_noise,tt,-111.95")
    lay_out(tmp_path, "model", "tt", case("plots_model_tt.log"), values=values)
    result = phase_noise.budget(phase_noise.parse_model_log(case("plots_model_tt.log")))
    with pytest.raises(PlotError, match="phase_noise row"):
        phase_noise.check_rows(result, tmp_path, "tt")


def test_dco_sources_add_up_to_the_row():
    # white -111.95 and flicker -111.45 dBc/Hz at 1 MHz give -108.68 in all
    print("DCO sources from the tt log")
    printed = phase_noise.parse_sources(case("plots_model_tt.log"))
    assert printed["total_1mhz"] == pytest.approx(-108.68)
    pmos = printed["sources"]["pmos_pair"]
    assert pmos["white_1mhz"] == pytest.approx(-114.40, abs=0.02)
    assert pmos["flicker_1mhz"] == pytest.approx(-111.50)
    assert printed["sources"]["coil"]["flicker_1mhz"] is None
    assert phase_noise.source_dbc(-120.0, -130.0, 1e5) == pytest.approx(10 * math.log10(1e-10 + 1e-10), abs=1e-9)
    assert phase_noise.source_dbc(-120.0, None, 1e7) == pytest.approx(-140.0)


@pytest.mark.parametrize("change", [
    lambda text: without(text, "pn_varactors_1mhz_dbc"),
    lambda text: replaced(text, "pn_coil_10mhz_dbc = -142.90", "pn_coil_10mhz_dbc = -132.90"),
    lambda text: replaced(text, "pn_pmos_pair_flicker_1mhz_dbc = -111.50", "pn_pmos_pair_flicker_1mhz_dbc = -101.50"),
    lambda text: replaced(text, "pn_1mhz_dbc = -108.68", "pn_1mhz_dbc = -111.68"),
    lambda text: replaced(text, "pn_tail_1mhz_dbc", "pn_tail_1mhz_dbc = -1e"),
])
def test_dco_sources_missing_garbled_or_not_adding_up_fail(change):
    print("DCO sources with a line missing, garbled or off the total")
    with pytest.raises(PlotError):
        phase_noise.parse_sources(change(case("plots_model_tt.log")))


def test_phase_noise_plot_is_drawn_from_two_corners(tmp_path, monkeypatch):
    print("phase-noise plot from laid-out tt and ss runs")
    for corner in ("tt", "ss"):
        log = case("plots_model_tt.log").replace("corner tt", f"corner {corner}")
        values = case("plots_model_tt_values.csv").replace(",tt,", f",{corner},")
        lay_out(tmp_path, "model", corner, log, values=values)
    output = tmp_path / "phase_noise.png"
    monkeypatch.setattr(sys, "argv", ["phase_noise.py", "--runs", str(tmp_path), "--output", str(output)])
    phase_noise.main()
    assert output.stat().st_size > 10e3


@pytest.mark.parametrize("change", [
    lambda text: without(text, "dco_wander_fs"),
    lambda text: replaced(text, "lsb_shift_ps = 1.1290", "lsb_shift_ps = -1.1290"),
    lambda text: replaced(text, "kp_lsb = 0.031250", "kp_lsb = 0.03125O"),
])
def test_phase_noise_log_missing_or_garbled_fails(change):
    print("model log for the noise plot with a figure missing or garbled")
    with pytest.raises(PlotError):
        phase_noise.parse_model_log(change(case("plots_model_tt.log")))


def test_budget_takes_the_loop_gain_where_the_log_gives_it():
    print("noise budget at the loop's fitted gain from the log")
    text = case("plots_model_tt.log") + "kbb_loop = 1.6000\n"
    result = phase_noise.budget(phase_noise.parse_model_log(text))
    linearised = phase_noise.budget(phase_noise.parse_model_log(case("plots_model_tt.log")))
    assert result["kbb"] == pytest.approx(1.6e12)
    assert result["loop_gain"] and not linearised["loop_gain"]
    assert result["bandwidth_hz"] < linearised["bandwidth_hz"]
    assert result["jitter_s"] / linearised["jitter_s"] > 1.02
    for garbled in ("kbb_loop = -1.6\n", "kbb_loop = 1.6O\n", "kbb_loop = 1.6\nkbb_loop = 1.6\n"):
        with pytest.raises(PlotError):
            phase_noise.parse_model_log(case("plots_model_tt.log") + garbled)


def test_lock_plot_is_drawn_from_a_run_folder(tmp_path, monkeypatch):
    print("lock plot from a laid-out run folder")
    values = replaced(case("plots_model_tt_values.csv"), "lock_time,tt,34.592", f"lock_time,tt,{RERUN_LOCK_US}")
    lay_out(tmp_path, "model", "tt", case("plots_model_tt.log"), values=values)
    lay_out(tmp_path, "loop", "tt", case("plots_loop_tt.log"))
    output = tmp_path / "lock.png"
    monkeypatch.setattr(sys, "argv", ["lock_transient.py", "--runs", str(tmp_path), "--output", str(output)])
    lock_transient.main()
    assert 10e3 < output.stat().st_size < 100e3


def test_lock_plot_without_its_loop_log_exits(tmp_path, monkeypatch):
    print("lock plot with the loop log missing")
    lay_out(tmp_path, "model", "tt", case("plots_model_tt.log"), values=case("plots_model_tt_values.csv"))
    output = tmp_path / "lock.png"
    monkeypatch.setattr(sys, "argv", ["lock_transient.py", "--runs", str(tmp_path), "--output", str(output)])
    with pytest.raises(SystemExit, match="loop"):
        lock_transient.main()
    assert not output.exists()


# Tuning curves
def test_dco_log_gives_the_coarse_and_inter_tables():
    print("dco log at tt")
    found = tuning_curves.parse_dco_log(case("plots_dco_tt.log"), case("plots_dco_schedule.sp"))
    assert found["coarse_4g"] == 15
    assert found["steps_s"] == [2.5e-12, 1.25e-12]
    coarse, inter = found["coarse_hz"], found["inter_hz"]
    assert len(coarse) == 32 and len(inter) == 8
    # trap reads an LC tank (w h)^2 / 12 low, 1.0 MHz at 3.76 GHz with 2.5 ps steps
    assert coarse[0] == pytest.approx(3.75997e9, abs=0.05e6)
    assert (coarse[-1] - coarse[0]) / 31 == pytest.approx(17.858e6, rel=1e-3)
    assert (inter[-1] - inter[0]) / 7 == pytest.approx(3.475e6, rel=2e-3)
    assert np.all(np.diff(coarse) > 0) and np.all(np.diff(inter) > 0)


def test_trap_correction_raises_the_frequency():
    print("trap correction")
    corrected = tuning_curves.trap_corrected(4e9, 2.5e-12)
    assert corrected - 4e9 == pytest.approx(4e9 * (2 * math.pi * 4e9 * 2.5e-12) ** 2 / 12, rel=0.01)


@pytest.mark.parametrize("change", [
    lambda text: replaced(text, "last_rise", "last_rlse"),
    lambda text: replaced(text, "coarse_4g_code = 15", "coarse_4g_code = fifteen"),
    lambda text: without(text, "run 2:"),
    lambda text: text.replace("coarse_step_range_mhz = 17.8404", "coarse_step_range_mhz = 35.6808"),
    lambda text: "",
])
def test_dco_log_missing_or_garbled_fails(change):
    print("dco log with a window or a line missing or garbled")
    with pytest.raises(PlotError):
        tuning_curves.parse_dco_log(change(case("plots_dco_tt.log")), case("plots_dco_schedule.sp"))


def test_dco_deck_without_its_schedule_fails():
    print("dco deck without its schedule")
    with pytest.raises(PlotError):
        tuning_curves.parse_dco_log(case("plots_dco_tt.log"), without(case("plots_dco_schedule.sp"), "compose cycles"))


def test_aborted_operating_point_is_not_measured():
    print("dco log at ss_cold, whose operating point fails")
    with pytest.raises(tuning_curves.NotMeasured, match="op analysis aborted.*singular matrix.*tank_p"):
        tuning_curves.parse_dco_log(case("plots_dco_ss_cold.log"), case("plots_dco_schedule.sp"))


def test_fine_log_gives_the_fine_table():
    print("fine log at tt")
    found = tuning_curves.parse_fine_log(case("plots_fine_tt.log"))
    assert (found["coarse"], found["inter"]) == (15, 1)
    table = found["fine_hz"]
    assert len(table) == 32 and np.isfinite(table).all()
    # the correction grows as f^3, so it lifts the printed 0.558308 MHz step by 0.1%
    assert (table[-1] - table[0]) / 31 == pytest.approx(0.55887e6, rel=2e-4)
    assert table[0] == pytest.approx(3.991765e9 + 1.31e6, abs=0.05e6)


def test_fine_window_not_settled_is_left_out():
    print("fine log with a window not settled")
    text = replaced(case("plots_fine_tt.log"), "code 20: 4.002716 GHz, swing 1.290 to 1.290 V, settled",
                    "code 20: too few crossings, not settled")
    table = tuning_curves.parse_fine_log(text)["fine_hz"]
    assert np.isnan(table[20]) and np.isfinite(np.delete(table, 20)).all()


@pytest.mark.parametrize("change", [
    lambda text: without(text, "code 20:"),
    lambda text: replaced(text, "code 20: 4.002716 GHz", "code 20: 4.00z716 GHz"),
    lambda text: replaced(text, "code 21:", "code 20:"),
    lambda text: without(text, "trap_step_ps"),
    lambda text: replaced(text, "step_mhz = 0.558308", "step_mhz = 1.116616"),
])
def test_fine_log_missing_or_garbled_fails(change):
    print("fine log with a code missing or garbled")
    with pytest.raises(PlotError):
        tuning_curves.parse_fine_log(change(case("plots_fine_tt.log")))


def test_tuning_plot_shows_a_failed_corner_as_not_measured(tmp_path, monkeypatch):
    print("tuning plot with the dco bench failed at one corner")
    for corner in runs.CORNERS:
        dco_case = "plots_dco_ss_cold.log" if corner == "ss_cold" else "plots_dco_tt.log"
        folder = lay_out(tmp_path, "dco", corner, case(dco_case), name="run.log")
        (folder / "run.sp").write_text(case("plots_dco_schedule.sp"))
        (folder / "cells.spice").write_text(".subckt dco_core a b\n* dco_core, extracted by the flow\n.ends\n")
        lay_out(tmp_path, "fine", corner, case("plots_fine_tt.log"))
    found = tuning_curves.read_corner(tmp_path, "ss_cold")
    assert found["dco"] is None and "singular matrix" in found["dco_reason"]
    assert found["fine"]["coarse"] == 15
    output = tmp_path / "tuning.png"
    monkeypatch.setattr(sys, "argv", ["tuning_curves.py", "--runs", str(tmp_path), "--output", str(output)])
    tuning_curves.main()
    assert 10e3 < output.stat().st_size < 100e3

    # a corner with no fine log at all fails the whole plot
    shutil.rmtree(tmp_path / "fine_ff")
    output.unlink()
    with pytest.raises(SystemExit, match="fine"):
        tuning_curves.main()
    assert not output.exists()
