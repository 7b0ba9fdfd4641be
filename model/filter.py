"""Fine-bank PI filter and modulator"""

import numpy as np

FRACTION = 14
ONE = 1 << FRACTION
INTEGRATOR_MAX = 31 * ONE
LEVEL_MAX = 31 * ONE - 1
INTEGRATOR_RESET = 16 * ONE
PRESET_SHIFT = FRACTION - 3
RESIDUE_WIDTH = 6
RESIDUE_LSB = FRACTION - RESIDUE_WIDTH

# Gear shifts as kp_major, kp_minor, ki; a shift of 15 drops the term
GEARS = {
    "acquisition": (0, 15, 3),
    "middle": (2, 15, 6),
    "tracking": (5, 6, 11),
}
GEAR_CODES = {"acquisition": 0, "middle": 1, "tracking": 2}


def gains(gear):
    """Return Kp and Ki of a gear in units of 2**-14 fine LSB."""
    kp_major, kp_minor, ki = GEARS[gear]
    return (ONE >> kp_major) + (ONE >> kp_minor), ONE >> ki


def preset_level(preset):
    """Widen a 5.3 preset to the integrator format, saturated at 31."""
    return min(preset << PRESET_SHIFT, INTEGRATOR_MAX)


def run(bb_up, load, hold, gear, preset, freeze=None):
    """Run the filter and modulator one reference cycle per element.

    Every argument is a sequence of equal length (gear by name). A cycle with
    freeze set keeps the integrator and drops the proportional term. Returns
    the integrator after each edge, the level the modulator took at that edge
    and the fine code after it, as integer arrays in 2**-14 LSB and LSB.
    """
    cycles = len(bb_up)
    if freeze is None:
        freeze = np.zeros(cycles, dtype=int)
    lengths = {len(load), len(hold), len(gear), len(preset), len(freeze)}
    if lengths != {cycles}:
        raise ValueError(f"sequences differ in length: {sorted(lengths | {cycles})}")
    integrator_trace = np.zeros(cycles, dtype=np.int64)
    level_trace = np.zeros(cycles, dtype=np.int64)
    code_trace = np.zeros(cycles, dtype=np.int64)
    integrator = INTEGRATOR_RESET
    residue = 0

    # A gear change acts one edge later
    previous = "acquisition"
    for n in range(cycles):
        kp, ki = gains(previous)
        previous = gear[n]
        sign = 1 if bb_up[n] else -1

        # Integrate, preset or freeze
        if load[n] or hold[n]:
            integrator = preset_level(preset[n])
            level = integrator
        elif freeze[n]:
            level = integrator
        else:
            integrator = int(np.clip(integrator + sign * ki, 0, INTEGRATOR_MAX))
            level = integrator + sign * kp

        # Clamp modulator input
        level = int(np.clip(level, 0, LEVEL_MAX))

        # Accumulate the fraction's top bits, carry into integer
        total = residue + ((level & (ONE - 1)) >> RESIDUE_LSB)
        carry = total >> RESIDUE_WIDTH
        residue = total & ((1 << RESIDUE_WIDTH) - 1)

        integrator_trace[n] = integrator
        level_trace[n] = level
        code_trace[n] = (level >> FRACTION) + carry

    return integrator_trace, level_trace, code_trace
