# Model: a loop that the two-pole form did not take

## Seen

The planted fault that ties the OTA's NMOS cascode gates to vdda left 2.2 dB of loop gain and 140 degrees of phase margin at tt, with more gain at the swing ends (11.6 dB) than at mid-scale. `model_sndr` stopped on its own checks, which allowed margins below 90 degrees and no more gain at the swing ends than at mid-scale, so the row read "not measured" rather than a low SNDR. Lower tail currents in the same trial (the tail at 2, 4 or 6 fingers of 21) left the loop bench with no crossover at all.

## Cause

The model took every loop as an integrator with a second pole at wc tan(PM), which has no meaning at 90 degrees or more, and treated a gain rising towards the swing ends as a garbled figure.

## Fix

At 89.9 degrees or more the model settles with one pole at the crossover, and the parabola in dB between mid-scale and the swing ends is taken in either direction. The fault then gives 21.0 to 33.8 dB of model SNDR over the three corners, caught by the `sndr` row in the CI run of 2026-12-21 (commit 5deb48b). A loop with no crossover still stops the bench, which fails its row.
