#!/usr/bin/env python3
"""Fuslo loop bench"""
import argparse
import pathlib
import re
import sys

import numpy as np

import measure
from spice import BenchError, environment, run_ngspice, wrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "build/cosim/fuslo_cosim.so"

F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
F_TARGET = RATIO * F_REF
STEP = 5e-12
CENTRE = (16, 1, 16)

# Start the divider on the reference edge, early of the detector's threshold (about 11 ps late at tt)
PHASE_ERROR = 0.0
LOOP_TIME = 0.5e-6
LAST_CYCLES = 32

# Reference edges and reset
# Pulse rst_n low across two reference edges, since an input that starts low gives the logic no
# edge. The synchroniser then frees the registers two edges after rst_n rises.
REF_DELAY = 1e-9
EDGE = 100e-12
RESET_FALL = 0.5e-9
RESET_RELEASE = REF_DELAY + 1.5 * T_REF
FIRST_WRITE = 4

# Register map
CONTROL, PRESET_COARSE, PRESET_INTER, PRESET_FINE = 0, 1, 2, 3
ENABLE, PRESET_MODE, HOLD = 0x01, 0x02, 0x04
GEAR_ACQUISITION = 1 << 3

# The edge after the one that takes a preset or control write moves the codes
CODE_LATENCY = 1

# The tank's phase follows a code step as if the step came this long after the reference source edge.
# It covers the logic, the bridges, the bank driver and the bank's own settling.
CODE_DELAY = 0.5e-9

# Open-loop settings in order, one register write a cycle apart: centre, a coarse step down and up, four inter
# and eight fine steps. The binary coarse bank steps unevenly across a carry (16 to 15), so the presets take
# the coarse step measured on the target's side.
SETTINGS = [CENTRE, (15, 1, 16), (17, 1, 16), (17, 5, 16), (17, 5, 24)]
START_UP = 20e-9
WINDOW_MARGIN = 2e-9

# A coarse change kicks the coupled varactor gates, and vbias's follower takes about 20 ns to refill
# them, and a slower tail follows, so the tank is read, or released, only after eight more reference cycles.
COARSE_SETTLE_CYCLES = 8
SETTLED_AMPLITUDE = 0.2

# Keep the truncation tolerance at its default of 7, since ngspice lowers it to 1 for any XSPICE device, and
# the step then falls to about 1.9 ps against the 5 ps cap with 2.3 times the Newton iterations.
XSPICE_TOLERANCE = ["set xtrtol=7"]

CODES = [f"code_c{i}" for i in range(5)] + [f"code_i{i}" for i in range(3)] + [f"code_f{i}" for i in range(31)]
TANK = ["v(xtop.tank_p)", "v(xtop.tank_n)"]
DIVIDER = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)"]
READOUTS = ["coarse", "inter", "fine"]


def edge_time(index, shift=0.0, shift_from=None):
    """Rising edge of the reference source, shifted from edge shift_from on."""
    time = REF_DELAY + index * T_REF
    if shift_from is not None and index >= shift_from:
        time += shift
    return time


def preset_writes(presets):
    """Bus writes that load the presets and then hold them in preset mode in the acquisition gear."""
    coarse, inter, fine = presets
    control = ENABLE | PRESET_MODE | HOLD | GEAR_ACQUISITION
    values = [(PRESET_COARSE, coarse), (PRESET_INTER, inter), (PRESET_FINE, fine), (CONTROL, control)]
    return [(FIRST_WRITE + index, address, value) for index, (address, value) in enumerate(values)]


def release_write(edge):
    return (edge, CONTROL, ENABLE | PRESET_MODE | GEAR_ACQUISITION)


def bus_rows(writes, shift=0.0, shift_from=None):
    """Rows of (time, rst_n, wr, address, data), each write set up half a cycle before the edge that takes it."""
    edges = [edge for edge, _, _ in writes]
    if edges != sorted(set(edges)):
        raise BenchError(f"writes must sit on distinct rising edges in order, got edges {edges}")
    if edges and edges[0] < FIRST_WRITE:
        raise BenchError(f"a write at edge {edges[0]} comes before the reset is released")
    rows = {0.0: (1, 0, 0, 0), RESET_FALL: (0, 0, 0, 0), RESET_RELEASE: (1, 0, 0, 0)}
    for edge, address, data in writes:
        if not (0 <= address < 16 and 0 <= data < 256):
            raise BenchError(f"write of {data} to address {address} does not fit the bus")
        start = round(edge_time(edge, shift, shift_from) - T_REF / 2, 15)
        rows.setdefault(round(start + T_REF, 15), (1, 0, 0, 0))
        rows[start] = (1, 1, address, data)
    return [(time, *rows[time]) for time in sorted(rows)]


