"""Oscillator and reference noise"""

import math

import numpy as np
from scipy import integrate


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def isf_from_crossings(crossings_s, kick_times_s, charge_c, recovery_cycles=3, window_cycles=4):
    """Phase sensitivity h(x) = dphi / dq of each kick, from the rising zero crossings around it.

    Follows the impulse sensitivity function of Hajimiri and Lee, "A General Theory of Phase
    Noise in Electrical Oscillators" (IEEE JSSC 1998, the linear time-variant phase model),
    kept per coulomb so that no q_max is needed. A crossing that comes earlier is a phase
    advance. Returns the kick phases in radians after a rising crossing, h in rad/C and the
    free-running period.
    """
    crossings = _array(crossings_s, "crossings_s")
    kicks = _array(kick_times_s, "kick_times_s")
    charge = float(charge_c)
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"charge_c must be finite and not zero, got {charge_c!r}")
    if (np.diff(crossings) <= 0).any() or (np.diff(kicks) <= 0).any():
        raise ValueError("crossing and kick times must increase")
    if recovery_cycles < 0 or window_cycles < 2:
        raise ValueError("recovery_cycles must not be negative and window_cycles must be at least 2")

    # period from the crossings before the first kick
    # A crossing during a kick is partly moved, so every window keeps a tenth of a period clear of it.
    guard = 0.1 * np.median(np.diff(crossings))
    quiet = crossings[crossings < kicks[0] - guard]
    if len(quiet) < window_cycles + 1:
        raise ValueError(f"only {len(quiet)} crossings before the first kick, need {window_cycles + 1}")
    index = np.arange(len(quiet))
    period = np.polyfit(index, quiet, 1)[0]
    if not period > 0:
        raise ValueError("crossings give no positive period")

    # Count cycles by crossing index, one rising crossing a cycle
    if (np.diff(crossings) > 1.5 * period).any() or (np.diff(crossings) < 0.5 * period).any():
        raise ValueError("a cycle has no rising crossing or two")
    count = np.arange(len(crossings), dtype=float)
    phases, sensitivity = [], []
    bounds = np.append(kicks, np.inf)
    for number, kick in enumerate(kicks):
        before = np.flatnonzero(crossings < kick - guard)
        after = np.flatnonzero((crossings > kick + recovery_cycles * period) & (crossings < bounds[number + 1]))
        if len(before) < window_cycles or len(after) < window_cycles:
            raise ValueError(f"kick {number} at {kick:.6g} s has fewer than {window_cycles} crossings on a side")
        if number > 0 and crossings[before[-window_cycles]] < kicks[number - 1] + recovery_cycles * period:
            raise ValueError(f"kick {number} follows kick {number - 1} too closely for its window")
        # fit one local period and a step across the kick, so a slow drift drops out
        chosen = np.concatenate([before[-window_cycles:], after[:window_cycles]])
        design = np.column_stack([np.ones(len(chosen)), count[chosen] - count[chosen].mean(),
                                  np.repeat([0.0, 1.0], window_cycles)])
        shift = np.linalg.lstsq(design, crossings[chosen], rcond=None)[0][2]
        phases.append(2 * math.pi * ((kick - crossings[before[-1]]) / period % 1.0))
        sensitivity.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(sensitivity), float(period)


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases, trapezoids with wrap-around."""
    phases = _array(phases, "phases")
    values = _array(values, "values")
    if phases.shape != values.shape:
        raise ValueError("phases and values must have one length")
    if ((phases < 0) | (phases >= 2 * math.pi)).any():
        raise ValueError("phases must lie in [0, 2 pi)")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 2 * math.pi)
    y = np.append(values[order], values[order][0])
    return float(integrate.trapezoid(y, x) / (2 * math.pi))


def periodic_interp(phases, sample_phases, sample_values):
    """Linear interpolation of a periodic function of phase."""
    sample_phases = _array(sample_phases, "sample_phases")
    sample_values = _array(sample_values, "sample_values")
    return np.interp(np.asarray(phases, dtype=float), sample_phases, sample_values, period=2 * math.pi)


def phase_diffusion(phases, sensitivity, current_psd):
    """Phase diffusion D = <h^2 S_i> / 2 in rad^2/s for a one-sided cyclostationary current density (Hajimiri and Lee, JSSC 1998)."""
    sensitivity = _array(sensitivity, "sensitivity")
    current_psd = _array(current_psd, "current_psd")
    if (current_psd < 0).any():
        raise ValueError("a current density must not be negative")
    return cycle_mean(phases, sensitivity ** 2 * current_psd) / 2


def phase_noise_dbc(diffusion, offset_hz):
    """L(df) = S_phi / 2 with S_phi = D / (2 pi^2 df^2), the 1/f^2 region (Hajimiri and Lee, JSSC 1998)."""
    diffusion = _positive(diffusion, "diffusion")
    offset_hz = np.asarray(offset_hz, dtype=float)
    if (offset_hz <= 0).any():
        raise ValueError("offsets must be positive")
    return 10 * np.log10(diffusion / (4 * math.pi ** 2 * offset_hz ** 2))


def flicker_phase_noise_dbc(phases, sensitivity, amplitudes, offset_hz):
    """L(df) from low-frequency noise upconverted by the ISF's mean, the 1/f^3 region (Hajimiri and Lee, JSSC 1998).

    Each row of amplitudes is one source's noise current into the tank at the offset, in A/rtHz
    at the kick phases, signed where the path from the source to the tank changes sign over the
    cycle. Its frequency noise is c = <h a>, so S_phi = c^2 / (2 pi df)^2 and L = S_phi / 2, the
    sources adding in power.
    """
    sensitivity = _array(sensitivity, "sensitivity")
    amplitudes = np.atleast_2d(np.asarray(amplitudes, dtype=float))
    offset_hz = _positive(offset_hz, "offset_hz")
    power = sum(cycle_mean(phases, sensitivity * row) ** 2 for row in amplitudes)
    if not power > 0:
        raise ValueError("the flicker sources give no upconverted noise")
    return float(10 * np.log10(power / (2 * (2 * math.pi * offset_hz) ** 2)))


def flicker_corner_hz(white_dbc, flicker_dbc, offset_hz):
    """Offset where the 1/f^3 part meets the 1/f^2 part, from both at one offset."""
    return _positive(offset_hz, "offset_hz") * 10 ** ((float(flicker_dbc) - float(white_dbc)) / 10)


def power_sum_dbc(values_dbc):
    """Sum of phase-noise figures in power."""
    values = _array(values_dbc, "values_dbc")
    return float(10 * np.log10(np.sum(10 ** (values / 10))))


def wander_step_rms_s(diffusion, output_hz, reference_hz):
    """Rms growth of the DCO edge time over one reference cycle, sqrt(D T) / (2 pi f0)."""
    diffusion = _positive(diffusion, "diffusion")
    return math.sqrt(diffusion / _positive(reference_hz, "reference_hz")) / (2 * math.pi * _positive(output_hz, "output_hz"))


def slope_jitter_s(noise_rms_v, slope_v_per_s):
    """Edge jitter from a voltage noise at a crossing, sigma_v / |dv/dt|."""
    noise_rms_v = float(noise_rms_v)
    if not (math.isfinite(noise_rms_v) and noise_rms_v >= 0):
        raise ValueError(f"noise_rms_v must be zero or positive, got {noise_rms_v!r}")
    slope = abs(float(slope_v_per_s))
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"slope_v_per_s must be finite and not zero, got {slope_v_per_s!r}")
    return noise_rms_v / slope


def crossing_slope(time, value, crossing_s, span_s):
    """Mean slope of value over span_s centred on a crossing."""
    time = _array(time, "time")
    value = _array(value, "value")
    if time.shape != value.shape or (np.diff(time) <= 0).any():
        raise ValueError("time must increase and match value in length")
    span_s = _positive(span_s, "span_s")
    low, high = crossing_s - span_s / 2, crossing_s + span_s / 2
    if low < time[0] or high > time[-1]:
        raise ValueError(f"slope window around {crossing_s:.6g} s lies outside the data")
    return float((np.interp(high, time, value) - np.interp(low, time, value)) / span_s)


def white_supply_psd(noise_rms_v, frequency_hz, band_hz):
    """One-sided density of a supply noise white over band_hz, S_v = v^2 / (f_high - f_low), zero outside it."""
    noise_rms_v = float(noise_rms_v)
    if not (math.isfinite(noise_rms_v) and noise_rms_v >= 0):
        raise ValueError(f"noise_rms_v must be zero or positive, got {noise_rms_v!r}")
    low, high = band_hz
    if not 0 < low < high:
        raise ValueError(f"band {low!r} to {high!r} Hz is not a band")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    inside = (frequency_hz >= low) & (frequency_hz <= high)
    return np.where(inside, noise_rms_v ** 2 / (high - low), 0.0)


def supply_transfer(frequency_hz, points_hz, transfer_hz_per_v):
    """|K(f)| in Hz/V, interpolated on log frequency between the measured points and held flat beyond them."""
    points_hz = _array(points_hz, "points_hz")
    magnitude = np.abs(_array(transfer_hz_per_v, "transfer_hz_per_v"))
    if points_hz.shape != magnitude.shape:
        raise ValueError("points_hz and transfer_hz_per_v must have one length")
    if (points_hz <= 0).any() or (np.diff(points_hz) <= 0).any():
        raise ValueError("transfer points must be positive and increase")
    return np.interp(np.log(np.asarray(frequency_hz, dtype=float)), np.log(points_hz), magnitude)


def supply_phase_psd(frequency_hz, transfer_hz_per_v, supply_psd_v2_hz):
    """DCO phase density from supply noise, S_phi = |K|^2 S_v / f^2 in rad^2/Hz (frequency noise |K|^2 S_v)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if (frequency_hz <= 0).any():
        raise ValueError("frequencies must be positive")
    return np.abs(transfer_hz_per_v) ** 2 * np.asarray(supply_psd_v2_hz, dtype=float) / frequency_hz ** 2


def supply_time_psd(frequency_hz, noise_rms_v, points_hz, transfer_hz_per_v, output_hz, band_hz):
    """DCO time-error density from a white supply noise through the measured transfer, S_phi / (2 pi f0)^2 in s^2/Hz."""
    transfer = supply_transfer(frequency_hz, points_hz, transfer_hz_per_v)
    phase = supply_phase_psd(frequency_hz, transfer, white_supply_psd(noise_rms_v, frequency_hz, band_hz))
    return phase / (2 * math.pi * _positive(output_hz, "output_hz")) ** 2
