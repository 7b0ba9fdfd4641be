"""Fine-bank filter and loop logic tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as model  # noqa: E402

SEED = 7


class BuildError(RuntimeError):
    """The RTL or its benches did not build."""


def report(message):
    """Print progress past pytest's capture."""
    sys.__stderr__.write(f"  [filter] {message}\n")
    sys.__stderr__.flush()


def build_benches(rtl_dir, build_dir):
    """Build both Icarus benches through the RTL makefile fragment."""
    command = ["make", "--no-print-directory", "-f", str(ROOT / "rtl" / "rtl.mk"),
               f"RTL_DIR={rtl_dir}", f"RTL_BUILD={build_dir}", "bench"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    benches = {name: Path(build_dir) / "bench" / f"{name}.vvp"
               for name in ("filter_bench", "logic_bench")}
    if result.returncode != 0 or not all(path.exists() for path in benches.values()):
        raise BuildError(f"bench build failed:\n{result.stdout}\n{result.stderr}")
    return benches


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    build_dir = tmp_path_factory.mktemp("rtl_build")
    report(f"building benches in {build_dir}")
    return build_benches(ROOT / "rtl", build_dir)


def simulate(bench, rows, tmp_path, columns):
    """Run a bench on one stimulus row a cycle and return its printed rows."""
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(int(v)) for v in row) + "\n" for row in rows))
    result = subprocess.run(["vvp", "-n", str(bench), f"+stimulus={stimulus}"],
                            capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines()
             if line[:1].isdigit()]
    assert len(lines) == len(rows), result.stdout + result.stderr
    table = np.array(lines, dtype=np.int64)
    assert table.shape[1] == columns
    assert np.array_equal(table[:, 0], np.arange(len(rows)))
    return table


def run_filter(benches, tmp_path, bb_up, load=None, hold=None, gear=None, preset=None):
    """Run the filter bench and the model on the same sequence and compare every cycle."""
    cycles = len(bb_up)
    load = np.zeros(cycles, int) if load is None else np.asarray(load)
    hold = np.zeros(cycles, int) if hold is None else np.asarray(hold)
    gear = ["acquisition"] * cycles if gear is None else list(gear)
    preset = np.full(cycles, 128) if preset is None else np.asarray(preset)

    rows = zip(bb_up, load, hold, [model.GEAR_CODES[g] for g in gear], preset)
    table = simulate(benches["filter_bench"], list(rows), tmp_path, columns=5)
    integrator, level, code = model.run(bb_up, load, hold, gear, preset)

    # Compare every cycle with the model
    for name, column, expected in (("integrator", 1, integrator), ("level", 2, level),
                                   ("code", 3, code)):
        mismatch = np.flatnonzero(table[:, column] != expected)
        assert mismatch.size == 0, (
            f"{name} differs from the model first at cycle {mismatch[0]}: "
            f"RTL {table[mismatch[0], column]}, model {expected[mismatch[0]]}")

    # Check thermometer count against the code
    assert np.array_equal(table[:, 4], table[:, 3])
    return table


def test_random_sequence_every_gear(benches, tmp_path):
    rng = np.random.default_rng(SEED)
    cycles = 1200
    bb_up = rng.integers(0, 2, cycles)
    load = np.zeros(cycles, int)
    load[[0, 400, 800]] = 1
    preset = np.repeat([100, 240, 9], 400)
    gear = np.repeat(["acquisition", "middle", "tracking"], 400)
    report(f"random bb_up, {cycles} cycles over three gears")
    run_filter(benches, tmp_path, bb_up, load=load, gear=gear, preset=preset)


def test_tracking_ki_moves_integrator(benches, tmp_path):
    # R2: one Ki step of 2**-11 LSB must not truncate away
    cycles = 1 + 2048
    load = np.zeros(cycles, int)
    load[0] = 1
    report("tracking gear, 2048 cycles of bb_up high from 16.0")
    table = run_filter(benches, tmp_path, np.ones(cycles, int), load=load,
                       gear=["tracking"] * cycles, preset=np.full(cycles, 128))
    assert table[1, 1] - table[0, 1] == model.ONE >> 11
    assert table[-1, 1] - table[0, 1] == model.ONE


@pytest.mark.parametrize("gear, high, low", [("acquisition", 247, 2), ("middle", 247, 2),
                                              ("tracking", 248, 0)])
