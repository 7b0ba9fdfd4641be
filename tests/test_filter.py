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
               for name in ("filter_bench", "logic_bench", "loop_bench")}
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


def run_filter(benches, tmp_path, bb_up, load=None, hold=None, gear=None, preset=None,
               freeze=None):
    """Run the filter bench and the model on the same sequence and compare every cycle."""
    cycles = len(bb_up)
    load = np.zeros(cycles, int) if load is None else np.asarray(load)
    hold = np.zeros(cycles, int) if hold is None else np.asarray(hold)
    gear = ["acquisition"] * cycles if gear is None else list(gear)
    preset = np.full(cycles, 128) if preset is None else np.asarray(preset)
    freeze = np.zeros(cycles, int) if freeze is None else np.asarray(freeze)

    rows = zip(bb_up, load, hold, [model.GEAR_CODES[g] for g in gear], preset, freeze)
    table = simulate(benches["filter_bench"], list(rows), tmp_path, columns=5)
    integrator, level, code = model.run(bb_up, load, hold, gear, preset, freeze)

    # Compare every cycle with the model, the level in the modulator's residue steps
    for name, column, expected in (("integrator", 1, integrator), ("level", 2, level >> model.RESIDUE_LSB),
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
        assert np.all((table[:, 2] >= 0) & (table[:, 2] <= model.LEVEL_MAX >> model.RESIDUE_LSB))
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


def test_freeze_holds_integrator(benches, tmp_path):
    rng = np.random.default_rng(SEED + 1)
    cycles = 200
    bb_up = rng.integers(0, 2, cycles)
    load = np.zeros(cycles, int)
    load[0] = 1
    freeze = np.zeros(cycles, int)
    freeze[50:80] = 1
    report("freeze for 30 cycles inside a random run")
    table = run_filter(benches, tmp_path, bb_up, load=load, freeze=freeze,
                       preset=np.full(cycles, 133))
    assert np.all(table[50:80, 1] == table[49, 1])
    assert np.all(table[50:80, 2] == table[49, 1] >> model.RESIDUE_LSB)


def test_model_rejects_unequal_sequences():
    with pytest.raises(ValueError):
        model.run([1, 0, 1], [0, 0], [0, 0, 0], ["acquisition"] * 3, [128] * 3)


# Register addresses and control bits
CONTROL, PRESET_COARSE, PRESET_INTER, PRESET_FINE, STATUS = 0, 1, 2, 3, 10
ENABLE, PRESET_MODE, HOLD = 1, 2, 4
OVERRIDE_ACQUISITION = 1 << 3
LOGIC_COLUMNS = ("cycle", "coarse", "inter", "fine", "integer", "thermometer", "div_rst",
                 "lock", "cal_fail", "rdata", "match")
RESET_CYCLES = 3
FIRST_WRITE = RESET_CYCLES + 2


def logic_rows(cycles, writes=(), bb_up=None, addr=None):
    """Build bench rows of rst_n, bb_up, wr, addr and wdata.

    writes maps a cycle to (addr, data); addr gives the address of the other
    cycles, for reading. rst_n is low for the first RESET_CYCLES edges.
    """
    bb_up = np.zeros(cycles, int) if bb_up is None else np.asarray(bb_up)
    addr = np.zeros(cycles, int) if addr is None else np.asarray(addr)
    if len(bb_up) != cycles or len(addr) != cycles:
        raise ValueError("bb_up and addr must have one value a cycle")
    rows = []
    for n in range(cycles):
        write = dict(writes).get(n)
        rows.append((int(n >= RESET_CYCLES), bb_up[n], int(write is not None),
                     write[0] if write else addr[n], write[1] if write else 0))
    return rows


def run_logic(benches, tmp_path, rows):
    """Run the bus bench and return its columns by name, with the wrapper checked."""
    table = simulate(benches["logic_bench"], rows, tmp_path, columns=len(LOGIC_COLUMNS))
    columns = dict(zip(LOGIC_COLUMNS, table.T))
    mismatch = np.flatnonzero(columns["match"] != 1)
    assert mismatch.size == 0, f"wrapper vectors differ from the logic at cycle {mismatch[0]}"
    return columns


def preset_writes(coarse, inter, fine, control, start=FIRST_WRITE):
    return {start: (PRESET_COARSE, coarse), start + 1: (PRESET_INTER, inter),
            start + 2: (PRESET_FINE, fine), start + 3: (CONTROL, control)}


def test_reset_preset_and_latency(benches, tmp_path):
    rng = np.random.default_rng(SEED)
    cycles = 300
    bb_up = rng.integers(0, 2, cycles)
    writes = preset_writes(21, 5, 137, ENABLE | PRESET_MODE | OVERRIDE_ACQUISITION)
    load_edge = FIRST_WRITE + 4
    report("bus writes from reset into preset mode and the acquisition gear")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, bb_up))

    # Hold start-up codes until the edge after the control write
    assert np.all(out["coarse"][:load_edge] == 16) and np.all(out["inter"][:load_edge] == 1)
    assert np.all(out["fine"][:load_edge] == 16)

    # Load presets, then run the filter on bb_up from the next edge
    assert np.all(out["coarse"][load_edge:] == 21) and np.all(out["inter"][load_edge:] == 5)
    tail = cycles - load_edge
    load = np.zeros(tail, int)
    load[0] = 1
    zeros = np.zeros(tail, int)
    integrator, _, code = model.run(bb_up[load_edge:], load, zeros, ["acquisition"] * tail,
                                    np.full(tail, 137))
    assert np.array_equal(out["fine"][load_edge:], code)
    assert np.array_equal(out["integer"][load_edge:], integrator >> model.FRACTION)
    assert np.array_equal(out["thermometer"], (1 << out["fine"]) - 1)
    assert not out["div_rst"].any() and not out["cal_fail"].any()


