# Model: the amplifier noise read as a power

## Seen

A first run of the model's block simulations at tt, before the model was committed, gave 24.9 mV rms of OTA output noise, where the spectrum (0.55 uV/sqrt(Hz) at 10 kHz, 100 nV/sqrt(Hz) at 1 MHz, 30 nV/sqrt(Hz) at 100 MHz) integrates to well under a millivolt.

## Cause

ngspice gives `onoise_total` as an rms voltage already, and the bench took its square root as if it were a power.

## Fix

The bench reads `onoise_total` as it is. In the CI run of 2026-12-21 (commit 5deb48b) `model_sndr` gives 0.62 mV rms at the output at tt and 0.18 mV rms input-referred with kT/C, inside the 0.35 mV of the noise budget.
