#!/usr/bin/env python3
"""Logic flow bench"""
import argparse
import bisect
import json
import math
import mmap
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.detector import Detector  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "fuslo_logic"
VARIANT = "base"
CORNERS = {"slow": "1.08 V, 125 C", "fast": "1.32 V, -40 C"}
POWER_CORNERS = {"typ": "1.20 V, 25 C", **CORNERS}
SLACK_LIMIT_NS = 1e3
AGREEMENT_NS = 2e-3
LOG_TAIL = 30

# Figures come from the flow's final metrics (logs/.../5_2_route.json and 6_report.json) and from
# reports/.../6_corners.json, which the final report's hook (flow/final_report.tcl) writes in the same session.
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
              "finish__design__instance__utilization", "finish__timing__setup__ws", "finish__timing__hold__ws")
POWER_GROUPS = ("total_w", "clock_w", "sequential_w", "combinational_w")

# Locked run
# The oscillator's banks are stated here, evenly stepped with 4.000 GHz at codes (16, 1, 16).
TARGET_HZ = loop.RATIO * loop.F_REF
BANK_STEPS_HZ = (17.86e6, 3.6e6, 0.52e6)
THRESHOLD_S = 11e-12
NOISE_S = 1e-12
WALK_DBC = -110.0
WALK_OFFSET_HZ = 1e6
SEED = 7
LOCK_LIMIT_US = 100.0

# Activity window
# The dump starts once lock has held SETTLE_US, well into the tracking gear, and lasts WINDOW_CYCLES
# reference cycles, four of the tracking gear's 1024-cycle frequency windows.
SETTLE_US = 4.0
WINDOW_CYCLES = 4096
GAIN_REGISTERS = range(loop.PRESET_FINE + 1, loop.STATUS)
INPUTS = ("rst_n", "ref_clk", "bb_up", "div8", "wr", "addr", "wdata")
OUTPUTS = ("coarse", "inter", "fine_th", "fine_integer", "div_rst", "lock", "cal_fail")

# Gate-level replay
# The replay runs LEAD_FS behind the record, so that the reset's fall comes after the inputs' first values.
FS = 1e15
LEAD_FS = 10_000_000
CHECK_AHEAD_FS = 10_000
EDGE_SHIFT = loop.T_REF / 4
MIN_ANNOTATED = 0.99
CROSSING = {"ref_clk": "the Gray synchroniser", "div8": "the Gray flip-flops"}
ROUNDING_NS = 1e-5
NETLIST_SCRIPT = ROOT / "flow" / "netlist.tcl"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
REPLAY_BENCH = ROOT / "flow" / "replay_bench.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
TRIPLE = re.compile(f"({NUMBER})::({NUMBER})")
IOPATH = re.compile(r"\(IOPATH (\(\w+ \S+\)|\S+) (\S+)")

# Power by group
# Flip-flops and clock gates keep the name of the module instance that holds them, as renamed for
# Icarus. A combinational cell goes to the modules of the flip-flops, clock gate enables and output
# ports that it feeds, and an output port goes to the module that drives it.
VCD_SCOPE = ("tb", "dut")
CLOCK_PORTS = ("ref_clk", "div8")
MODULES = {"control": "sequencer", "filter": "filter", "modulator": "modulator", "monitor": "frequency monitor",
           "bus": "registers", "counter": "div8 counter", "reset_sync": "reset synchroniser"}
PORT_MODULES = {"rdata": "registers", "coarse": "sequencer", "inter": "sequencer", "div_rst": "sequencer",
                "lock": "sequencer", "cal_fail": "sequencer", "fine_integer": "filter",
                "fine_th": "thermometer encoder"}
GATE_SUFFIX = "_gate_integrated_gate"
OTHER_CELLS = "cells without outputs"
TOTAL_TOLERANCE = 1e-3
VCD_BLOCK = 1 << 26


class ReportError(Exception):
    pass


def work_folder(override=None):
    if override:
        return Path(override).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} is {value!r}, not a finite number")
    return float(value)


def load_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from error


def read_metrics(path, keys):
    """The named figures of one metrics file."""
    metrics = load_json(path)
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return {key: number(metrics[key], f"{key} in {path}") for key in keys}


def read_corners(path):
    """Worst setup and hold slack at each Liberty corner."""
    report = load_json(path)
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no corner table")
    corners = {}
    for corner in CORNERS:
        entry = report.get(corner)
        if not isinstance(entry, dict):
            raise ReportError(f"{path} has no {corner} corner")
        figures = {}
        for key in ("setup_slack_ns", "hold_slack_ns"):
            if key not in entry:
                raise ReportError(f"{path} lacks {key} at the {corner} corner")
            figures[key] = number(entry[key], f"{key} at the {corner} corner in {path}")
            if abs(figures[key]) > SLACK_LIMIT_NS:
                raise ReportError(f"{key} at the {corner} corner is {figures[key]}, so no path is timed")
        corners[corner] = figures
    return corners


def read_power(path, vcd=None):
    """Power by group at each Liberty corner, and the pins that the VCD annotated."""
    report = load_json(path)
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no power table")
    activity = report.get("activity")
    if not isinstance(activity, dict):
        raise ReportError(f"{path} has no activity entry")
    if not isinstance(activity.get("vcd"), str):
        raise ReportError(f"{path} names no VCD")
    read = (Path(path).parent / activity["vcd"]).resolve()
    if vcd is not None and read != Path(vcd).resolve():
        raise ReportError(f"{path} read {read}, not {vcd}")
    if not read.is_file():
        raise ReportError(f"the VCD {read} is missing")
    annotated = number(activity.get("annotated_pins"), f"annotated_pins in {path}")
    pins = number(activity.get("pins"), f"pins in {path}")
    if pins <= 0 or annotated < MIN_ANNOTATED * pins:
        raise ReportError(f"the VCD annotated {annotated:.0f} of {pins:.0f} pins, "
                          f"fewer than {MIN_ANNOTATED:.0%}")

    corners = {}
    for corner in POWER_CORNERS:
        entry = report.get(corner)
        if not isinstance(entry, dict):
            raise ReportError(f"{path} has no {corner} corner")
        figures = {}
        for key in POWER_GROUPS:
            if key not in entry:
                raise ReportError(f"{path} lacks {key} at the {corner} corner")
            figures[key] = number(entry[key], f"{key} at the {corner} corner in {path}")
        if figures["total_w"] <= 0:
            raise ReportError(f"power at the {corner} corner is {figures['total_w']}")
        parts = figures["clock_w"] + figures["sequential_w"] + figures["combinational_w"]
        if abs(parts - figures["total_w"]) > 1e-3 * figures["total_w"]:
            raise ReportError(f"the groups at the {corner} corner add up to {parts:.4e} W, "
                              f"not the total {figures['total_w']:.4e} W")
        corners[corner] = figures
    return corners, {"vcd": str(read), "annotated": int(annotated), "pins": int(pins)}


