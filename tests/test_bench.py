"""Loop bench tests"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import loop  # noqa: E402

STEPS = {"coarse down": 18e6, "coarse up": 18e6, "inter": 3.6e6, "fine": 0.5e6}


# Presets

def test_presets_land_on_target():
    print("choosing presets 25 MHz below target")
    coarse, inter, fine = loop.choose_presets(4.0e9 - 25e6, STEPS)
    reached = loop.preset_frequency(4.0e9 - 25e6, STEPS, (coarse, inter, fine))
    assert coarse == 17 and inter == 3
    assert abs(reached - 4.0e9) <= STEPS["fine"] / 16


def test_presets_move_the_right_way():
    print("choosing presets above and below target")
    low = loop.choose_presets(4.0e9 - 3e6, STEPS)
    high = loop.choose_presets(4.0e9 + 3e6, STEPS)
    assert low[0] == high[0] == 16
    assert low[1:] > high[1:]


def test_presets_take_the_coarse_step_below():
    print("choosing presets 13.5 MHz above target with uneven coarse steps")
    steps = dict(STEPS, **{"coarse down": 20e6})
    coarse, inter, fine = loop.choose_presets(4.0e9 + 13.5e6, steps)
    reached = loop.preset_frequency(4.0e9 + 13.5e6, steps, (coarse, inter, fine))
    assert coarse == 15
    assert abs(reached - 4.0e9) <= steps["fine"] / 16


def divider_waves(centre, preset, change, stop, buffer_delay=40e-12, phase=11.3):
    """ref_clk and divider outputs of a tank at centre that moves to preset at change."""
    time = np.arange(0.0, stop, 0.1e-12)
    cycles = phase + np.where(time < change, centre * time, centre * change + preset * (time - change))
    divider = np.where((cycles % loop.RATIO) < loop.RATIO / 2, 1.0, -1.0)
    since = time - loop.REF_DELAY - buffer_delay
    reference = np.where((since % loop.T_REF) < loop.T_REF / 2, 1.2, 0.0) * (since >= 0)
    return {"time": time, "v(ref_clk)": reference, "v(xtop.div)": divider / 2, "v(xtop.div_b)": -divider / 2}


def test_release_error_carries_the_divider_phase():
    print("predicting the divider phase at the release edge from an open run at the centre codes")
    schedule = loop.Schedule((15, 2, 124))
    change = loop.edge_time(schedule.codes_from) + loop.CODE_DELAY
    stop = loop.edge_time(schedule.release) + 2.2 * loop.T_REF
    centre, preset = 4.0135e9, 4.0002e9
    open_waves = divider_waves(centre, centre, change, stop)
    closed_waves = divider_waves(centre, preset, change, stop)
    predicted = loop.release_error(open_waves, schedule, centre, preset, 1.2)
    actual = loop.divider_errors(closed_waves, loop.edge_time(schedule.release) - loop.T_REF / 2, 1.2)[0]
    print(f"predicted {predicted * 1e12:.2f} ps, waveform {actual * 1e12:.2f} ps")
    assert predicted == pytest.approx(actual, abs=0.5e-12)


def test_presets_out_of_range_fail():
    print("asking for a preset past the coarse bank")
    with pytest.raises(loop.BenchError):
        loop.choose_presets(4.0e9 - 400e6, STEPS)


# Bus stimulus

def test_stimulus_is_msb_first(tmp_path):
    print("writing one stimulus row")
    path = tmp_path / "stim"
    loop.stimulus(path, [(1e-9, 1, 1, 0b0011, 0b10000001)])
    fields = path.read_text().split()
    assert float(fields[0]) == pytest.approx(1e-9)
    assert fields[1:] == ["1s", "1s", "0s", "0s", "1s", "1s", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s"]


def test_bus_pulses_reset_and_sets_up_each_write_half_a_cycle_early():
    print("laying out two writes a cycle apart and one after a gap")
    writes = [(4, loop.PRESET_COARSE, 21), (5, loop.PRESET_INTER, 5), (8, loop.CONTROL, 15)]
    rows = loop.bus_rows(writes)
    times = [row[0] for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert rows[0][1:] == (1, 0, 0, 0) and rows[1][1] == 0 and rows[2][1] == 1
    active = {(address, data): time for time, _, write, address, data in rows if write}
    assert active == {(1, 21): pytest.approx(loop.edge_time(4) - loop.T_REF / 2),
                      (2, 5): pytest.approx(loop.edge_time(5) - loop.T_REF / 2),
                      (0, 15): pytest.approx(loop.edge_time(8) - loop.T_REF / 2)}

    # check that wr falls between the gapped writes only
    idle = [time for time, _, write, _, _ in rows if not write and time > loop.RESET_RELEASE]
    np.testing.assert_allclose(idle, [loop.edge_time(5) + loop.T_REF / 2, loop.edge_time(8) + loop.T_REF / 2])


def test_bus_writes_follow_shifted_edges():
    print("shifting the edges from 9 on by 3 ns")
    writes = [(7, loop.CONTROL, 15), (10, loop.CONTROL, 11)]
    rows = loop.bus_rows(writes, 3e-9, 9)
    active = [time for time, _, write, _, _ in rows if write]
    np.testing.assert_allclose(active, [loop.edge_time(7) - loop.T_REF / 2, loop.edge_time(10) + 3e-9 - loop.T_REF / 2])


@pytest.mark.parametrize("writes", [[(2, 0, 15)], [(5, 0, 15), (5, 1, 16)], [(6, 0, 15), (5, 1, 16)], [(5, 16, 1)],
                                    [(5, 1, 256)]])
def test_bus_refuses_bad_writes(writes):
    with pytest.raises(loop.BenchError):
        loop.bus_rows(writes)


def test_schedule_releases_after_the_hold():
    schedule = loop.Schedule((17, 3, 149), hold_cycles=2)
    edges = [edge for edge, _, _ in schedule.writes]
    assert edges == [loop.FIRST_WRITE + index for index in range(4)]
    settle = loop.COARSE_SETTLE_CYCLES
    assert schedule.codes_from == edges[-1] + 1 and schedule.release == schedule.shift_from + 2 + settle
    assert schedule.codes() == (17, 3, 149 / 8)
    start, stop = schedule.hold_window(2e-9)
    assert start > loop.edge_time(schedule.codes_from + settle)
    assert stop == pytest.approx(loop.edge_time(schedule.release) + 2e-9)


def test_schedule_waits_only_for_a_coarse_change():
    print("holding the presets with and without a coarse change from the centre code")
    same = loop.Schedule((loop.CENTRE[0], 3, 149), hold_cycles=2)
    moved = loop.Schedule((loop.CENTRE[0] - 1, 3, 149), hold_cycles=2)
    assert same.release == same.shift_from + 2
    assert moved.release == same.release + loop.COARSE_SETTLE_CYCLES


# Reference

def reference_points(text):
    values = np.array(text.replace("\n+", " ").split("(")[1].rstrip(")").split(), dtype=float)
    return values[0::2], values[1::2]


def reference_rises(text):
    times, levels = reference_points(text)
    return times[1:][(np.diff(levels) > 0)]


def test_reference_keeps_its_mean_through_the_shift():
    print("checking the start level and the duty cycle around a 3 ns shift")
    times, levels = reference_points(loop.reference(3e-9, 9, 150e-9, 0.2, 1.0))
    assert levels[0] == pytest.approx(0.6)
    rises = times[1:][np.diff(levels) > 0]
    falls = times[1:][np.diff(levels) < 0]
    high = falls[:len(rises) - 1] - rises[:-1]
    np.testing.assert_allclose(high / np.diff(rises), 0.5, atol=1e-6)
    assert np.diff(rises)[8] == pytest.approx(loop.T_REF + 3e-9)


def test_reference_shift_only_after_presets():
    print("shifting the reference by 1.5 ns from edge 9")
    plain = reference_rises(loop.reference(0.0, 9, 100e-9, 0.2, 1.0))
    shifted = reference_rises(loop.reference(1.5e-9, 9, 100e-9, 0.2, 1.0))
    before = np.arange(len(plain)) < 9
    np.testing.assert_allclose(shifted[before], plain[before])
    np.testing.assert_allclose(shifted[~before][:5] - plain[~before][:5], 1.5e-9)
    np.testing.assert_allclose(np.diff(plain), loop.T_REF)


# Logic through the bus

def test_logic_follows_the_schedule(tmp_path):
    """Run the built logic alone on the bench's own stimulus, bridges and readouts."""
    assert loop.COSIM.exists(), "build the logic with make cosim"
    schedule = loop.Schedule((21, 5, 18 * 8), hold_cycles=1)
    loop.stimulus(tmp_path / "logic.stim", schedule.rows(0.0))
    stop = loop.edge_time(schedule.release + 4)
    samples = range(schedule.release + 4)
    vdd = 1.2
    deck = "\n".join([
        "* logic schedule",
        "Vref ref_clk 0 " + loop.reference(0.0, None, stop, 0.0, vdd),
        "Vup bb_up 0 0",
        "Vdiv8 div8 0 0",
        loop.logic(vdd, "logic.stim"),
        *[f"Rload_{name} {name} 0 1meg" for name in loop.CODES + ["div_rst"]],
        ".control",
        f"tran 10p {stop:.6e}",
        *loop.readout_lines(vdd, loop.READOUTS),
        *[f"meas tran {name}{edge} find {name} at={loop.edge_time(edge) + 4e-9:.6e}"
          for name in loop.READOUTS for edge in samples],
        "quit 0", ".endc", ".end", ""])
    (tmp_path / "logic.sp").write_text(deck)
    print("running the logic alone through the bus schedule")
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0][:-1].rstrip("0123456789") in loop.READOUTS:
            found[words[0]] = float(words[2])
    codes = [tuple(round(found[f"{name}{edge}"]) for name in loop.READOUTS) for edge in samples]
    print(codes)

    # check start-up codes, then presets from codes_from, then the first update after release
    for edge in samples:
        if edge < schedule.codes_from:
            assert codes[edge] == loop.CENTRE
        elif edge <= schedule.release:
            assert codes[edge] == (21, 5, 18)
    assert codes[schedule.release + 1][:2] == (21, 5)
    assert codes[schedule.release + 1][2] < 18


