#!/usr/bin/env python3
"""Logic bench around the loop model"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.detector import Detector  # noqa: E402

PACKAGE = ROOT / "rtl" / "fuslo_pkg.sv"
RESET_COMMAND = ["make", "--no-print-directory", "reset-test"]
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "logic_case_"
TARGET_HZ = loop.RATIO * loop.F_REF
LOCK_LIMIT_US = 60.0
THRESHOLD_S = 11e-12
NOISE_S = 1e-12
STRETCH_DBC = -110.0
OFFSET_PERCENT = 0.43
# Twice the 174 cycles in which a 0.43% error slips the div8 count by the logic's 3-count limit. The
# bound is stated here, not read from the package, so that a wider limit in the logic misses it.
OFFSET_LOSS_CYCLES = 349
LOCKED_RUN_US = 200.0
GEAR_SEEDS = 20
SWEEP_PHASES = 16
RANGE_SEEDS = 3
MONITOR_ERRORS = (0.005, -0.005, 0.01, -0.01, 0.05, -0.05)
MONITOR_QUIET_ERRORS = (0.0045, -0.0045)
MONITOR_PHASES = 32
MONITOR_QUIET_PHASES = 4
MONITOR_QUIET_SUBWINDOWS = 12
MONITOR_FLAG_LIMIT_US = 20.0
# Two synchroniser flops, the count register and the flag register lie between a div8 edge and the flag
MONITOR_LATENCY_CYCLES = 4
STATES = ["STATE_STARTUP", "STATE_COARSE", "STATE_INTER", "STATE_ACQUIRE", "STATE_TRACK", "STATE_CAL_FAIL"]
SEARCH_STATES = {"STATE_STARTUP", "STATE_COARSE", "STATE_INTER"}

# Centre code frequency and supply pushing by corner (dco bench, clean-clone CI run of eb07a08, extracted core)
# ss and ff_hot are at 125 C, ff and ss_cold at -40 C, each pair at one process and supply.
CENTRE_HZ = {"tt": 3.979e9, "ss": 4.108e9, "ff": 3.815e9, "ss_cold": 4.151e9, "ff_hot": 3.796e9}
PUSHING_HZ_PER_V = {"tt": -617e6, "ss": -624e6, "ff": -599e6, "ss_cold": -780e6, "ff_hot": -474e6}
SUPPLY_LOW_V = 1.14
SUPPLY_HIGH_V = 1.26
CARRY_LSB = 2.8

# Drift and step cases
DRIFT_MARGIN = 1.5
DRIFT_RATE = 0.3
TWO_CODES = 2.5
SUPPLY_STEPS_V = (0.01, 0.03)
STEP_WATCH_CYCLES = 8192
STATUS_EDGES = 16
# Bank steps around the dco bench's, with ss at its 4.7-step coarse ratio and ff at the widest fine span
DRIFT_TABLES = {"tt": (19e6, 3.5e6, 0.5e6), "ss": (16.9e6, 3.6e6, 0.47e6), "ff": (19e6, 3.4e6, 0.52e6)}

# Stated bank tables spanning the corners
NOMINAL = (17.86e6, 3.6e6, 0.52e6)
TABLES = {
    "nominal": (TARGET_HZ, *NOMINAL),
    "narrow": (TARGET_HZ, 14e6, 2.1e6, 0.3e6),
    "wide": (TARGET_HZ, 21e6, 5.6e6, 0.8e6),
    "fine 0.3, coarse 21": (TARGET_HZ, 21e6, 3.5e6, 0.3e6),
    "fine 0.8, coarse 14": (TARGET_HZ, 14e6, 3.5e6, 0.8e6),
    "centre 60 MHz low": (TARGET_HZ - 60e6, *NOMINAL),
    "centre 60 MHz high": (TARGET_HZ + 60e6, *NOMINAL),
}


def package_constants(path=PACKAGE):
    """Integer localparams of the logic package."""
    text = Path(path).read_text()
    constants = {name: int(value) for name, value in
                 re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    needed = ["STARTUP_CYCLES", "SEARCH_SETTLE_CYCLES", "COARSE_WINDOW", "INTER_WINDOW",
              "DIVIDER_RESET_CYCLES", "ACQUIRE_TIMEOUT", "FREQUENCY_WINDOW", "LOSS_WINDOW",
              "START_COARSE", "START_INTER", "START_FINE", "COARSE_SEARCH_INTER", "COARSE_SEARCH_FINE",
              "COUNTS_PER_CYCLE", "FREQUENCY_LIMIT", "MONITOR_SUBWINDOW", "MONITOR_SUBWINDOWS", "MONITOR_LIMIT"]
    missing = [name for name in needed if name not in constants]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")

    # Number the states in their enum order
    states = re.search(r"typedef\s+enum\s+logic\s*\[2:0\]\s*\{([^}]*)\}\s*state_t\s*;", text)
    if not states:
        raise ValueError(f"{path} lacks the state_t enum")
    for code, name in enumerate(re.findall(r"\w+", states.group(1))):
        constants[name] = code
    missing = [name for name in STATES if name not in constants]
    if missing:
        raise ValueError(f"{path} lacks the states {', '.join(missing)}")
    return constants


def graded_dco(centre_hz, first_step_hz, last_step_hz, inter_step_hz, fine_step_hz):
    """Coarse steps growing evenly from first to last, centre at (16, 1, 16)."""
    steps = np.linspace(first_step_hz, last_step_hz, 31)
    coarse = np.concatenate(([0.0], np.cumsum(steps)))
    coarse += centre_hz - coarse[16]
    inter = inter_step_hz * (np.arange(8) - 1)
    fine = fine_step_hz * (np.arange(32) - 16)
    return Dco(coarse, inter, fine)


def binary_dco(centre_hz, coarse_step_hz, inter_step_hz, fine_step_hz, carry_lsb=CARRY_LSB):
    """Binary coarse bank whose step across each carry is off by carry_lsb fine steps, alternating in sign.

    Bit b weighs 2^b coarse steps plus an error chosen so that the step into code 2^b, where bit b
    carries, is one coarse step plus (-1)^b carry_lsb fine steps. Centre at (16, 1, 16).
    """
    errors = [0.0]
    for bit in range(1, 5):
        errors.append((-1) ** bit * carry_lsb * fine_step_hz + sum(errors))
    weights = [coarse_step_hz * 2 ** bit + error for bit, error in enumerate(errors)]
    coarse = np.array([sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                       for code in range(32)])
    coarse += centre_hz - coarse[16]
    inter = inter_step_hz * (np.arange(8) - 1)
    fine = fine_step_hz * (np.arange(32) - 16)
    return Dco(coarse, inter, fine)


def temperature_drift_hz(centres=CENTRE_HZ):
    """Largest change from -40 to 125 C at one process and supply."""
    return max(abs(centres["ss_cold"] - centres["ss"]), abs(centres["ff"] - centres["ff_hot"]))


def supply_drift_hz(pushing=PUSHING_HZ_PER_V):
    """Largest change over the supply range."""
    return max(abs(value) for value in pushing.values()) * (SUPPLY_HIGH_V - SUPPLY_LOW_V)


def shifted(dco, coarse_shift_hz=0.0):
    return Dco(dco.coarse_hz + coarse_shift_hz, dco.inter_hz, dco.fine_hz)


def whole_code_presets(dco, target_hz=TARGET_HZ):
    """Codes nearest the target with a whole fine code between 4 and 27, fine in 5.3."""
    candidates = ((abs(dco.frequency(coarse, inter, fine) - target_hz), (coarse, inter, fine))
                  for coarse in range(32) for inter in range(8) for fine in range(4, 28))
    coarse, inter, fine = min(candidates)[1]
    return coarse, inter, fine << 3


def monitor_span_cycles(constants):
    """Cycles from an error's start to the last sub-window end that a 1024-cycle sum can need."""
    return ((constants["MONITOR_SUBWINDOWS"] + 1) * constants["MONITOR_SUBWINDOW"]
            + MONITOR_LATENCY_CYCLES)