def test_hold_follows_presets(benches, tmp_path):
    cycles = 60
    writes = preset_writes(3, 6, 8 * 25, ENABLE | PRESET_MODE | HOLD)
    writes.update({30: (PRESET_COARSE, 30), 31: (PRESET_INTER, 2), 32: (PRESET_FINE, 8 * 4)})
    report("hold with presets written again at cycles 30 to 32")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, np.ones(cycles, int)))
    codes = np.column_stack([out[name] for name in ("coarse", "inter", "fine", "integer")])
    assert np.all(codes[FIRST_WRITE + 4:31] == [3, 6, 25, 25])
    assert np.all(codes[31] == [30, 6, 25, 25])
    assert np.all(codes[32] == [30, 2, 25, 25])
    assert np.all(codes[33:] == [30, 2, 4, 4])
    assert not out["lock"].any()


def test_registers_read_back(benches, tmp_path):
    values = {PRESET_COARSE: 19, PRESET_INTER: 6, PRESET_FINE: 201, 4: 0x5F, 5: 0x04,
              6: 0x3E, 7: 0x07, 8: 0x67, 9: 0x0C}
    writes = {FIRST_WRITE + n: (address, data) for n, (address, data) in enumerate(values.items())}
    reads = list(range(16))
    start = FIRST_WRITE + len(values)
    cycles = start + len(reads)
    addr = np.zeros(cycles, int)
    addr[start:] = reads
    report("write every preset and gain register, then read all sixteen addresses")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, addr=addr))
    rdata = dict(zip(reads, out["rdata"][start:]))

    # Check written registers, enable out of reset and the idle status
    for address, data in values.items():
        assert rdata[address] == data, f"address {address}"
    assert rdata[CONTROL] == ENABLE
    assert rdata[STATUS] == 0
    assert (rdata[11], rdata[12], rdata[13]) == (16, 1, 16)
    assert rdata[14] == 0 and rdata[15] == 0


def test_default_gains_read_back(benches, tmp_path):
    cycles = FIRST_WRITE + 6
    addr = np.zeros(cycles, int)
    addr[FIRST_WRITE:] = range(4, 10)
    out = run_logic(benches, tmp_path, logic_rows(cycles, addr=addr))
    expected = []
    for gear in ("acquisition", "middle", "tracking"):
        kp_major, kp_minor, ki = model.GEARS[gear]
        expected += [(kp_minor << 4) | kp_major, ki]
    assert list(out["rdata"][FIRST_WRITE:]) == expected


