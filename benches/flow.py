#!/usr/bin/env python3
"""Logic flow bench"""
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "fuslo_logic"
VARIANT = "base"
CORNERS = {"slow": "1.08 V, 125 C", "fast": "1.32 V, -40 C"}
SLACK_LIMIT_NS = 1e3
AGREEMENT_NS = 2e-3
LOG_TAIL = 30

# Figures come from the flow's final metrics (logs/.../5_2_route.json and 6_report.json) and from
# reports/.../6_corners.json, which the final report's hook (flow/final_report.tcl) writes in the same session.
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
              "finish__design__instance__utilization", "finish__timing__setup__ws", "finish__timing__hold__ws")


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
    """Slack and power at each Liberty corner, and the activity the power assumes."""
    report = load_json(path)
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no corner table")
    corners = {}
    for corner in CORNERS:
        entry = report.get(corner)
        if not isinstance(entry, dict):
            raise ReportError(f"{path} has no {corner} corner")
        figures = {}
        for key in ("setup_slack_ns", "hold_slack_ns", "power_w"):
            if key not in entry:
                raise ReportError(f"{path} lacks {key} at the {corner} corner")
            figures[key] = number(entry[key], f"{key} at the {corner} corner in {path}")
        for key in ("setup_slack_ns", "hold_slack_ns"):
            if abs(figures[key]) > SLACK_LIMIT_NS:
                raise ReportError(f"{key} at the {corner} corner is {figures[key]}, so no path is timed")
        if figures["power_w"] <= 0:
            raise ReportError(f"power at the {corner} corner is {figures['power_w']}")
        corners[corner] = figures

    activity = report.get("activity")
    if not isinstance(activity, dict) or not isinstance(activity.get("port"), str):
        raise ReportError(f"{path} has no activity entry")
    rate = number(activity.get("transitions_per_s"), f"activity in {path}")
    duty = number(activity.get("duty"), f"duty in {path}")
    return corners, {"port": activity["port"], "rate": rate, "duty": duty,
                     "origin": str(activity.get("origin", ""))}


def worst(corners, key):
    """The corner with the lowest value of key, and that value."""
    corner = min(corners, key=lambda name: corners[name][key])
    return corner, corners[corner][key]


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    final = read_metrics(logs / "6_report.json", FINAL_KEYS)
    corners, activity = read_corners(reports / "6_corners.json")

    # Check the corner report against the flow's own worst slack
    for key, metric in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        _, value = worst(corners, key)
        if abs(value - final[metric]) > AGREEMENT_NS:
            raise ReportError(f"{key} {value:.4f} ns disagrees with the flow's {metric} {final[metric]:.4f} ns")
    return route, final, corners, activity


def summary(route, final, corners, activity):
    """The printed lines, figures first."""
    lines = []
    for key, label in (("setup_slack_ns", "setup"), ("hold_slack_ns", "hold")):
        each = ", ".join(f"{corner} {values[key]:.4f} ns" for corner, values in corners.items())
        lines.append(f"{label} slack with the 5% derate: {each}")
    setup_corner, setup = worst(corners, "setup_slack_ns")
    hold_corner, hold = worst(corners, "hold_slack_ns")
    power_corner = max(corners, key=lambda name: corners[name]["power_w"])
    drc = int(route["detailedroute__route__drc_errors"])
    antenna = int(route["detailedroute__antenna__violating__nets"])
    lines.append(f"routing: {drc} DRC violations and {antenna} antenna nets left after detailed routing")

    lines.append(f"setup_slack_ns = {setup:.4f}")
    lines.append(f"hold_slack_ns = {hold:.4f}")
    lines.append(f"route_violations = {drc + antenna}")
    lines.append(f"power_mw = {corners[power_corner]['power_w'] * 1e3:.3f}")
    lines.append(f"power at the {power_corner} corner ({CORNERS[power_corner]}), the higher of the two, "
                 f"with a locked loop's activity: {activity['port']} at {activity['rate']:.3g} transitions/s "
                 f"and duty {activity['duty']:.2f} (origin {activity['origin']}), every other input still, "
                 f"clocks at their own rate, propagated through the logic")
    lines.append(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    lines.append(f"cells {int(final['finish__design__instance__count__stdcell'])}, "
                 f"area {final['finish__design__instance__area__stdcell']:.0f} um2, "
                 f"utilisation {final['finish__design__instance__utilization'] * 100:.1f}%")
    return lines


def sources(environment):
    """The RTL files that the flow's configuration takes from rtl/rtl.mk."""
    command = ["make", "--no-print-directory", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
               "print-VERILOG_FILES"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("VERILOG_FILES:")]
    files = lines[0].split(":", 1)[1].split() if lines else []
    if result.returncode != 0 or not files:
        raise ReportError(f"the flow's configuration gave no sources: {result.stderr.strip()}")
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        raise ReportError(f"missing sources: {', '.join(missing)}")
    return [str(Path(name).resolve().relative_to(ROOT)) for name in files]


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


def run_flow(work, cores, environment):
    """Run the stock flow to the final report, logging to work/flow.log."""
    log_path = work / "flow.log"
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(flow_command(work, cores), cwd=ROOT, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        for line in process.stdout:
            log.write(line)
            shown = progress(line, started)
            if shown:
                print(shown, flush=True)
        status = process.wait()
    return status, time.monotonic() - started


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the logic through the stock OpenROAD flow.")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    options = parser.parse_args(arguments)
    cores = os.environ.get("NUM_CORES", "2")
    work = work_folder(options.work)

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"flow: {PLATFORM}, {DESIGN}, {cores} cores, work folder {work}", flush=True)
    environment = flow_environment()
    try:
        files = sources(environment)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: sources from rtl/rtl.mk: {' '.join(files)}", flush=True)

    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status, wall = run_flow(work, cores, environment)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)
    print(f"flow: cpu {cpu:.0f} s, wall {wall:.0f} s", flush=True)
    if status != 0:
        print(f"flow failed with status {status}; the end of {work / 'flow.log'}:", file=sys.stderr)
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-LOG_TAIL:]
        sys.stderr.write("\n".join(tail) + "\n")
        return 1

    try:
        results = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in summary(*results):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
