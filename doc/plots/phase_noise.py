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
# Sources of the free-running DCO, as the model bench groups them
DCO_SOURCES = [("coil", "coil", "tab:brown"), ("nmos_pair", "NMOS pair", "tab:blue"),
               ("pmos_pair", "PMOS pair", "tab:red"), ("tail", "tail", "tab:olive"),
               ("switches", "bank switches", "tab:cyan"), ("bank_bias", "bank bias", "tab:gray"),
               ("varactors", "varactors", "tab:green"), ("buffer", "DCO buffer", "tab:pink"),
               ("drivers", "bank drivers", "tab:orange")]
OFFSETS = [(1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")]
LOW_HZ = 1e3
# The printed sources must add up to the printed total within the rounding of nine figures
SOURCE_SUM_TOLERANCE_DB = 0.05
FLICKER_SHOWN_DB = 40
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
    figures["dco_sources"] = parse_sources(text, source)

    # take the gain that the loop's transfer showed, where the log has one
    if re.search(r"^kbb_loop\b", text, re.M):
        figures["kbb_loop"] = runs.value(text, "kbb_loop", source)
        if not figures["kbb_loop"] > 0:
            raise PlotError(f"{source}: kbb_loop = {figures['kbb_loop']:g} is not positive")
    return figures


def parse_sources(text, source="model log"):
    """White and flicker phase noise of each DCO source at 1 MHz, in dBc/Hz, and the printed totals.

    Each source's total must fall as 1/f^2 plus 1/f^3 through its three offsets, and the sources
    must add up to the printed total, so a lost or garbled source fails.
    """
    sources = {}
    for key, label, _ in DCO_SOURCES:
        totals = [runs.value(text, f"pn_{key}_{name}_dbc", source) for _, name in OFFSETS]
        flicker = None
        if re.search(rf"^pn_{key}_flicker_1mhz_dbc\s*=", text, re.M):
            flicker = runs.value(text, f"pn_{key}_flicker_1mhz_dbc", source)
        white_power = 10 ** (totals[1] / 10) - (10 ** (flicker / 10) if flicker is not None else 0.0)
        if not white_power > 0:
            raise PlotError(f"{source}: the {label} flicker exceeds its total at 1 MHz")
        white = 10 * math.log10(white_power)
        for (offset, _), total in zip(OFFSETS, totals):
            expected = source_dbc(white, flicker, offset)
            if abs(expected - total) > SOURCE_SUM_TOLERANCE_DB:
                raise PlotError(f"{source}: the {label} reads {total:.2f} dBc/Hz at {offset / 1e6:g} MHz, "
                                f"its 1 MHz figures give {expected:.2f}")
        sources[key] = {"white_1mhz": white, "flicker_1mhz": flicker}
    total = runs.value(text, "pn_1mhz_dbc", source)
    summed = 10 * math.log10(sum(10 ** (source_dbc(value["white_1mhz"], value["flicker_1mhz"], 1e6) / 10)
                                 for value in sources.values()))
    if abs(summed - total) > SOURCE_SUM_TOLERANCE_DB:
        raise PlotError(f"{source}: the sources add up to {summed:.2f} dBc/Hz at 1 MHz, "
                        f"pn_1mhz_dbc reads {total:.2f}")
    return {"sources": sources, "total_1mhz": total, "white_1mhz": runs.value(text, "pn_white_1mhz_dbc", source)}


def source_dbc(white_1mhz, flicker_1mhz, offset_hz):
    """A source's phase noise at an offset, its white part falling as 1/f^2 and its flicker as 1/f^3."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    power = 10 ** (white_1mhz / 10) * (1e6 / offset_hz) ** 2
    if flicker_1mhz is not None:
        power = power + 10 ** (flicker_1mhz / 10) * (1e6 / offset_hz) ** 3
    return 10 * np.log10(power)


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
    result["dco_sources"] = figures["dco_sources"]
    result["supply_psd"] = supply
    return result


def check_rows(result, runs_folder, corner):
    """Compare the rerun with the corner's jitter and phase-noise rows.

    The DCO's white part must match the printed one, and the row the total with the flicker.
    """
    jitter_row = runs.row_value(runs_folder, "model", corner, "jitter")
    if abs(result["jitter_s"] * 1e12 / jitter_row - 1) > JITTER_TOLERANCE:
        raise PlotError(f"at {corner} the budget rerun here gives {result['jitter_s'] * 1e12:.4f} ps, "
                        f"the jitter row reads {jitter_row:.4f} ps")
    grid = result["frequency_hz"]
    free = float(np.interp(math.log10(1e6), np.log10(grid), dbc_per_hz(result["free_psd_s2_hz"])))
    printed = result["dco_sources"]
    if abs(free - printed["white_1mhz"]) > PHASE_NOISE_TOLERANCE_DB:
        raise PlotError(f"at {corner} the free-running DCO's white part reads {free:.2f} dBc/Hz at 1 MHz here, "
                        f"the log prints {printed['white_1mhz']:.2f}")
    noise_row = runs.row_value(runs_folder, "model", corner, "phase_noise")
    if abs(printed["total_1mhz"] - noise_row) > PHASE_NOISE_TOLERANCE_DB:
        raise PlotError(f"at {corner} the free-running DCO reads {printed['total_1mhz']:.2f} dBc/Hz at 1 MHz "
                        f"with its flicker, the phase_noise row reads {noise_row:.2f}")
    return free


def draw_loop(axis, corner, result):
    """Output phase noise of the locked loop by source."""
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
                  label=f"DCO free-running, white part, {result['free_1mhz']:.2f} dBc/Hz at 1 MHz")
    axis.axvspan(*response.JITTER_BAND_HZ, color="0.93", lw=0, zorder=0)
    axis.axvline(result["bandwidth_hz"], color="0.4", lw=0.6, ls="--")
    axis.annotate(f"bandwidth {result['bandwidth_hz'] / 1e6:.2f} MHz", (result["bandwidth_hz"], -175),
                  fontsize=7, rotation=90, ha="right", va="bottom", xytext=(-2, 0), textcoords="offset points")
    axis.set_xlim(LOW_HZ, grid[-1])
    axis.set_ylim(-180, -60)
    axis.set_title(f"{corner}, locked loop output", fontsize=9)
    axis.legend(fontsize=6.5, loc="upper right", title="rms jitter, 10 kHz to 62.5 MHz (shaded)",
                title_fontsize=6.5)


def draw_dco(axis, corner, result):
    """Free-running DCO phase noise by device source, with the supply's share beside it."""
    grid = np.logspace(4, 8, 200)
    printed = result["dco_sources"]
    for key, label, colour in DCO_SOURCES:
        source = printed["sources"][key]
        level = float(source_dbc(source["white_1mhz"], source["flicker_1mhz"], 1e6))
        # name the flicker where it shows on the plot's scale
        shown = source["flicker_1mhz"] is not None and source["flicker_1mhz"] > source["white_1mhz"] - FLICKER_SHOWN_DB
        note = f", flicker {source['flicker_1mhz']:.1f}" if shown else ""
        axis.semilogx(grid, source_dbc(source["white_1mhz"], source["flicker_1mhz"], grid), color=colour, lw=1,
                      label=f"{label}, {level:.1f}{note}")
    total = 10 * np.log10(sum(10 ** (source_dbc(value["white_1mhz"], value["flicker_1mhz"], grid) / 10)
                              for value in printed["sources"].values()))
    axis.semilogx(grid, total, color="black", lw=1.6, label=f"DCO total, {printed['total_1mhz']:.2f}")
    if result["supply_psd"] is not None:
        band = (grid >= response.JITTER_BAND_HZ[0]) & (grid <= response.JITTER_BAND_HZ[1])
        supply = dbc_per_hz(result["supply_psd"](grid[band]))
        level = float(np.interp(6.0, np.log10(grid[band]), supply))
        axis.semilogx(grid[band], supply, color="tab:purple", lw=1, ls="--",
                      label=f"supply, 100 uV rms, {level:.1f}")
    axis.axvline(1e6, color="0.4", lw=0.6, ls=":")
    axis.set_xlim(grid[0], grid[-1])
    axis.set_ylim(-170, -20)
    axis.set_title(f"{corner}, free-running DCO by source", fontsize=9)
    axis.legend(fontsize=6.5, loc="upper right", ncol=2, title="dBc/Hz at 1 MHz", title_fontsize=6.5)


def draw(results, output, runs_folder, core):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(results), figsize=(10, 8), sharey="row", squeeze=False)
    figure.subplots_adjust(left=0.07, right=0.99, top=0.9, bottom=0.1, wspace=0.06, hspace=0.3)
    for column, (corner, result) in enumerate(results.items()):
        draw_loop(axes[0, column], corner, result)
        draw_dco(axes[1, column], corner, result)
    for axis in axes.flat:
        axis.set_xlabel("offset from 4.000 GHz (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3, color="0.8")
    for axis in axes[:, 0]:
        axis.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    figure.suptitle("Phase noise by source, an estimate from simulated sensitivities (ISF), device noise (.noise by "
                    "device)\nand supply pushing, with each device's flicker upconverted by the ISF's mean",
                    fontsize=9.5)
    gain = ("at the gain that the time-domain loop's jitter transfer shows"
            if all(result["loop_gain"] for result in results.values()) else "at the linearised gain")
    runs.footnote(figure, "phase_noise.py", runs_folder,
                  f"Model bench at {' and '.join(results)}, the model fitted to block runs with the {core} "
                  f"and the other blocks schematic, through the loop's linear response {gain} (top) "
                  "and free-running (bottom)")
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
