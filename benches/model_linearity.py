#!/usr/bin/env python3
"""Model: INL and DNL of the 8-bit code over a slow full-scale ramp, after calibration."""
import sys

import numpy as np

from model_blocks import BlockError, Corner, amplifier_noise, loop_parameters, trim_table
from model_sndr import COMPARATOR_NOISE, UNIT_CAPACITANCE, UNIT_SIDE_UM

from model.comparators import Comparators
from model.converter import Converter, sine
from model.linearity import code_density
from model.stage import UNITS_PER_SIDE, Capacitors, mim_sigma, sampled_noise_rms

HITS_PER_CODE = 64
LATENCY = 4
SEED = 1
OFFSET_SIGMA = 0.050


def main():
    corner = Corner()
    loop, _ = loop_parameters(corner)
    trim, _ = trim_table(corner)
    noise = sampled_noise_rms(UNITS_PER_SIDE * UNIT_CAPACITANCE, corner.temperature, amplifier_noise(corner))
    rng = np.random.default_rng(SEED)
    offsets = np.clip(rng.normal(0, OFFSET_SIGMA, 6), -0.150, 0.150)
    capacitors = Capacitors.drawn(rng, mim_sigma(UNIT_SIDE_UM, UNIT_SIDE_UM))
    comparators = Comparators(corner.vref, offsets, trim, COMPARATOR_NOISE)
    converter = Converter(corner.vref, loop, capacitors, comparators, noise, LATENCY, seed=SEED)
    converter.run(sine(3000, 3))

    # the ramp runs a little past both ends so that codes 1 and 254 are crossed whole
    ramp = np.linspace(-0.5 - 2 / 256, 0.5 + 2 / 256, 260 * HITS_PER_CODE)
    record = converter.run(ramp)
    dnl, inl = code_density(record.codes)
    np.savez(corner.folder / "linearity.npz", dnl=dnl, inl=inl, codes=record.codes, ramp=ramp)

    print(f"conversions = {ramp.size}")
    print(f"dnl_max_lsb = {np.abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.3f}")
    print(f"missing_codes = {int(np.sum(dnl <= -1 + 1e-9))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, ValueError) as error:
        sys.exit(f"model_linearity: {error}")