# Device count

def test_device_count(tmp_path):
    print("counting MOS devices through two levels and an include")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.13u ; one device\nXM2 a b b b sg13_lv_pmos\n+ w=2u l=0.13u\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {leaf}\n.subckt middle a b\nX1 a b leaf\nX2 b a leaf\nC1 a b 1f\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt fuslo a b\nX1 a b middle\nXM9 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert loop.mos_devices([cells, top]) == 5
    with pytest.raises(loop.BenchError):
        loop.mos_devices([cells])


# Failure paths

def test_bench_outside_signoff_fails():
    print("running the loop bench without its environment")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop.py"), "loop"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "phase_error_pp_ps" not in done.stdout


def run_with_simulator(tmp_path, script):
    """Run the loop bench with a stand-in ngspice made of a shell script."""
    assert loop.COSIM.exists(), "build the logic with make cosim"
    fake = tmp_path / "bin"
    fake.mkdir()
    simulator = fake / "ngspice"
    simulator.write_text("#!/bin/sh\n" + script)
    simulator.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop.py"), "loop"], env=env, capture_output=True, text=True)
    print(done.stdout)
    print(done.stderr)
    return done


def assert_no_figures(done):
    assert done.returncode != 0
    assert "phase_error_pp_ps" not in done.stdout
    assert "power_mw" not in done.stdout