def test_rails_saturate_without_wrapping(benches, tmp_path, gear, high, low):
    # R7: 100 cycles one-sided each way from near each rail
    # The tracking gear moves only 0.05 LSB in 100 cycles, so it starts on the rails.
    cycles = 100
    report(f"{gear} gear, one-sided bb_up at both rails")
    for direction, preset, rail in ((1, high, model.INTEGRATOR_MAX), (0, low, 0)):
        bb_up = np.full(cycles + 1, direction)
        load = np.zeros(cycles + 1, int)
        load[0] = 1
        table = run_filter(benches, tmp_path, bb_up, load=load, gear=[gear] * (cycles + 1),
                           preset=np.full(cycles + 1, preset))
        steps = np.diff(table[:, 1])
        assert np.all(steps >= 0) if direction else np.all(steps <= 0)
        assert table[-1, 1] == rail
        assert np.all((table[:, 2] >= 0) & (table[:, 2] <= model.LEVEL_MAX))
        assert np.all((table[:, 3] >= 0) & (table[:, 3] <= 31))


def test_modulator_average(benches, tmp_path):
    # Hold a 16.25 preset so the modulator sees a constant level
    cycles = 64
    report("modulator at 16.25 for 64 cycles")
    table = run_filter(benches, tmp_path, np.zeros(cycles, int), hold=np.ones(cycles, int),
                       preset=np.full(cycles, 130))
    assert abs(table[:, 3].sum() - 1040) <= 1
    assert set(table[:, 3]) == {16, 17}


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_broken_rtl_fails_build(tmp_path, damage):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    if damage == "garbled":
        source = rtl_copy / "pi_filter.sv"
        source.write_text(source.read_text().replace("endmodule", "endmodul e"))
    else:
        (rtl_copy / "dsm.sv").unlink()
    report(f"{damage} RTL must fail the build")
    with pytest.raises(BuildError):
        build_benches(rtl_copy, tmp_path / "build")


def logic_rows(reset, bb_up, hold, coarse, inter, fine):
    return list(zip(reset, bb_up, hold, coarse, inter, fine))


def test_reset_preset_and_latency(benches, tmp_path):
    rng = np.random.default_rng(SEED)
    cycles = 300
    reset = np.ones(cycles, int)
    reset[:3] = 0
    bb_up = rng.integers(0, 2, cycles)
    zeros = np.zeros(cycles, int)
    report("wrapper from reset through preset into acquisition")
    table = simulate(benches["logic_bench"],
                     logic_rows(reset, bb_up, zeros, np.full(cycles, 21), np.full(cycles, 5),
                                np.full(cycles, 137)),
                     tmp_path, columns=6)

    # Hold start-up codes until two edges after reset release
    assert np.all(table[:5, 1] == 16) and np.all(table[:5, 2] == 1)
    assert np.all(table[:5, 3] == 16)

    # Load presets at edge 5, then run the filter on bb_up from edge 6
    assert np.all(table[5:, 1] == 21) and np.all(table[5:, 2] == 5)
    load = np.zeros(cycles - 5, int)
    load[0] = 1
    integrator, _, code = model.run(bb_up[5:], load, zeros[5:],
                                    ["acquisition"] * (cycles - 5), np.full(cycles - 5, 137))
    assert np.array_equal(table[5:, 3], code)
    assert np.array_equal(table[5:, 4], integrator >> model.FRACTION)
    assert np.array_equal(table[:, 5], (1 << table[:, 3]) - 1)


def test_hold_follows_presets(benches, tmp_path):
    cycles = 40
    reset = np.ones(cycles, int)
    reset[:3] = 0
    bb_up = np.ones(cycles, int)
    hold = np.ones(cycles, int)
    coarse = np.repeat([3, 30], 20)
    inter = np.repeat([6, 2], 20)
    fine = np.repeat([8 * 25, 8 * 4], 20)
    report("hold with presets changing at cycle 20")
    table = simulate(benches["logic_bench"], logic_rows(reset, bb_up, hold, coarse, inter, fine),
                     tmp_path, columns=6)
    assert np.all(table[5:20, 1:5] == [3, 6, 25, 25])
    assert np.all(table[20:, 1:5] == [30, 2, 4, 4])
