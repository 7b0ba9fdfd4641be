#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))

import runs  # noqa: E402
from runs import PlotError  # noqa: E402

STATES = ["startup", "coarse search", "intermediate search", "acquire: acquisition, then middle gear",
          "track: tracking gear", "cal_fail"]
STATE_COLOURS = ["0.85", "#fde2c4", "#fff3b0", "#d6eaf8", "#d5f5e3", "#f5b7b1"]
LAST_CYCLES = 32
PHASES = 8
# The lock time that this script reruns must meet the row's to within the printed digits
ROW_TOLERANCE_US = 0.01


def parse_model_log(text, source="model log"):
    """Bank tables, detector and walk level that the model bench fitted at its corner."""
    fitted = {
        "coarse_hz": np.array(runs.number_list(text, "coarse table MHz:", 32, source)) * 1e6,
        "inter_hz": np.array(runs.number_list(text, "inter table MHz:", 8, source)) * 1e6,
        "fine_hz": np.array(runs.number_list(text, "fine table MHz:", 32, source)) * 1e6,
        "threshold_s": runs.value(text, "detector_threshold_ps", source) * 1e-12,
        "buffer_jitter_s": runs.value(text, "reference_buffer_jitter_fs", source) * 1e-15,
        "detector_jitter_s": runs.value(text, "detector_jitter_fs", source) * 1e-15,
        "pn_white_1mhz_dbc": runs.value(text, "pn_white_1mhz_dbc", source),
    }
    if not 3e9 < fitted["coarse_hz"][16] < 5e9:
        raise PlotError(f"{source}: the coarse table reads {fitted['coarse_hz'][16] / 1e9:.3f} GHz at code 16")
    if fitted["inter_hz"][1] != 0 or fitted["fine_hz"][16] != 0:
        raise PlotError(f"{source}: the inter and fine tables are not offsets from codes 1 and 16")
    if fitted["buffer_jitter_s"] < 0 or fitted["detector_jitter_s"] < 0:
        raise PlotError(f"{source}: a jitter figure is negative")
    return fitted


def parse_loop_log(text, source="loop log"):
    """Divider-to-reference error of every cycle of the transistor loop, and its printed spread."""
    lines = re.findall(r"^cycle\s.*divider-to-reference.*$", text, re.M)
    if not lines:
        raise PlotError(f"{source} holds no 'cycle N divider-to-reference X ps' line")
    pattern = re.compile(rf"cycle\s+(\d+) divider-to-reference\s+({runs.NUMBER}) ps\s*")
    found = []
    for line in lines:
        match = pattern.fullmatch(line)
        if not match:
            raise PlotError(f"{source}: garbled line '{line}'")
        found.append(match.groups())
    if [int(index) for index, _ in found] != list(range(len(found))):
        raise PlotError(f"{source}: the cycle lines do not run 0, 1, 2 and so on")
    if len(found) < LAST_CYCLES:
        raise PlotError(f"{source} holds {len(found)} cycles, fewer than the {LAST_CYCLES} judged")
    errors = np.array([float(value) for _, value in found]) * 1e-12
    spread = runs.value(text, "phase_error_pp_ps", source) * 1e-12
    last = errors[-LAST_CYCLES:]
    if abs((last.max() - last.min()) - spread) > 0.01e-12:
        raise PlotError(f"{source}: the last {LAST_CYCLES} cycles span {(last.max() - last.min()) * 1e12:.3f} ps, "
                        f"the bench printed {spread * 1e12:.3f} ps")
    presets = (int(runs.value(text, "preset_coarse", source)), int(runs.value(text, "preset_inter", source)),
               runs.value(text, "preset_fine", source))
    return {"errors_s": errors, "spread_s": spread, "power_mw": runs.value(text, "power_mw", source),
            "core": runs.core_source(text, source), "presets": f"({presets[0]}, {presets[1]}, {presets[2]:g})"}


