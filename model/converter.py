"""The stage, its comparators and calibration logic, and an ideal 6-bit back end, one conversion at a time."""
import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from measure.backend import backend_code
from model.calibration import Calibration, Inputs
from model.stage import residue

FULL_SCALE_PEAK = 0.488
TRANSITION_LIMIT = 0.040


@dataclass
class Record:
    codes: np.ndarray        # 8-bit code X of each conversion
    residues: np.ndarray
    trims: np.ndarray        # trim codes in force at each conversion, 6 columns
    errors: np.ndarray       # transition errors at each conversion, 6 columns


class Converter:
    """First stage with its logic; the back-end code of conversion n reaches the logic L conversions later."""

    def __init__(self, vref, loop, capacitors, comparators, noise_rms=0.0, latency=1, logic=None, seed=0):
        if latency < 1:
            raise ValueError("the back-end latency is at least one conversion")
        self.vref = vref
        self.loop = loop
        self.capacitors = capacitors
        self.comparators = comparators
        self.noise_rms = noise_rms
        self.latency = latency
        self.logic = logic if logic is not None else Calibration(latency=latency)
        self.rng = np.random.default_rng(seed)

    def run(self, inputs):
        inputs = np.asarray(inputs, dtype=float)
        if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
            raise ValueError("inputs must be a finite one-dimensional record")
        count = inputs.size
        codes = np.empty(count, dtype=int)
        residues = np.empty(count)
        trims = np.empty((count, 6), dtype=int)
        errors = np.empty((count, 6))
        pipeline = deque([0] * self.latency, maxlen=self.latency)

        for n, vin in enumerate(inputs):
            trim = np.array(self.logic.codes, dtype=int)
            trims[n] = trim
            errors[n] = self.comparators.errors(trim)

            # decisions, then the residue of the sampled input
            decisions = self.comparators.decide(vin, trim, self.rng)
            sampled = vin + (self.rng.normal(0, self.noise_rms) if self.noise_rms > 0 else 0.0)
            residues[n] = residue(sampled, decisions, self.vref, self.loop, self.capacitors)
            backend = int(backend_code(residues[n]))
            k = int(decisions.sum())
            codes[n] = 32 * k + backend

            # the logic sees this conversion's decisions and the back-end code of conversion n - L
            arriving = pipeline[0]
            pipeline.append(backend)
            bits = int(sum(int(d) << j for j, d in enumerate(decisions)))
            self.logic.step(Inputs(t=bits, b=arriving))

        return Record(codes, residues, trims, errors)


def sine(count, cycles, peak=FULL_SCALE_PEAK, phase=0.0):
    """A coherent sine of `cycles` periods over `count` conversions."""
    if count < 2 or cycles <= 0:
        raise ValueError("a sine needs at least two conversions and a positive number of cycles")
    n = np.arange(count)
    return peak * np.sin(2 * math.pi * cycles * n / count + phase)


def conversions_to_converge(errors, limit=TRANSITION_LIMIT):
    """Conversions until every transition stays within +-limit for the rest of the record.

    None when the record ends outside the limit, so a run that never settles cannot read as fast."""
    errors = np.asarray(errors, dtype=float)
    outside = np.any(np.abs(errors) > limit, axis=1)
    if outside[-1]:
        return None
    misses = np.flatnonzero(outside)
    return 0 if misses.size == 0 else int(misses[-1]) + 1
