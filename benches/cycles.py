"""Ten-cycle transistor run"""
import math
import pathlib
import sys

import numpy as np

# Find the model package from the project root
BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.append(str(BENCHES))

import loop  # noqa: E402
import measure  # noqa: E402
from loop import BenchError, F_TARGET, RATIO, T_REF  # noqa: E402
from model.detector import Detector  # noqa: E402
from model.loop import phase_step_response  # noqa: E402

CYCLES = 10
HOLD_CYCLES = 1

# Start the divider early of the detector's threshold, so the loop must delay it
# Ten one-sided cycles in the acquisition gear move the edge about 16 ps at a 0.52 MHz fine step, and a
# start half a fine step off the target moves it 5 ps more or less. At 40 ps every cycle is decided far
# from the threshold, so the comparison shows the loop's slew and not single calls near the threshold.
PHASE_STEP = -40e-12

# Print a cycle whose error lies this close to the threshold, where noise or the threshold's error can flip it
MARGIN = 3e-12

# The tank's phase follows a code step as if the step came this long after the reference source edge.
# It covers the logic, the bridges, the bank driver and the bank's own settling (0.5 ns seen at tt).
CODE_DELAY = 0.5e-9

# Keep the fine presets this close to mid-code, less than an intermediate step either side
FINE_SPREAD = 4

FIGURES = ["detector_threshold_s", "fine_step_hz"]
BLOCKS = ["dco", "divider_pull", *FIGURES]


def check_blocks(blocks):
    missing = [name for name in BLOCKS if name not in blocks]
    if missing:
        raise BenchError(f"the block measurements lack {', '.join(missing)}")
    for name in FIGURES:
        if not math.isfinite(blocks[name]):
            raise BenchError(f"{name} is not finite")
    if blocks["fine_step_hz"] <= 0:
        raise BenchError(f"fine step {blocks['fine_step_hz']:.4g} Hz does not raise the frequency")


def choose_presets(measured, codes, dco, fine_step):
    """Codes nearest the target on the corner's bank tables, with a whole fine code near mid-code.

    The tables are moved to pass through the frequency measured at codes, and the coarse and inter
    codes move as little as they can, so the choice leans on the tables no further than it must. The
    fine code stays within FINE_SPREAD of mid-code, a measured point of the model's fine table, since
    the table is interpolated between codes 8 apart and at ff its error near code 23 put the model
    44% of the step off the transistors. A whole fine code keeps the modulator's residue at zero
    through the hold, as it is after reset, so the model starts from the same residue.
    """
    offset = measured - dco.frequency(*codes)
    best = None
    for coarse in range(32):
        for inter in range(8):
            for fine in range(4, 28):
                error = offset + dco.frequency(coarse, inter, fine) - F_TARGET
                rank = (abs(error) > fine_step / 2, abs(fine - 16) > FINE_SPREAD, abs(coarse - codes[0]),
                        abs(inter - codes[1]), abs(fine - 16), abs(error))
                if best is None or rank < best[0]:
                    best = (rank, (coarse, inter, fine * 8), offset + dco.frequency(coarse, inter, fine))
    _, presets, predicted = best
    if abs(predicted - F_TARGET) > fine_step:
        raise BenchError(f"no preset reaches {F_TARGET / 1e9} GHz, nearest {predicted / 1e9:.6f} GHz")
    return presets, predicted


def trap_warped(frequency_hz, step_s):
    """Frequency that trap gives a tank of this frequency at a fixed step, f' = atan(pi f h) / (pi h)."""
    return math.atan(math.pi * frequency_hz * step_s) / (math.pi * step_s)


def first_run(env, top, schedule):
    """Hold the tables' own presets, and find their frequency and the divider's phase after the codes move."""
    vdd = float(env["SIGNOFF_VDD"])
    change = loop.edge_time(schedule.codes_from) + CODE_DELAY
    settled = schedule.codes_from + schedule.settle
    window = (loop.edge_time(settled) + loop.WINDOW_MARGIN, loop.edge_time(settled + 2))
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)", *loop.TANK, *loop.READOUTS]
    path = loop.deck(env, "first", schedule.rows(0.0, released=False), 0.0, None, window[1] + 0.2e-9, probes, top)
    waves = loop.simulate(env, path)
    loop.check_codes(waves, loop.START_UP, loop.edge_time(schedule.codes_from), loop.CENTRE)
    loop.check_codes(waves, *window, schedule.codes())
    frequency = loop.settled_frequency(waves, *window)

    # find the divider edge after the change and the reference buffer's delay
    time = waves["time"]
    divider = measure.crossings(time, waves["v(xtop.div)"] - waves["v(xtop.div_b)"], 0.0, "rise")
    after = divider[divider > change]
    if len(after) == 0:
        raise BenchError(f"no divider edge after {change * 1e9:.2f} ns in the first run")
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    delays = reference - np.array([loop.edge_time(index) for index in range(len(reference))])
    if len(reference) < 3 or (np.abs(delays) > T_REF / 4).any():
        raise BenchError("ref_clk does not follow the reference source")
    print("ref_clk delays " + " ".join(f"{delay * 1e12:.1f}" for delay in delays) + " ps", flush=True)
    return frequency, change, after[0], float(delays[-1])