def read_latency(path):
    """Clock latencies at the Gray crossing, in seconds, as the netlist script measured them.

    Gives each clock's mean latency over its pins, the difference of ref_clk's less div8's, and the
    spread: how far the difference of any pair of pins lies from that of the means.
    """
    report = load_json(path)
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no latency table")
    latencies, arrivals = {}, {}
    for clock, place in CROSSING.items():
        entry = report.get(clock)
        if not isinstance(entry, dict):
            raise ReportError(f"{path} has no {clock} entry")
        pins = entry.get("pins")
        if not isinstance(pins, dict) or not pins:
            raise ReportError(f"{path} lists no {clock} pin at {place}")
        arrivals[clock] = [number(value, f"the {clock} latency at {pin} in {path}") for pin, value in pins.items()]
        if min(arrivals[clock]) <= 0 or max(arrivals[clock]) >= loop.T_REF * 1e9:
            raise ReportError(f"the {clock} latency at {place} runs from {min(arrivals[clock])} to "
                              f"{max(arrivals[clock])} ns, so its clock is not propagated")
        latencies[clock] = number(entry.get("latency_ns"), f"latency_ns of {clock} in {path}")
        mean = sum(arrivals[clock]) / len(arrivals[clock])
        if abs(latencies[clock] - mean) > ROUNDING_NS:
            raise ReportError(f"the {clock} latency {latencies[clock]} ns is not the mean {mean:.6f} ns of its pins")

    # Check the difference and find the spread of the pairs
    difference = number(report.get("difference_ns"), f"difference_ns in {path}")
    if abs(difference - (latencies["ref_clk"] - latencies["div8"])) > ROUNDING_NS:
        raise ReportError(f"the latency difference {difference} ns is not ref_clk's less div8's")
    spread = max(abs(late - early - difference) for late in arrivals["ref_clk"] for early in arrivals["div8"])
    return {"ref_clk": latencies["ref_clk"] * 1e-9, "div8": latencies["div8"] * 1e-9,
            "difference": difference * 1e-9, "spread": spread * 1e-9}


def read_clock_activity(path):
    """The design's power with the SDC's clocks, and the activity of the clock pins before and after."""
    report = load_json(path)
    totals = report.get("sdc_clocks")
    if not isinstance(totals, dict):
        raise ReportError(f"{path} has no power with the SDC's clocks")
    before = {corner: number((totals.get(corner) or {}).get("total_w"), f"total_w with the SDC's clocks at {corner}")
              for corner in POWER_CORNERS}
    activity = {}
    for key in ("sdc_clock_activity", "clock_activity"):
        entry = report.get(key)
        if not isinstance(entry, dict) or not isinstance(entry.get("gates"), dict):
            raise ReportError(f"{path} has no {key}")
        pins = [(f"{clock} load", entry.get(clock, {}).get("load")) for clock in CLOCK_PORTS]
        for clock in CLOCK_PORTS:
            number(entry.get(clock, {}).get("period_ns"), f"the {clock} period in {key}")
        for gate, branch in entry["gates"].items():
            pins += [(f"{gate} {role}", (branch or {}).get(role)) for role in ("clock", "gated", "sink")]
        for label, pin in pins:
            if not isinstance(pin, dict) or not isinstance(pin.get("origin"), str):
                raise ReportError(f"{path} has no activity for the {label} in {key}")
            number(pin.get("frequency_mhz"), f"the {label} frequency in {key}")
            number(pin.get("duty"), f"the {label} duty in {key}")
        activity[key] = entry
    return before, activity["sdc_clock_activity"], activity["clock_activity"]