def stimulus(path, rows):
    """Write a d_source file of bus rows, MSB first."""
    lines = []
    for time, reset_n, write, address, data in rows:
        bits = [reset_n, write]
        bits += [(address >> i) & 1 for i in reversed(range(4))]
        bits += [(data >> i) & 1 for i in reversed(range(8))]
        lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def logic(vdd, stimulus_file):
    """d_cosim logic with its bridges; every bridge and the model state their delay."""
    bus = ["d_wr"] + [f"d_addr{i}" for i in reversed(range(4))] + [f"d_wdata{i}" for i in reversed(range(8))]
    inputs = ["d_rst_n", "d_ref", "d_up", "d_div8"] + bus
    codes = [f"code_c{i}" for i in reversed(range(5))] + [f"code_i{i}" for i in reversed(range(3))]
    probes = [f"fine_integer{i}" for i in reversed(range(5))]
    thermometer = [f"code_f{i}" for i in reversed(range(31))]
    analog = codes + probes + ["div_rst", "lock"] + thermometer
    digital = [f"d_{name}" for name in analog]
    low, high = 0.4 * vdd, 0.6 * vdd
    return "\n".join([
        "* logic",
        wrap(f"Astimulus [d_rst_n {' '.join(bus)}] stimulus"),
        f'.model stimulus d_source(input_file="{stimulus_file}")',
        "Asample [ref_clk bb_up div8] [d_ref d_up d_div8] to_logic",
        f".model to_logic adc_bridge(in_low={low:.4f} in_high={high:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        wrap(f"Alogic [{' '.join(inputs)}] [{' '.join(digital)}] logic"),
        f'.model logic d_cosim(simulation="{COSIM}" delay=100e-12)',
        wrap(f"Adrive [{' '.join(digital)}] [{' '.join(analog)}] to_banks"),
        f".model to_banks dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)",
        "",
        "* logic input pins and wire",
        "Cref_pin ref_clk 0 4f",
        "Cup_pin bb_up 0 4f",
        "Cdiv8_pin div8 0 4f",
        "",
        "* probe loads",
        *[f"Cprobe_{name} {name} 0 1f" for name in probes + ["lock"]],
    ])


def reference(shift, shift_from, stop, low, high):
    """Reference PWL with every edge from shift_from on delayed by shift, so the codes before it never move.

    The source starts at its mean level and every cycle keeps a 50% duty cycle, the stretched one
    included. The reference buffer's input coupling then starts charged and stays charged, and its
    delay does not drift through the run.
    """
    points = [(0.0, (low + high) / 2)]
    for cycle in range(int(stop / T_REF) + 2):
        start = edge_time(cycle, shift, shift_from)
        fall = (start + edge_time(cycle + 1, shift, shift_from)) / 2
        points += [(start, points[-1][1]), (start + EDGE, high), (fall, high), (fall + EDGE, low)]
    return wrap("pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")")


def readout_lines(vdd, vectors):
    """Control lines that turn the saved code nodes into code numbers."""
    coarse = " + ".join(f"{1 << i}*v(code_c{i})" for i in range(5))
    inter = " + ".join(f"{1 << i}*v(code_i{i})" for i in range(3))
    fine = " + ".join(f"v(code_f{i})" for i in range(31))
    lines = []
    for name, sum_of in (("coarse", coarse), ("inter", inter), ("fine", fine)):
        if name in vectors:
            lines.append(wrap(f"let {name} = ({sum_of}) / {vdd}"))
    return lines