def test_lock_ratio_and_track_timing(benches, tmp_path):
    # Alternate bb_up so every lock window is balanced
    cycles = 900
    bb_up = np.arange(cycles) % 2
    writes = preset_writes(12, 3, 8 * 20, ENABLE | PRESET_MODE)
    load_edge = FIRST_WRITE + 4
    report("alternating bb_up through lock, ratio measurement and track")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, bb_up))

    # Step inter after two lock windows and the middle gear
    step_edge = load_edge + 1 + 2 * 64 + 256 - 1
    assert np.all(out["inter"][load_edge:step_edge] == 3)
    assert np.all(out["inter"][step_edge:] == 4)
    assert out["integer"][step_edge] == out["integer"][step_edge - 1] - 7

    # Assert lock after the second acquisition and middle gears and the coarse plan
    # From inter 4 and fine 13 the nominal coarse step of 36.75 LSB leaves the fine code within
    # 6 LSB of an end both ways, so the plan gives up after 14 cycles and keeps coarse 12.
    lock_edge = step_edge + 2 * 64 + 256 + 14
    assert not out["lock"][:lock_edge].any()
    assert np.all(out["lock"][lock_edge:] == 1)
    assert np.all(out["coarse"][load_edge:] == 12)
    assert not out["div_rst"].any()


def test_coarse_step_measurement(benches, tmp_path):
    cycles = 1400
    bb_up = np.arange(cycles) % 2
    writes = preset_writes(12, 1, 8 * 20, ENABLE | PRESET_MODE)
    load_edge = FIRST_WRITE + 4
    report("alternating bb_up through the inter and coarse step measurements")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, bb_up))

    # Step inter up from an integrator just under 20, then plan a coarse step down from inter 2
    # The nominal step of 36.75 LSB takes inter to 7 and leaves the integrator just under 14.75.
    step_edge = load_edge + 1 + 2 * 64 + 256 - 1
    assert np.all(out["inter"][step_edge:step_edge + 384] == 2)
    assert out["integer"][step_edge] == 12
    coarse_edge = step_edge + 2 * 64 + 256 + 9
    assert np.all(out["coarse"][load_edge:coarse_edge] == 12)
    assert np.all(out["coarse"][coarse_edge:] == 11)
    assert np.all(out["inter"][coarse_edge:] == 7)
    assert out["integer"][coarse_edge] == 14

    # Assert lock after the third acquisition and middle gears
    lock_edge = coarse_edge + 2 * 64 + 256
    assert not out["lock"][:lock_edge].any()
    assert np.all(out["lock"][lock_edge:] == 1)


def reset_test(rtl_dir, build_dir):
    """Run the reset target on an RTL folder and return its unknown output count."""
    command = ["make", "--no-print-directory", "-f", str(ROOT / "rtl" / "rtl.mk"),
               f"RTL_DIR={rtl_dir}", f"RTL_BUILD={build_dir}", "reset-test"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BuildError(f"reset test failed:\n{result.stdout}\n{result.stderr}")
    figures = [line.split("=") for line in result.stdout.splitlines() if " = " in line]
    assert figures and figures[-1][0].strip() == "unknown_outputs", result.stdout
    return int(figures[-1][1])


def test_reset_leaves_no_unknown_output(tmp_path):
    report("reset test on the RTL")
    assert reset_test(ROOT / "rtl", tmp_path) == 0


def test_reset_test_finds_unreset_register(tmp_path):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / "sequencer.sv"
    text = source.read_text()
    line = "5'(START_COARSE), 3'(START_INTER), 3'd4,"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "5'(START_COARSE), 3'bxxx, 3'd4,"))
    report("reset test with inter left out of reset")
    assert reset_test(rtl_copy, tmp_path / "build") >= 3


def test_reset_test_fails_on_broken_source(tmp_path):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / "registers.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul e"))
    report("reset test on a garbled source must fail")
    with pytest.raises(BuildError):
        reset_test(rtl_copy, tmp_path / "build")


def run_loop(benches, **settings):
    """Run the behavioural loop bench and return its figures and event lines."""
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(benches["loop_bench"]), *arguments],
                            capture_output=True, text=True, check=True)
    figures = {"events": [line for line in result.stdout.splitlines()
                          if line.startswith("cycle ")]}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = [float(word) for word in value.split()]
    for name in ("lock_cycle", "loss_cycle", "cal_fail", "final_codes"):
        assert name in figures, result.stdout
    return figures