def held_error_run(dco, detector, constants, error, delay_cycles, watch_cycles, seed=1, walk_s=0.0):
    """Hold the codes on frequency, then put the DCO error fractions off and watch the monitor.

    The codes are held in preset mode, so the loop is open and the DCO runs exactly at its
    frequency. The error starts delay_cycles after the monitor's first full sum. Returns the
    cycles from the error's start to the flag (None if it never rose within watch_cycles), and
    whether the flag was already up before the error.
    """
    presets = whole_code_presets(dco)
    base_hz = TARGET_HZ - dco.frequency(presets[0], presets[1], presets[2] / 8)
    start = []

    def offset(time):
        return base_hz + (error * TARGET_HZ if start and time >= start[0] else 0.0)

    running = loop.preset_loop(dco, detector, presets, gear="tracking", offset_hz=offset, seed=seed,
                               walk_s=walk_s)
    running.run(monitor_span_cycles(constants) + delay_cycles)
    valid, early_flag, _ = running.monitor()
    start.append(running.time)
    for cycle in range(1, watch_cycles + 1):
        running.step()
        if running.monitor()[1]:
            return cycle, early_flag or not valid
    return None, early_flag or not valid


def monitor_flag_time(dco, detector, constants, errors=MONITOR_ERRORS, phases=MONITOR_PHASES, walk_s=0.0):
    """Worst time (us) from an error's start to the flag, over errors and sub-window phases.

    A run whose flag never rises counts as its whole watch time, twice the monitor's span, so a
    dead monitor gives a failing figure. Returns the worst, the worst for each error, and the
    number of runs flagged before their error.
    """
    watch = 2 * monitor_span_cycles(constants)
    step = constants["MONITOR_SUBWINDOW"] // phases
    worst_by_error, early = {}, 0
    for error in errors:
        times = []
        for phase in range(phases):
            cycles, flagged_early = held_error_run(dco, detector, constants, error, phase * step, watch,
                                                   seed=61 + phase, walk_s=walk_s)
            early += flagged_early
            times.append(watch if cycles is None else cycles)
        worst_by_error[error] = max(times) * loop.T_REF * 1e6
        print(f"monitor: {error * 100:+.2f}% error flags after {min(times) * loop.T_REF * 1e6:.2f} to "
              f"{worst_by_error[error]:.2f} us over {phases} phases", flush=True)
    return max(worst_by_error.values()), worst_by_error, early


