#!/usr/bin/env python3
"""Datasheet plots (doc/plots/) from the run folders that signoff leaves under build/."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.backend import backend_code, decision_count, logic_levels, stage_code  # noqa: E402
from measure.residue import ideal_residue  # noqa: E402
from measure.records import amplifications  # noqa: E402
from measure.waveform import read_table, sample  # noqa: E402

SUPPLY = 1.8
VREF = 0.5


def spectrum(sine_folder, out):
    names = ["residue", "t1", "t2", "t3", "t4", "t5", "t6"]
    columns = read_table(os.path.join(sine_folder, "sine.txt"), names)
    ends = (np.arange(4, 4 + 64) + 1) * 100e-9 + 20e-9
    decisions = logic_levels(np.column_stack([sample(columns, name, ends) for name in names[1:]]), SUPPLY)
    codes = stage_code(decision_count(decisions), backend_code(sample(columns, "residue", ends)))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / codes.size * 10
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], power_db[1:], ".-", lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB below carrier)")
    axis.set_ylim(-90, 5)
    axis.grid(alpha=0.3)
    axis.set_title("8-bit code, full-scale sine, 64 conversions, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def residue(stage_folder, out):
    names = ["out", "phi2", "vin", "t1", "t2", "t3", "t4", "t5", "t6"]
    columns = read_table(os.path.join(stage_folder, "stage.txt"), names)
    _, vin, k, measured = amplifications(columns, SUPPLY, 0.6e-6)
    error = (measured - ideal_residue(vin, k, VREF)) * 1e3
    order = np.argsort(vin)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    top.plot(vin[order], measured[order], "o-", ms=3)
    top.set_ylabel("residue (V)")
    top.grid(alpha=0.3)
    bottom.plot(vin[order], error[order], "o", ms=3)
    bottom.axhline(1.6, color="r", lw=0.8)
    bottom.axhline(-1.6, color="r", lw=0.8)
    bottom.set_ylabel("error at 40 ns (mV)")
    bottom.set_xlabel("differential input (V)")
    bottom.grid(alpha=0.3)
    top.set_title("Residue 40 ns into amplification, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def model_spectrum(folder, out):
    record = np.load(os.path.join(folder, "sndr.npz"))
    codes, cycles = record["codes"], int(record["cycles"])
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power[cycles] + 1e-20)
    frequency = np.arange(power.size) / codes.size * 10
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], power_db[1:], lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB below carrier)")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.set_title("Model: 8-bit code, 4096-point full-scale sine after calibration, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def calibration(folder, out):
    record = np.load(os.path.join(folder, "calibration.npz"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, name, title in zip(axes, ("errors_l4_case0", "errors_l4_case1"), ("+150 mV first", "-150 mV first")):
        errors = record[name] * 1e3
        axis.plot(errors, lw=0.8)
        axis.axhline(40, color="r", lw=0.8)
        axis.axhline(-40, color="r", lw=0.8)
        axis.set_xlabel("conversion")
        axis.set_title(f"L = 4, offsets of 150 mV, {title}", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("transition error (mV)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def trim_steps(folder, out):
    shifts = np.load(os.path.join(folder, "calibration.npz"))["shifts"] * 1e3
    steps = -np.diff(shifts, axis=1)
    codes = np.arange(-7, 7) + 0.5
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for j in (3, 4, 5):
        axis.plot(codes, steps[j], "o-", ms=3, label=f"comparator {j + 1}")
    axis.axhline(17, color="r", lw=0.8)
    axis.axhline(50, color="r", lw=0.8)
    axis.set_xlabel("between codes")
    axis.set_ylabel("single trim step (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("Trim steps of the extracted comparator, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sine", default="build/signoff/rajpipe.sim.sine/spec/sine/tt")
    parser.add_argument("--stage", default="build/signoff/rajpipe.sim.stage/spec/stage/tt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--model-sndr", default="build/signoff/rajpipe.sim.model_sndr/spec/model_sndr/tt")
    parser.add_argument("--model-calibration",
                        default="build/signoff/rajpipe.sim.model_calibration/spec/model_calibration/tt")
    parser.add_argument("--only", choices=["spectrum", "residue", "model"])
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    if args.only in (None, "spectrum"):
        spectrum(args.sine, os.path.join(args.out, "sine_spectrum.png"))
    if args.only in (None, "residue"):
        residue(args.stage, os.path.join(args.out, "residue.png"))
    if args.only in (None, "model"):
        model_spectrum(args.model_sndr, os.path.join(args.out, "model_spectrum.png"))
        calibration(args.model_calibration, os.path.join(args.out, "calibration.png"))
        trim_steps(args.model_calibration, os.path.join(args.out, "trim_steps.png"))


if __name__ == "__main__":
    main()
