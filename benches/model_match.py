#!/usr/bin/env python3
"""Model against transistors: the residue of every code near -0.49 and +0.49 V at this corner."""
import sys

import numpy as np

from model_blocks import ROOT, BlockError, Corner, compose, loop_parameters, run_deck

from measure.records import counted_amplifications
from model.stage import Capacitors, residue

WARMUP_END = 0.4e-6
CONVERSIONS = 14


def main():
    corner = Corner()
    loop, _ = loop_parameters(corner)
    deck = compose(corner, ROOT / "benches" / "residue.sp", "model_residue")
    run_deck(corner, deck, minutes=8)
    _, vin, k, measured = counted_amplifications(corner.folder / "residue.txt", corner.vddd, WARMUP_END, CONVERSIONS)

    # comparators 1 to k tripped, as the residue bench drives them
    decisions = (np.arange(1, 7)[None, :] <= np.asarray(k)[:, None]).astype(int)
    model = residue(vin, decisions, corner.vref, loop, Capacitors.ideal())
    difference = np.abs(model - measured)
    worst = int(np.argmax(difference))

    print(f"worst_code = {k[worst]}")
    print(f"worst_input_mv = {vin[worst] * 1e3:.1f}")
    print(f"transistor_mv = {measured[worst] * 1e3:.3f}")
    print(f"model_mv = {model[worst] * 1e3:.3f}")
    print(f"error_mv = {difference[worst] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, ValueError) as error:
        sys.exit(f"model_match: {error}")