def monitor_quiet_flags(dco, detector, constants, errors=MONITOR_QUIET_ERRORS, phases=MONITOR_QUIET_PHASES):
    """Runs in which an error inside the monitor's limit raised the flag, and the runs made."""
    watch = MONITOR_QUIET_SUBWINDOWS * constants["MONITOR_SUBWINDOW"]
    step = constants["MONITOR_SUBWINDOW"] // phases
    flagged, runs = 0, 0
    for error in errors:
        for phase in range(phases):
            cycles, flagged_early = held_error_run(dco, detector, constants, error, phase * step, watch,
                                                   seed=81 + phase)
            flagged += cycles is not None or flagged_early
            runs += 1
    return flagged, runs


def step_to_track(running, constants, limit=None):
    """Step until the logic reports the track state, at most limit edges; True if it got there."""
    for _ in range(limit or 4 * constants["FREQUENCY_WINDOW"]):
        running.step()
        if running.read(loop.STATUS) & 0x7 == constants["STATE_TRACK"]:
            return True
    return False


def watch_monitor(running, cycles):
    """Step the loop, counting every rise of the monitor flag, and keep every valid count read.

    A flag already up on the first edge counts as a rise.
    """
    flags, last_flag, counts = 0, False, []
    for _ in range(cycles):
        running.step()
        valid, flag, count = running.monitor()
        flags += flag and not last_flag
        last_flag = flag
        if valid:
            counts.append(count)
    return flags, counts


def monitor_false_flags(dco, detector, constants, walk_s, locked_us, seed=31):
    """Lock from reset, let the monitor's sum lie wholly in track, then count flags while locked."""
    running = loop.Loop(dco, detector, seed=seed, walk_s=walk_s)
    lock_us = running.lock_from_reset(confirm_us=5.0)
    step_to_track(running, constants)
    running.run(monitor_span_cycles(constants) + constants["MONITOR_SUBWINDOW"])
    tracking = bool(running.outputs.lock)
    losses = running.lock_losses
    flags, counts = watch_monitor(running, round(locked_us * 1e-6 / loop.T_REF))
    return {
        "flags": flags,
        "count_low": min(counts, default=0),
        "count_high": max(counts, default=0),
        "lock_us": lock_us,
        "held": tracking and running.lock_losses == losses and bool(running.outputs.lock),
    }


