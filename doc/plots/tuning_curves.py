#!/usr/bin/env python3
"""Tuning curve plot"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import runs  # noqa: E402
from runs import CORNERS, PlotError  # noqa: E402

COARSE_CODES = 32
INTER_CODES = 8
FINE_CODES = 32
# Run 1 of the dco deck holds the centre, then coarse 0 to 31 at (c, 1, 16), then the span corners
RANGE_SLOTS = 39
COARSE_FIRST_SLOT = 1
# Run 2 holds the largest capacitance, then inter 0 to 7 at fine 16, then fine 0 and 31
SPAN_SLOTS = 11
INTER_FIRST_SLOT = 1
# A window under this share of the centre swing is not running, as the deck itself rules
ALIVE_SHARE = 0.8
# The deck prints its mean steps to 6 digits
STEP_TOLERANCE_MHZ = 0.002


class NotMeasured(Exception):
    """The bench ran and its simulation failed, so the corner is shown as not measured."""


def trap_corrected(frequency_hz, step_s):
    """Undo the trapezoidal rule's warping of an LC tank, f = tan(pi f' h) / (pi h)."""
    return math.tan(math.pi * frequency_hz * step_s) / (math.pi * step_s)


def deck_lists(deck, name, runs_expected=2, source="deck"):
    """Values of every `compose NAME values ...` line of the deck, one list a run."""
    found = re.findall(rf"^compose {name} values (.+)$", deck, re.M)
    if len(found) != runs_expected:
        raise PlotError(f"{source} holds {len(found)} 'compose {name} values' lines, not {runs_expected}")
    return [[float(word) for word in line.split()] for line in found]


def meas_values(text, name):
    """Values of ngspice's `name = number` measure lines, in order."""
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+({runs.NUMBER})\b", text, re.M)]


def run_windows(section, cycles, source):
    """Frequency and swing of each window of one transient, from its measure lines."""
    first = meas_values(section, "first_rise")
    last = meas_values(section, "last_rise")
    top = meas_values(section, "top")
    bottom = meas_values(section, "bottom")
    count = len(cycles)
    if not len(first) == len(last) == len(top) == len(bottom) == count:
        raise PlotError(f"{source}: {min(len(first), len(last), len(top), len(bottom))} windows measured, "
                        f"{count} in the deck")
    first, last = np.array(first[:count]), np.array(last[:count])
    if (last <= first).any():
        raise PlotError(f"{source}: a window's last rise is not after its first")
    swing = np.array(top[:count]) - np.array(bottom[:count])
    return np.array(cycles) / (last - first), swing


