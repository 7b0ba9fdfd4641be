"""Linearised loop response"""

import math

import numpy as np
from scipy import integrate as scipy_integrate
from scipy import optimize

REFERENCE_HZ = 125e6
RATIO = 32
OUTPUT_HZ = RATIO * REFERENCE_HZ
# integration band of the jitter row (specification, "Binding rows")
JITTER_BAND_HZ = (10e3, 62.5e6)
GRID_POINTS = 4000
GRID_LOW_HZ = 1.0


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _not_negative(value, name):
    value = float(value)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be zero or positive and finite, got {value!r}")
    return value


def lsb_shift_s(fine_step_hz, output_hz=OUTPUT_HZ, reference_hz=REFERENCE_HZ):
    """Edge shift of one fine LSB held one reference cycle, T * df / f0 (architecture, "Frequency plan and loop")."""
    return _positive(fine_step_hz, "fine_step_hz") / (_positive(output_hz, "output_hz") * _positive(reference_hz, "reference_hz"))


def bang_bang_gain(sigma_s):
    """Kbb = sqrt(2/pi) / sigma for a Gaussian error at the slicer (Da Dalt, TCAS-I 2008, linearised detector)."""
    return math.sqrt(2 / math.pi) / _positive(sigma_s, "sigma_s")


def bang_bang_noise_variance_s2(sigma_s):
    """Slicer residue referred to its input, (1 - 2/pi) / Kbb^2 = (pi/2 - 1) sigma^2 (Da Dalt, TCAS-I 2008)."""
    return (math.pi / 2 - 1) * _positive(sigma_s, "sigma_s") ** 2


def frequency_grid(reference_hz=REFERENCE_HZ, low_hz=GRID_LOW_HZ, points=GRID_POINTS):
    """Logarithmic grid up to the Nyquist rate of the loop."""
    return np.logspace(math.log10(low_hz), math.log10(reference_hz / 2), points)


def loop_gain(frequency_hz, kbb, lsb_s, kp, ki, reference_hz=REFERENCE_HZ):
    """L(z) = Kbb g (Kp + Ki / (1 - 1/z)) z^-1 / (z - 1), one reference cycle of latency (architecture, "Frequency plan and loop")."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if (frequency_hz <= 0).any() or (frequency_hz > reference_hz / 2).any():
        raise ValueError("loop frequencies must lie in (0, reference/2]")
    _positive(kbb, "kbb")
    _positive(lsb_s, "lsb_s")
    _positive(kp, "kp")
    _not_negative(ki, "ki")
    z = np.exp(2j * np.pi * frequency_hz / reference_hz)
    proportional_integral = kp + ki / (1 - 1 / z)
    return kbb * lsb_s * proportional_integral / (z * (z - 1))


def closed_loop(gain):
    """Reference to output H = L / (1 + L) and DCO to output E = 1 / (1 + L)."""
    gain = np.asarray(gain)
    return gain / (1 + gain), 1 / (1 + gain)


def bandwidth_hz(kbb, lsb_s, kp, ki, reference_hz=REFERENCE_HZ):
    """Highest frequency where |H| still reaches -3 dB."""
    grid = frequency_grid(reference_hz)
    low_pass, _ = closed_loop(loop_gain(grid, kbb, lsb_s, kp, ki, reference_hz))
    above = np.abs(low_pass) ** 2 >= 0.5
    if not above[0]:
        raise ValueError("the loop gain is too low to reach -3 dB at the bottom of the grid")
    if above[-1]:
        raise ValueError("the closed loop stays above -3 dB up to half the reference rate")
    last = int(np.flatnonzero(above)[-1])

    # find the crossing on log frequency
    def excess(log_frequency):
        return abs(closed_loop(loop_gain(math.exp(log_frequency), kbb, lsb_s, kp, ki, reference_hz))[0]) ** 2 - 0.5

    crossing = optimize.brentq(excess, math.log(grid[last]), math.log(grid[last + 1]), xtol=1e-12, rtol=1e-13)
    return math.exp(crossing)


def measured_bandwidth_hz(frequency_hz, magnitude):
    """-3 dB point of a measured |H|, interpolated in dB on log frequency after the last point above it.

    The points must start above -3 dB and end below it, else the crossing lies outside them.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != magnitude.shape or len(frequency_hz) < 2:
        raise ValueError("frequencies and magnitudes must be 1-D arrays of one length, two points at least")
    if not (np.isfinite(frequency_hz).all() and np.isfinite(magnitude).all()):
        raise ValueError("a transfer point is not finite")
    if (frequency_hz <= 0).any() or (np.diff(frequency_hz) <= 0).any() or (magnitude <= 0).any():
        raise ValueError("frequencies must be positive and increase, and magnitudes must be positive")
    decibels = 20 * np.log10(magnitude)
    above = decibels >= -10 * math.log10(2)
    if not above[0]:
        raise ValueError(f"|H| is {decibels[0]:.2f} dB at {frequency_hz[0] / 1e6:g} MHz, below -3 dB already")
    if above[-1]:
        raise ValueError(f"|H| is {decibels[-1]:.2f} dB at {frequency_hz[-1] / 1e6:g} MHz, still above -3 dB")
    last = int(np.flatnonzero(above)[-1])
    low, high = decibels[last], decibels[last + 1]
    share = (-10 * math.log10(2) - low) / (high - low)
    logs = np.log(frequency_hz[last:last + 2])
    return float(math.exp(logs[0] + share * (logs[1] - logs[0])))


