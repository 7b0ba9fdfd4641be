#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import functools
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
from model import noise, response  # noqa: E402

CORNERS = ["tt", "ss"]
SOURCES = [("dco", "DCO", "tab:blue"), ("reference", "reference path", "tab:green"),
           ("modulator", "modulator", "tab:orange"), ("bang_bang", "bang-bang", "tab:red"),
           ("supply", "supply", "tab:purple")]
LOW_HZ = 1e3
# The rerun must give the rows' figures to within the rounding of the printed inputs
JITTER_TOLERANCE = 0.01
PHASE_NOISE_TOLERANCE_DB = 0.1


def parse_model_log(text, source="model log"):
    """The loop and noise figures that the model bench fitted at its corner."""
    keys = ["lsb_shift_ps", "kp_lsb", "ki_lsb", "dco_wander_fs", "reference_buffer_jitter_fs", "detector_jitter_fs"]
    figures = {key: runs.value(text, key, source) for key in keys}
    for key in ("lsb_shift_ps", "kp_lsb", "dco_wander_fs"):
        if not figures[key] > 0:
            raise PlotError(f"{source}: {key} = {figures[key]:g} is not positive")
    for key in ("ki_lsb", "reference_buffer_jitter_fs", "detector_jitter_fs"):
        if figures[key] < 0:
            raise PlotError(f"{source}: {key} = {figures[key]:g} is negative")
    figures.update(parse_supply(text, source))

    # take the gain that the loop's transfer showed, where the log has one
    if re.search(r"^kbb_loop\b", text, re.M):
        figures["kbb_loop"] = runs.value(text, "kbb_loop", source)
        if not figures["kbb_loop"] > 0:
            raise PlotError(f"{source}: kbb_loop = {figures['kbb_loop']:g} is not positive")
    return figures


def supply_list(text, prefix, source):
    found = re.findall(rf"^{re.escape(prefix)}(.*)$", text, re.M)
    if len(found) != 1:
        raise PlotError(f"{source} holds {len(found)} lines '{prefix} ...', not one")
    words = found[0].split()
    if not words or not all(re.fullmatch(runs.NUMBER, word) for word in words):
        raise PlotError(f"{source}: '{prefix}' is not followed by numbers")
    return [float(word) for word in words]


def parse_supply(text, source="model log"):
    """The supply's transfer points and noise level, or nothing from a log of a model without the supply.

    A log that lost them while its jitter row kept the supply's share fails the row check.
    """
    if not re.search(r"^(supply transfer|supply_noise_uv|supply_jitter_ps)", text, re.M):
        return {}
    points = supply_list(text, "supply transfer points MHz: ", source)
    transfer = supply_list(text, "supply transfer MHz/V: ", source)
    if len(points) != len(transfer):
        raise PlotError(f"{source}: {len(points)} supply transfer points for {len(transfer)} values")
    level = runs.value(text, "supply_noise_uv", source)
    if not level >= 0:
        raise PlotError(f"{source}: supply_noise_uv = {level:g} is negative")
    return {"supply_points_hz": [value * 1e6 for value in points],
            "supply_transfer_hz_per_v": [value * 1e6 for value in transfer], "supply_noise_v": level * 1e-6}


def dbc_per_hz(psd_s2_hz, output_hz=response.OUTPUT_HZ):
    """Single-sideband phase noise of a one-sided time-error density, (2 pi f0)^2 S / 2."""
    return 10 * np.log10(0.5 * (2 * math.pi * output_hz) ** 2 * np.asarray(psd_s2_hz))


def budget(figures):
    """Output time-error density by source, and the free-running DCO's, from the printed figures."""
    reference = math.hypot(figures["reference_buffer_jitter_fs"], figures["detector_jitter_fs"]) * 1e-15
    wander = figures["dco_wander_fs"] * 1e-15
    supply = None
    if "supply_points_hz" in figures:
        supply = functools.partial(noise.supply_time_psd, noise_rms_v=figures["supply_noise_v"],
                                   points_hz=figures["supply_points_hz"],
                                   transfer_hz_per_v=figures["supply_transfer_hz_per_v"],
                                   output_hz=response.OUTPUT_HZ, band_hz=response.JITTER_BAND_HZ)
    kbb = figures["kbb_loop"] * 1e12 if "kbb_loop" in figures else None
    result = response.noise_budget(figures["lsb_shift_ps"] * 1e-12, figures["kp_lsb"], figures["ki_lsb"],
                                   reference, wander, supply_psd=supply, kbb=kbb)
    result["free_psd_s2_hz"] = response.wander_psd(wander ** 2, result["frequency_hz"])
    result["loop_gain"] = kbb is not None
    return result