def parse_dco_log(text, deck, source="dco log"):
    """Coarse table at (c, 1, 16) and inter table at the 4.000 GHz coarse code, with dead windows as NaN."""
    aborted = re.search(r"^(\w+) simulation\(s\) aborted$", text, re.M)
    if aborted:
        before = text[:aborted.start()]
        causes = re.findall(r"^Warning: (singular matrix):\s+check node (\S+)", before, re.M)[:1]
        causes += re.findall(r"^doAnalyses: \w+:\s+(.+)$", before, re.M)[-1:]
        causes = [" at ".join(cause) if isinstance(cause, tuple) else cause for cause in causes]
        raise NotMeasured(f"the {aborted.group(1)} analysis aborted ({', then '.join(causes) or 'no cause printed'})")
    sections = re.split(r"^run (\d): trap, step (\S+) s, \S+ s$", text, flags=re.M)
    if len(sections) != 7 or sections[1] != "1" or sections[4] != "2":
        raise PlotError(f"{source} does not hold run 1 and run 2 in turn")
    codes = deck_lists(deck, "codes")
    cycles = deck_lists(deck, "cycles")
    if len(codes[0]) != RANGE_SLOTS or len(codes[1]) != SPAN_SLOTS or list(map(len, cycles)) != list(map(len, codes)):
        raise PlotError(f"the deck's schedule is not {RANGE_SLOTS} and {SPAN_SLOTS} windows")

    # measure both runs
    steps = []
    for word in (sections[2], sections[5]):
        if not re.fullmatch(runs.NUMBER, word):
            raise PlotError(f"{source}: trap step '{word}' is not a number")
        steps.append(float(word))
    range_hz, range_swing = run_windows(sections[3], cycles[0], f"{source}, run 1")
    span_hz, span_swing = run_windows(sections[6], cycles[1], f"{source}, run 2")

    # check the windows against the deck's own mean steps
    checks = [("coarse_step_range_mhz", sections[3], range_hz, COARSE_FIRST_SLOT, COARSE_CODES),
              ("inter_step_mean_mhz", sections[6], span_hz, INTER_FIRST_SLOT, INTER_CODES)]
    for key, section, frequencies, first, codes in checks:
        printed = runs.value(section, key, source)
        mean = (frequencies[first + codes - 1] - frequencies[first]) / (codes - 1) / 1e6
        if abs(mean - printed) > STEP_TOLERANCE_MHZ:
            raise PlotError(f"{source}: the windows give a mean step of {mean:.4f} MHz, the deck printed "
                            f"{key} = {printed:.4f}")
    range_hz = np.array([trap_corrected(value, steps[0]) for value in range_hz])
    span_hz = np.array([trap_corrected(value, steps[1]) for value in span_hz])

    # mark the windows that are not running
    reference = range_swing[0]
    if not reference > 0:
        raise PlotError(f"{source}: the centre window has no swing")
    range_hz[range_swing < ALIVE_SHARE * reference] = np.nan
    span_hz[span_swing < ALIVE_SHARE * reference] = np.nan
    coarse_4g = int(runs.value(sections[3], "coarse_4g_code", source))
    return {
        "coarse_hz": range_hz[COARSE_FIRST_SLOT:COARSE_FIRST_SLOT + COARSE_CODES],
        "inter_hz": span_hz[INTER_FIRST_SLOT:INTER_FIRST_SLOT + INTER_CODES],
        "coarse_4g": coarse_4g,
        "steps_s": steps,
    }


def parse_fine_log(text, source="fine log"):
    """Fine table 0 to 31 at the codes the bench picked, with windows that are not settled as NaN."""
    pattern = re.compile(r"^code\s+(\d+): (?:(\S+) GHz, swing \S+ to \S+ V, (settled|NOT SETTLED)"
                         r"|too few crossings, not settled)$", re.M)
    table = {}
    for match in pattern.finditer(text):
        code = int(match.group(1))
        if code in table:
            raise PlotError(f"{source} holds code {code} twice")
        if match.group(2) is None or match.group(3) != "settled":
            table[code] = math.nan
        elif re.fullmatch(runs.NUMBER, match.group(2)):
            table[code] = float(match.group(2)) * 1e9
        else:
            raise PlotError(f"{source}: code {code} reads '{match.group(2)}' GHz")
    if sorted(table) != list(range(FINE_CODES)):
        raise PlotError(f"{source} does not hold every fine code 0 to {FINE_CODES - 1} once")
    step = runs.value(text, "trap_step_ps", source) * 1e-12
    frequencies = np.array([table[code] for code in range(FINE_CODES)])

    # check the windows against the bench's own mean step
    if np.isfinite(frequencies).all():
        printed = runs.value(text, "step_mhz", source)
        mean = (frequencies[-1] - frequencies[0]) / (FINE_CODES - 1) / 1e6
        if abs(mean - printed) > STEP_TOLERANCE_MHZ:
            raise PlotError(f"{source}: the windows give a mean step of {mean:.4f} MHz, the bench printed "
                            f"step_mhz = {printed:.4f}")
    frequencies = np.array([trap_corrected(value, step) if np.isfinite(value) else math.nan for value in frequencies])
    return {"fine_hz": frequencies, "coarse": int(runs.value(text, "coarse_code", source)),
            "inter": int(runs.value(text, "inter_code", source)), "step_s": step}