def fit_gain(frequency_hz, magnitude, lsb_s, kp, ki, reference_hz=REFERENCE_HZ):
    """Kbb whose |L / (1 + L)| fits a measured |H| best in dB, least squares over the points."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != magnitude.shape or len(frequency_hz) < 2:
        raise ValueError("frequencies and magnitudes must be 1-D arrays of one length, two points at least")
    if not (np.isfinite(magnitude).all() and (magnitude > 0).all()):
        raise ValueError("measured magnitudes must be positive and finite")
    measured = 20 * np.log10(magnitude)
    unit = loop_gain(frequency_hz, 1.0, lsb_s, kp, ki, reference_hz)

    def misfit(log_kbb):
        model = 20 * np.log10(np.abs(closed_loop(math.exp(log_kbb) * unit)[0]))
        return float(np.sum((model - measured) ** 2))

    # search Kbb over 1e9 to 1e15 per second, slicer errors of about a microsecond to a femtosecond
    found = optimize.minimize_scalar(misfit, bounds=(math.log(1e9), math.log(1e15)), method="bounded",
                                     options={"xatol": 1e-6})
    if not found.success:
        raise ValueError(f"the gain fit did not converge: {found.message}")
    kbb = math.exp(found.x)
    if not 1.01e9 < kbb < 0.99e15:
        raise ValueError(f"the gain fit ran to the end of its range at {kbb:.3g}")
    rms_db = math.sqrt(found.fun / len(measured))
    return kbb, rms_db


def white_psd(variance_s2, frequency_hz, reference_hz=REFERENCE_HZ):
    """One-sided density of a white sequence at the reference rate, 2 sigma^2 / fref."""
    _not_negative(variance_s2, "variance_s2")
    return np.full(np.shape(frequency_hz), 2 * variance_s2 / reference_hz)


def wander_psd(step_variance_s2, frequency_hz, reference_hz=REFERENCE_HZ):
    """Free-running DCO time error as a random walk of one step a reference cycle, 2 s^2 / fref / |1 - 1/z|^2."""
    _not_negative(step_variance_s2, "step_variance_s2")
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / reference_hz)
    return 2 * step_variance_s2 / reference_hz / np.abs(1 - 1 / z) ** 2


def integrate(frequency_hz, psd, low_hz, high_hz):
    """Integral of a one-sided density between low_hz and high_hz, trapezoids on log-interpolated points."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != psd.shape or len(frequency_hz) < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length, two points at least")
    if not (np.isfinite(frequency_hz).all() and np.isfinite(psd).all()):
        raise ValueError("frequency or density holds a value that is not finite")
    if (np.diff(frequency_hz) <= 0).any() or (psd < 0).any():
        raise ValueError("frequency must increase and density must not be negative")
    if not frequency_hz[0] <= low_hz < high_hz <= frequency_hz[-1] * (1 + 1e-12):
        raise ValueError(f"band {low_hz:g} to {high_hz:g} Hz lies outside the data")
    inner = (frequency_hz > low_hz) & (frequency_hz < high_hz)
    grid = np.concatenate(([low_hz], frequency_hz[inner], [high_hz]))
    return float(scipy_integrate.trapezoid(np.interp(grid, frequency_hz, psd), grid))