def deck(env, name, rows, shift, shift_from, stop, probes, top):
    vdd = float(env["SIGNOFF_VDD"])
    run = pathlib.Path(env["SIGNOFF_DIR"])
    stimulus(run / f"{name}.stim", rows)
    amplitude = 0.8
    saved = [probe for probe in probes if probe not in READOUTS]
    if any(probe in READOUTS for probe in probes):
        saved += [f"v({code})" for code in CODES]
    text = "\n".join([
        f"* Fuslo loop {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {top}",
        ".option method=trap",
        "",
        "* leakage-only nodes",
        "* The divider's clocked nodes have only leakage to set them at the operating point, and at ff the",
        "* solver stops on them. A 1 GOhm shunt on every analog node sets them, 1 nS against a 2 mS tank.",
        ".option rshunt=1e9",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* reference through 50 ohm with 100 ps edges",
        "Vref ref_source 0 " + reference(shift, shift_from, stop, vdd / 2 - amplitude / 2, vdd / 2 + amplitude / 2),
        "Rref ref_source ref_in 50",
        "",
        "* IP",
        wrap(f"Xtop ref_in ref_clk bb_up div8 div_rst {' '.join(CODES)} out_p out_n vdd 0 fuslo"),
        "",
        "* output load",
        "Rload out_p out_n 100",
        "Cload_p out_p 0 0.3p",
        "Cload_n out_n 0 0.3p",
        "",
        logic(vdd, f"{name}.stim"),
        "",
        "* start-up kick",
        "* A pulse starts the tank, since an .ic across it stops the operating point at ss.",
        "Istart xtop.tank_n xtop.tank_p pulse(0 200u 0.1n 20p 20p 100p 1)",
        "",
        ".control",
        "set num_threads=1",
        *XSPICE_TOLERANCE,
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        wrap(f"save {' '.join(saved)}"),
        f"tran 1p {stop:.6e} 0 {STEP:.3e}",
        "rusage all",
        *readout_lines(vdd, probes),
        wrap(f"wrdata {name}.dat {' '.join(probes)}"),
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    path = run / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(env, path):
    print(f"simulating {path.name}", flush=True)
    _, seconds = run_ngspice(path)
    print(f"{path.name} took {seconds:.0f} s of CPU", flush=True)
    return measure.read_wrdata(path.parent / f"{path.stem}.dat")


def tank(waves):
    return waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"]


def settled_frequency(waves, start, stop):
    """Tank frequency over [start, stop], refused unless the amplitude is up and steady."""
    time, differential = waves["time"], tank(waves)
    middle = (start + stop) / 2
    first = measure.amplitude(time, differential, start, middle)
    second = measure.amplitude(time, differential, middle, stop)
    print(f"tank amplitude {first:.3f} V then {second:.3f} V between {start * 1e9:.1f} and {stop * 1e9:.1f} ns",
          flush=True)
    if min(first, second) < SETTLED_AMPLITUDE or abs(second - first) > 0.05 * second:
        raise BenchError(f"the tank is not running steadily between {start * 1e9:.1f} and {stop * 1e9:.1f} ns "
                         f"(amplitude {first:.3f} V then {second:.3f} V)")
    return measure.frequency(time, differential, 0.0, start, stop)


def check_codes(waves, start, stop, codes):
    """Refuse a window whose bank codes differ from the setting; a fractional fine code may dither."""
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    for name, expected in zip(READOUTS, codes):
        found = waves[name][inside]
        low, high = np.floor(expected) - 0.25, np.ceil(expected) + 0.25
        if not ((found > low) & (found < high)).all():
            raise BenchError(f"{name} code reads {found.min():.2f} to {found.max():.2f} between "
                             f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns, expected {expected}")


def open_loop(env, top):
    """Measure the oscillator at the centre codes and one step of each bank."""
    writes = preset_writes((CENTRE[0], CENTRE[1], CENTRE[2] * 8))
    windows = [(START_UP, edge_time(writes[-1][0] + 1 + CODE_LATENCY))]
    edge = writes[-1][0] + 1
    for before, after in zip(SETTINGS, SETTINGS[1:]):
        changed = [index for index in range(3) if before[index] != after[index]]
        if len(changed) != 1:
            raise BenchError(f"open-loop settings {before} and {after} must differ in one bank")
        address = [PRESET_COARSE, PRESET_INTER, PRESET_FINE][changed[0]]
        value = after[changed[0]] * (8 if address == PRESET_FINE else 1)
        settle = COARSE_SETTLE_CYCLES if address == PRESET_COARSE else 0
        writes.append((edge, address, value))
        read = edge + CODE_LATENCY + settle
        windows.append((edge_time(read) + WINDOW_MARGIN, edge_time(read + 1)))
        edge += 1 + settle
    stop = windows[-1][1] + 0.2e-9
    path = deck(env, "open", bus_rows(writes), 0.0, None, stop, DIVIDER + TANK + READOUTS, top)
    waves = simulate(env, path)
    found = []
    for (start, stop), setting in zip(windows, SETTINGS):
        check_codes(waves, start, stop, setting)
        found.append(settled_frequency(waves, start, stop))
        print(f"codes {setting}: {found[-1] / 1e9:.6f} GHz", flush=True)
    centre = found[0]
    steps = {"coarse down": found[0] - found[1], "coarse up": found[2] - found[0],
             "inter": (found[3] - found[2]) / 4, "fine": (found[4] - found[3]) / 8}
    for name, value in steps.items():
        print(f"{name} step {value / 1e6:.3f} MHz", flush=True)
        if value <= 0:
            raise BenchError(f"the {name} step lowers the frequency as its code rises")
    return centre, steps, waves


def choose_presets(centre, steps):
    """Codes nearest the target with the fine bank near mid-code."""
    error = F_TARGET - centre
    coarse_step = steps["coarse up"] if error > 0 else steps["coarse down"]
    coarse = 16 + int(round(error / coarse_step))
    error -= (coarse - 16) * coarse_step
    inter = min(7, max(0, 1 + int(round(error / steps["inter"]))))
    error -= (inter - 1) * steps["inter"]
    fine = 16 + error / steps["fine"]
    if not (0 <= coarse <= 31 and 2 <= fine <= 29):
        raise BenchError(f"no preset reaches {F_TARGET / 1e9} GHz (coarse {coarse}, fine {fine:.2f})")
    return coarse, inter, int(round(fine * 8))


class Schedule:
    """Edges of a run that holds the presets and then releases the loop.

    The presets are written from FIRST_WRITE on and the codes hold them from edge codes_from. Every
    reference edge from shift_from on is shifted. The release edge takes the write that clears hold,
    and the filter takes its decision at the next edge.
    """

    def __init__(self, presets, hold_cycles=2):
        self.presets = presets
        self.writes = preset_writes(presets)
        self.codes_from = self.writes[-1][0] + CODE_LATENCY
        self.settle = COARSE_SETTLE_CYCLES if presets[0] != CENTRE[0] else 0
        self.shift_from = self.codes_from + 1
        self.release = self.shift_from + hold_cycles + self.settle

    def rows(self, shift, released=True):
        writes = self.writes + ([release_write(self.release)] if released else [])
        return bus_rows(writes, shift, self.shift_from)

    def release_edge(self, shift):
        return edge_time(self.release, shift, self.shift_from)

    def hold_window(self, shift):
        return edge_time(self.codes_from + self.settle) + WINDOW_MARGIN, self.release_edge(shift)

    def codes(self):
        coarse, inter, fine = self.presets
        return coarse, inter, fine / 8


def divider_errors(waves, start, vdd):
    """Divider-to-reference edge times at every reference edge after start."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(xtop.div)"] - waves["v(xtop.div_b)"], 0.0, "rise")
    reference = reference[(reference > start) & (reference < time[-1] - T_REF / 2)]
    divider = divider[divider > start - T_REF / 2]
    return measure.edge_errors(reference, divider)


def preset_frequency(centre, steps, presets):
    """Frequency at the presets from the open-loop steps."""
    coarse, inter, fine = presets
    coarse_step = steps["coarse up"] if coarse > 16 else steps["coarse down"]
    return centre + (coarse - 16) * coarse_step + (inter - 1) * steps["inter"] + (fine / 8 - 16) * steps["fine"]


def release_error(waves, schedule, centre, predicted, vdd):
    """Divider-to-ref_clk time at the release edge of an unshifted run, from the open run's divider phase.

    The open run holds the centre codes up to the edge where the closed run's codes move to the
    presets, so both runs share the tank's phase up to that change. From there the divider's next
    edge comes the same number of oscillator cycles later, at the preset frequency. The tank's phase
    also steps while the banks switch (about 6 ps across the coarse carry at tt), which this leaves out.
    """
    time = waves["time"]
    change = edge_time(schedule.codes_from) + CODE_DELAY
    divider = measure.crossings(time, waves["v(xtop.div)"] - waves["v(xtop.div_b)"], 0.0, "rise")
    after = divider[divider > change]
    if len(after) == 0 or after[0] > change + T_REF:
        raise BenchError(f"the open run has no divider edge within a cycle after {change * 1e9:.2f} ns")

    # find ref_clk's delay behind its source
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    delays = reference - np.array([edge_time(index) for index in range(len(reference))])
    if len(reference) < 3 or (np.abs(delays) > T_REF / 4).any():
        raise BenchError("ref_clk does not follow the reference source")

    # carry the divider phase to the release edge
    release = edge_time(schedule.release) + delays[-1]
    edge = change + centre * (after[0] - change) / predicted
    while edge < release - T_REF / 2:
        edge += RATIO / predicted
    return edge - release


def closed_loop(env, top, schedule, shift):
    """Release the loop from the presets with the reference edges shifted."""
    release = schedule.release_edge(shift)
    probes = [*DIVIDER, *TANK, *READOUTS, "i(vdd)"]
    path = deck(env, "closed", schedule.rows(shift), shift, schedule.shift_from, release + LOOP_TIME, probes, top)
    return simulate(env, path), release - T_REF / 2


def mos_devices(paths, top="fuslo"):
    """MOS instances under the top cell, each subcircuit expanded where it is used."""
    cells, current = {}, None
    paths = list(paths)
    while paths:
        text = pathlib.Path(paths.pop(0)).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = re.split(r"\s[;$]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".include":
                paths.append(words[1].strip("'\""))
            elif keyword == ".subckt":
                current = cells[words[1].lower()] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word.lower() for word in words[1:] if "=" not in word]
                current.append(names[-1])

    def count(cell):
        if cell in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return 1
        return sum(count(child) for child in cells.get(cell, []))

    if top not in cells:
        raise BenchError(f"no subcircuit {top} in the netlist")
    return count(top)


def loop(top):
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    print(f"mos_devices = {mos_devices([env['SIGNOFF_NETLIST'], top])}", flush=True)
    centre, steps, waves = open_loop(env, top)
    presets = choose_presets(centre, steps)
    predicted = preset_frequency(centre, steps, presets)
    print(f"presets: coarse {presets[0]}, inter {presets[1]}, fine {presets[2] / 8:.3f}, "
          f"predicted {predicted / 1e9:.6f} GHz", flush=True)

    # shift the reference to start the divider at the phase error
    schedule = Schedule(presets)
    error = release_error(waves, schedule, centre, predicted, vdd)
    shift = (error - PHASE_ERROR) % T_REF
    print(f"predicted {error * 1e12:.2f} ps at the release edge, reference shift {shift * 1e12:.1f} ps", flush=True)

    # release the loop
    waves, start = closed_loop(env, top, schedule, shift)
    check_codes(waves, *schedule.hold_window(shift), schedule.codes())
    preset_error = settled_frequency(waves, *schedule.hold_window(shift)) - F_TARGET
    errors = divider_errors(waves, start, vdd)
    window = measure.last_values(errors, LAST_CYCLES)
    time = waves["time"]
    stop = time[-1]
    power = measure.mean_power(time, waves["i(vdd)"], vdd, stop - LAST_CYCLES * T_REF, stop)
    for index, value in enumerate(errors):
        print(f"cycle {index:3d} divider-to-reference {value * 1e12:8.2f} ps")

    print(f"preset_coarse = {presets[0]}")
    print(f"preset_inter = {presets[1]}")
    print(f"preset_fine = {presets[2] / 8:.3f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.4f}")
    print(f"preset_error_lsb = {preset_error / steps['fine']:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_pp_ps = {measure.peak_to_peak(window) * 1e12:.3f}")
    print(f"phase_error_mean_ps = {np.mean(window) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--top", default=str(ROOT / "cells/fuslo.sp"), help="top netlist")
    args = parser.parse_args()
    try:
        if not COSIM.exists():
            raise BenchError(f"{COSIM} is missing: run make cosim first")
        loop(args.top)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