def listed_misses(path=PENDING):
    """Case keys that the pending list names as known misses, each with its reason."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(MISS_PREFIX):
            listed[key[len(MISS_PREFIX):]] = reason.strip()
    return listed


class Bench:
    """Cases, their checks and the printed result."""

    def __init__(self, constants, listed=None):
        self.constants = constants
        self.listed = dict(listed or {})
        self.cases = 0
        self.failures = 0
        self.misses = 0
        self.detector = Detector(THRESHOLD_S, NOISE_S)

    def cycles_us(self, cycles):
        return cycles * loop.T_REF * 1e6

    def case(self, name, checks, figure, key=None):
        """Print one case line from its (description, passed) checks.

        A case whose key the pending list names is a listed miss: its misses are printed and
        counted apart from the failures. Once such a case passes, it counts as a failure until
        its line leaves the list, so the list can't outlive the miss.
        """
        self.cases += 1
        missed = [text for text, passed in checks if not passed]
        listed = key in self.listed
        verdict = "MISS" if missed else "PASS"
        if listed and missed:
            verdict = "LISTED MISS"
            self.misses += 1
        elif listed:
            verdict = "PASS, but listed as a miss"
            self.failures += 1
        else:
            self.failures += len(missed)
        print(f"case {self.cases} {name}: {verdict}, {figure}", flush=True)
        for text in missed:
            print(f"    missed: {text}", flush=True)
        if listed:
            print(f"    listed in signoff/pending as {MISS_PREFIX}{key}: {self.listed[key]}", flush=True)

    def run_tracking(self, running, cycles_limit=None):
        """Step until the logic reports the track state and its tracking gear is running."""
        step_to_track(running, self.constants, cycles_limit)
        running.run(self.constants["FREQUENCY_WINDOW"] + self.constants["LOSS_WINDOW"])
        return self.state(running) == "STATE_TRACK"

    def state(self, running):
        code = running.read(loop.STATUS) & 0x7
        return next((name for name in STATES if self.constants[name] == code), f"state {code}")

    # Cases
    def cold_start(self):
        checks, figures = [], []
        for name, table in TABLES.items():
            dco = Dco.linear(*table)
            worst, times = loop.lock_time(dco, self.detector, phases=8)
            checks.append((f"{name}: lock within {LOCK_LIMIT_US:.0f} us (worst {worst:.1f} us)",
                           worst <= LOCK_LIMIT_US))
            figures.append(f"{name} {worst:.1f}")
        graded = graded_dco(TARGET_HZ, 14e6, 21e6, 3.6e6, 0.52e6)
        worst, _ = loop.lock_time(graded, self.detector, phases=8)
        checks.append((f"coarse 14 to 21 MHz: lock within {LOCK_LIMIT_US:.0f} us", worst <= LOCK_LIMIT_US))
        figures.append(f"coarse 14 to 21 MHz {worst:.1f}")
        self.case("cold start over the stated tables", checks,
                  "worst lock us: " + ", ".join(figures))

    def coarse_boundary(self):
        checks, figures = [], []
        inter_codes = 1 - self.constants["COARSE_SEARCH_INTER"]
        fine_codes = 16 - self.constants["COARSE_SEARCH_FINE"]
        for name, steps in (("nominal", NOMINAL), ("coarse 21", (21e6, 3.6e6, 0.52e6))):
            _, inter_step, fine_step = steps
            for side, offset in (("above", 0.2e6), ("below", -0.2e6)):
                # Put coarse 16's search point, not its centre code, next to the target
                centre = TARGET_HZ + offset + inter_codes * inter_step + fine_codes * fine_step
                dco = Dco.linear(centre, *steps)
                worst, _ = loop.lock_time(dco, self.detector, phases=4, seed=11)
                checks.append((f"{name}, boundary {side}: lock within {LOCK_LIMIT_US:.0f} us "
                               f"(worst {worst:.1f} us)", worst <= LOCK_LIMIT_US))
                figures.append(f"{name} {side} {worst:.1f}")
        self.case("coarse boundary just above and below the target", checks,
                  "worst lock us: " + ", ".join(figures))

    def range_short(self):
        constants = self.constants
        calibration = (constants["STARTUP_CYCLES"]
                       + 5 * (constants["SEARCH_SETTLE_CYCLES"] + constants["COARSE_WINDOW"])
                       + 3 * (constants["SEARCH_SETTLE_CYCLES"] + constants["INTER_WINDOW"])
                       + constants["DIVIDER_RESET_CYCLES"] + constants["ACQUIRE_TIMEOUT"])
        bound_us = self.cycles_us(2 * calibration + loop.RESET_EDGES)
        checks, figures = [], []
        nominal = Dco.linear(TARGET_HZ, *NOMINAL)
        top = nominal.frequency(31, 7, 31)
        bottom = nominal.frequency(0, 0, 0)
        for side, shift in (("top", TARGET_HZ - 20e6 - top), ("bottom", TARGET_HZ + 20e6 - bottom)):
            for seed in range(RANGE_SEEDS):
                running = loop.Loop(shifted(nominal, shift), self.detector, seed=5 + seed,
                                    dco_phase=seed / RANGE_SEEDS, divider_phase=11.0 * seed)
                release = running.reset_pulse()
                while not running.outputs.cal_fail and (running.time - release) * 1e6 < 2 * bound_us:
                    running.step()
                elapsed = (running.time - release) * 1e6
                status = running.read(loop.STATUS)
                label = f"range 20 MHz short at the {side}, seed {seed}"
                checks.append((f"{label}: cal_fail within {bound_us:.1f} us (at {elapsed:.1f} us)",
                               running.outputs.cal_fail and elapsed <= bound_us))
                checks.append((f"{label}: no lock with cal_fail",
                               not running.outputs.lock and status & loop.CAL_FAIL_BIT))
                ending = "" if running.outputs.cal_fail else " without cal_fail"
                figures.append(f"{side} {elapsed:.1f}{ending}")
        self.case("range 20 MHz short, calibration can't succeed", checks,
                  "cal_fail at us: " + ", ".join(figures) + f" (bound {bound_us:.1f})")

    def searched(self, codes):
        return any(self.constants[name] in codes for name in SEARCH_STATES)

    def watch(self, running, cycles, record, offset=None):
        """Step the loop, keeping the worst detector error, the states, the monitor flag and every code change.

        The status is read every STATUS_EDGES edges to save run time. The flag changes only at a
        monitor sub-window end and a search lasts longer than that, so neither can be missed.
        """
        codes = (running.outputs.coarse, running.outputs.inter)
        for cycle in range(cycles):
            error = running.step()
            record["worst_s"] = max(record["worst_s"], abs(error))
            if cycle % STATUS_EDGES == 0 or cycle == cycles - 1:
                status = running.read(loop.STATUS)
                record["states"].add(status & 0x7)
                record["flagged"] |= bool(status & loop.MONITOR_FLAG_BIT)
            moved = (running.outputs.coarse, running.outputs.inter)
            if moved != codes:
                drift = f", drift {offset(running.time) / 1e6:+.1f} MHz" if offset else ""
                record["handoffs"].append(f"{running.time * 1e6:.1f} us {codes} to {moved}, "
                                          f"fine {running.outputs.fine}{drift}")
                record["coarse_moves"] += moved[0] != codes[0]
                codes = moved

    def drift_run(self, dco, change_hz, seed):
        """Calibrate, then ramp the DCO by change_hz at a fraction of the tracking gear's largest ramp."""
        rate = DRIFT_RATE * dco.fine_step_hz * 2.0 ** -11 / loop.T_REF
        start = []

        def offset(time):
            if not start:
                return 0.0
            return float(np.sign(change_hz)) * min(abs(change_hz), rate * max(0.0, time - start[0]))

        running = loop.Loop(dco, self.detector, seed=seed, offset_hz=offset)
        figure = running.lock_from_reset(confirm_us=5.0)
        tracking = figure <= LOCK_LIMIT_US and self.run_tracking(running)
        start.append(running.time)
        losses = running.lock_losses
        phase, edge = running.phase, running.edge
        record = {"worst_s": 0.0, "states": set(), "flagged": False, "handoffs": [], "coarse_moves": 0}
        ramp_cycles = math.ceil(abs(change_hz) / rate / loop.T_REF)
        if tracking:
            self.watch(running, ramp_cycles + 2 * self.constants["FREQUENCY_WINDOW"], record, offset)
        record.update(tracking=tracking, losses=running.lock_losses - losses,
                      held=tracking and running.frequency_held(phase, edge),
                      locked=bool(running.outputs.lock), cal_fail=running.cal_fail_seen,
                      rate=rate, searched=self.searched(record["states"]))
        return record

    def drift_case(self, name, runs, least_coarse_moves):
        """One case of drift runs, each given as (label, table, change_hz, seed)."""
        checks, figures = [], []
        for label, table, change_hz, seed in runs:
            dco = binary_dco(TARGET_HZ, *DRIFT_TABLES[table])
            record = self.drift_run(dco, change_hz, seed)
            print(f"{name}, {label}: {len(record['handoffs'])} hand-offs", flush=True)
            for handoff in record["handoffs"]:
                print(f"    hand-off at {handoff}", flush=True)
            checks += [
                (f"{label}: locked and tracking before the drift", record["tracking"]),
                (f"{label}: {least_coarse_moves} or more coarse hand-offs ({record['coarse_moves']})",
                 record["coarse_moves"] >= least_coarse_moves),
                (f"{label}: no search", not record["searched"]),
                (f"{label}: no cal_fail", not record["cal_fail"]),
                (f"{label}: no monitor flag", not record["flagged"]),
                (f"{label}: no loss of lock ({record['losses']})", record["losses"] == 0),
                (f"{label}: no cycle slip", record["held"]),
                (f"{label}: locked at the end", record["locked"]),
            ]
            figures.append(f"{label} {change_hz / 1e6:+.1f} MHz at {record['rate'] * 1e-12:.4f} MHz/us, "
                           f"{record['coarse_moves']} coarse of {len(record['handoffs'])} hand-offs, "
                           f"phase within {record['worst_s'] * 1e12:.0f} ps")
        self.case(name, checks, "; ".join(figures))

    def temperature_drift(self):
        change = DRIFT_MARGIN * temperature_drift_hz()
        least = math.floor(change / DRIFT_TABLES["ss"][0]) - 1
        self.drift_case("temperature drift after calibration", [
            ("calibrated at -40 C, to 125 C", "ss", -change, 3),
            ("calibrated at 125 C, to -40 C", "ss", change, 4),
        ], least)

    def supply_drift(self):
        change = DRIFT_MARGIN * supply_drift_hz()
        least = math.floor(change / DRIFT_TABLES["tt"][0]) - 1
        self.drift_case("supply drift after calibration", [
            (f"calibrated at {SUPPLY_LOW_V:.2f} V, to {SUPPLY_HIGH_V:.2f} V", "tt", -change, 5),
            (f"calibrated at {SUPPLY_HIGH_V:.2f} V, to {SUPPLY_LOW_V:.2f} V", "tt", change, 6),
        ], least)

    def two_coarse_codes(self):
        change = TWO_CODES * DRIFT_TABLES["ff"][0]
        self.drift_case("drift across two coarse codes", [("widest fine span", "ff", -change, 8)], 2)

    def supply_steps(self):
        for size in SUPPLY_STEPS_V:
            self.supply_step(size)

    def supply_step(self, size):
        checks, figures = [], []
        pushing = max(PUSHING_HZ_PER_V.values(), key=abs)
        dco = binary_dco(TARGET_HZ, *DRIFT_TABLES["tt"])
        for sign in (1, -1):
            change = sign * size * pushing
            label = f"{sign * size * 1e3:+.0f} mV ({change / 1e6:+.1f} MHz)"
            step_at = []

            def offset(time, change=change, step_at=step_at):
                return change if step_at and time >= step_at[0] else 0.0

            running = loop.Loop(dco, self.detector, seed=7, offset_hz=offset)
            figure = running.lock_from_reset(confirm_us=5.0)
            tracking = figure <= LOCK_LIMIT_US and self.run_tracking(running)
            step_at.append(running.time)
            losses = running.lock_losses
            record = {"worst_s": 0.0, "states": set(), "flagged": False, "handoffs": [], "coarse_moves": 0}
            if tracking:
                self.watch(running, STEP_WATCH_CYCLES, record)
            print(f"supply step {label}: {len(record['handoffs'])} hand-offs", flush=True)
            for handoff in record["handoffs"]:
                print(f"    hand-off at {handoff}", flush=True)
            checks += [
                (f"{label}: tracking before the step", tracking),
                (f"{label}: no search", not self.searched(record["states"])),
                (f"{label}: no cal_fail", not running.cal_fail_seen),
                (f"{label}: no monitor flag", not record["flagged"]),
                (f"{label}: locked at the end", bool(running.outputs.lock)),
            ]
            figures.append(f"{label} {running.lock_losses - losses} lock drops, "
                           f"phase within {record['worst_s'] * 1e12:.0f} ps")
        self.case(f"{size * 1e3:.0f} mV supply steps in tracking at {pushing / 1e6:.0f} MHz/V", checks,
                  ", ".join(figures), key=f"supply_step_{size * 1e3:.0f}mv")

    def frequency_offset(self):
        bound_cycles = OFFSET_LOSS_CYCLES
        checks, figures = [], []
        table = Dco.linear(TARGET_HZ, *NOMINAL)
        for sign in (1, -1):
            step_at = []

            def offset(time, sign=sign, step_at=step_at):
                return sign * OFFSET_PERCENT / 100 * TARGET_HZ if step_at and time >= step_at[0] else 0.0

            running = loop.Loop(table, self.detector, seed=9, offset_hz=offset)
            figure = running.lock_from_reset(confirm_us=5.0)
            tracking = figure <= LOCK_LIMIT_US and self.run_tracking(running)
            step_at.append(running.time)
            losses = running.lock_losses
            cycles = 0
            while running.lock_losses == losses and cycles < 2 * bound_cycles:
                running.step()
                cycles += 1
            declared = running.lock_losses > losses
            checks.append((f"{sign * OFFSET_PERCENT:+.2f}%: tracking before the offset", tracking))
            checks.append((f"{sign * OFFSET_PERCENT:+.2f}%: loss of lock within {bound_cycles} cycles "
                           f"({cycles})", declared and cycles <= bound_cycles))
            figures.append(f"{sign * OFFSET_PERCENT:+.2f}% {self.cycles_us(cycles):.1f} us")
        self.case("0.43% offset in tracking declares loss of lock", checks,
                  "loss of lock after: " + ", ".join(figures))

    def phase_sweep(self):
        dco = Dco.linear(TARGET_HZ, *NOMINAL)
        worst, times = loop.lock_time(dco, self.detector, phases=SWEEP_PHASES, seed=21)
        checks = [(f"every phase locks within {LOCK_LIMIT_US:.0f} us", worst <= LOCK_LIMIT_US)]
        self.case("divider phase sweep from reset", checks,
                  f"{SWEEP_PHASES} phases, lock {min(times):.1f} to {worst:.1f} us")

    def gear_shifts(self):
        dco = Dco.linear(TARGET_HZ, 21e6, 3.5e6, 0.3e6)
        walk = loop.walk_coefficient(STRETCH_DBC, 1e6)
        losses, missed = 0, 0
        for seed in range(GEAR_SEEDS):
            running = loop.Loop(dco, self.detector, seed=100 + seed, walk_s=walk,
                                dco_phase=seed / GEAR_SEEDS, divider_phase=seed % 32)
            figure = running.lock_from_reset(confirm_us=5.0)
            tracking = figure <= LOCK_LIMIT_US and self.run_tracking(running)
            missed += not tracking
            losses += running.lock_losses
        checks = [(f"every seed reaches tracking ({GEAR_SEEDS - missed} of {GEAR_SEEDS})", missed == 0),
                  (f"no loss of lock at a gear shift ({losses})", losses == 0)]
        self.case("gear shifts over many seeds", checks,
                  f"{losses} losses of lock over {GEAR_SEEDS} seeds")

    def locked_run(self):
        dco = Dco.linear(TARGET_HZ, 14e6, 2.1e6, 0.3e6)
        walk = loop.walk_coefficient(STRETCH_DBC, 1e6)
        running = loop.Loop(dco, self.detector, seed=31, walk_s=walk)
        figure = running.lock_from_reset(confirm_us=5.0)
        tracking = figure <= LOCK_LIMIT_US and self.run_tracking(running)
        losses = running.lock_losses
        phase, edge = running.phase, running.edge
        flags, counts = watch_monitor(running, round(LOCKED_RUN_US * 1e-6 / loop.T_REF))
        target = self.constants["COUNTS_PER_CYCLE"] * self.constants["MONITOR_SUBWINDOW"] \
            * self.constants["MONITOR_SUBWINDOWS"]
        spread = sorted(set(counts)) or [0]
        checks = [("locked and tracking", tracking),
                  (f"no loss of lock over {LOCKED_RUN_US:.0f} us", running.lock_losses == losses),
                  ("no cycle slip", running.frequency_held(phase, edge)),
                  ("lock asserted at the end", bool(running.outputs.lock)),
                  ("no monitor flag", flags == 0),
                  (f"monitor count within {target} plus or minus 1 ({spread[0]} to {spread[-1]})",
                   bool(counts) and spread[0] >= target - 1 and spread[-1] <= target + 1)]
        self.case("locked run at the stretch phase noise", checks,
                  f"{running.lock_losses - losses} losses over {LOCKED_RUN_US:.0f} us at "
                  f"{STRETCH_DBC:.0f} dBc/Hz, slip {running.slip_cycles:+.3f} cycles, "
                  f"monitor count {spread[0]} to {spread[-1]}")

    def monitor_flag(self):
        dco = Dco.linear(TARGET_HZ, *NOMINAL)
        bound_us = monitor_span_cycles(self.constants) * loop.T_REF * 1e6
        worst, by_error, early = monitor_flag_time(dco, self.detector, self.constants)
        checks = [(f"{error * 100:+.1f}%: flag within {bound_us:.2f} us ({time:.2f} us)", time <= bound_us)
                  for error, time in by_error.items()]
        checks.append((f"no flag before the error ({early} runs flagged early)", early == 0))
        self.case("monitor flag over errors and sub-window phases", checks,
                  f"worst {worst:.2f} us against {bound_us:.2f} us, " + ", ".join(
                      f"{error * 100:+.1f}% {time:.2f}" for error, time in by_error.items()))

    def monitor_quiet(self):
        dco = Dco.linear(TARGET_HZ, *NOMINAL)
        flagged, runs = monitor_quiet_flags(dco, self.detector, self.constants)
        limits = " and ".join(f"{error * 100:+.2f}%" for error in MONITOR_QUIET_ERRORS)
        checks = [(f"no flag at {limits} ({flagged} of {runs} runs flagged)", flagged == 0)]
        self.case("monitor quiet inside its limit", checks,
                  f"{runs} runs of {MONITOR_QUIET_SUBWINDOWS} sub-windows, {flagged} flagged")

    def registers(self):
        constants = self.constants
        dco = Dco.linear(TARGET_HZ, *NOMINAL)
        running = loop.Loop(dco, self.detector, seed=41)
        running.reset_pulse()
        checks = []

        # Read reset values
        expected = {loop.CONTROL: loop.ENABLE, loop.PRESET_COARSE: constants["START_COARSE"],
                    loop.PRESET_INTER: constants["START_INTER"],
                    loop.PRESET_FINE: constants["START_FINE"] << 3,
                    14: 0, 15: 0}
        for addr, value in expected.items():
            read = running.read(addr)
            checks.append((f"register {addr} resets to {value} (read {read})", read == value))

        # Write and read back
        values = {loop.PRESET_COARSE: 0x15, loop.PRESET_INTER: 0x5, loop.PRESET_FINE: 0xA3,
                  4: 0xF1, 5: 0x04, 6: 0xF3, 7: 0x07, 8: 0x65, 9: 0x0B}
        for addr, value in values.items():
            running.write(addr, value)
            read = running.read(addr)
            checks.append((f"register {addr} reads back {value:#04x} (read {read:#04x})", read == value))

        # Hold codes at the presets, then follow a change
        running.write(loop.CONTROL, loop.control_word("acquisition", hold=True))
        running.run(4)
        codes = (running.read(loop.COARSE), running.read(loop.INTER))
        checks.append((f"hold puts the presets on the codes ({codes})",
                       codes == (0x15, 0x5) and (running.outputs.coarse, running.outputs.inter) == codes))
        running.write(loop.PRESET_COARSE, 9)
        running.step()
        checks.append((f"a preset written in hold reaches the code on the next edge "
                       f"({running.outputs.coarse})", running.outputs.coarse == 9))
        fine = running.read(loop.FINE)
        checks.append((f"fine read-back follows the code ({fine}, {running.outputs.fine})",
                       fine == running.outputs.fine))
        state = self.state(running)
        checks.append((f"status reads acquire in preset mode ({state})", state == "STATE_ACQUIRE"))
        self.case("register writes and reads", checks, f"{len(checks)} checks")

    def reset_in_search(self):
        constants = self.constants
        dco = Dco.linear(TARGET_HZ, *NOMINAL)
        running = loop.Loop(dco, self.detector, seed=51)
        running.reset_pulse()
        running.run(constants["STARTUP_CYCLES"] + 2 * constants["COARSE_WINDOW"] + 40)
        searching = self.state(running) == "STATE_COARSE"
        running.write(loop.PRESET_COARSE, 3)
        codes = (running.outputs.coarse, running.outputs.inter)
        running.logic.reset(0)
        reset_codes = running.logic.read()
        control = running.read(loop.CONTROL)
        preset = running.read(loop.PRESET_COARSE)
        running.run(loop.RESET_EDGES - 1)
        running.logic.reset(1)
        release = running.time
        start = (constants["START_COARSE"], constants["START_INTER"], constants["START_FINE"])
        locked = None
        while (running.time - release) * 1e6 < 2 * LOCK_LIMIT_US:
            running.step()
            if running.outputs.lock:
                locked = (running.time - release) * 1e6
                break
        checks = [
            ("in the coarse search when reset", searching),
            (f"codes return to {start} in reset", (reset_codes.coarse, reset_codes.inter, reset_codes.fine) == start),
            (f"control and presets reset ({control}, {preset})",
             control == loop.ENABLE and preset == constants["START_COARSE"]),
            (f"lock within {LOCK_LIMIT_US:.0f} us of the second release", locked is not None and locked <= LOCK_LIMIT_US),
            ("no cal_fail", not running.cal_fail_seen),
        ]
        self.case("reset in the middle of the coarse search", checks,
                  f"codes {codes} at reset, lock {locked if locked is None else round(locked, 1)} us after release")


