#!/usr/bin/env python3
"""Model: SNDR of the 8-bit code for a 4096-point coherent full-scale sine after calibration."""
import sys

import numpy as np

from model_blocks import BlockError, Corner, amplifier_noise, loop_parameters, trim_table

from measure.sndr import sndr_db
from model.comparators import Comparators
from model.converter import Converter, sine
from model.stage import UNITS_PER_SIDE, Capacitors, mim_sigma, sampled_noise_rms

POINTS = 4096
CYCLES = 1031
ACQUISITION = 3000
LATENCY = 4
SEEDS = (1, 2, 3, 4, 5)
# 7 x 7 um MIM unit: 2 fF/um2 of area and 0.38 fF/um of edge, the kit's nominal figures
UNIT_CAPACITANCE = (2.0 * 49 + 0.38 * 28) * 1e-15
UNIT_SIDE_UM = 7.0
# raw comparator offsets, the budget's upper sigma, and input noise (an estimate, not simulated)
OFFSET_SIGMA = 0.050
COMPARATOR_NOISE = 0.001


def main():
    corner = Corner()
    loop, _ = loop_parameters(corner)
    trim, _ = trim_table(corner)
    amplifier = amplifier_noise(corner)
    noise = sampled_noise_rms(UNITS_PER_SIDE * UNIT_CAPACITANCE, corner.temperature, amplifier)
    sigma = mim_sigma(UNIT_SIDE_UM, UNIT_SIDE_UM)

    results = []
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        offsets = np.clip(rng.normal(0, OFFSET_SIGMA, 6), -0.150, 0.150)
        capacitors = Capacitors.drawn(rng, sigma)
        comparators = Comparators(corner.vref, offsets, trim, COMPARATOR_NOISE)
        converter = Converter(corner.vref, loop, capacitors, comparators, noise, LATENCY, seed=seed)

        # acquisition on a slow sine, then the coherent record with the logic still running
        converter.run(sine(ACQUISITION, 3))
        record = converter.run(sine(POINTS, CYCLES, phase=rng.uniform(0, 2 * np.pi)))
        results.append(sndr_db(record.codes, CYCLES))
        if seed == SEEDS[0]:
            np.savez(corner.folder / "sndr.npz", codes=record.codes, cycles=CYCLES)

    print(f"loop_gain_db = {loop.gain_db:.2f}")
    print(f"unity_mhz = {loop.unity_mhz:.2f}")
    print(f"slew_v_per_us = {loop.slew_v_per_us:.1f}")
    print(f"amplifier_noise_uv = {amplifier * 1e6:.1f}")
    print(f"input_noise_uv = {noise * 1e6:.1f}")
    print(f"capacitor_sigma_pct = {sigma * 100:.4f}")
    print(f"sndr_best_db = {max(results):.2f}")
    print(f"sndr_db = {min(results):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, ValueError) as error:
        sys.exit(f"model_sndr: {error}")