def states_after(events, cycle):
    """States entered after a cycle, from the bench's event lines."""
    states = []
    for line in events:
        words = line.split()
        if int(words[1]) > cycle and words[2] == "state":
            states.append(int(words[3]))
    return states


@pytest.mark.parametrize("centre_mhz", [-8.6, -8.4, 0.0, 8.4, 8.6, 150.0])
def test_search_and_lock(benches, centre_mhz):
    # Land the target just either side of a coarse boundary and of the centre
    report(f"search and lock with the DCO centre {centre_mhz:+.1f} MHz off")
    figures = run_loop(benches, centre_mhz=centre_mhz, cycles=5000)
    assert 3500 < figures["lock_cycle"][0] < 4700
    assert figures["loss_cycle"][0] == -1 and figures["cal_fail"][0] == 0
    coarse, inter, fine = figures["final_codes"]
    offset = centre_mhz + 17.0 * (coarse - 16) + 3.5 * (inter - 1) + 0.5 * (fine - 16)
    assert abs(offset) <= 1.0
    assert 6.0 < figures["ratio_lsb"][0] < 8.0


@pytest.mark.parametrize("centre_mhz", [-303.5, 303.5])
def test_short_range_fails_calibration(benches, centre_mhz):
    # The DCO range ends 20 MHz short of 4.000 GHz on one side
    report(f"calibration with the range 20 MHz short, centre {centre_mhz:+.1f} MHz")
    figures = run_loop(benches, centre_mhz=centre_mhz, cycles=9000)
    assert figures["cal_fail"][0] == 1 and figures["lock_cycle"][0] == -1


# Reference cycle of the offsets below, 48 us after time zero
STEP_NS = 48000
STEP_CYCLE = 6000


@pytest.mark.parametrize("step_mhz", [17.2, -17.2])
def test_frequency_offset_in_track_retunes(benches, step_mhz):
    # A 0.43% offset leaves the bang-bang counts balanced, so only the div8 slip sees it
    report(f"{step_mhz:+.1f} MHz offset in track")
    figures = run_loop(benches, step_mhz=step_mhz, step_ns=STEP_NS, cycles=9000, noise_ps=0.5)
    slip_cycles = 3 / (4 * abs(step_mhz) / 4000)
    assert STEP_CYCLE < figures["loss_cycle"][0] <= STEP_CYCLE + 2 * slip_cycles
    causes = [line for line in figures["events"] if "retune" in line or "loss of lock" in line]
    assert causes and "retune" in causes[0]
    slip = int(causes[0].split("slip ")[1].split(",")[0])
    assert abs(slip) >= 3 and (slip < 0) == (step_mhz < 0)
    states = states_after(figures["events"], STEP_CYCLE)
    assert 1 not in states and 2 not in states and states[-1] == 4
    assert figures["cal_fail"][0] == 0
    assert abs(figures["final_error_mhz"][0]) <= 1.0


def test_step_in_track_relocks_without_search(benches):
    report("-2 MHz step in track")
    figures = run_loop(benches, step_mhz=-2.0, step_ns=STEP_NS, cycles=8000, noise_ps=0.5)
    assert figures["loss_cycle"][0] > STEP_CYCLE
    states = states_after(figures["events"], STEP_CYCLE)
    assert states == [3, 4]
    assert figures["cal_fail"][0] == 0
    coarse, inter, fine = figures["final_codes"]
    offset = -2.0 + 17.0 * (coarse - 16) + 3.5 * (inter - 1) + 0.5 * (fine - 16)
    assert abs(offset) <= 1.0


def test_enable_restarts_sequence(benches, tmp_path):
    cycles = 600
    disable, enable = 300, 340
    writes = {disable: (CONTROL, 0), enable: (CONTROL, ENABLE)}
    addr = np.full(cycles, STATUS)
    report("clear enable in the coarse search, then set it again")
    out = run_logic(benches, tmp_path, logic_rows(cycles, writes, addr=addr))
    state = out["rdata"] & 7

    # Search, hold start-up while disabled, then start again
    assert state[disable - 1] == 1
    assert np.all(state[disable + 1:enable] == 0)
    assert np.all(out["coarse"][disable + 1:enable + 1] == 16)
    assert np.all(out["inter"][disable + 1:enable + 1] == 1)
    assert np.all(state[enable + 1:enable + 128] == 0)
    assert np.all(state[enable + 128:] == 1)
