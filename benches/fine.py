#!/usr/bin/env python3
"""Fine bank bench."""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import BenchError, environment, run_ngspice, wrap  # noqa: E402

F_TARGET = 4.0e9
FINE_CODES = 32
STEP = 2.5e-12
SOURCE_RESISTANCE = 500
EDGE = 50e-12
KICK = 0.1

# Search windows at fine code 16, each bank bit toggled once from the centre codes
CENTRE = (16, 1)
SEARCH_SETTINGS = [CENTRE, (0, 1), (17, 1), (18, 1), (20, 1), (24, 1), (16, 0), (16, 3), (16, 5)]
START_UP = 3e-9
# Each coarse code starts fresh (bank_windows), so a hold follows only intermediate changes. A window
# takes 29 cycles, 8.3 ns at 3.5 GHz, below the lowest code of any corner.
SEARCH_HOLD = 10e-9
SEARCH_SETTLE_CYCLES = 24
SEARCH_CYCLES = 5
# The search only picks the codes, so it runs at twice the sweep's step, 50 steps a cycle, and each
# window is taken to the sweep's step by trap's shifts before the fit. It took half of the bench's CPU
# at 2.5 ps.
SEARCH_STEP = 5e-12

# Sweep holds, with the history step after the sweep
SWEEP_START_UP = 8e-9
SWEEP_HOLD = 3.2e-9
SWEEP_SETTLE_CYCLES = 4
SWEEP_CYCLES = 7
LONG_OFF = 30e-9

# A window below this share of the settled swing is not settled
SETTLED_SHARE = 0.8
MIN_SWING = 0.2

# Printed in place of the figures when a window is not settled, so every row fails
FAILED = {"step_mhz": 0.0, "min_step_mhz": -1.0, "dnl_lsb": 99.0}

CODES = [f"code_c{i}" for i in range(5)] + [f"code_i{i}" for i in range(3)] + [f"code_f{i}" for i in range(31)]
GATES = [f"coarse{i}" for i in range(5)] + [f"inter{i}" for i in range(3)] + [f"fine{i}" for i in range(31)]

# The code bits that dco_core takes, intermediate then fine
CORE_BITS = range(5, len(CODES))
# All three intermediate cells on, the largest capacitance, so the core alone runs nearest 4 GHz
CORE_INTER = 0
# Without the coarse bank the core runs near 4.85 GHz, a period of 82.1 to 82.5 steps of 2.5 ps, so
# the crossings' sampling error beats over 2 to 10 periods, up to 2 ns, against 1.4 ns windows. At
# 2.5 ps the tt schematic run of this bench read 0.098 LSB of DNL, most of it that scatter, and its
# deck read 0.013 LSB at 1.25 ps and 0.015 LSB at 0.625 ps. Trap's own shift, 0.59 MHz at 1.25 ps,
# is nearly the same for adjacent codes, and the bench prints what it leaves in a step.
CORE_STEP = 1.25e-12


def trap_shift(frequency, step):
    """Frequency lost to the trapezoidal rule on an LC tank, (w h)^2 / 12 of it."""
    if frequency <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    return frequency * (2 * math.pi * frequency * step) ** 2 / 12


def zero_crossings(time, value):
    rising = measure.crossings(time, value, 0.0, "rise")
    falling = measure.crossings(time, value, 0.0, "fall")
    return np.sort(np.concatenate((rising, falling)))


def window(time, value, start, stop, settle_cycles, cycles):
    """Frequency and half-cycle peaks over cycles after settle_cycles, from start.

    Returns (frequency, peaks), with frequency None when the window holds too
    few crossings before stop, which is a dead or slow tank, not a bad file.
    """
    if settle_cycles < 0 or cycles < 2:
        raise ValueError("need at least two cycles and no negative settling count")
    if not start < stop:
        raise ValueError(f"window start {start:.6g} s is not before stop {stop:.6g} s")
    edges = zero_crossings(time, value)
    edges = edges[(edges > start) & (edges < stop)]
    first = 2 * settle_cycles
    used = edges[first:first + 2 * cycles + 1]
    if len(used) < 2 * cycles + 1:
        return None, np.zeros(0)

    # fit the period to every half-cycle crossing
    half_period = np.polyfit(np.arange(len(used)), used, 1)[0]
    frequency = 1 / (2 * half_period)

    # find the peak of each half cycle
    peaks = np.empty(len(used) - 1)
    for index in range(len(used) - 1):
        inside = (time > used[index]) & (time < used[index + 1])
        peaks[index] = np.abs(value[inside]).max() if inside.any() else 0.0
    return frequency, peaks


