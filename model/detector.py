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

    def release(self):
        """Mark the release edge, whose decision comes next; a plain detector has no use for it."""

    def decide(self, error_s):
        """Return 1 (bb_up) when the divider is late by more than the threshold plus noise.

        error_s is the divider edge time minus the reference edge time.
        """
        if not math.isfinite(error_s):
            raise ValueError(f"error_s must be finite, got {error_s!r}")
        noise = self.rng.normal(0.0, self.noise_rms_s) if self.noise_rms_s > 0 else 0.0
        return int(error_s > self.threshold_s + noise)
