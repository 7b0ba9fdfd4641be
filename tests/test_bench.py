"""Loop bench tests."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

STEPS = {"coarse": 18e6, "inter": 3.6e6, "fine": 0.5e6}


def test_presets_land_on_target():
    print("choosing presets 25 MHz below target")
    coarse, inter, fine = bench.choose_presets(4.0e9 - 25e6, STEPS)
    reached = 4.0e9 - 25e6 + (coarse - 16) * STEPS["coarse"] + (inter - 1) * STEPS["inter"] + (fine / 8 - 16) * STEPS["fine"]
    assert coarse == 17 and inter == 3
    assert abs(reached - 4.0e9) <= STEPS["fine"] / 16


def test_presets_move_the_right_way():
    print("choosing presets above and below target")
    low = bench.choose_presets(4.0e9 - 3e6, STEPS)
    high = bench.choose_presets(4.0e9 + 3e6, STEPS)
    assert low[0] == high[0] == 16
    assert low[1:] > high[1:]


def test_presets_out_of_range_fail():
    print("asking for a preset past the coarse bank")
    with pytest.raises(bench.BenchError):
        bench.choose_presets(4.0e9 - 400e6, STEPS)


def test_stimulus_is_msb_first(tmp_path):
    print("writing one stimulus row")
    path = tmp_path / "stim"
    bench.stimulus(path, [(1e-9, 1, 0, 0b10000, 0b001, 0b10000001)])
    fields = path.read_text().split()
    assert float(fields[0]) == pytest.approx(1e-9)
    assert fields[1:] == ["1s", "0s", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s",
                          "1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s"]


def reference_rises(text):
    values = np.array(text.replace("\n+", " ").split("(")[1].rstrip(")").split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    return times[1:][(np.diff(levels) > 0)]


def test_reference_shift_only_after_presets():
    print("shifting the reference by 1.5 ns")
    plain = reference_rises(bench.reference(0.0, 100e-9, 0.2, 1.0))
    shifted = reference_rises(bench.reference(1.5e-9, 100e-9, 0.2, 1.0))
    before = plain < bench.SHIFT_AFTER
    np.testing.assert_allclose(shifted[before], plain[before])
    np.testing.assert_allclose(shifted[~before][:5] - plain[~before][:5], 1.5e-9)
    np.testing.assert_allclose(np.diff(plain), bench.T_REF)


def test_device_count(tmp_path):
    print("counting MOS devices through two levels and an include")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.13u ; one device\nXM2 a b b b sg13_lv_pmos\n+ w=2u l=0.13u\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {leaf}\n.subckt middle a b\nX1 a b leaf\nX2 b a leaf\nC1 a b 1f\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt fuslo a b\nX1 a b middle\nXM9 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert bench.mos_devices([cells, top]) == 5
    with pytest.raises(bench.BenchError):
        bench.mos_devices([cells])


def test_bench_outside_signoff_fails():
    print("running the loop bench without its environment")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model/bench.py"), "loop"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "phase_error_pp_ps" not in done.stdout


def run_with_simulator(tmp_path, script):
    """Run the loop bench with a stand-in ngspice made of a shell script."""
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
    done = subprocess.run([sys.executable, str(ROOT / "model/bench.py"), "loop"], env=env, capture_output=True, text=True)
    print(done.stderr)
    return done


def test_garbled_waveform_fails(tmp_path):
    print("running the loop bench on a simulator that writes a garbled waveform")
    done = run_with_simulator(tmp_path, "name=$(basename \"$2\" .sp)\nprintf 'time v(xtop.tank_p)\\n0.0 0.6\\n1e-12 garbled\\n' > \"$name.dat\"\n")
    assert done.returncode != 0
    assert "phase_error_pp_ps" not in done.stdout
    assert "power_mw" not in done.stdout
    assert "open.dat:3" in done.stderr


def test_failed_simulation_fails(tmp_path):
    print("running the loop bench on a simulator that stops with an error")
    done = run_with_simulator(tmp_path, "echo 'Error: timestep too small'\nexit 1\n")
    assert done.returncode != 0
    assert "timestep too small" in done.stderr
