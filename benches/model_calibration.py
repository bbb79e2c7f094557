#!/usr/bin/env python3
"""Model: conversions until every transition stays within 40 mV, with this corner's trim steps."""
import sys

import numpy as np

from model_blocks import BlockError, Corner, trim_table

from model.comparators import Comparators
from model.converter import Converter, conversions_to_converge, sine
from model.stage import Capacitors, Loop

LATENCIES = (1, 4)
LARGEST_OFFSET = 0.150
RECORD = 3000
SEEDS = (1, 2, 3)
# an ideal loop, because only the decisions and the back-end code reach the logic
IDEAL_LOOP = Loop(120.0, 120.0, 1000.0, 80.0, 1e6)


def offset_cases(trim):
    """Offsets of both signs: the largest, and the slowest, which sit just above 40 mV + k steps.

    A comparator k steps from its limit needs k + 1 code changes, and each one waits for the
    estimate to cross the dead zone again, so these are the longest acquisitions below 150 mV."""
    cases = []
    for sign in (1, -1):
        cases.append(sign * LARGEST_OFFSET * np.array([1, -1, 1, -1, 1, -1]))
    for k in range(0, 8):
        above = 0.0405 - trim.shift(np.full(6, k))
        below = -0.0405 - trim.shift(np.full(6, -k))
        if np.any(above > LARGEST_OFFSET) or np.any(below < -LARGEST_OFFSET):
            break
        cases += [above, below]
    return cases


def main():
    corner = Corner()
    trim, _ = trim_table(corner)
    steps = trim.steps()
    worst, worst_case, unconverged, runs = 0, None, 0, 0
    traces = {}
    for latency in LATENCIES:
        for index, offsets in enumerate(offset_cases(trim)):
            for seed in SEEDS:
                rng = np.random.default_rng(seed)
                cycles = int(rng.integers(2, 9))
                inputs = sine(RECORD, cycles * RECORD / 4096, phase=rng.uniform(0, 2 * np.pi))
                comparators = Comparators(corner.vref, offsets, trim)
                converter = Converter(corner.vref, IDEAL_LOOP, Capacitors.ideal(), comparators,
                                      latency=latency, seed=seed)
                record = converter.run(inputs)
                if index < 2 and seed == SEEDS[0]:
                    traces[f"errors_l{latency}_case{index}"] = record.errors
                count = conversions_to_converge(record.errors)
                runs += 1
                if count is None:
                    unconverged += 1
                    count = RECORD + 1
                if count > worst:
                    worst, worst_case = count, (latency, index, seed)

    np.savez(corner.folder / "calibration.npz", shifts=trim.shifts, **traces)
    print(f"step_min_mv = {steps.min() * 1e3:.2f}")
    print(f"step_max_mv = {steps.max() * 1e3:.2f}")
    print(f"runs = {runs}")
    print(f"unconverged_runs = {unconverged}")
    print(f"worst_latency = {worst_case[0]}")
    print(f"worst_offset_case = {worst_case[1]}")
    print(f"worst_seed = {worst_case[2]}")
    print(f"conversions = {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, ValueError) as error:
        sys.exit(f"model_calibration: {error}")
