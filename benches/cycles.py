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
PHASE_STEP = -8e-12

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
    window = (loop.edge_time(schedule.codes_from) + loop.WINDOW_MARGIN, loop.edge_time(schedule.codes_from + 2))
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


def loop_threshold(errors, decisions):
    """Latest early call and earliest late call, or None where they do not bracket a threshold."""
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if errors.shape != decisions.shape:
        raise BenchError(f"{len(errors)} errors and {len(decisions)} decisions do not pair up")
    early, late = errors[~decisions], errors[decisions]
    if not len(early) or not len(late) or early.max() >= late.min():
        return None
    return early.max(), late.min()


class BracketDetector(Detector):
    """Noiseless detector whose threshold is known only between the transistors' latest early call and
    earliest late call. Inside that interval the call is not set by the threshold, so from the release
    edge on it repeats the transistors' call of the same cycle.
    """

    def __init__(self, low_s, high_s, calls):
        super().__init__(0.5 * (low_s + high_s), 0.0)
        self.low_s, self.high_s = low_s, high_s
        self.calls = [int(call) for call in calls]
        self.cycle = None

    def release(self):
        self.cycle = 0

    def decide(self, error_s):
        call = super().decide(error_s)
        if self.cycle is None:
            return call
        index, self.cycle = self.cycle, self.cycle + 1
        if index < len(self.calls) and self.low_s <= error_s <= self.high_s and call != self.calls[index]:
            print(f"cycle {index}: model error {error_s * 1e12:.2f} ps lies inside the transistors' bracket, "
                  f"so it takes their call", flush=True)
            return self.calls[index]
        return call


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
    threshold = measured_threshold = blocks["detector_threshold_s"]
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

    # take the threshold that this run's decisions show
    # A decision flips on a fraction of a picosecond near the threshold, and the gap then grows by two
    # fine steps a cycle. The model's detector therefore takes the threshold that the transistors'
    # own calls bracket, and the corner's measured threshold stands where they do not bracket one.
    bracket = loop_threshold(errors, decisions)
    if bracket is None:
        print("the decisions do not bracket a threshold, so the measured one stands", flush=True)
        detector = Detector(threshold, 0.0)
    else:
        detector = BracketDetector(*bracket, decisions)
        threshold = detector.threshold_s
        print(f"the calls bracket the threshold between {bracket[0] * 1e12:.2f} and {bracket[1] * 1e12:.2f} ps",
              flush=True)
        print(f"loop_threshold_ps = {threshold * 1e12:.2f}")

    # run the model on the same step
    # The model's detector is noiseless here, since transistors are silent in a transient. A noisy
    # one would flip its own decisions near the threshold and measure its noise, not its dynamics.
    # Its divider edge is pulled by the detector as the model bench measured it at this corner.
    freq_error = frequency - dco.frequency(presets[0], presets[1], presets[2] / 8)
    response = phase_step_response(dco, detector, presets, start_error_s=float(errors[0]), cycles=CYCLES + 1,
                                   gear="acquisition", freq_error_hz=freq_error, pull=blocks["divider_pull"])
    correction, model_error = figures(errors, response, threshold)
    for index in range(CYCLES + 1):
        count = f"{counts[index]:3d}" if index < CYCLES else "   "
        print(f"cycle {index:2d} transistors {errors[index] * 1e12:8.2f} ps  model {response[index] * 1e12:8.2f} ps  "
              f"bb_up {int(decisions[index])}  count {count}  fine {fine[index]:5.2f}")

    print(f"preset_coarse = {presets[0]}")
    print(f"preset_inter = {presets[1]}")
    print(f"preset_fine = {presets[2] / 8:.3f}")
    print(f"preset_error_mhz = {(frequency - F_TARGET) / 1e6:.4f}")
    print(f"model_offset_mhz = {freq_error / 1e6:.4f}")
    print(f"threshold_ps = {measured_threshold * 1e12:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"step_ps = {(errors[0] - threshold) * 1e12:.2f}")
    print(f"count_errors = {failures}")
    print(f"correction_ps = {correction * 1e12:.3f}")
    print(f"model_error_pct = {model_error:.2f}")