def settled_swing(windows):
    """Median over the windows of each window's largest half-cycle peak."""
    largest = [peaks.max() for _, peaks in windows if len(peaks)]
    return float(np.median(largest)) if largest else 0.0


def is_settled(frequency, peaks, swing):
    """A window counts when its smallest peak reaches the share of the settled swing and of its own largest."""
    if frequency is None or not len(peaks) or swing < MIN_SWING:
        return False
    return bool(peaks.min() >= SETTLED_SHARE * swing and peaks.min() >= SETTLED_SHARE * peaks.max())


def step_figures(frequencies):
    """Mean step, smallest step and largest DNL of a code table in Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 3:
        raise ValueError("need a table of at least three codes")
    if not np.isfinite(frequencies).all():
        raise ValueError("a frequency in the table is not finite")
    steps = np.diff(frequencies)
    mean = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if mean == 0:
        raise ValueError("the table does not move, so it has no mean step")
    dnl = np.abs(steps / mean - 1)
    return {"step_mhz": mean / 1e6, "min_step_mhz": steps.min() / 1e6, "dnl_lsb": float(dnl.max()),
            "worst_code": int(np.argmax(dnl))}


def bank_bits(coarse, inter):
    return [(coarse >> i) & 1 for i in range(5)] + [(inter >> i) & 1 for i in range(3)]


def fit_banks(settings, frequencies):
    """Fit 1/f^2 linear in the bank bits, since tank capacitance adds bit by bit."""
    if len(settings) != len(frequencies):
        raise ValueError("one frequency for each setting")
    rows = np.array([[1.0] + bank_bits(*setting) for setting in settings])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError("the settings do not toggle every bank bit")
    inverse_square = 1 / np.asarray(frequencies, dtype=float) ** 2
    coefficients, *_ = np.linalg.lstsq(rows, inverse_square, rcond=None)
    return coefficients


def predict(coefficients, coarse, inter):
    return float(1 / math.sqrt(coefficients @ np.array([1.0] + bank_bits(coarse, inter))))


def pick_codes(coefficients, target):
    """Coarse and intermediate codes whose predicted frequency at fine 16 lies nearest the target."""
    best = min(((abs(predict(coefficients, coarse, inter) - target), coarse, inter)
                for coarse in range(32) for inter in range(8)))
    return best[1], best[2]


def target_code(frequencies, target):
    """Fractional fine code where the table reaches the target, None outside it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= target <= frequencies[-1] or (np.diff(frequencies) <= 0).any():
        return None
    return float(np.interp(target, frequencies, np.arange(len(frequencies))))


def code_levels(coarse, inter, fine):
    levels = bank_bits(coarse, inter)
    levels += [1 if index < fine else 0 for index in range(31)]
    return levels


def code_sources(schedule, vdd, bits=range(len(CODES)), names=CODES, invert=False):
    """One source a code bit, with its own output resistance and edges, from (time, coarse, inter, fine) rows.

    Each bit feeds the net of its place in names, its complement where invert is set.
    """
    lines = []
    for bit in bits:
        name = names[bit]
        levels = [(time, code_levels(coarse, inter, fine)[bit] ^ invert) for time, coarse, inter, fine in schedule]
        points = [(0.0, levels[0][1])]
        for time, level in levels[1:]:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        if len(points) == 1:
            lines.append(f"V{name} source_{name} 0 {levels[0][1] * vdd:.4f}")
        else:
            text = " ".join(f"{time:.5e} {level * vdd:.4f}" for time, level in points)
            lines.append(wrap(f"V{name} source_{name} 0 pwl({text})"))
        lines.append(f"R{name} source_{name} {name} {SOURCE_RESISTANCE}")
    return lines