def test_garbled_waveform_fails(tmp_path):
    print("running the loop bench on a simulator that writes a garbled waveform")
    done = run_with_simulator(tmp_path, "name=$(basename \"$2\" .sp)\nprintf 'time v(xtop.tank_p)\\n0.0 0.6\\n1e-12 garbled\\n' > \"$name.dat\"\n")
    assert_no_figures(done)
    assert "open.dat:3" in done.stderr


def test_missing_waveform_fails(tmp_path):
    print("running the loop bench on a simulator that writes no waveform")
    done = run_with_simulator(tmp_path, "exit 0\n")
    assert_no_figures(done)
    assert "open.dat: no such waveform file" in done.stderr


def test_failed_simulation_fails(tmp_path):
    print("running the loop bench on a simulator that stops with an error")
    done = run_with_simulator(tmp_path, "echo 'Error: timestep too small'\nexit 1\n")
    assert_no_figures(done)
    assert "timestep too small" in done.stderr


def open_loop_waves(frequencies, amplitudes=None):
    """Tank and code readouts of an open-loop run with one frequency for each setting."""
    writes, edge = [], loop.FIRST_WRITE + 4
    for before, after in zip(loop.SETTINGS, loop.SETTINGS[1:]):
        writes.append(edge)
        edge += 1 + (loop.COARSE_SETTLE_CYCLES if before[0] != after[0] else 0)
    changes = [0.0] + [loop.edge_time(edge + loop.CODE_LATENCY) + 0.3e-9 for edge in writes]
    stop = loop.edge_time(writes[-1] + loop.CODE_LATENCY + 1) + 0.5e-9
    time = np.arange(0.0, stop, 5e-12)
    setting = np.searchsorted(changes, time, side="right") - 1
    amplitudes = amplitudes or [0.5] * len(frequencies)
    phase = np.concatenate(([0.0], np.cumsum(np.asarray(frequencies)[setting][:-1] * 5e-12)))
    swing = np.asarray(amplitudes)[setting] * np.sin(2 * math.pi * phase)
    columns = {"time": time, "v(xtop.tank_p)": 0.6 + swing / 2, "v(xtop.tank_n)": 0.6 - swing / 2}
    for index, name in enumerate(loop.READOUTS):
        columns[name] = np.array([codes[index] for codes in loop.SETTINGS], dtype=float)[setting]
    return columns


def write_waves(path, columns):
    lines = [" ".join(columns)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def fake_open_run(tmp_path, columns):
    source = tmp_path / "open_waves.dat"
    write_waves(source, columns)
    return run_with_simulator(tmp_path, f"cp {source} open.dat\n")


def test_bank_that_lowers_the_frequency_fails(tmp_path):
    print("running the loop bench on an oscillator whose inter bank steps down")
    done = fake_open_run(tmp_path, open_loop_waves([3.98e9, 3.962e9, 3.998e9, 3.99e9, 3.994e9]))
    assert_no_figures(done)
    coarse = re.search(r"coarse up step ([-0-9.]+) MHz", done.stdout)
    assert coarse and float(coarse.group(1)) == pytest.approx(18.0, abs=0.01)
    assert "the inter step lowers the frequency" in done.stderr


def test_dying_tank_fails(tmp_path):
    print("running the loop bench on a tank that decays in the last window")
    done = fake_open_run(tmp_path, open_loop_waves([3.98e9, 3.962e9, 3.998e9, 4.012e9, 4.016e9], [0.5, 0.5, 0.5, 0.5, 0.02]))
    assert_no_figures(done)
    assert "not running steadily" in done.stderr
