"""Comparator transitions: the ideal thresholds, each comparator's offset and its own trim steps."""
import numpy as np

COMPARATORS = 6
CODES = np.arange(-7, 8)


def ideal_thresholds(vref):
    """Comparator j (1 to 6) trips at (2 j - 7) / 8 vref."""
    return np.array([(2 * j - 7) / 8 * vref for j in range(1, COMPARATORS + 1)])


class TrimTable:
    """Transition shift of each comparator at each code -7..+7, relative to its own code 0.

    The bench measures comparators 4, 5 and 6. Comparators 3, 2 and 1 are the same cell with both
    sides swapped, so comparator 7 - j moves by -shift_j(-code)."""

    def __init__(self, shifts):
        shifts = np.asarray(shifts, dtype=float)
        if shifts.shape != (COMPARATORS, CODES.size):
            raise ValueError(f"trim table must be 6 x 15, got {shifts.shape}")
        if not np.all(np.isfinite(shifts)):
            raise ValueError("trim table holds a value that is not a finite number")
        if np.any(np.abs(shifts[:, 7]) > 1e-12):
            raise ValueError("the shift at code 0 must be zero")
        if np.any(np.diff(shifts, axis=1) >= 0):
            raise ValueError("every code step must lower the transition")
        self.shifts = shifts

    @staticmethod
    def from_upper(upper):
        """Table from the measured shifts of comparators 4, 5 and 6 (3 x 15)."""
        upper = np.asarray(upper, dtype=float)
        if upper.shape != (3, CODES.size):
            raise ValueError(f"measured shifts must be 3 x 15, got {upper.shape}")
        lower = -upper[::-1, ::-1]
        return TrimTable(np.vstack([lower, upper]))

    @staticmethod
    def uniform(step):
        """Every comparator and code the same step, for tests and sweeps."""
        return TrimTable(np.tile(-step * CODES, (COMPARATORS, 1)))

    def shift(self, codes):
        codes = np.asarray(codes, dtype=int)
        if np.any(np.abs(codes) > 7):
            raise ValueError("trim codes lie in -7..+7")
        return self.shifts[np.arange(COMPARATORS), codes + 7]

    def steps(self):
        """Single steps, positive, each comparator and code pair."""
        return -np.diff(self.shifts, axis=1)


class Comparators:
    """Six comparators with offsets, input noise and trim."""

    def __init__(self, vref, offsets, trim, noise_rms=0.0):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (COMPARATORS,):
            raise ValueError("six offsets are needed")
        if noise_rms < 0:
            raise ValueError("comparator noise must not be negative")
        self.thresholds = ideal_thresholds(vref)
        self.offsets = offsets
        self.trim = trim
        self.noise_rms = noise_rms

    def transitions(self, codes):
        return self.thresholds + self.offsets + self.trim.shift(codes)

    def errors(self, codes):
        return self.transitions(codes) - self.thresholds

    def decide(self, vin, codes, rng=None):
        """Decisions t_j = 1 where vin, with this decision's noise, lies above transition j."""
        levels = vin
        if self.noise_rms > 0 and rng is not None:
            levels = vin + rng.normal(0, self.noise_rms, COMPARATORS)
        return (levels > self.transitions(codes)).astype(int)