def lock_run(fitted, confirm_us=None, limit_us=None):
    """Lock from reset at the slowest of the bench's 8 divider phases, recorded step by step."""
    from model import loop
    from model.dco import Dco
    from model.detector import Detector

    confirm_us = loop.CONFIRM_US if confirm_us is None else confirm_us
    limit_us = loop.LIMIT_US if limit_us is None else limit_us
    if not loop.HARNESS.exists():
        raise PlotError(f"{loop.HARNESS} is missing: build it with 'make harness'")

    # build the model as the bench does
    dco = Dco(fitted["coarse_hz"], fitted["inter_hz"], fitted["fine_hz"])
    detector = Detector(fitted["threshold_s"], math.hypot(fitted["buffer_jitter_s"], fitted["detector_jitter_s"]))
    walk = loop.walk_coefficient(fitted["pn_white_1mhz_dbc"], 1e6)

    # pick the slowest phase as loop.lock_time runs them
    worst, times = loop.lock_time(dco, detector, phases=PHASES, walk_s=walk)
    phase = int(np.argmax(times))
    model = loop.Loop(dco, detector, dco_phase=phase / PHASES, divider_phase=loop.RATIO * phase / PHASES,
                      seed=1 + phase, walk_s=walk)

    # step from the reset release until the lock has held for the confirm time
    release = model.reset_pulse()
    rows = []
    locked_since = None
    while (model.time - release) * 1e6 < limit_us + confirm_us:
        error = model.step()
        state = model.read(loop.STATUS) & 0x7
        outputs = model.outputs
        rows.append(((model.time - release) * 1e6, outputs.coarse, outputs.inter, outputs.fine, state,
                     outputs.lock, error))
        if outputs.cal_fail:
            raise PlotError("the model ends in cal_fail")
        if not outputs.lock:
            locked_since = None
        elif locked_since is None:
            locked_since, locked_phase, locked_edge = model.time, model.phase, model.edge
        if locked_since is not None and (model.time - locked_since) * 1e6 >= confirm_us:
            break
    else:
        raise PlotError(f"the model did not hold lock for {confirm_us:g} us within {limit_us:g} us")
    if not model.frequency_held(locked_phase, locked_edge):
        raise PlotError(f"the model slipped {model.slip_cycles:.1f} DCO cycles while locked")
    table = np.array(rows)
    return {"time_us": table[:, 0], "coarse": table[:, 1], "inter": table[:, 2], "fine": table[:, 3],
            "state": table[:, 4].astype(int), "lock": table[:, 5], "error_s": table[:, 6],
            "lock_us": (locked_since - release) * 1e6, "worst_us": worst, "phase": phase}


def state_spans(time, state):
    """Runs of one state as (state, start, stop)."""
    changes = np.flatnonzero(np.diff(state)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(state)]))
    return [(int(state[a]), time[a] - (time[1] - time[0]), time[b - 1]) for a, b in zip(starts, stops)]