def check_rows(result, runs_folder, corner):
    """Compare the rerun with the corner's jitter and phase-noise rows."""
    jitter_row = runs.row_value(runs_folder, "model", corner, "jitter")
    if abs(result["jitter_s"] * 1e12 / jitter_row - 1) > JITTER_TOLERANCE:
        raise PlotError(f"at {corner} the budget rerun here gives {result['jitter_s'] * 1e12:.4f} ps, "
                        f"the jitter row reads {jitter_row:.4f} ps")
    grid = result["frequency_hz"]
    free = float(np.interp(math.log10(1e6), np.log10(grid), dbc_per_hz(result["free_psd_s2_hz"])))
    noise_row = runs.row_value(runs_folder, "model", corner, "phase_noise")
    if abs(free - noise_row) > PHASE_NOISE_TOLERANCE_DB:
        raise PlotError(f"at {corner} the free-running DCO reads {free:.2f} dBc/Hz at 1 MHz here, "
                        f"the phase_noise row reads {noise_row:.2f}")
    return free


def draw(results, output, runs_folder, core):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(10, 4.3), sharey=True)
    figure.subplots_adjust(left=0.07, right=0.99, top=0.86, bottom=0.19, wspace=0.06)
    for axis, (corner, result) in zip(np.atleast_1d(axes), results.items()):
        grid = result["frequency_hz"]
        shown = grid >= LOW_HZ
        total = sum(result["output_psd_s2_hz"].values())
        for key, label, colour in SOURCES:
            if key not in result["output_psd_s2_hz"]:
                continue
            share = result["shares_s"][key] * 1e15
            axis.semilogx(grid[shown], dbc_per_hz(result["output_psd_s2_hz"][key])[shown], color=colour, lw=1,
                          label=f"{label}, {share:.0f} fs")
        axis.semilogx(grid[shown], dbc_per_hz(total)[shown], color="black", lw=1.6,
                      label=f"total, {result['jitter_s'] * 1e15:.0f} fs rms")
        axis.semilogx(grid[shown], dbc_per_hz(result["free_psd_s2_hz"])[shown], color="tab:blue", lw=0.8, ls=":",
                      label=f"DCO free-running, {result['free_1mhz']:.2f} dBc/Hz at 1 MHz")
        axis.axvspan(*response.JITTER_BAND_HZ, color="0.93", lw=0, zorder=0)
        axis.axvline(result["bandwidth_hz"], color="0.4", lw=0.6, ls="--")
        axis.annotate(f"bandwidth {result['bandwidth_hz'] / 1e6:.2f} MHz", (result["bandwidth_hz"], -175),
                      fontsize=7, rotation=90, ha="right", va="bottom", xytext=(-2, 0), textcoords="offset points")
        axis.set_xlim(LOW_HZ, grid[-1])
        axis.set_ylim(-180, -60)
        axis.set_title(f"{corner}", fontsize=9)
        axis.set_xlabel("offset from 4.000 GHz (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3, color="0.8")
        axis.legend(fontsize=7, loc="upper right", title="rms jitter, 10 kHz to 62.5 MHz (shaded)",
                    title_fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    figure.suptitle("Output phase noise by source, an estimate from simulated sensitivities, device noise and supply "
                    "pushing", fontsize=10)
    gain = ("at the gain that the time-domain loop's jitter transfer shows"
            if all(result["loop_gain"] for result in results.values()) else "at the linearised gain")
    runs.footnote(figure, "phase_noise.py", runs_folder,
                  f"Model bench at {' and '.join(results)}, the model fitted to block runs with the {core} "
                  f"and the other blocks schematic, through the loop's linear response {gain}")
    runs.save(figure, output, "phase_noise.py")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(runs.RUNS), help="folder of the signoff sim runs")
    parser.add_argument("--output", default=str(runs.ROOT / "doc" / "phase_noise.png"))
    args = parser.parse_args()
    try:
        results, cores = {}, set()
        for corner in CORNERS:
            print(f"reading the model log at {corner}", flush=True)
            text = runs.read_log(args.runs, "model", corner)
            cores.add(runs.core_source(text, f"model log at {corner}"))
            result = budget(parse_model_log(text, f"model log at {corner}"))
            result["free_1mhz"] = check_rows(result, args.runs, corner)
            print(f"{corner}: {result['jitter_s'] * 1e12:.4f} ps rms, DCO {result['free_1mhz']:.2f} dBc/Hz at 1 MHz",
                  flush=True)
            results[corner] = result
        if len(cores) != 1:
            raise PlotError(f"the corners ran on different cores: {', '.join(sorted(cores))}")
        draw(results, args.output, args.runs, cores.pop())
    except PlotError as error:
        sys.exit(f"phase noise plot: {error}")


if __name__ == "__main__":
    main()