def product_circuit(schedule, vdd):
    """The whole oscillator: coil, core, coarse bank, bank drivers and buffer, with the loads past the buffer."""
    return [
        "* oscillator",
        "Xcoil tank_p tank_n 0 coil",
        wrap(f"Xcore tank_p tank_n {' '.join(GATES[5:])} {' '.join(CODES[5:])} vdd 0 dco_core"),
        wrap(f"Xcoarse tank_p tank_n {' '.join(GATES[:5])} vbias 0 coarse_bank"),
        "Xbias ibias vbias vdd 0 bias",
        "XMload ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4",
        wrap(f"Xdrivers {' '.join(CODES)} {' '.join(GATES)} vdd 0 bank_driver"),
        "Xbuffer tank_p tank_n clk4g drv_p drv_n vdd 0 dco_buffer",
        "",
        "* divider first stage and driver input",
        "Cload_clk clk4g 0 8f",
        "Cload_drv_p drv_p 0 11f",
        "Cload_drv_n drv_n 0 11f",
        "",
        "* bank codes from the logic",
        *code_sources(schedule, vdd),
    ]


def core_circuit(schedule, vdd):
    """dco_core alone on the coil, each switch gate and each bias fed from its own source.

    The bank driver's inverters are left out: a gate is the complement of its code bit, and
    the bias is the bit itself, high while the switch is off, as the driver's input gives it.
    """
    return [
        "* oscillator",
        "Xcoil tank_p tank_n 0 coil",
        wrap(f"Xcore tank_p tank_n {' '.join(GATES[5:])} {' '.join(CODES[5:])} vdd 0 dco_core"),
        "",
        "* dco_buffer's input a side, by its own comments: the tap inverter, about 15 fF on the tank",
        "Cbuffer_p tank_p 0 15f",
        "Cbuffer_n tank_n 0 15f",
        "",
        "* switch gates, then biases, the complement of each gate",
        *code_sources(schedule, vdd, CORE_BITS, GATES, invert=True),
        *code_sources(schedule, vdd, CORE_BITS),
    ]