def clock_lines(power, before, sdc_activity, activity, shown=5):
    """The printed clock activity, before and after the replay's periods, and the power it gives."""
    lines = []
    for clock in CLOCK_PORTS:
        old, new = sdc_activity[clock], activity[clock]
        lines.append(f"clock activity: {clock} with the SDC's {old['period_ns']:.4f} ns runs its tree at "
                     f"{old['load']['frequency_mhz']:.3f} MHz ({old['load']['origin']}), with the replay's "
                     f"{new['period_ns']:.4f} ns at {new['load']['frequency_mhz']:.3f} MHz "
                     f"({new['load']['origin']}, {new['load']['pin']})")

    # Show the busiest and the quietest gated branches
    gates = sorted(activity["gates"], key=lambda gate: -activity["gates"][gate]["gated"]["frequency_mhz"])
    picked = gates[:shown - shown // 2] + gates[len(gates) - shown // 2:] if len(gates) > shown else gates
    for gate in picked:
        old, new = sdc_activity["gates"][gate], activity["gates"][gate]
        lines.append(f"gated branch {gate.removesuffix(GATE_SUFFIX)}: clock pin {old['clock']['frequency_mhz']:.3f} "
                     f"then {new['clock']['frequency_mhz']:.3f} MHz ({new['clock']['origin']}), gated clock "
                     f"{old['gated']['frequency_mhz']:.3f} then {new['gated']['frequency_mhz']:.3f} MHz, duty "
                     f"{new['gated']['duty']:.4f} ({new['gated']['origin']}), flip-flop {new['sink']['pin']} "
                     f"{new['sink']['frequency_mhz']:.3f} MHz ({new['sink']['origin']})")
    for corner in POWER_CORNERS:
        after = power[corner]["total_w"]
        lines.append(f"power at the {corner} corner with the SDC's clock periods {before[corner] * 1e3:.4f} mW, "
                     f"with the replay's {after * 1e3:.4f} mW ({(after - before[corner]) * 1e3:+.4f} mW)")
    return lines


def worst(corners, key):
    """The corner with the lowest value of key, and that value."""
    corner = min(corners, key=lambda name: corners[name][key])
    return corner, corners[corner][key]


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    final = read_metrics(logs / "6_report.json", FINAL_KEYS)
    corners = read_corners(reports / "6_corners.json")

    # Check the corner report against the flow's own worst slack
    for key, metric in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        _, value = worst(corners, key)
        if abs(value - final[metric]) > AGREEMENT_NS:
            raise ReportError(f"{key} {value:.4f} ns disagrees with the flow's {metric} {final[metric]:.4f} ns")
    return route, final, corners


def summary(route, final, corners):
    """The printed slack and routing lines, figures first."""
    lines = []
    for key, label in (("setup_slack_ns", "setup"), ("hold_slack_ns", "hold")):
        each = ", ".join(f"{corner} {values[key]:.4f} ns" for corner, values in corners.items())
        lines.append(f"{label} slack with the 5% derate: {each}")
    setup_corner, setup = worst(corners, "setup_slack_ns")
    hold_corner, hold = worst(corners, "hold_slack_ns")
    drc = int(route["detailedroute__route__drc_errors"])
    antenna = int(route["detailedroute__antenna__violating__nets"])
    lines.append(f"routing: {drc} DRC violations and {antenna} antenna nets left after detailed routing")

    lines.append(f"setup_slack_ns = {setup:.4f}")
    lines.append(f"hold_slack_ns = {hold:.4f}")
    lines.append(f"route_violations = {drc + antenna}")
    lines.append(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    lines.append(f"cells {int(final['finish__design__instance__count__stdcell'])}, "
                 f"area {final['finish__design__instance__area__stdcell']:.0f} um2, "
                 f"utilisation {final['finish__design__instance__utilization'] * 100:.1f}%")
    return lines


def power_summary(power, activity, window):
    """The printed power lines, figures first."""
    typical = power["typ"]
    lines = [f"power_mw = {typical['total_w'] * 1e3:.4f}"]
    for corner in CORNERS:
        lines.append(f"power_{corner}_mw = {power[corner]['total_w'] * 1e3:.4f}")
    for group in ("clock", "sequential", "combinational"):
        lines.append(f"power_{group}_mw = {typical[group + '_w'] * 1e3:.4f}")
    for corner, values in power.items():
        lines.append(f"power at the {corner} corner ({POWER_CORNERS[corner]}): total "
                     f"{values['total_w'] * 1e3:.4f} mW, clock tree {values['clock_w'] * 1e3:.4f} mW, "
                     f"sequential {values['sequential_w'] * 1e3:.4f} mW, "
                     f"combinational {values['combinational_w'] * 1e3:.4f} mW")
    lines.append(f"activity: the gate-level replay of the locked run from {window['start_us']:.3f} us to "
                 f"{window['stop_us']:.3f} us ({window['cycles']} reference cycles, lock held "
                 f"{window['held_us']:.1f} us before), {activity['annotated']} of {activity['pins']} pins "
                 f"annotated from the VCD")
    return lines


def sources(environment):
    """The RTL files that the flow's configuration takes from rtl/rtl.mk."""
    files = flow_variables(environment, ["VERILOG_FILES"])["VERILOG_FILES"]
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        raise ReportError(f"missing sources: {', '.join(missing)}")
    return [str(Path(name).resolve().relative_to(ROOT)) for name in files]


def flow_variables(environment, names):
    """Words of the flow's variables, as its make sees them."""
    command = ["make", "--no-print-directory", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, words = line.partition(":")
        if separator and name in names:
            values[name] = words.split()
    empty = [name for name in names if not values.get(name)]
    if result.returncode != 0 or empty:
        raise ReportError(f"the flow's configuration gave no {', '.join(empty) or 'variables'}: "
                          f"{result.stderr.strip()}")
    return values


def flow_command(work, cores):
    return ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]


def progress(line, started):
    """A short progress line for a line of the flow's log, or None."""
    text = line.strip()
    if text.startswith("Running ") and ", stage " in text:
        return f"flow: {time.monotonic() - started:6.0f} s, stage {text.split(', stage ', 1)[1]}"
    if text.startswith("Completing 100%") and "violations" in text:
        return f"flow: {time.monotonic() - started:6.0f} s, detailed routing {text.lower()}"
    if text.startswith("[ERROR") or text.startswith("Error"):
        return f"flow: {text}"
    return None


def flow_environment():
    """The environment without a calling make's flags, which the flow's make must not inherit."""
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def run_logged(command, log_path, environment, label, shown=None, cwd=ROOT):
    """Run a command with its output in a log, passing the lines that shown picks on as progress."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        for line in process.stdout:
            log.write(line)
            text = shown(line, started) if shown else None
            if text:
                print(text, flush=True)
        status = process.wait()
    if status != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-LOG_TAIL:]
        raise ReportError(f"{label} failed with status {status}; the end of {log_path}:\n" + "\n".join(tail))


def tagged(tag):
    """A progress filter that passes the lines starting with tag, with the seconds since the start."""
    def shown(line, started):
        if line.startswith(tag):
            return f"{line.strip()} ({time.monotonic() - started:.0f} s)"
        return None
    return shown


def run_flow(work, cores, environment):
    """Run the stock flow to the final report, logging to work/flow.log."""
    run_logged(flow_command(work, cores), work / "flow.log", environment, "flow", progress)


# Locked run
def oscillator():
    return Dco.linear(TARGET_HZ, *BANK_STEPS_HZ)


class Recorder:
    """Stands in for the loop's logic, keeping each input change and the outputs after each reference rise.

    Changes are (time, {input: level}) in the order the harness saw them. Inputs start at the
    harness's levels, with div8 where the loop has put it.
    """

    def __init__(self, running):
        self.running = running
        self.logic = running.logic
        self.levels = {name: 0 for name in INPUTS}
        self.levels["rst_n"] = 1
        self.levels["div8"] = running.div8_level
        self.start = dict(self.levels)
        self.changes = []
        self.edges = []
        running.logic = self

    def change(self, **levels):
        moved = {name: int(level) for name, level in levels.items() if self.levels[name] != int(level)}
        if moved:
            self.levels.update(moved)
            self.changes.append((self.running.event_time, moved))

    def reset(self, rst_n):
        self.logic.reset(rst_n)
        self.change(rst_n=rst_n)

    def bus(self, wr, addr, wdata):
        self.logic.bus(wr, addr, wdata)
        self.change(wr=wr, addr=addr & 0xF, wdata=wdata & 0xFF)

    def ref_clk(self, level, bb_up=0):
        self.logic.ref_clk(level, bb_up)
        self.change(bb_up=bb_up, ref_clk=level)
        if level:
            outputs = self.logic.read()
            self.edges.append((self.running.event_time, tuple(getattr(outputs, name) for name in OUTPUTS)))

    def div8(self, level):
        self.logic.div8(level)
        self.change(div8=level)

    def read(self):
        return self.logic.read()


def locked_run(harness=None):
    """Run the logic around the loop model from reset through lock and the activity window.

    Returns the recorder and the window's (start, stop) times and edge indices. Raises ReportError
    where the loop doesn't lock or loses lock.
    """
    detector = Detector(THRESHOLD_S, NOISE_S)
    walk = loop.walk_coefficient(WALK_DBC, WALK_OFFSET_HZ)
    running = loop.Loop(oscillator(), detector, seed=SEED, walk_s=walk, harness=harness)
    recorder = Recorder(running)
    release = running.reset_pulse()

    # Write the gains back at their reset values, so that the replay checks the bus too
    gains = {addr: running.read(addr) for addr in GAIN_REGISTERS}
    running.logic.bus(0, 0, 0)
    for addr, value in gains.items():
        running.write(addr, value)

    # Step to a lock held for the settling time
    locked_since = None
    while locked_since is None or running.time - locked_since < SETTLE_US * 1e-6:
        running.step()
        if running.outputs.cal_fail:
            raise ReportError(f"the locked run ended in cal_fail at {running.time * 1e6:.2f} us")
        if not running.outputs.lock:
            locked_since = None
        elif locked_since is None:
            locked_since = running.time
        if (running.time - release) * 1e6 > LOCK_LIMIT_US + SETTLE_US:
            raise ReportError(f"the locked run held no lock for {SETTLE_US} us within {LOCK_LIMIT_US} us of reset")

    # Run the activity window
    start, first = running.time, running.edge
    phase, losses = running.phase, running.lock_losses
    for _ in range(WINDOW_CYCLES):
        running.step()
        if not running.outputs.lock or running.outputs.cal_fail:
            raise ReportError(f"the locked run lost lock at {running.time * 1e6:.2f} us")
    if running.lock_losses != losses or not running.frequency_held(phase, first):
        raise ReportError(f"the locked run slipped {running.slip_cycles:.1f} DCO cycles in the window")
    window = {"start": start, "stop": running.time, "release": release, "locked": locked_since,
              "slip": running.slip_cycles}
    return recorder, window


def shift_edge_changes(changes, shift=EDGE_SHIFT):
    """Move each change that the harness made at a reference rise off the rise.

    The harness sets wr, addr and wdata at the rise, just before it, and clears them, releases
    rst_n and holds div8 just after it, all at the rise's own time, which a netlist with delays
    would race. A change made before the rise moves shift earlier and one made after moves shift
    later. Fails where a move would pass another change of the same input.
    """
    rises = {}
    for index, (when, levels) in enumerate(changes):
        if levels.get("ref_clk") == 1:
            rises[when] = index
    shifted = []
    for index, (when, levels) in enumerate(changes):
        rise = rises.get(when)
        if rise is None or rise == index:
            shifted.append((when, levels))
        elif "ref_clk" in levels:
            raise ReportError(f"ref_clk changes twice at {when * 1e6:.4f} us")
        else:
            shifted.append((when - shift if index < rise else when + shift, levels))

    # Check that no input's changes change order
    moved = sorted(range(len(shifted)), key=lambda index: shifted[index][0])
    for name in INPUTS:
        order = [index for index in moved if name in shifted[index][1]]
        if order != sorted(order):
            first = next(index for position, index in enumerate(order) if index != sorted(order)[position])
            raise ReportError(f"moving {name} off the rise at {changes[first][0] * 1e6:.4f} us passes "
                              f"another of its changes")
    return [shifted[index] for index in moved]


def delay_div8(changes, shift):
    """The changes in time order, with each change of div8 moved shift later."""
    moved = []
    for when, levels in changes:
        others = {name: level for name, level in levels.items() if name != "div8"}
        if others:
            moved.append((when, others))
        if "div8" in levels:
            moved.append((when + shift, {"div8": levels["div8"]}))
    return sorted(moved, key=lambda change: change[0])


def closest_approach(recorder, stop, shift=0.0, difference=0.0):
    """The replayed div8 rise nearest a reference rise at the Gray crossing, as (seconds, edge index).

    A div8 rise replayed shift late reaches the Gray flip-flops shift less the latency difference
    after it did in the RTL, measured against the reference rise at the synchroniser. The seconds
    are signed, positive for a div8 rise after the reference rise, and the edge index is that rise's.
    """
    rises = [when for when, _ in recorder.edges]
    nearest = None
    for when, levels in shift_edge_changes(recorder.changes):
        if levels.get("div8") != 1 or when + shift >= stop:
            continue
        arrival = when + shift - difference
        index = bisect.bisect_left(rises, arrival)
        for edge in (index - 1, index):
            if 0 <= edge < len(rises) and (nearest is None or abs(arrival - rises[edge]) < abs(nearest[0])):
                nearest = (arrival - rises[edge], edge)
    if nearest is None:
        raise ReportError("the record holds no div8 rise before its stop")
    return nearest


def femtoseconds(seconds):
    return LEAD_FS + round(seconds * FS)


def replay_lines(recorder, window, div8_shift=0.0):
    """The replay's event lines in time order, with div8 div8_shift late.

    i sets the inputs, c checks the outputs of one edge just before the next edge, d starts the
    dump and s stops the replay at the window's end.
    """
    stop = femtoseconds(window["stop"])
    entries = []
    levels = dict(recorder.start)
    entries.append((0, 2, "i 0 " + " ".join(str(levels[name]) for name in INPUTS)))
    by_time = {}
    for when, changed in delay_div8(shift_edge_changes(recorder.changes), div8_shift):
        if femtoseconds(when) < 0:
            raise ReportError(f"div8 moved {div8_shift * 1e9:+.3f} ns falls before the replay's start")
        by_time.setdefault(femtoseconds(when), []).append(changed)
    for moment in sorted(by_time):
        for changed in by_time[moment]:
            levels.update(changed)
        if moment < stop:
            entries.append((moment, 2, f"i {moment} " + " ".join(str(levels[name]) for name in INPUTS)))
    for index, (when, outputs) in enumerate(recorder.edges[:-1]):
        moment = femtoseconds(recorder.edges[index + 1][0]) - CHECK_AHEAD_FS
        if moment < stop:
            entries.append((moment, 0, f"c {moment} {index} " + " ".join(str(value) for value in outputs)))
    entries.append((femtoseconds(window["start"]), 3, f"d {femtoseconds(window['start'])}"))
    entries.append((stop, 1, f"s {stop}"))
    entries.sort(key=lambda entry: (entry[0], entry[1]))
    return [text for _, _, text in entries]


def vcd_span(path):
    """The first and last time of a VCD, in its own unit."""
    times = []
    with open(path, "rb") as vcd:
        for line in vcd:
            if line.startswith(b"#"):
                times.append(int(line[1:]))
                break
        vcd.seek(0, os.SEEK_END)
        vcd.seek(max(0, vcd.tell() - 4096))
        last = [line for line in vcd.read().splitlines() if line.startswith(b"#")]
    if not times or not last:
        raise ReportError(f"{path} holds no time")
    return times[0], int(last[-1][1:])


def vcd_clock_edges(path, names=CLOCK_PORTS, scope=VCD_SCOPE):
    """Rises and falls of each clock port over the dump, and the dump's span in seconds."""
    codes = {}
    stack = []
    timescale = []
    with open(path, "rb") as vcd:
        header = []
        for line in vcd:
            header.append(line.decode(errors="replace"))
            if line.startswith(b"$enddefinitions"):
                break
        else:
            raise ReportError(f"{path} has no end of definitions")
        start = vcd.tell()
    words = " ".join(header).split()
    for index, word in enumerate(words):
        if word == "$scope":
            stack.append(words[index + 2])
        elif word == "$upscope":
            stack.pop()
        elif word == "$var" and tuple(stack) == scope and words[index + 4] in names:
            codes.setdefault(words[index + 4], set()).add(words[index + 3].encode())
        elif word == "$timescale":
            timescale = words[index + 1:words.index("$end", index)]
    missing = [name for name in names if name not in codes]
    if missing:
        raise ReportError(f"{path} dumps no {', '.join(missing)} in {'.'.join(scope)}")
    match = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", "".join(timescale))
    if not match:
        raise ReportError(f"{path} has no timescale it can read: {' '.join(timescale)!r}")
    unit = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match.group(2)]

    # Skip the first values, which are no edges
    with open(path, "rb") as vcd, mmap.mmap(vcd.fileno(), 0, access=mmap.ACCESS_READ) as data:
        opening = data.find(b"$dumpvars", start)
        closing = data.find(b"$end", opening)
    if opening < 0 or closing < 0:
        raise ReportError(f"{path} has no first values")
    start = closing + len(b"$end")

    # Count each code's value lines in blocks, less those counted in the overlap before
    patterns = {(name, level): [b"\n" + level + code + b"\n" for code in codes[name]]
                for name in names for level in (b"0", b"1", b"x", b"z")}
    counts = dict.fromkeys(patterns, 0)
    overlap = max(len(pattern) for group in patterns.values() for pattern in group)
    with open(path, "rb") as vcd:
        vcd.seek(start)
        tail = b""
        while block := vcd.read(VCD_BLOCK):
            data = tail + block
            for key, group in patterns.items():
                counts[key] += sum(data.count(pattern) - tail.count(pattern) for pattern in group)
            tail = data[-overlap:]

    first, last = vcd_span(path)
    edges = {}
    for name in names:
        rises, falls = counts[(name, b"1")], counts[(name, b"0")]
        unknown = counts[(name, b"x")] + counts[(name, b"z")]
        if unknown or abs(rises - falls) > 1 or rises + falls < 2:
            raise ReportError(f"{name} in {path} has {rises} rises, {falls} falls and {unknown} unknown values")
        edges[name] = {"rises": rises, "falls": falls}
    return edges, (last - first) * unit


def replay_periods(edges, span):
    """Each clock's period from its edges, as OpenSTA takes a VCD pin's activity."""
    return {name: 2 * span / (count["rises"] + count["falls"]) for name, count in edges.items()}


# Power by group
def tokens(text):
    """Verilog tokens, escaped names without their backslash."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.findall(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|\S", text)


def net_name(words, index):
    """The net that starts at words[index], and the index after it."""
    word = words[index]
    name = word[1:] if word.startswith("\\") else word
    if index + 3 < len(words) and words[index + 1] == "[" and words[index + 3] == "]":
        return f"{name}[{words[index + 2]}]", index + 4
    return name, index + 1


def read_statement(statement, ports, instances, assigned):
    """Add one statement's ports, instance or assignment, or raise IndexError or ValueError."""
    if not statement or statement[0] in ("module", "wire"):
        return
    if statement[0] in ("input", "output", "inout"):
        bits = [None]
        index = 1
        if statement[1] == "[":
            high, low = int(statement[2]), int(statement[4])
            bits = range(min(high, low), max(high, low) + 1)
            index = 6
        for name in statement[index:]:
            if name != ",":
                for bit in bits:
                    ports[name.lstrip("\\") + ("" if bit is None else f"[{bit}]")] = statement[0]
        return
    if statement[0] == "assign":
        target, index = net_name(statement, 1)
        if statement[index] != "=":
            raise ValueError
        assigned[target], index = net_name(statement, index + 1)
        if index != len(statement):
            raise ValueError
        return

    # Read an instance's connections, leaving out constants and empty ones
    cell, name = statement[0], statement[1].lstrip("\\")
    pins = {}
    if statement[2] != "(":
        raise ValueError
    index = 3
    while statement[index] != ")":
        if statement[index] == ",":
            index += 1
            continue
        if statement[index] != "." or statement[index + 2] != "(":
            raise ValueError
        pin = statement[index + 1]
        index += 3
        if statement[index][0].isdigit():
            index += 1
        elif statement[index] != ")":
            pins[pin], index = net_name(statement, index)
        if statement[index] != ")":
            raise ValueError
        index += 1
    if index != len(statement) - 1 or name in instances:
        raise ValueError
    instances[name] = (cell, pins)


def read_netlist(path):
    """Port bits and instances of a flat structural netlist.

    Returns ({port bit: direction}, {instance: (cell, {pin: net})}, {net: net it is assigned from}).
    Constants and empty connections are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    words = tokens(path.read_text())
    ports, instances, assigned = {}, {}, {}
    statement = []
    for word in words:
        if word != ";":
            statement.append(word)
            continue
        while statement and statement[0] == "endmodule":
            statement.pop(0)
        try:
            read_statement(statement, ports, instances, assigned)
        except (IndexError, ValueError):
            raise ReportError(f"{path}: cannot read the statement {' '.join(statement[:8])}") from None
        statement = []
    if statement and statement != ["endmodule"]:
        raise ReportError(f"{path} ends inside a statement")
    if not instances:
        raise ReportError(f"{path} holds no instances")
    return ports, instances, assigned


def read_instance_power(path):
    """Corners, design totals, cells and each instance's power from the power script."""
    report = load_json(path)
    for key in ("corners", "design", "cells", "instances"):
        if key not in report:
            raise ReportError(f"{path} lacks {key}")
    corners = report["corners"]
    for name, entry in report["instances"].items():
        if entry.get("cell") not in report["cells"]:
            raise ReportError(f"{path} gives {name} the unlisted cell {entry.get('cell')!r}")
        for corner in corners:
            values = entry.get("power_w", {}).get(corner)
            if not isinstance(values, list) or len(values) != 3:
                raise ReportError(f"{path} has no power for {name} at the {corner} corner")
            entry["power_w"][corner] = [number(value, f"power of {name} at {corner}") for value in values]
    for corner in corners:
        entry = report["design"].get(corner)
        if not isinstance(entry, dict):
            raise ReportError(f"{path} has no design power at the {corner} corner")
        for key in POWER_GROUPS:
            number(entry.get(key), f"{key} at the {corner} corner in {path}")
    return report


def module_of(name):
    """The module that an instance's name places it in, or None."""
    for prefix, module in MODULES.items():
        if name.startswith(prefix + "_"):
            return module
    return None


class Connectivity:
    """Drivers and loads of a netlist's nets, with each instance's role."""

    def __init__(self, netlist, table):
        ports, self.instances, assigned = netlist
        cells = table["cells"]
        self.cells = cells

        # Join each assigned net to its source
        def root(net):
            seen = set()
            while net in assigned:
                if net in seen:
                    raise ReportError(f"the netlist's assignments loop through {net}")
                seen.add(net)
                net = assigned[net]
            return net

        self.driver, self.loads, self.port_loads = {}, {}, {}
        for port, direction in ports.items():
            net = root(port)
            if direction == "input":
                self.driver[net] = ("port", port)
            else:
                self.port_loads.setdefault(net, []).append(port)
        self.role = {}
        for name, (cell, pins) in self.instances.items():
            if cell not in cells:
                raise ReportError(f"the netlist's instance {name} is a {cell}, which the power table does not list")
            outputs = cells[cell]["outputs"]
            for pin, net in pins.items():
                net = root(net)
                pins[pin] = net
                if pin in outputs:
                    if net in self.driver:
                        raise ReportError(f"the net {net} has two drivers")
                    self.driver[net] = (name, pin)
                else:
                    self.loads.setdefault(net, []).append((name, pin))
            kind = cells[cell]["kind"]
            if kind == "sequential":
                self.role[name] = "flip-flop"
            elif kind == "clock_gate":
                self.role[name] = "clock gate"
            elif not outputs:
                self.role[name] = "other"
            elif table["instances"][name]["clock"]:
                self.role[name] = "clock buffer"
            else:
                self.role[name] = "gate"

    def outputs(self, name):
        cell, pins = self.instances[name]
        return [pins[pin] for pin in self.cells[cell]["outputs"] if pin in pins]

    def inputs(self, name):
        cell, pins = self.instances[name]
        return [net for pin, net in pins.items() if pin not in self.cells[cell]["outputs"]]

    def clock_source(self, name):
        """The clock port or clock tree instance that drives an instance's clock."""
        sources = set()
        for net in self.inputs(name):
            driver, pin = self.driver.get(net, (None, None))
            if driver == "port" and pin in CLOCK_PORTS:
                sources.add(pin)
            elif driver not in (None, "port") and self.role[driver] in ("clock gate", "clock buffer"):
                sources.add(driver)
        if len(sources) != 1:
            raise ReportError(f"{name} has {len(sources)} clock sources, not one")
        return sources.pop()

    def clock_root(self, name, roots):
        """The clock port or clock gate at the head of the branch that clocks an instance."""
        chain = []
        while True:
            source = self.clock_source(name)
            if source in CLOCK_PORTS or self.role[source] == "clock gate":
                root = source
                break
            if source in roots:
                root = roots[source]
                break
            if source in chain:
                raise ReportError(f"the clock tree loops through {source}")
            chain.append(source)
            name = source
        for buffer in chain:
            roots[buffer] = root
        return root

    def endpoints(self, name):
        """Modules of the flip-flops, clock gates and output ports that a gate's outputs reach."""
        direct, following = set(), set()
        for net in self.outputs(name):
            for port in self.port_loads.get(net, []):
                base = port.split("[")[0]
                if base not in PORT_MODULES:
                    raise ReportError(f"the output port {port} belongs to no module")
                direct.add(PORT_MODULES[base])
            for load, _ in self.loads.get(net, []):
                role = self.role[load]
                if role in ("flip-flop", "clock gate"):
                    direct.add(self.module(load))
                elif role == "gate":
                    following.add(load)
                elif role == "clock buffer":
                    raise ReportError(f"the gate {name} drives the clock buffer {load}")
        return direct, following

    def module(self, name):
        module = module_of(name)
        if module is None:
            raise ReportError(f"the {self.role[name]} {name} belongs to no module")
        return module


def fanout_modules(connectivity):
    """The modules that each gate's fan-out reaches, walked through the gates after it."""
    reached = {}
    gates = [name for name, role in connectivity.role.items() if role == "gate"]
    for start in gates:
        if start in reached:
            continue
        stack, open_gates, found = [start], set(), {}
        while stack:
            name = stack[-1]
            if name in reached:
                stack.pop()
                continue
            if name not in found:
                found[name] = connectivity.endpoints(name)
                open_gates.add(name)
                for following in found[name][1]:
                    if following in open_gates:
                        raise ReportError(f"the gates loop through {following}")
                    if following not in reached:
                        stack.append(following)
                continue
            direct, following = found.pop(name)
            modules = set(direct)
            for after in following:
                modules |= reached[after]
            reached[name] = frozenset(modules)
            open_gates.discard(name)
            stack.pop()
    unloaded = sorted(name for name in gates if not reached[name])
    if unloaded:
        raise ReportError(f"{len(unloaded)} gates reach no flip-flop, clock gate or output port, first {unloaded[0]}")
    return reached


def group_power(netlist, table):
    """Power by group at each corner, checked against the design's total.

    Flip-flops go to their modules, gates to the modules their fan-out reaches, in equal shares
    where it reaches several, and clock buffers to the branch of the clock port or clock gate that
    drives them. Instances that the netlist leaves out must be cells without signal pins.
    """
    instances = table["instances"]
    cells = table["cells"]
    listed = netlist[1]
    missing = sorted(name for name in instances if name not in listed
                     and (cells[instances[name]["cell"]]["inputs"] or cells[instances[name]["cell"]]["outputs"]))
    if missing:
        raise ReportError(f"{len(missing)} instances with signal pins are missing from the netlist, first {missing[0]}")
    unpowered = sorted(name for name in listed if name not in instances)
    if unpowered:
        raise ReportError(f"{len(unpowered)} instances of the netlist have no power, first {unpowered[0]}")
    connectivity = Connectivity(netlist, table)
    reached = fanout_modules(connectivity)

    # Place each instance in its groups with its share
    roots = {}
    shares = {}
    branches = {}
    for name, entry in instances.items():
        role = connectivity.role.get(name, "other")
        if role == "flip-flop":
            shares[name] = [(connectivity.module(name), "flip_flops", 1.0)]
            root = connectivity.clock_root(name, roots)
            branches.setdefault(root, []).append(name)
        elif role == "clock gate":
            shares[name] = [("clock gates", "clock", 1.0)]
            connectivity.clock_source(name)
        elif role == "clock buffer":
            root = connectivity.clock_root(name, roots)
            shares[name] = [(root, "clock", 1.0)]
        elif role == "gate":
            modules = sorted(reached[name])
            shares[name] = [(module, "gates", 1.0 / len(modules)) for module in modules]
        else:
            shares[name] = [(OTHER_CELLS, "other", 1.0)]

    # Order the groups: modules, clock gates, then the trees by clock port and gate
    gates = sorted(name for name, role in connectivity.role.items() if role == "clock gate")
    order = list(MODULES.values()) + [module for module in PORT_MODULES.values() if module not in MODULES.values()]
    order = list(dict.fromkeys(order)) + ["clock gates", "ref_clk"] + gates + ["div8", OTHER_CELLS]

    # Label the trees with the flip-flops they clock
    def sinks(root):
        count = len(branches.get(root, []))
        return f"{count} flip-flop{'' if count == 1 else 's'}"

    labels = {name: f"{name.removesuffix(GATE_SUFFIX)} branch, {sinks(name)}" for name in gates}
    labels.update({"ref_clk": f"ref_clk root tree, {sinks('ref_clk')}", "div8": f"div8 tree, {sinks('div8')}",
                   OTHER_CELLS: f"{OTHER_CELLS}, {sum(1 for placed in shares.values() if placed[0][1] == 'other')}"})
    modules = {name: connectivity.module(name) for name in gates}

    groups = {}
    for corner in table["corners"]:
        rows = {group: {"group": labels.get(group, group), "flip_flops": 0, "gates": 0.0, "buffers": 0,
                        "flip_flops_w": 0.0, "gates_w": 0.0, "clock_w": 0.0} for group in order}
        for name, placed in shares.items():
            power = sum(instances[name]["power_w"][corner])
            for group, column, share in placed:
                row = rows[group]
                row[("gates" if column == "other" else column) + "_w"] += share * power
                if column == "flip_flops":
                    row["flip_flops"] += 1
                elif column == "gates":
                    row["gates"] += share
                elif column == "clock":
                    row["buffers"] += 1
        for row in rows.values():
            row["total_w"] = row["flip_flops_w"] + row["gates_w"] + row["clock_w"]
        kept = [row for group, row in rows.items()
                if row["total_w"] or row["flip_flops"] or row["gates"] or row["buffers"] or group in MODULES.values()]

        # Check the groups against the design's total and OpenSTA's own groups
        design = table["design"][corner]
        total = sum(row["total_w"] for row in kept)
        if abs(total - design["total_w"]) > TOTAL_TOLERANCE * design["total_w"]:
            raise ReportError(f"the groups at the {corner} corner add up to {total:.6e} W, "
                              f"not the design's {design['total_w']:.6e} W")
        by_kind = {"clock_w": 0.0, "sequential_w": 0.0, "combinational_w": 0.0}
        for name, entry in instances.items():
            kind = cells[entry["cell"]]["kind"]
            key = "clock_w" if entry["clock"] else "sequential_w" if kind != "combinational" else "combinational_w"
            by_kind[key] += sum(entry["power_w"][corner])
        for key, value in by_kind.items():
            if abs(value - design[key]) > TOTAL_TOLERANCE * design["total_w"]:
                raise ReportError(f"the instances' {key} at the {corner} corner add up to {value:.6e} W, "
                                  f"not OpenSTA's {design[key]:.6e} W")

        # Total each module's clock gates with their branches
        clock = {}
        for gate in gates:
            entry = clock.setdefault(modules[gate], {"clock_gates": 0, "clock_w": 0.0})
            entry["clock_gates"] += 1
            entry["clock_w"] += sum(instances[gate]["power_w"][corner]) + rows[gate]["clock_w"]
        groups[corner] = {"rows": kept, "total_w": total, "design_total_w": design["total_w"], "module_clock": clock}

    shared = sum(1 for name, reach in reached.items() if len(reach) > 1)
    return {"corners": groups, "shared_gates": shared, "gates": len(reached)}


def group_lines(groups):
    """The printed table of power by group at each corner."""
    lines = [f"power by group: {groups['shared_gates']} of {groups['gates']} gates feed more than one module, "
             f"each module taking an equal share"]
    columns = ("flip_flops_w", "gates_w", "clock_w", "total_w")
    for corner, entry in groups["corners"].items():
        rows = entry["rows"]
        lines.append(f"power by group at the {corner} corner ({POWER_CORNERS[corner]}), counts and mW:")
        lines.append(f"  {'group':<62} {'flip-flops':>10} {'gates':>7} {'clock':>5}   "
                     f"{'flip-flops':>10} {'gates':>7} {'clock':>7} {'total':>7}")
        total = {"group": f"total, against {entry['design_total_w'] * 1e3:.4f} mW for the design",
                 "flip_flops": sum(row["flip_flops"] for row in rows), "gates": sum(row["gates"] for row in rows),
                 "buffers": sum(row["buffers"] for row in rows)}
        total.update({key: sum(row[key] for row in rows) for key in columns})
        for row in rows + [total]:
            lines.append(f"  {row['group']:<62} {row['flip_flops']:>10} {row['gates']:>7.1f} {row['buffers']:>5}   "
                         f"{row['flip_flops_w'] * 1e3:>10.4f} {row['gates_w'] * 1e3:>7.4f} "
                         f"{row['clock_w'] * 1e3:>7.4f} {row['total_w'] * 1e3:>7.4f}")
        each = ", ".join(f"{module} {entry['clock_w'] * 1e3:.4f} mW ({entry['clock_gates']})"
                         for module, entry in entry["module_clock"].items())
        lines.append(f"clock gates with their branches by module at the {corner} corner: {each}")
    return lines


# Gate-level replay
def rewrite_sdf(text):
    """The SDF as Icarus reads it.

    Icarus takes the middle value of a triple, which OpenSTA leaves empty, so each (min::max)
    becomes (min:min:max). Icarus ignores conditional delays and rejects a condition written with
    a single &, so each COND entry is left out. An arc with conditional delays alone would then
    have none, so it fails.
    """
    lines = iter(text.splitlines())
    kept = []
    plain, conditional = {}, {}
    instance = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("(INSTANCE"):
            instance = stripped
        elif stripped.startswith("(COND"):
            path = next(lines, "").strip()
            arc = IOPATH.match(path)
            if not arc or not path.endswith("))"):
                raise ReportError(f"a condition in {instance} has no path on the line after it")
            conditional.setdefault(instance, set()).add(arc.groups())
            continue
        elif stripped.startswith("(IOPATH"):
            plain.setdefault(instance, set()).add(IOPATH.match(stripped).groups())
        kept.append(line)

    # Check that every conditional arc keeps a plain delay
    for instance, arcs in conditional.items():
        missing = sorted(arcs - plain.get(instance, set()))
        if missing:
            raise ReportError(f"{instance} has only conditional delays from {missing[0][0]} to {missing[0][1]}")
    return TRIPLE.sub(lambda match: f"{match.group(1)}:{match.group(1)}:{match.group(2)}", "\n".join(kept) + "\n")


def read_replay(text):
    """Edges checked and mismatches from the replay's output."""
    mismatches = [line for line in text.splitlines() if line.startswith("replay: mismatch")]
    done = re.findall(r"^replay: checked (\d+) edges, (\d+) mismatches$", text, re.MULTILINE)
    if not done:
        raise ReportError("the replay did not finish")
    checked, failed = (int(value) for value in done[-1])
    if failed or mismatches:
        first = mismatches[0] if mismatches else f"{failed} mismatches"
        raise ReportError(f"the netlist disagrees with the RTL over {failed} of {checked} edges, first {first}")
    if checked == 0:
        raise ReportError("the replay checked no edge")
    return checked


class Steps:
    """CPU and wall time of each step, printed as it ends."""

    def __init__(self):
        self.times = []

    def run(self, name, action, *arguments):
        wall = time.monotonic()
        before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        try:
            return action(*arguments)
        finally:
            after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
            cpu = sum(end.ru_utime - begin.ru_utime + end.ru_stime - begin.ru_stime
                      for begin, end in zip(before, after))
            wall = time.monotonic() - wall
            self.times.append((name, cpu, wall))
            print(f"{name}: cpu {cpu:.0f} s, wall {wall:.0f} s", flush=True)


def build_harness(work, environment):
    """Verilate the current RTL into a harness of the bench's own."""
    command = ["make", "--no-print-directory", "harness", f"HARNESS_BUILD={work}"]
    run_logged(command, work / "harness.log", environment, "harness build")
    return work / "harness" / "libfuslo_harness.so"


def record(harness):
    recorder, window = locked_run(harness)
    print(f"locked run: released at {window['release'] * 1e6:.3f} us, lock from {window['locked'] * 1e6:.3f} us, "
          f"window {window['start'] * 1e6:.3f} to {window['stop'] * 1e6:.3f} us, slip "
          f"{window['slip']:+.3f} DCO cycles, {len(recorder.changes)} input changes, "
          f"{len(recorder.edges)} edges", flush=True)
    return recorder, window


def write_netlist(work, folder, variables, environment):
    """Rename, then write the simulation netlist, the SDF at typical and the pins to dump."""
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    environment = dict(environment, FUSLO_RESULTS=str(results), FUSLO_OUT=str(folder),
                       FUSLO_TYP_LIB=" ".join(variables["TYP_LIB_FILES"]))
    run_logged(["openroad", "-no_init", "-exit", str(NETLIST_SCRIPT)], folder / "netlist.log", environment,
               "netlist", tagged("netlist:"))
    sdf = folder / "fuslo_logic.sdf"
    if not sdf.is_file():
        raise ReportError(f"{sdf} is missing")
    sdf.write_text(rewrite_sdf(sdf.read_text()))


def write_events(folder, recorder, window):
    """Write the replay's events with div8 moved by the netlist's latency difference at the Gray crossing.

    Returns the replay's margin, the closest approach of a div8 rise to a reference rise.
    """
    latency = read_latency(folder / "latency.json")
    shift = latency["difference"]
    lines = replay_lines(recorder, window, shift)
    (folder / "replay_events.txt").write_text("\n".join(lines) + "\n")
    approach, edge = closest_approach(recorder, window["stop"], shift, latency["difference"])
    print(f"replay: div8 shifted by {shift * 1e9:+.3f} ns (ref_clk {latency['ref_clk'] * 1e9:.3f} ns at "
          f"{CROSSING['ref_clk']}, div8 {latency['div8'] * 1e9:.3f} ns at {CROSSING['div8']}, pins within "
          f"{latency['spread'] * 1e9:.3f} ns), closest div8 rise {abs(approach) * 1e9:.4f} ns "
          f"{'after' if approach > 0 else 'before'} a reference rise at edge {edge}", flush=True)
    return abs(approach)


def replay(folder, environment, window):
    """Compile the replay bench with the netlist and the kit's cells, then run it."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    compiled = folder / "replay.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(compiled), f"-I{folder}",
               f'-DEVENTS="{folder / "replay_events.txt"}"', f'-DSDF="{folder / "fuslo_logic.sdf"}"',
               f'-DVCD="{folder / "activity.vcd"}"', str(REPLAY_BENCH), str(folder / "fuslo_logic.v")]
    command += [str(models / name) for name in CELL_MODELS]
    run_logged(command, folder / "compile.log", environment, "replay compile")

    run_logged(["vvp", "-n", str(compiled)], folder / "replay.log", environment, "replay", tagged("replay:"))
    text = (folder / "replay.log").read_text(errors="replace")
    warnings = [line for line in text.splitlines() if "SDF WARNING" in line or "SDF ERROR" in line]
    other = [line for line in warnings if "TIMINGCHECK" not in line]
    if other:
        raise ReportError(f"the SDF annotation gave {len(other)} warnings beyond timing checks, first: {other[0]}")
    checked = read_replay(text)

    # Check that the dump spans the window
    span = vcd_span(folder / "activity.vcd")
    wanted = (femtoseconds(window["start"]), femtoseconds(window["stop"]))
    if span != wanted:
        raise ReportError(f"the VCD spans {span[0]} to {span[1]} fs, not the window's {wanted[0]} to {wanted[1]} fs")
    return checked


def clock_periods(folder):
    """Each clock's period from its edges in the replay's dump."""
    edges, span = vcd_clock_edges(folder / "activity.vcd")
    periods = replay_periods(edges, span)
    for name, count in edges.items():
        print(f"clock edges: {name} rises {count['rises']} and falls {count['falls']} times in "
              f"{span * 1e6:.3f} us, a period of {periods[name] * 1e9:.5f} ns", flush=True)
    return periods


def estimate_power(work, folder, variables, environment, periods):
    """Power at each Liberty corner with the replay's activity and clock periods."""
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    environment = dict(environment, FUSLO_RESULTS=str(results), FUSLO_OUT=str(folder),
                       FUSLO_VCD=str(folder / "activity.vcd"),
                       FUSLO_CLOCK_PERIODS=" ".join(f"{name} {period * 1e9:.6f}" for name, period in periods.items()))
    for corner in POWER_CORNERS:
        environment[f"FUSLO_{corner.upper()}_LIB"] = " ".join(variables[f"{corner.upper()}_LIB_FILES"])
    run_logged(["openroad", "-no_init", "-exit", str(POWER_SCRIPT)], folder / "power.log", environment, "power",
               tagged("power:"))
    return read_power(folder / "power.json", folder / "activity.vcd")


def power_groups(folder):
    """Power by group from the netlist and each instance's power, written to power_groups.json."""
    groups = group_power(read_netlist(folder / "fuslo_logic.v"), read_instance_power(folder / "instance_power.json"))
    (folder / "power_groups.json").write_text(json.dumps(groups, indent=1) + "\n")
    return groups


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the logic through the stock OpenROAD flow.")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--reuse", action="store_true",
                        help="for design work only, never in a sign-off run: keep the finished flow in --work "
                             "and go straight to the harness, locked run, netlist, replay and power. The "
                             "harness is built from this checkout's RTL, which must be the RTL of that flow.")
    options = parser.parse_args(arguments)
    if options.reuse and (not options.work or os.environ.get("SIGNOFF_DIR")):
        parser.error("--reuse needs --work and is not for a sign-off run")
    cores = os.environ.get("NUM_CORES", "2")
    work = work_folder(options.work)

    # Start from an empty work folder, or from the finished flow's
    # A reused flow keeps its results but loses its harness and replay, since a harness from another
    # RTL could look newer than this checkout's sources.
    if options.reuse:
        for step in ("harness", "power"):
            shutil.rmtree(work / step, ignore_errors=True)
    else:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
    print(f"flow: {PLATFORM}, {DESIGN}, {cores} cores, work folder {work}", flush=True)
    environment = flow_environment()
    steps = Steps()
    try:
        files = sources(environment)
        print(f"flow: sources from rtl/rtl.mk: {' '.join(files)}", flush=True)
        if options.reuse:
            print(f"flow: reusing the finished flow in {work}; the harness takes the RTL of {ROOT}", flush=True)
        else:
            steps.run("flow", run_flow, work, cores, environment)
        results = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in summary(*results):
        print(line, flush=True)

    # Power with the activity of a locked run
    folder = work / "power"
    folder.mkdir()
    try:
        variables = flow_variables(environment, [f"{corner.upper()}_LIB_FILES" for corner in POWER_CORNERS])
        harness = steps.run("harness", build_harness, work, environment)
        recorder, window = steps.run("locked run", record, harness)
        steps.run("netlist", write_netlist, work, folder, variables, environment)
        margin = write_events(folder, recorder, window)
        checked = steps.run("replay", replay, folder, environment, window)
        print(f"replay: the netlist matched the RTL's outputs at {checked} edges", flush=True)
        print(f"replay_margin_ns = {margin * 1e9:.4f}", flush=True)
        periods = steps.run("clock edges", clock_periods, folder)
        power, activity = steps.run("power", estimate_power, work, folder, variables, environment, periods)
        before, sdc_activity, clock_activity = read_clock_activity(folder / "power.json")
        groups = steps.run("power groups", power_groups, folder)
    except (ReportError, loop.HarnessMissing, loop.LogicError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    window = {"start_us": window["start"] * 1e6, "stop_us": window["stop"] * 1e6, "cycles": WINDOW_CYCLES,
              "held_us": (window["start"] - window["locked"]) * 1e6}
    for line in power_summary(power, activity, window):
        print(line, flush=True)
    for line in clock_lines(power, before, sdc_activity, clock_activity) + group_lines(groups):
        print(line, flush=True)
    cpu = sum(step[1] for step in steps.times)
    wall = sum(step[2] for step in steps.times)
    print(f"steps: cpu {cpu:.0f} s, wall {wall:.0f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
