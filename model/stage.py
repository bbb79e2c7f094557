"""Residue of the flip-around MDAC: capacitor ratios, a loop gain that falls with the output level,
two-pole settling after a slewing start, and the noise sampled with the input."""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
UNITS_PER_SIDE = 8
FEEDBACK_UNITS = 2
COMPARATORS = 6
SETTLE_S = 40e-9
SWING_V = 0.5


@dataclass(frozen=True)
class Loop:
    """The amplification loop as the loop bench measures it."""
    gain_db: float            # DC loop gain at mid-scale
    swing_gain_db: float      # DC loop gain with the output at +-0.5 V differential
    unity_mhz: float          # loop crossover
    phase_margin_deg: float
    slew_v_per_us: float      # differential output slew rate

    def __post_init__(self):
        for name in ("gain_db", "swing_gain_db", "unity_mhz", "phase_margin_deg", "slew_v_per_us"):
            value = getattr(self, name)
            if not math.isfinite(value):
                raise ValueError(f"loop {name} is not a finite number: {value}")
        if self.unity_mhz <= 0 or self.slew_v_per_us <= 0:
            raise ValueError("the loop needs a positive crossover and slew rate")
        if not 0 < self.phase_margin_deg < 180:
            raise ValueError(f"phase margin {self.phase_margin_deg} deg is not a stable loop's")

    def gain(self, vout):
        """Linear loop gain at differential output vout, parabolic in dB between mid-scale and +-0.5 V."""
        fraction = (np.asarray(vout, dtype=float) / SWING_V) ** 2
        return 10 ** ((self.gain_db - (self.gain_db - self.swing_gain_db) * fraction) / 20)

    def poles(self):
        """Closed-loop natural frequency and damping of T(s) = wc / s / (1 + s / w2), w2 = wc tan(PM).

        A margin of 89.9 deg or more leaves one pole at wc, returned as damping None."""
        crossover = 2 * math.pi * self.unity_mhz * 1e6
        if self.phase_margin_deg >= 89.9:
            return crossover, None
        second = crossover * math.tan(math.radians(self.phase_margin_deg))
        natural = math.sqrt(crossover * second)
        damping = 0.5 * math.sqrt(second / crossover)
        return natural, damping


def linear_error(loop, time):
    """Fraction of a small step still missing `time` after it, two-pole closed loop."""
    if time <= 0:
        return 1.0
    natural, damping = loop.poles()
    if damping is None:
        return math.exp(-natural * time)
    if abs(damping - 1) < 1e-6:
        return (1 + natural * time) * math.exp(-natural * time)
    if damping > 1:
        root = math.sqrt(damping ** 2 - 1)
        fast, slow = natural * (damping + root), natural * (damping - root)
        return (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)
    damped = natural * math.sqrt(1 - damping ** 2)
    return math.exp(-damping * natural * time) * (
        math.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(damped * time))


def settling_error(loop, step, time=SETTLE_S):
    """Error left of an output step `time` after amplification starts from the shorted output.

    The output slews until the rest of the step is what the linear loop can follow, step_linear =
    slew / crossover, and settles linearly from there."""
    step = np.asarray(step, dtype=float)
    slew = loop.slew_v_per_us * 1e6
    crossover = 2 * math.pi * loop.unity_mhz * 1e6
    step_linear = slew / crossover
    size = np.abs(step)
    slewing = np.clip((size - step_linear) / slew, 0, None)
    remaining = np.minimum(size, step_linear)
    error = np.array([linear_error(loop, time - t) for t in np.ravel(slewing)]).reshape(size.shape)
    return np.sign(step) * remaining * error


@dataclass(frozen=True)
class Capacitors:
    """Relative errors of the units, per side: feedback pair first, then one DAC unit per comparator."""
    positive: np.ndarray
    negative: np.ndarray

    @staticmethod
    def ideal():
        return Capacitors(np.zeros(UNITS_PER_SIDE), np.zeros(UNITS_PER_SIDE))

    @staticmethod
    def drawn(rng, sigma):
        """Each unit drawn with relative sigma, both sides apart."""
        if sigma < 0:
            raise ValueError("capacitor sigma must not be negative")
        return Capacitors(rng.normal(0, sigma, UNITS_PER_SIDE), rng.normal(0, sigma, UNITS_PER_SIDE))

    def ratios(self):
        """(Ctotal / Cf, C_j / Cf for each comparator), the two sides averaged."""
        totals, dacs = [], []
        for errors in (self.positive, self.negative):
            units = 1 + np.asarray(errors, dtype=float)
            feedback = units[:FEEDBACK_UNITS].sum()
            totals.append(units.sum() / feedback)
            dacs.append(units[FEEDBACK_UNITS:] / feedback)
        return 0.5 * (totals[0] + totals[1]), 0.5 * (dacs[0] + dacs[1])


def mim_sigma(width_um, length_um, coefficient=4.7e-3):
    """Relative sigma of one MIM unit, 0.47 % / sqrt(W L) with W and L in um (the kit's combined models)."""
    return coefficient / math.sqrt(width_um * length_um)


def ideal_residue(vin, decisions, vref, capacitors):
    """vres = (Ctotal / Cf) vin - vref sum_j s_j C_j / Cf, with s_j = +1 for a comparator that tripped."""
    gain, dac = capacitors.ratios()
    decisions = np.asarray(decisions)
    signs = 2 * decisions - 1
    return gain * np.asarray(vin, dtype=float) - vref * (signs * dac).sum(axis=-1)


def residue(vin, decisions, vref, loop, capacitors, time=SETTLE_S):
    """Output `time` into amplification: the ideal residue less the static and the settling error."""
    target = ideal_residue(vin, decisions, vref, capacitors)
    static = target / (1 + loop.gain(target))
    settled = target - static
    return settled - settling_error(loop, settled, time)


def sampled_noise_rms(capacitance_per_side, temperature_c, amplifier_output_rms, stage_gain=4.0):
    """Input-referred rms noise: kT/C of both sampling sides and the amplifier's output noise over the gain."""
    if capacitance_per_side <= 0 or amplifier_output_rms < 0:
        raise ValueError("noise needs a positive capacitance and a non-negative amplifier noise")
    kelvin = temperature_c + 273.15
    sampling = 2 * BOLTZMANN * kelvin / capacitance_per_side
    return math.sqrt(sampling + (amplifier_output_rms / stage_gain) ** 2)