def draw(fitted, run, cycles, output, runs_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure = plt.figure(figsize=(10, 5.8))
    grid = figure.add_gridspec(4, 2, width_ratios=[2.6, 1], height_ratios=[1, 0.8, 1, 1.7],
                               left=0.07, right=0.98, top=0.87, bottom=0.14, wspace=0.22, hspace=0.12)
    time = run["time_us"]
    spans = state_spans(time, run["state"])

    # shade the sequencer states behind the codes and the error
    axes = [figure.add_subplot(grid[0, 0])]
    axes += [figure.add_subplot(grid[row, 0], sharex=axes[0]) for row in (1, 2, 3)]
    for axis in axes:
        seen = set()
        for state, start, stop in spans:
            named = axis is axes[0] and state not in seen
            axis.axvspan(start, stop, color=STATE_COLOURS[state], lw=0, label=STATES[state] if named else None)
            seen.add(state)
        axis.grid(True, lw=0.3, color="0.7")
    for axis, key, label, top in zip(axes, ("coarse", "inter", "fine"), ("coarse", "inter", "fine"), (31, 7, 31)):
        axis.step(time, run[key], where="post", lw=0.6, color="black")
        axis.set_ylabel(label, fontsize=8)
        axis.set_ylim(-1, top + 1)
        axis.tick_params(labelbottom=False, labelsize=7)

    # plot the phase error on a scale that holds both the search and the lock
    error_ps = run["error_s"] * 1e12
    axis = axes[3]
    axis.plot(time, error_ps, lw=0.5, color="tab:purple")
    axis.axhline(fitted["threshold_s"] * 1e12, color="tab:green", lw=0.7, ls="--",
                 label=f"detector threshold {fitted['threshold_s'] * 1e12:.2f} ps")
    axis.set_yscale("symlog", linthresh=20)
    axis.set_ylim(-5000, 5000)
    axis.set_ylabel("divider - reference (ps)", fontsize=8)
    axis.set_xlabel("time from reset release (us)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.axvline(run["lock_us"], color="tab:green", lw=1)
    axis.annotate(f"lock {run['lock_us']:.2f} us", (run["lock_us"], 2000), fontsize=7, ha="right",
                  xytext=(-3, 0), textcoords="offset points")
    axes[0].legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, fontsize=7, frameon=False)
    axis.legend(loc="lower right", fontsize=7, frameon=True)
    figure.text(0.36, 0.975, f"Lock from reset on the model at tt, the slowest of {PHASES} divider phases",
                fontsize=9, ha="center", va="top")

    # draw the transistor loop's cycles, the judged ones marked
    errors_ps = cycles["errors_s"] * 1e12
    index = np.arange(len(errors_ps))
    axis = figure.add_subplot(grid[:, 1])
    axis.plot(index, errors_ps, "-", lw=0.6, color="0.5")
    axis.plot(index[:-LAST_CYCLES], errors_ps[:-LAST_CYCLES], "o", ms=2.5, color="0.5", label="pull-in")
    axis.plot(index[-LAST_CYCLES:], errors_ps[-LAST_CYCLES:], "o", ms=2.5, color="tab:purple",
              label=f"last {LAST_CYCLES}: {cycles['spread_s'] * 1e12:.2f} ps p-p")
    axis.set_xlabel("reference cycle after release", fontsize=8)
    axis.set_ylabel("divider - reference (ps)", fontsize=8)
    axis.set_title(f"Transistor loop at tt, {cycles['power_mw']:.2f} mW,\n"
                   f"released at presets {cycles['presets']}", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(True, lw=0.3, color="0.7")
    axis.legend(fontsize=7, loc="upper right")

    runs.footnote(figure, "lock_transient.py", runs_folder,
                  "Left: model bench at tt, its fitted tables and detector around the logic (Verilator), "
                  f"divider phase {run['phase']}, run by this script. Right: loop bench at tt, "
                  f"{cycles['core']}, other blocks schematic, logic through d_cosim")
    runs.save(figure, output, "lock_transient.py")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(runs.RUNS), help="folder of the signoff sim runs")
    parser.add_argument("--output", default=str(runs.ROOT / "doc" / "lock_transient.png"))
    args = parser.parse_args()
    try:
        print("reading the model and loop logs at tt", flush=True)
        fitted = parse_model_log(runs.read_log(args.runs, "model", "tt"), "model log at tt")
        cycles = parse_loop_log(runs.read_log(args.runs, "loop", "tt"), "loop log at tt")
        print("running lock from reset on the model", flush=True)
        run = lock_run(fitted)
        print(f"model locked at {run['lock_us']:.3f} us at divider phase {run['phase']}", flush=True)
        row = runs.row_value(args.runs, "model", "tt", "lock_time")
        if abs(run["worst_us"] - row) > ROW_TOLERANCE_US:
            raise PlotError(f"the model rerun here locks in {run['worst_us']:.3f} us at worst, "
                            f"the lock_time row reads {row:.3f} us")
        draw(fitted, run, cycles, args.output, args.runs)
    except PlotError as error:
        sys.exit(f"lock transient plot: {error}")


if __name__ == "__main__":
    main()
