"""Bang-bang phase detector"""

import math

import numpy as np


class Detector:
    """Early or late decision on the divider edge against the reference edge."""

    def __init__(self, threshold_s, noise_rms_s, seed=1):
        if not math.isfinite(threshold_s):
            raise ValueError(f"threshold_s must be finite, got {threshold_s!r}")
        if not math.isfinite(noise_rms_s) or noise_rms_s < 0:
            raise ValueError(f"noise_rms_s must be finite and not negative, got {noise_rms_s!r}")
        self.threshold_s = float(threshold_s)
        self.noise_rms_s = float(noise_rms_s)
        self.seed = seed
        self.rng = np.random.default_rng(seed)

    def seeded(self, seed):
        """Return the same detector with its own noise sequence."""
        return Detector(self.threshold_s, self.noise_rms_s, seed)

    def decide(self, error_s):
        """Return 1 (bb_up) when the divider is late by more than the threshold plus noise.

        error_s is the divider edge time minus the reference edge time.
        """
        if not math.isfinite(error_s):
            raise ValueError(f"error_s must be finite, got {error_s!r}")
        noise = self.rng.normal(0.0, self.noise_rms_s) if self.noise_rms_s > 0 else 0.0
        return int(error_s > self.threshold_s + noise)


class DividerPull:
    """The divider edge as the detector pulls it, e = u + p(u).

    The detector's input stage loads the divider's outputs while they rise, so the divider edge
    comes later the later it lies after ref_clk. u is the edge that the DCO phase alone sets and e
    the edge that the detector sees. p is measured as the divider's delay from its clock at each
    error e, taken relative to its delay at the threshold, so p is zero there; it holds its end
    values outside the measured errors.
    """

    def __init__(self, errors_s, delays_s, threshold_s):
        errors = np.asarray(errors_s, dtype=float)
        delays = np.asarray(delays_s, dtype=float)
        if errors.shape != delays.shape or errors.ndim != 1 or len(errors) < 2:
            raise ValueError(f"{errors.size} errors and {delays.size} delays do not make a table")
        if not (np.isfinite(errors).all() and np.isfinite(delays).all() and math.isfinite(threshold_s)):
            raise ValueError("a pull point is not finite")
        order = np.argsort(errors)
        errors, delays = errors[order], delays[order]
        if (np.diff(errors) <= 0).any():
            raise ValueError("two pull points share an error")
        self.errors_s = errors
        self.pull_s = delays - np.interp(threshold_s, errors, delays)
        self.unpulled_s = errors - self.pull_s
        if (np.diff(self.unpulled_s) <= 0).any():
            raise ValueError("the pull grows as fast as the error, so the edge can't be placed")

    def pulled(self, unpulled_s):
        """e from u."""
        return unpulled_s + float(np.interp(unpulled_s, self.unpulled_s, self.pull_s))

    def unpulled(self, error_s):
        """u from e."""
        return error_s - float(np.interp(error_s, self.errors_s, self.pull_s))