def reference_shift(schedule, change, divider_edge, first, predicted, buffer_delay, target):
    """Shift that puts the divider target after ref_clk at the release edge.

    The runs agree up to the change, so the divider's next edge comes the same number of oscillator
    cycles after it, at the preset frequency instead of the first run's.
    """
    cycles = first * (divider_edge - change)
    release = loop.edge_time(schedule.release) + buffer_delay + target
    edge = change + cycles / predicted
    while edge < release:
        edge += RATIO / predicted
    return (edge - release) % T_REF


def count_errors(waves, reference_edges, errors):
    """Cycles whose divided output does not span exactly 32 oscillator cycles, with each count."""
    tank = measure.crossings(waves["time"], loop.tank(waves), 0.0, "rise")
    counts = measure.cycle_counts(tank, reference_edges + errors)
    return int(np.count_nonzero(counts != RATIO)), counts


def decision_margin(errors, threshold):
    """Distance of the closest cycle from the threshold, and its index, over the cycles whose call the loop takes."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.isfinite(errors).all():
        raise BenchError(f"{errors.size} phase errors can't give a decision margin")
    distances = np.abs(errors[:-1] - threshold)
    index = int(np.argmin(distances))
    return float(distances[index]), index


def model_response(blocks, presets, start_error_s):
    """Model's errors from the release edge on, started in lock at the presets.

    The model bench's tables do not hold the transistor deck's frequency, and the model takes no
    frequency from the loop run, so its tables are moved to run the presets at the target. The
    detector is noiseless, since transistors are silent in a transient.
    """
    dco = blocks["dco"]
    offset = F_TARGET - dco.frequency(presets[0], presets[1], presets[2] / 8)
    return phase_step_response(dco, Detector(blocks["detector_threshold_s"], 0.0), presets,
                               start_error_s=start_error_s, cycles=CYCLES + 1, gear="acquisition",
                               freq_error_hz=offset, pull=blocks["divider_pull"])


def figures(errors, response, threshold):
    """Correction toward the threshold over the run, and the largest model gap as a percentage of the step."""
    errors = np.asarray(errors, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(errors) < 2 or errors.shape != response.shape:
        raise BenchError(f"{len(errors)} transistor and {len(response)} model errors do not pair up")
    if not (np.isfinite(errors).all() and np.isfinite(response).all()):
        raise BenchError("a phase error is not finite")
    step = errors[0] - threshold
    if abs(step) < abs(PHASE_STEP) / 4:
        raise BenchError(f"the run starts {step * 1e12:.2f} ps from the threshold, too close to show a step")
    correction = abs(step) - abs(errors[-1] - threshold)
    return correction, 100 * float(np.max(np.abs(response - errors))) / abs(step)


def run(env, blocks, top=loop.ROOT / "cells/fuslo.sp"):
    check_blocks(blocks)
    if not loop.COSIM.exists():
        raise BenchError(f"{loop.COSIM} is missing: run make cosim first")
    dco = blocks["dco"]
    threshold = blocks["detector_threshold_s"]
    vdd = float(env["SIGNOFF_VDD"])
    print(f"mos_devices = {loop.mos_devices([env['SIGNOFF_NETLIST'], top])}", flush=True)

    # measure the tables' own presets and the divider phase
    # The tables are corrected for trap's warping, and this deck's tank runs near its 5 ps cap, so the
    # first codes aim at the frequency that such a step gives. The presets are then corrected by the
    # frequency that this deck gives at those codes.
    centre = trap_warped(dco.frequency(*loop.CENTRE), loop.STEP)
    guess, _ = choose_presets(centre, loop.CENTRE, dco, dco.fine_step_hz)
    first, change, divider_edge, buffer_delay = first_run(env, top, loop.Schedule(guess, HOLD_CYCLES))
    print(f"codes {guess[0]}, {guess[1]}, {guess[2] / 8:.0f}: {first / 1e9:.6f} GHz, "
          f"ref_clk {buffer_delay * 1e12:.1f} ps after its source", flush=True)

    # choose presets and the reference shift
    presets, predicted = choose_presets(first, (guess[0], guess[1], guess[2] / 8), dco, dco.fine_step_hz)
    if presets[:2] != guess[:2]:
        # The tables are taken at the centre coarse code, and a step of the inter bank away from it can
        # miss by a fifth (0.57 MHz at ss, moving inter 2 to 1 at coarse 13), which the loop then spends
        # the ten cycles following. Measure the new coarse and inter codes and move only the fine code
        # from there, on the fine table.
        guess = presets
        first, change, divider_edge, buffer_delay = first_run(env, top, loop.Schedule(guess, HOLD_CYCLES))
        print(f"codes {guess[0]}, {guess[1]}, {guess[2] / 8:.0f}: {first / 1e9:.6f} GHz", flush=True)
        presets, predicted = choose_presets(first, (guess[0], guess[1], guess[2] / 8), dco, dco.fine_step_hz)
    schedule = loop.Schedule(presets, HOLD_CYCLES)
    target = threshold + PHASE_STEP
    shift = reference_shift(schedule, change, divider_edge, first, predicted, buffer_delay, target)
    print(f"presets: coarse {presets[0]}, inter {presets[1]}, fine {presets[2] / 8:.3f}, "
          f"predicted {predicted / 1e9:.6f} GHz, reference shift {shift * 1e12:.1f} ps", flush=True)

    # run ten cycles from the release edge
    release = schedule.release_edge(shift)
    stop = release + (CYCLES + 0.6) * T_REF
    probes = ["v(ref_clk)", "v(xtop.div)", "v(xtop.div_b)", "v(bb_up)", *loop.TANK, *loop.READOUTS]
    path = loop.deck(env, "cycles", schedule.rows(shift), shift, schedule.shift_from, stop, probes, top)
    waves = loop.simulate(env, path)
    loop.check_codes(waves, *schedule.hold_window(shift), schedule.codes())
    frequency = loop.settled_frequency(waves, *schedule.hold_window(shift))

    # measure the cycles
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    reference = reference[reference > release - T_REF / 2][:CYCLES + 1]
    errors = loop.divider_errors(waves, release - T_REF / 2, vdd)[:CYCLES + 1]
    if len(errors) != CYCLES + 1:
        raise BenchError(f"{len(errors)} reference edges after the release, expected {CYCLES + 1}")
    failures, counts = count_errors(waves, reference, errors)
    fine = np.interp(reference + T_REF / 2, time, waves["fine"])
    decisions = np.interp(reference + T_REF / 2, time, waves["v(bb_up)"]) > vdd / 2

    # run the model on the same step
    # The model takes the bank tables, the detector threshold and the divider pull that the model bench
    # measures at this corner, and from this run only the presets and the error at the release edge,
    # on which no decision has acted yet.
    print("the model takes from the model bench at this corner: bank tables, detector threshold, divider pull",
          flush=True)
    print("the model takes from this run: the presets and the error at the release edge", flush=True)
    response = model_response(blocks, presets, float(errors[0]))
    correction, model_error = figures(errors, response, threshold)
    calls = response > threshold
    for index in range(CYCLES + 1):
        count = f"{counts[index]:3d}" if index < CYCLES else "   "
        print(f"cycle {index:2d} transistors {errors[index] * 1e12:8.2f} ps  model {response[index] * 1e12:8.2f} ps  "
              f"bb_up {int(decisions[index])} model {int(calls[index])}  count {count}  fine {fine[index]:5.2f}")

    # report cycles decided near the threshold
    for name, values in (("transistor", errors), ("model", response)):
        margin, index = decision_margin(values, threshold)
        print(f"{name} cycles lie {margin * 1e12:.2f} ps from the threshold at the closest, cycle {index}", flush=True)
        if margin < MARGIN:
            print(f"{name} cycle {index} lies within {MARGIN * 1e12:.0f} ps of the threshold, where its call is "
                  f"not decided by the step", flush=True)

    print(f"preset_coarse = {presets[0]}")
    print(f"preset_inter = {presets[1]}")
    print(f"preset_fine = {presets[2] / 8:.3f}")
    print(f"preset_error_mhz = {(frequency - F_TARGET) / 1e6:.4f}")
    print(f"threshold_ps = {threshold * 1e12:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"step_ps = {(errors[0] - threshold) * 1e12:.2f}")
    print(f"count_errors = {failures}")
    print(f"correction_ps = {correction * 1e12:.3f}")
    print(f"model_error_pct = {model_error:.2f}")