def noise_budget(lsb_s, kp, ki, reference_rms_s, wander_step_rms_s, supply_psd=None, reference_hz=REFERENCE_HZ,
                 band_hz=JITTER_BAND_HZ, kbb=None):
    """Integrate the output jitter by source at the detector's gain Kbb.

    Without kbb the gain is linearised for a Gaussian error, Kbb(sigma), and sigma is solved as
    the rms slicer error that the loop gives at that gain. With kbb, a gain measured on the loop,
    sigma follows from it directly. The grid and each source's one-sided output time-error
    density (s^2/Hz) on it are returned beside their integrals over the band.

    The modulator residue is white with g^2/12 a cycle (Staszewski and Balsara, "All-Digital
    Frequency Synthesizer in Deep-Submicron CMOS", DCO quantization and dithering noise).

    The slicer's residue is what the ideal gain leaves of a one-bit output of unit power,
    1 / Kbb^2 - sigma^2 referred to its input (Bussgang), which is (pi/2 - 1) sigma^2 for a
    Gaussian error (Da Dalt, TCAS-I 2008).

    supply_psd, when given, maps the grid to the DCO time-error density that the supply noise
    causes. It enters the loop where the DCO does, and it widens the slicer error as well, so
    it lowers the linearised Kbb and the bandwidth.
    """
    _positive(lsb_s, "lsb_s")
    _not_negative(reference_rms_s, "reference_rms_s")
    _not_negative(wander_step_rms_s, "wander_step_rms_s")
    grid = frequency_grid(reference_hz)
    sources = {
        "modulator": white_psd(lsb_s ** 2 / 12, grid, reference_hz),
        "reference": white_psd(reference_rms_s ** 2, grid, reference_hz),
        "dco": wander_psd(wander_step_rms_s ** 2, grid, reference_hz),
    }
    if supply_psd is not None:
        supply = np.asarray(supply_psd(grid), dtype=float)
        if supply.shape != grid.shape or not np.isfinite(supply).all() or (supply < 0).any():
            raise ValueError("the supply density must be finite and not negative at every grid point")
        sources["supply"] = supply

    def error_parts(gain):
        """Slicer variance from the sources, and the share of a unit white slicer residue that reaches it."""
        low_pass, high_pass = closed_loop(loop_gain(grid, gain, lsb_s, kp, ki, reference_hz))
        passed = integrate(grid, sum(sources.values()) * np.abs(high_pass) ** 2, grid[0], grid[-1])
        residue = integrate(grid, white_psd(1.0, grid, reference_hz) * np.abs(low_pass) ** 2, grid[0], grid[-1])
        return passed, residue

    if kbb is None:
        # solve sigma^2 = variance(sigma) on a log scale
        def excess(log_sigma):
            sigma = math.exp(log_sigma)
            passed, residue = error_parts(bang_bang_gain(sigma))
            return math.log(passed + bang_bang_noise_variance_s2(sigma) * residue) - 2 * log_sigma

        low, high = math.log(1e-16), math.log(1e-9)
        if excess(low) < 0 or excess(high) > 0:
            raise ValueError("no self-consistent slicer error between 1e-16 and 1e-9 s")
        sigma = math.exp(optimize.brentq(excess, low, high, xtol=1e-9))
        kbb = bang_bang_gain(sigma)
        residue_variance = bang_bang_noise_variance_s2(sigma)
    else:
        # sigma^2 = passed + (1 / Kbb^2 - sigma^2) residue
        kbb = _positive(kbb, "kbb")
        passed, residue = error_parts(kbb)
        if passed * kbb ** 2 > 1:
            raise ValueError(f"Kbb {kbb:.4g} /s is above 1 / sigma for the error that the loop passes at it")
        sigma = math.sqrt((passed + residue / kbb ** 2) / (1 + residue))
        residue_variance = 1 / kbb ** 2 - sigma ** 2

    # output jitter by source
    low_pass, high_pass = closed_loop(loop_gain(grid, kbb, lsb_s, kp, ki, reference_hz))
    output = {
        "modulator": sources["modulator"] * np.abs(high_pass) ** 2,
        "dco": sources["dco"] * np.abs(high_pass) ** 2,
        "reference": sources["reference"] * np.abs(low_pass) ** 2,
        "bang_bang": white_psd(residue_variance, grid, reference_hz) * np.abs(low_pass) ** 2,
    }
    if "supply" in sources:
        output["supply"] = sources["supply"] * np.abs(high_pass) ** 2
    shares = {name: math.sqrt(integrate(grid, psd, *band_hz)) for name, psd in output.items()}
    jitter = math.sqrt(sum(value ** 2 for value in shares.values()))
    return {
        "sigma_s": sigma,
        "kbb": kbb,
        "bandwidth_hz": bandwidth_hz(kbb, lsb_s, kp, ki, reference_hz),
        "jitter_s": jitter,
        "shares_s": shares,
        "frequency_hz": grid,
        "output_psd_s2_hz": output,
    }
