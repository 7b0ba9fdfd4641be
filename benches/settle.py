#!/usr/bin/env python3
"""Settling run."""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fine  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "model/stand_in/fuslo.sp"

F_TARGET = loop.F_TARGET
T_REF = loop.T_REF
RATIO = loop.RATIO

# Oscillator settings: eight fine codes up, then the search settings at fine 16
# The fine step is taken by switching cells on, since a cell switched off waits for its bias resistor.
FINE_SPAN = 8
DCO_SETTINGS = [(16, 1, 16 + FINE_SPAN)] + [(coarse, inter, 16) for coarse, inter in fine.SEARCH_SETTINGS]
BANK_PARAMETERS = ["coarse_0", "coarse_1", "coarse_2", "coarse_3", "coarse_4", "inter_0", "inter_1", "inter_2"]

# Divider run at 1 GHz, so that every output edge follows its own clock edge within one period
DIVIDER_CLOCK = 1e9
DIVIDER_EDGE = 20e-12
DIVIDER_RESET = 3e-9
DIVIDER_PERIODS = 2
DIVIDER_STEP = 5e-12

# Loop run
# The presets are written from edge FIRST_WRITE on, held, and released with the automatic gears.
# Acquisition, middle, the ratio step, acquisition and middle again take at least 768 cycles, and
# the coarse step's measurement adds another round of the same gears.
PHASE_ERROR = -25e-12
HOLD_CYCLES = 3
RUN_CYCLES = 1500
LAST_CYCLES = 32
LOOP_STEPS = (100e-12, 90e-12)
STAGES = 5
FAILED_PP_PS = 999.0

CONTROL = loop.CONTROL
HOLD_CONTROL = loop.ENABLE | loop.PRESET_MODE | loop.HOLD
RUN_CONTROL = loop.ENABLE | loop.PRESET_MODE

CODES = fine.CODES


class SettleError(Exception):
    pass


def stand_in_parameters(coefficients, fine_unit):
    """Stand-in parameters in ns^2 from the fitted 1/f^2 bank coefficients in s^2 at fine code 16."""
    coefficients = np.asarray(coefficients, dtype=float) * 1e18
    if coefficients.shape != (9,):
        raise ValueError("need the constant, five coarse and three inter coefficients")
    fine_unit *= 1e18
    parameters = dict(zip(BANK_PARAMETERS, coefficients[1:]))
    parameters["base"] = coefficients[0] - 16 * fine_unit
    parameters["fine_unit"] = fine_unit
    return parameters


def stand_in_frequency(parameters, coarse, inter, fine_code):
    """Frequency the stand-in gives at one code, in Hz."""
    bits = fine.bank_bits(coarse, inter)
    inverse_square = parameters["base"] + parameters["fine_unit"] * fine_code
    inverse_square += sum(parameters[name] * bit for name, bit in zip(BANK_PARAMETERS, bits))
    return 1e9 / math.sqrt(inverse_square)


def presets(parameters):
    """Codes nearest the target, the fine preset in 5.3 fixed point."""
    best = min((abs(stand_in_frequency(parameters, coarse, inter, 16) - F_TARGET), coarse, inter)
               for coarse in range(32) for inter in range(8))
    coarse, inter = best[1:]
    low = stand_in_frequency(parameters, coarse, inter, 16)
    step = stand_in_frequency(parameters, coarse, inter, 17) - low
    fine_code = 16 + (F_TARGET - low) / step
    if not 2 <= fine_code <= 29:
        raise SettleError(f"no preset holds the target: coarse {coarse}, inter {inter}, fine {fine_code:.2f}")
    return coarse, inter, int(round(fine_code * 8))


def divider_delay(time, clock, divider, vdd):
    """Delay from the clock edge that moves the divider to its rising output edge, and the count between edges."""
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    divider_edges = measure.crossings(time, divider, 0.0, "rise")
    if len(divider_edges) < 2:
        raise measure.MeasureError(f"{len(divider_edges)} divider edges, need two to count")
    counts = [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
              for first, second in zip(divider_edges[:-1], divider_edges[1:])]
    delays = []
    for edge in divider_edges:
        before = clock_edges[clock_edges < edge]
        if not len(before):
            raise measure.MeasureError(f"divider edge at {edge:.6g} s comes before any clock edge")
        delays.append(edge - before[-1])
    return float(np.mean(delays)), counts


def rise_time(time, value, vdd):
    """Mean 10 to 90% rise time of a rail-to-rail signal."""
    low = measure.crossings(time, value, 0.1 * vdd, "rise")
    high = measure.crossings(time, value, 0.9 * vdd, "rise")
    times = []
    for start in low:
        after = high[high > start]
        if len(after):
            times.append(after[0] - start)
    if not times:
        raise measure.MeasureError("no complete rising edge")
    return float(np.mean(times))