def deck(env, name, schedule, stop, circuit=product_circuit, step=STEP):
    vdd = float(env["SIGNOFF_VDD"])
    text = "\n".join([
        f"* Fine bank {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "* solver",
        "* KLU factors the product deck's 1400 equations in a third of SPARSE's time. Its first steps",
        "* differ, so the time grid meets the crossings at another phase, which moved single windows by",
        "* up to 23 kHz and the mean step by 0.02 kHz.",
        ".option klu",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        *circuit(schedule, vdd),
        "",
        "* kick the tank off its balanced point",
        f".ic v(tank_p)={vdd / 2 + KICK:.3f} v(tank_n)={vdd / 2 - KICK:.3f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(tank_p) v(tank_n)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.dat v(tank_p) v(tank_n)",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    path = pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(path, stop):
    """Run one deck and return its time and differential tank voltage."""
    print(f"simulating {path.name} to {stop * 1e9:.1f} ns", flush=True)
    _, seconds = run_ngspice(path)
    print(f"{path.stem} took {seconds:.1f} s of CPU", flush=True)
    time, tank = read_tank(path.parent / f"{path.stem}.dat", stop)
    return time, tank, seconds


def read_tank(path, stop):
    """Time and differential tank voltage from a waveform file that must reach stop."""
    waves = measure.read_wrdata(path)
    for name in ("v(tank_p)", "v(tank_n)"):
        if name not in waves:
            raise BenchError(f"{path.name} holds no {name}")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path.name} ends at {waves['time'][-1]:.6g} s, before {stop:.6g} s")
    return waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"]


def measure_windows(time, tank, starts, stops, settle_cycles, cycles):
    windows = [window(time, tank, start, stop, settle_cycles, cycles) for start, stop in zip(starts, stops)]
    swing = settled_swing(windows)
    settled = [is_settled(frequency, peaks, swing) for frequency, peaks in windows]
    return windows, swing, settled


def report_window(label, result, settled):
    frequency, peaks = result
    if frequency is None:
        print(f"{label}: too few crossings, not settled", flush=True)
        return
    state = "settled" if settled else "NOT SETTLED"
    print(f"{label}: {frequency / 1e9:.6f} GHz, swing {peaks.min():.3f} to {peaks.max():.3f} V, {state}", flush=True)


def bank_windows(env, name, settings, step=STEP):
    """Frequency and settling of each (coarse, inter, fine) setting.

    Each coarse code runs in a transient of its own from the operating point, its settings held in
    turn. A coarse change kicks every coupled varactor gate, and the bank's gates then settle into
    vbias with a time constant of about 13 ns, so a window 8 ns after a change from coarse 16 to 0
    read 3.818 GHz at ss where the same code read 3.810 GHz 40 ns after it, and the picked codes
    missed 4.000 GHz by 9.3 MHz. A fresh start at each coarse code needs no such wait.
    """
    groups = {}
    for index, setting in enumerate(settings):
        groups.setdefault(setting[0], []).append(index)
    results = [(None, np.zeros(0))] * len(settings)
    settled = [False] * len(settings)
    total = 0.0
    for coarse, indices in groups.items():
        part = [settings[index] for index in indices]
        part_name = name if len(groups) == 1 else f"{name}_c{coarse}"
        schedule = [(0.0 if index == 0 else START_UP + index * SEARCH_HOLD, *setting)
                    for index, setting in enumerate(part)]
        stop = START_UP + len(part) * SEARCH_HOLD
        time, tank, seconds = simulate(deck(env, part_name, schedule, stop, step=step), stop)
        total += seconds
        starts = [START_UP] + [row[0] for row in schedule[1:]]
        stops = [row[0] for row in schedule[1:]] + [stop]
        windows, swing, part_settled = measure_windows(time, tank, starts, stops, SEARCH_SETTLE_CYCLES,
                                                       SEARCH_CYCLES)
        for index, result, ok in zip(indices, windows, part_settled):
            results[index] = result
            settled[index] = ok
    for setting, result, ok in zip(settings, results, settled):
        report_window(f"{name} coarse {setting[0]:2d} inter {setting[1]} fine {setting[2]:2d}", result, ok)
    return [frequency for frequency, _ in results], settled, total


def at_step(frequency, measured_step, step):
    """A frequency measured at one trap step, as the tank would run at another.

    Trap runs an LC tank of frequency f at atan(pi f h) / (pi h).
    """
    unwarped = math.tan(math.pi * frequency * measured_step) / (math.pi * measured_step)
    return math.atan(math.pi * unwarped * step) / (math.pi * step)


def search(env):
    """Measure the bank bits around the centre codes and fit the banks, None for a tank that is not settled."""
    settings = [(coarse, inter, 16) for coarse, inter in SEARCH_SETTINGS]
    frequencies, settled, seconds = bank_windows(env, "search", settings, SEARCH_STEP)
    if not all(settled):
        return None, seconds
    frequencies = [at_step(frequency, SEARCH_STEP, STEP) for frequency in frequencies]
    return fit_banks(SEARCH_SETTINGS, frequencies), seconds


def sweep_schedule(coarse, inter):
    """Codes 31 down to 0, then code 1 again.

    Each step of the sweep turns one switch on, which pulls its node to ground at once, while
    every switch still off has been off since the start. The last row switches cell 0 off
    again, so its step is taken fresh, where the sweep took it after a long time off.
    """
    rows = [(0.0, coarse, inter, FINE_CODES - 1)]
    time = SWEEP_START_UP + SWEEP_HOLD
    for fine in reversed(range(FINE_CODES - 1)):
        rows.append((time, coarse, inter, fine))
        time += SWEEP_HOLD
    rows.append((time, coarse, inter, 1))
    return rows, time + SWEEP_HOLD


def sweep(env, coarse, inter, circuit=product_circuit, step=STEP):
    """Fine code table from 0 to 31, the frequency at code 1 taken fresh, and the settling of every window."""
    schedule, stop = sweep_schedule(coarse, inter)
    if schedule[-3][0] < LONG_OFF:
        raise BenchError("cell 0 is not off long enough before the sweep reaches code 1")
    time, tank, seconds = simulate(deck(env, "sweep", schedule, stop, circuit, step), stop)
    changes = [row[0] for row in schedule]
    starts = [SWEEP_START_UP] + changes[1:]
    stops = changes[1:] + [stop]
    windows, swing, settled = measure_windows(time, tank, starts, stops, SWEEP_SETTLE_CYCLES, SWEEP_CYCLES)
    labels = [f"code {row[3]:2d}" for row in schedule[:-1]] + ["code  1 fresh"]
    for label, result, ok in zip(labels, windows, settled):
        report_window(label, result, ok)
    print(f"settled swing {swing:.3f} V differential", flush=True)
    frequencies = [frequency for frequency, _ in windows]
    return frequencies[:-1][::-1], frequencies[-1], all(settled[:-1]), settled[-1], swing, seconds


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    shift = trap_shift(F_TARGET, STEP)
    target = F_TARGET - shift
    print(f"fine bench at {env['SIGNOFF_CORNER']}, {vdd} V, trap step {STEP * 1e12:.2f} ps", flush=True)

    # pick the codes
    coefficients, search_seconds = search(env)
    if coefficients is None:
        print("the tank did not settle in the search, so no codes can be picked", flush=True)
        for name, value in FAILED.items():
            print(f"{name} = {value}")
        print(f"cpu_s = {search_seconds:.1f}")
        return
    coarse, inter = pick_codes(coefficients, target)
    predicted = predict(coefficients, coarse, inter)
    print(f"picked coarse {coarse}, inter {inter}, predicted {predicted / 1e9:.6f} GHz at fine 16", flush=True)

    # step the fine codes
    table, fresh, fine_settled, fresh_settled, swing, sweep_seconds = sweep(env, coarse, inter)

    print(f"coarse_code = {coarse}")
    print(f"inter_code = {inter}")
    print(f"trap_step_ps = {STEP * 1e12:.3f}")
    print(f"trap_shift_mhz = {shift / 1e6:.3f}")
    print(f"swing_v = {swing:.4f}")
    if fine_settled:
        print(f"pick_error_mhz = {(table[16] - predicted) / 1e6:.3f}")
        print(f"f_code0_ghz = {table[0] / 1e9:.6f}")
        print(f"f_code31_ghz = {table[-1] / 1e9:.6f}")
    if not fine_settled:
        print("a fine code window is not settled", flush=True)
        figures = dict(FAILED)
    elif not min(table[0], table[-1]) <= target <= max(table[0], table[-1]):
        print("the fine codes do not reach 4.000 GHz at the picked codes", flush=True)
        figures = dict(FAILED)
    else:
        code = target_code(table, target)
        if code is not None:
            print(f"target_fine_code = {code:.3f}")
        figures = step_figures(table)
        print(f"worst_step = {figures.pop('worst_code')}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # compare the step of cell 0 taken fresh
    if fine_settled and fresh_settled:
        print(f"aged_step_mhz = {(table[1] - table[0]) / 1e6:.4f}")
        print(f"fresh_step_mhz = {(fresh - table[0]) / 1e6:.4f}")
        print(f"history_khz = {(table[1] - fresh) / 1e3:.2f}")
    else:
        print("the windows of cell 0 are not settled", flush=True)
        print("history_khz = 9999")
    print(f"cpu_s = {search_seconds + sweep_seconds:.1f}")


def core_main():
    """Fine code table of dco_core alone on the coil, at one intermediate code."""
    env = environment()
    print(f"core fine bench at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, inter {CORE_INTER}, "
          f"trap step {CORE_STEP * 1e12:.2f} ps", flush=True)

    # step the fine codes, with no coarse bank to set
    table, fresh, fine_settled, fresh_settled, swing, seconds = sweep(env, 0, CORE_INTER, core_circuit, CORE_STEP)

    print(f"swing_v = {swing:.4f}")
    if fine_settled:
        print(f"f_code0_ghz = {table[0] / 1e9:.6f}")
        print(f"f_code31_ghz = {table[-1] / 1e9:.6f}")
        # trap lowers each code by its own shift; what differs between adjacent codes is what could reach the steps
        shifts = [trap_shift(frequency, CORE_STEP) for frequency in table]
        print(f"trap shift {shifts[0] / 1e6:.3f} MHz at code 0 and {shifts[-1] / 1e6:.3f} MHz at code 31, "
              f"{(shifts[-1] - shifts[0]) / (table[-1] - table[0]) * 100:.3f}% of every step", flush=True)
        figures = step_figures(table)
        print(f"worst step {figures.pop('worst_code')}", flush=True)
    else:
        print("a fine code window is not settled", flush=True)
        figures = dict(FAILED)
    if fine_settled and fresh_settled:
        print(f"cell 0 step {(table[1] - table[0]) / 1e6:.4f} MHz after the long time off, "
              f"{(fresh - table[0]) / 1e6:.4f} MHz fresh", flush=True)
    figures["fine_dnl_lsb"] = figures.pop("dnl_lsb")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    modes = {(): main, ("core",): core_main}
    if tuple(sys.argv[1:]) not in modes:
        sys.exit(f"usage: {sys.argv[0]} [core]")
    try:
        modes[tuple(sys.argv[1:])]()
    except (BenchError, measure.MeasureError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
