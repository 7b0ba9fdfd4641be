#!/usr/bin/env python3
"""Loop bench."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "build/cosim/fuslo_cosim.so"

F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
F_TARGET = RATIO * F_REF
STEP = 5e-12
# Start the divider early, away from the detector's threshold, which sits about 11 ps late at tt
PHASE_ERROR = -25e-12
LOOP_TIME = 0.7e-6
LAST_CYCLES = 32

# Reset, then open-loop settings: the centre, one coarse step, four inter steps, eight fine steps
REF_DELAY = 1e-9
RESET_RELEASE = REF_DELAY + 2.5 * T_REF
FIRST_WINDOW = REF_DELAY + 8 * T_REF
SETTLE = 2 * T_REF
SETTINGS = [(16, 1, 16), (17, 1, 16), (16, 5, 16), (16, 1, 24)]
RELEASE = FIRST_WINDOW + T_REF / 2
SHIFT_AFTER = FIRST_WINDOW - 2 * T_REF
EDGE = 100e-12

CODES = [f"code_c{i}" for i in range(5)] + [f"code_i{i}" for i in range(3)] + [f"code_f{i}" for i in range(31)]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}: run this bench through signoff")
    return {name: os.environ[name] for name in names}


def wrap(words, width=100):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def stimulus(path, events):
    """Write a d_source file of (time, rst_n, hold, coarse, inter, fine_5p3) rows, MSB first."""
    rows = []
    for time, reset_n, hold, coarse, inter, fine in events:
        bits = [reset_n, hold]
        bits += [(coarse >> i) & 1 for i in reversed(range(5))]
        bits += [(inter >> i) & 1 for i in reversed(range(3))]
        bits += [(fine >> i) & 1 for i in reversed(range(8))]
        rows.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
    path.write_text("\n".join(rows) + "\n")


def logic(vdd, stimulus_file):
    """d_cosim logic with its bridges; every bridge and the model state their delay."""
    presets = [f"d_pc{i}" for i in reversed(range(5))] + [f"d_pi{i}" for i in reversed(range(3))]
    presets += [f"d_pf{i}" for i in reversed(range(8))]
    inputs = ["d_rst_n", "d_ref", "d_up", "d_div8", "d_hold"] + presets
    codes = [f"code_c{i}" for i in reversed(range(5))] + [f"code_i{i}" for i in reversed(range(3))]
    probes = [f"fine_integer{i}" for i in reversed(range(5))]
    thermometer = [f"code_f{i}" for i in reversed(range(31))]
    analog = codes + probes + thermometer
    digital = [f"d_{name}" for name in analog]
    low, high = 0.4 * vdd, 0.6 * vdd
    return "\n".join([
        "* logic",
        wrap(f"Astimulus [d_rst_n d_hold {' '.join(presets)}] stimulus"),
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
        "* probe loads",
        *[f"Cprobe_{name} {name} 0 1f" for name in probes],
    ])


def reference(shift, stop, low, high):
    """Reference PWL with every edge after SHIFT_AFTER delayed by shift, so the codes before it never move."""
    points = [(0.0, low)]
    for cycle in range(int(stop / T_REF) + 2):
        start = REF_DELAY + cycle * T_REF
        start += shift if start >= SHIFT_AFTER else 0.0
        points += [(start, low), (start + EDGE, high), (start + T_REF / 2, high), (start + T_REF / 2 + EDGE, low)]
    return wrap("pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")")


def deck(env, name, events, shift, stop, probes, top):
    vdd = float(env["SIGNOFF_VDD"])
    run = pathlib.Path(env["SIGNOFF_DIR"])
    stimulus(run / f"{name}.stim", events)
    amplitude = 0.8
    text = "\n".join([
        f"* Fuslo loop {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {top}",
        ".option method=trap",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* reference through 50 ohm with 100 ps edges",
        "Vref ref_source 0 " + reference(shift, stop, vdd / 2 - amplitude / 2, vdd / 2 + amplitude / 2),
        "Rref ref_source ref_in 50",
        "",
        "* IP",
        wrap(f"Xtop ref_in ref_clk bb_up div8 {' '.join(CODES)} out_p out_n vdd 0 fuslo"),
        "",
        "* output load",
        "Rload out_p out_n 100",
        "Cload_p out_p 0 0.3p",
        "Cload_n out_n 0 0.3p",
        "",
        logic(vdd, f"{name}.stim"),
        "",
        "* kick the tank off its balanced point",
        ".ic v(xtop.tank_p)={:.3f} v(xtop.tank_n)={:.3f}".format(vdd / 2 + 0.1, vdd / 2 - 0.1),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}",
        f"tran 1p {stop:.6e} 0 {STEP:.3e}",
        f"wrdata {name}.dat {' '.join(probes)}",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    path = run / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(env, path):
    run = path.parent
    log = run / f"{path.stem}.log"
    print(f"simulating {path.name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text()
    fatal = re.search(r"^(Error|.*fatal|.*Timestep too small|.*simulation aborted|.*doAnalyses).*$", text, re.M | re.I)
    if done.returncode != 0 or fatal:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{path.name} failed (exit {done.returncode}): {fatal.group(0) if fatal else ''}\n{tail}")
    return measure.read_wrdata(run / f"{path.stem}.dat")


def tank_frequency(waves, start, stop):
    differential = waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"]
    return measure.frequency(waves["time"], differential, 0.0, start, stop)


def reset_events(presets, release=None):
    """Pulse rst_n low, since Verilator starts low inputs without an edge, then hold or release."""
    events = [(0.0, 1, 1, *presets), (0.5e-9, 0, 1, *presets), (RESET_RELEASE, 1, 1, *presets)]
    if release is not None:
        events.append((release, 1, 0, *presets))
    return events


def open_loop(env, top):
    """Measure the oscillator at the centre codes and one step of each bank."""
    coarse, inter, fine = SETTINGS[0]
    events = reset_events((coarse, inter, fine * 8))
    for index, (coarse, inter, fine) in enumerate(SETTINGS[1:], start=1):
        events.append((FIRST_WINDOW + index * SETTLE - T_REF / 2, 1, 1, coarse, inter, fine * 8))
    stop = FIRST_WINDOW + len(SETTINGS) * SETTLE
    waves = simulate(env, deck(env, "open", events, 0.0, stop, ["v(xtop.tank_p)", "v(xtop.tank_n)"], top))
    found = []
    for index in range(len(SETTINGS)):
        start = FIRST_WINDOW + index * SETTLE
        found.append(tank_frequency(waves, start + T_REF + 1e-9, start + SETTLE))
    centre, coarse_up, inter_up, fine_up = found
    steps = {"coarse": coarse_up - centre, "inter": (inter_up - centre) / 4, "fine": (fine_up - centre) / 8}
    for name, value in steps.items():
        print(f"{name} step {value / 1e6:.3f} MHz", flush=True)
        if value <= 0:
            raise BenchError(f"the {name} bank lowers the frequency as its code rises")
    return centre, steps


def choose_presets(centre, steps):
    """Codes nearest the target with the fine bank near mid-code."""
    error = F_TARGET - centre
    coarse = 16 + int(round(error / steps["coarse"]))
    error -= (coarse - 16) * steps["coarse"]
    inter = min(7, max(0, 1 + int(round(error / steps["inter"]))))
    error -= (inter - 1) * steps["inter"]
    fine = 16 + error / steps["fine"]
    if not (0 <= coarse <= 31 and 2 <= fine <= 29):
        raise BenchError(f"no preset reaches {F_TARGET / 1e9} GHz (coarse {coarse}, fine {fine:.2f})")
    return coarse, inter, int(round(fine * 8))


def aligned_run(env, top, presets, shift):
    """Hold the presets and find the divider-to-reference time at the first edge after release."""
    stop = RELEASE + shift + 3 * T_REF
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)", "v(xtop.tank_p)", "v(xtop.tank_n)"]
    waves = simulate(env, deck(env, "aligned", reset_events(presets), shift, stop, probes, top))
    frequency = tank_frequency(waves, FIRST_WINDOW - T_REF, RELEASE + shift)
    return frequency, divider_errors(waves, RELEASE + shift)[0]


def divider_errors(waves, start):
    """Divider-to-reference edge times at every reference edge after start."""
    time = waves["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(xtop.div)"] - waves["v(xtop.div_b)"], 0.0, "rise")
    reference = reference[(reference > start) & (reference < time[-1] - T_REF / 2)]
    divider = divider[divider > start - T_REF / 2]
    return measure.edge_errors(reference, divider)


def closed_loop(env, top, presets, shift):
    """Release the loop from the presets with the reference edges shifted."""
    release = RELEASE + shift
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)", "v(bb_up)", "i(vdd)"]
    events = reset_events(presets, release)
    return simulate(env, deck(env, "closed", events, shift, release + LOOP_TIME, probes, top)), release


def aligned_shift(env, top, presets):
    """Reference shift that puts the divider PHASE_ERROR late (negative: early) at release."""
    frequency, error = aligned_run(env, top, presets, 0.0)
    print(f"aligned run: {error * 1e12:.2f} ps at release", flush=True)
    return frequency, (error - PHASE_ERROR) % T_REF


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
    print(f"mos_devices = {mos_devices([env['SIGNOFF_NETLIST'], top])}", flush=True)
    centre, steps = open_loop(env, top)
    presets = choose_presets(centre, steps)
    print(f"presets: coarse {presets[0]}, inter {presets[1]}, fine {presets[2] / 8:.3f}", flush=True)
    frequency, shift = aligned_shift(env, top, presets)
    preset_error = frequency - F_TARGET
    print(f"open-loop frequency at the presets {frequency / 1e9:.6f} GHz", flush=True)

    waves, release = closed_loop(env, top, presets, shift)
    errors = divider_errors(waves, release)
    window = errors[-LAST_CYCLES:]
    time = waves["time"]
    stop = time[-1]
    power = measure.mean_power(time, waves["i(vdd)"], float(env["SIGNOFF_VDD"]), stop - LAST_CYCLES * T_REF, stop)
    for index, value in enumerate(errors):
        print(f"cycle {index:3d} divider-to-reference {value * 1e12:8.2f} ps")

    print(f"preset_coarse = {presets[0]}")
    print(f"preset_inter = {presets[1]}")
    print(f"preset_fine = {presets[2] / 8:.3f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.4f}")
    print(f"preset_error_lsb = {preset_error / steps['fine']:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_pp_ps = {measure.peak_to_peak_last(errors, LAST_CYCLES) * 1e12:.3f}")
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
