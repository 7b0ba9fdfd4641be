"""DCO bank tables"""

import numpy as np

COARSE_CODES = 32
INTER_CODES = 8
FINE_CODES = 32
CENTRE = (16, 1, 16)


def _table(values, length, name):
    table = np.asarray(values, dtype=float)
    if table.shape != (length,):
        raise ValueError(f"{name} must hold {length} entries, got shape {table.shape}")
    if not np.isfinite(table).all():
        raise ValueError(f"{name} holds a value that is not finite")
    return table.copy()


def _code(value, length, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} code must be an integer, got {value!r}")
    if not 0 <= value < length:
        raise ValueError(f"{name} code {value} lies outside 0 to {length - 1}")
    return int(value)


class Dco:
    """Oscillator frequency as the sum of three bank tables (architecture, "Frequency plan and loop")."""

    def __init__(self, coarse_hz, inter_hz, fine_hz):
        self.coarse_hz = _table(coarse_hz, COARSE_CODES, "coarse_hz")
        self.inter_hz = _table(inter_hz, INTER_CODES, "inter_hz")
        self.fine_hz = _table(fine_hz, FINE_CODES, "fine_hz")

    @classmethod
    def linear(cls, centre_hz, coarse_step_hz, inter_step_hz, fine_step_hz):
        """Evenly stepped banks with centre_hz at codes (16, 1, 16)."""
        for name, value in (("centre_hz", centre_hz), ("coarse_step_hz", coarse_step_hz),
                            ("inter_step_hz", inter_step_hz), ("fine_step_hz", fine_step_hz)):
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
        coarse = centre_hz + coarse_step_hz * (np.arange(COARSE_CODES) - CENTRE[0])
        inter = inter_step_hz * (np.arange(INTER_CODES) - CENTRE[1])
        fine = fine_step_hz * (np.arange(FINE_CODES) - CENTRE[2])
        return cls(coarse, inter, fine)

    def at_frequency(self, target_hz):
        """Tables moved from the centre code to the codes that run at target_hz.

        The benches measure the intermediate and fine tables at the centre code, and a switched
        capacitance moves the frequency by the cube of the frequency it sits at, so both tables are
        scaled by (target / centre)^3. The coarse table holds whole-code frequencies and stays.
        """
        if not np.isfinite(target_hz) or target_hz <= 0:
            raise ValueError(f"target frequency must be positive, got {target_hz!r}")
        scale = (target_hz / self.frequency(*CENTRE)) ** 3
        return Dco(self.coarse_hz, self.inter_hz * scale, self.fine_hz * scale)

    def frequency(self, coarse, inter, fine):
        """f = coarse_hz[c] + inter_hz[i] + fine_hz[f], fine interpolated linearly."""
        coarse = _code(coarse, COARSE_CODES, "coarse")
        inter = _code(inter, INTER_CODES, "inter")
        fine = float(fine)
        if not 0 <= fine <= FINE_CODES - 1:
            raise ValueError(f"fine code {fine} lies outside 0 to {FINE_CODES - 1}")
        fine_hz = np.interp(fine, np.arange(FINE_CODES), self.fine_hz)
        return float(self.coarse_hz[coarse] + self.inter_hz[inter] + fine_hz)

    @property
    def coarse_step_hz(self):
        return float((self.coarse_hz[-1] - self.coarse_hz[0]) / (COARSE_CODES - 1))

    @property
    def inter_step_hz(self):
        return float((self.inter_hz[-1] - self.inter_hz[0]) / (INTER_CODES - 1))

    @property
    def fine_step_hz(self):
        return float((self.fine_hz[-1] - self.fine_hz[0]) / (FINE_CODES - 1))