def reset_test():
    """Run the Icarus reset test and return its unknown output and unsafe code counts."""
    result = subprocess.run(RESET_COMMAND, cwd=ROOT, capture_output=True, text=True)

    # Echo the test without its figure lines, which this bench prints once itself
    for line in result.stdout.splitlines():
        print("reset test: " + line.replace(" = ", " "), flush=True)
    figures = {}
    for name in ("unknown_outputs", "unsafe_codes"):
        found = re.findall(rf"^{name}\s*=\s*(\d+)\s*$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            break
        figures[name] = int(found[0])
    if result.returncode != 0 or len(figures) != 2:
        sys.stderr.write(result.stderr)
        raise RuntimeError(f"{' '.join(RESET_COMMAND)} failed or printed no unknown_outputs and unsafe_codes lines")
    return figures["unknown_outputs"], figures["unsafe_codes"]


def main():
    started = time.process_time()
    try:
        bench = Bench(package_constants(), listed_misses())
        loop.load_harness()
    except (loop.HarnessMissing, OSError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for run in (bench.cold_start, bench.coarse_boundary, bench.range_short, bench.temperature_drift,
                bench.supply_drift, bench.two_coarse_codes, bench.supply_steps, bench.frequency_offset, bench.phase_sweep, bench.gear_shifts,
                bench.locked_run, bench.monitor_flag, bench.monitor_quiet, bench.registers,
                bench.reset_in_search):
        run()

    try:
        unknown, unsafe = reset_test()
    except RuntimeError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    bench.case("unused register codes restart the search",
               [(f"every unused code put on a register returns to start-up and the search ({unsafe} misses)",
                 unsafe == 0)],
               "five unused codes of state, phase, plan and retune (reset test)")
    print(f"cpu {time.process_time() - started:.1f} s", flush=True)
    print(f"listed misses: {bench.misses} of {len(bench.listed)} listed cases")
    print(f"failures = {bench.failures}")
    print(f"cases = {bench.cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