def read_corner(runs_folder, corner):
    """Both benches at one corner, a reason in place of a bench whose simulation failed."""
    found = {"corner": corner}
    text = runs.read_log(runs_folder, "dco", corner, "run.log")
    folder = runs.run_folder(runs_folder, "dco", corner)
    found["dco_core"] = runs.netlist_source(folder / "cells.spice")
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    try:
        found["dco"] = parse_dco_log(text, deck.read_text(), f"dco log at {corner}")
    except NotMeasured as reason:
        print(f"dco at {corner}: not measured, {reason}", flush=True)
        found["dco"] = None
        found["dco_reason"] = str(reason)
    text = runs.read_log(runs_folder, "fine", corner)
    found["fine_core"] = runs.core_source(text, f"fine log at {corner}")
    found["fine"] = parse_fine_log(text, f"fine log at {corner}")
    return found


def draw(corners, output, runs_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 4.2))
    figure.subplots_adjust(left=0.06, right=0.99, top=0.86, bottom=0.25, wspace=0.28)
    missing = []
    for found in corners:
        corner = found["corner"]
        style = {"color": runs.COLOURS[corner], "marker": runs.MARKERS[corner], "ms": 3, "lw": 0.9}
        if found["dco"] is None:
            missing.append(corner)
            for axis in axes[:2]:
                axis.plot([], [], ls="none", **{**style, "marker": "x"}, label=f"{corner}: not measured")
        else:
            axes[0].plot(range(COARSE_CODES), found["dco"]["coarse_hz"] / 1e9, label=corner, **style)
            axes[1].plot(range(INTER_CODES), found["dco"]["inter_hz"] / 1e9,
                         label=f"{corner}, coarse {found['dco']['coarse_4g']}", **style)
        fine = found["fine"]
        axes[2].plot(range(FINE_CODES), fine["fine_hz"] / 1e9, label=f"{corner}, ({fine['coarse']}, {fine['inter']})",
                     **style)

    # label the panels
    titles = ["coarse code (inter 1, fine 16)", "inter code (fine 16, coarse code nearest 4 GHz)",
              "fine code (coarse and inter picked for 4 GHz)"]
    for axis, title, codes in zip(axes, titles, (COARSE_CODES, INTER_CODES, FINE_CODES)):
        axis.axhline(4.0, color="0.5", lw=0.6, ls="--")
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("code", fontsize=8)
        axis.set_xlim(-0.5, codes - 0.5)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3, color="0.8")
        axis.legend(fontsize=6.5, loc="upper left")
    for axis in axes[:2]:
        if missing:
            axis.text(0.98, 0.03, "not measured at " + ", ".join(missing), transform=axis.transAxes,
                      fontsize=7, ha="right", va="bottom", color="tab:red")
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle("DCO tuning curves at the five corners, frequency against each bank's code", fontsize=10)
    cores = sorted({found["dco_core"] for found in corners} | {found["fine_core"] for found in corners})
    note = (f"The coarse and inter panels are from the dco bench and the fine panel from the fine bench, at "
            f"{', '.join(found['corner'] for found in corners)}, with the {' and '.join(cores)} and the coarse bank, "
            "bank drivers and buffer schematic. Each window's frequency is corrected for the trapezoidal rule's "
            "warping at its run's step")
    for found in corners:
        if found["dco"] is None:
            note += f". The dco bench at {found['corner']}: {found['dco_reason']}"
    tables = [found["fine"]["fine_hz"] for found in corners]
    tables += [found["dco"][key] for found in corners if found["dco"] for key in ("coarse_hz", "inter_hz")]
    dead = sum(int(np.isnan(table).sum()) for table in tables)
    if dead:
        note += f". {dead} windows that were not running or not settled are left out"
    runs.footnote(figure, "tuning_curves.py", runs_folder, note)
    runs.save(figure, output, "tuning_curves.py")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(runs.RUNS), help="folder of the signoff sim runs")
    parser.add_argument("--output", default=str(runs.ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args()
    try:
        corners = []
        for corner in CORNERS:
            print(f"reading the dco and fine logs at {corner}", flush=True)
            corners.append(read_corner(args.runs, corner))
        draw(corners, args.output, args.runs)
    except PlotError as error:
        sys.exit(f"tuning curve plot: {error}")


if __name__ == "__main__":
    main()