def stage_delay(delay, edge):
    """Delay of each of the stand-in's flip-flop stages, which switch on clock and output alike."""
    if delay <= edge / 2:
        raise SettleError(f"a divider delay of {delay * 1e12:.1f} ps is shorter than half its edge")
    return (delay - edge / 2) / (2 * STAGES)


def measure_oscillator(env):
    """Stand-in bank parameters from the transistor DCO, None for a tank that is not settled."""
    frequencies, settled, _ = fine.bank_windows(env, "dco", DCO_SETTINGS)
    if not all(settled):
        return None
    corrected = [frequency + fine.trap_shift(frequency, fine.STEP) for frequency in frequencies]
    high, centre = corrected[0], corrected[1]
    coefficients = fine.fit_banks(fine.SEARCH_SETTINGS, corrected[1:])
    fine_unit = (1 / high ** 2 - 1 / centre ** 2) / FINE_SPAN
    print(f"centre {centre / 1e9:.6f} GHz, fine step {(high - centre) / FINE_SPAN / 1e6:.4f} MHz, "
          f"with the {fine.trap_shift(F_TARGET, fine.STEP) / 1e6:.3f} MHz trap shift taken out", flush=True)
    return stand_in_parameters(coefficients, fine_unit)


def measure_divider(env):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / DIVIDER_CLOCK
    stop = DIVIDER_RESET + (DIVIDER_PERIODS + 0.5) * RATIO * period
    text = "\n".join([
        "* Divider delay",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* clock from the DCO buffer, reset from the logic",
        f"Vclock clock_source 0 pulse(0 {vdd} 0.25n {DIVIDER_EDGE} {DIVIDER_EDGE} {period / 2 - DIVIDER_EDGE} {period})",
        "Rclock clock_source clk4g 100",
        f"Vreset reset_source 0 pwl(0 {vdd} {DIVIDER_RESET} {vdd} {DIVIDER_RESET + 50e-12} 0)",
        "Rreset reset_source div_rst 500",
        "Xdivider clk4g div_rst div div_b div8 vdd 0 divider",
        "",
        "* detector and logic loads",
        "Cload_div div 0 8f",
        "Cload_div_b div_b 0 8f",
        "Cload_div8 div8 0 4f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk4g) v(div) v(div_b)",
        f"tran {DIVIDER_STEP:.4e} {stop:.6e} 0 {DIVIDER_STEP:.4e}",
        "wrdata divider.dat v(clk4g) v(div) v(div_b)",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    path = pathlib.Path(env["SIGNOFF_DIR"]) / "divider.sp"
    path.write_text(text)
    waves = loop.simulate(env, path)
    time = waves["time"]
    inside = time > DIVIDER_RESET
    delay, counts = divider_delay(time[inside], waves["v(clk4g)"][inside],
                                  waves["v(div)"][inside] - waves["v(div_b)"][inside], vdd)
    rise = rise_time(time[inside], waves["v(div)"][inside], vdd)
    print(f"divider: {counts} clock edges between outputs, delay {delay * 1e12:.1f} ps, "
          f"rise {rise * 1e12:.1f} ps", flush=True)
    return delay, rise, counts


class Schedule:
    """Preset writes, the edge from which the reference is shifted, and the release edge."""

    def __init__(self, codes):
        coarse, inter, fine_preset = codes
        values = [(loop.PRESET_COARSE, coarse), (loop.PRESET_INTER, inter), (loop.PRESET_FINE, fine_preset),
                  (CONTROL, HOLD_CONTROL)]
        self.writes = [(loop.FIRST_WRITE + index, address, value) for index, (address, value) in enumerate(values)]
        self.shift_from = self.writes[-1][0] + loop.CODE_LATENCY + 1
        self.release = self.shift_from + HOLD_CYCLES

    def rows(self, shift, released):
        writes = self.writes + ([(self.release, CONTROL, RUN_CONTROL)] if released else [])
        return loop.bus_rows(writes, shift, self.shift_from)

    def release_edge(self, shift):
        return loop.edge_time(self.release, shift, self.shift_from)


def deck(env, name, rows, shift, shift_from, parameters, stop, probes, step):
    vdd = float(env["SIGNOFF_VDD"])
    run = pathlib.Path(env["SIGNOFF_DIR"])
    loop.stimulus(run / f"{name}.stim", rows)
    amplitude = 0.8
    values = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    text = "\n".join([
        f"* Fuslo settling {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STAND_IN}",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* reference through 50 ohm with 100 ps edges",
        "Vref ref_source 0 " + loop.reference(shift, shift_from, stop, vdd / 2 - amplitude / 2,
                                              vdd / 2 + amplitude / 2),
        "Rref ref_source ref_in 50",
        "",
        "* loop with the oscillator and dividers behavioural",
        loop.wrap(f"Xtop ref_in ref_clk bb_up div8 div_rst {' '.join(CODES)} vdd 0 fuslo_settle {values}"),
        "",
        loop.logic(vdd, f"{name}.stim"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *loop.XSPICE_TOLERANCE,
        loop.wrap(f"save {' '.join(probes)}"),
        f"tran 1p {stop:.6e} 0 {step:.3e}",
        "rusage all",
        loop.wrap(f"wrdata {name}.dat {' '.join(probes)}"),
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    path = run / f"{name}.sp"
    path.write_text(text)
    return path


def run(env, name, rows, shift, shift_from, parameters, stop, probes):
    """Simulate one loop deck, once more with the next maximum step if the time step vanishes.

    Two events of the digital stand-ins can land one rounding step apart, which ngspice
    cannot resolve. Another maximum step moves every analog time point and so the events.
    """
    for attempt, step in enumerate(LOOP_STEPS):
        path = deck(env, name, rows, shift, shift_from, parameters, stop, probes, step)
        try:
            return loop.simulate(env, path)
        except loop.BenchError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(LOOP_STEPS) - 1:
                raise
            print(f"{name}: the time step vanished with a {step * 1e12:.0f} ps maximum step, repeating", flush=True)


def aligned_shift(env, schedule, parameters):
    """Reference shift that puts the divider PHASE_ERROR late (negative: early) at the release edge."""
    stop = schedule.release_edge(0.0) + 2.2 * T_REF
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)"]
    waves = run(env, "aligned", schedule.rows(0.0, False), 0.0, schedule.shift_from, parameters, stop, probes)
    start = schedule.release_edge(0.0) - T_REF / 2
    error = loop.divider_errors(waves, start, float(env["SIGNOFF_VDD"]))[0]
    print(f"aligned run: {error * 1e12:.2f} ps at the release edge", flush=True)
    return (error - PHASE_ERROR) % T_REF


def settle(env):
    vdd = float(env["SIGNOFF_VDD"])
    print(f"settling run at {env['SIGNOFF_CORNER']}, {vdd} V", flush=True)

    # fit the stand-ins to the transistor blocks
    parameters = measure_oscillator(env)
    if parameters is None:
        print("the tank did not settle, so the oscillator cannot be fitted", flush=True)
        print(f"phase_error_pp_ps = {FAILED_PP_PS}")
        return
    delay, rise, counts = measure_divider(env)
    if any(count != RATIO for count in counts):
        print(f"the divider counts {counts}, not {RATIO}", flush=True)
        print(f"phase_error_pp_ps = {FAILED_PP_PS}")
        return
    parameters["edge"] = rise / 0.8
    parameters["stage"] = stage_delay(delay, parameters["edge"])
    codes = presets(parameters)
    print(f"presets: coarse {codes[0]}, inter {codes[1]}, fine {codes[2] / 8:.3f}", flush=True)

    # align the divider
    schedule = Schedule(codes)
    shift = aligned_shift(env, schedule, parameters)

    # release the loop
    release = schedule.release_edge(shift)
    stop = release + RUN_CYCLES * T_REF
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)", "v(lock)", "v(div_rst)", "v(bb_up)"]
    waves = run(env, "settle", schedule.rows(shift, True), shift, schedule.shift_from, parameters, stop, probes)
    errors = loop.divider_errors(waves, release - T_REF / 2, vdd)
    for index in range(0, len(errors), 16):
        print(f"cycle {index:4d} divider-to-reference {errors[index] * 1e12:8.2f} ps", flush=True)

    # judge the run
    time = waves["time"]
    if waves["v(div_rst)"].max() > vdd / 2:
        raise SettleError("the logic reset the divider, which the stand-in does not model")
    lock_edges = measure.crossings(time, waves["v(lock)"], vdd / 2, "rise")
    window = measure.last_values(errors, LAST_CYCLES)
    tracking = len(lock_edges) > 0 and waves["v(lock)"][time >= lock_edges[-1]].min() > vdd / 2
    tracking = tracking and lock_edges[-1] < stop - (LAST_CYCLES + 1) * T_REF
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"divider_delay_ps = {delay * 1e12:.2f}")
    print(f"preset_coarse = {codes[0]}")
    print(f"preset_inter = {codes[1]}")
    print(f"preset_fine = {codes[2] / 8:.3f}")
    if len(lock_edges):
        print(f"lock_us = {(lock_edges[-1] - release) * 1e6:.3f}")
    print(f"tracking_gear = {int(tracking)}")
    print(f"measured_pp_ps = {measure.peak_to_peak(window) * 1e12:.3f}")
    print(f"phase_error_mean_ps = {np.mean(window) * 1e12:.3f}")
    if not tracking:
        print("the loop did not hold the tracking gear over the last cycles", flush=True)
    pp = measure.peak_to_peak(window) * 1e12 if tracking else FAILED_PP_PS
    print(f"phase_error_pp_ps = {pp:.3f}")


def main():
    try:
        if not loop.COSIM.exists():
            raise SettleError(f"{loop.COSIM} is missing: run make cosim first")
        settle(loop.environment())
    except (SettleError, loop.BenchError, fine.BenchError, measure.MeasureError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
