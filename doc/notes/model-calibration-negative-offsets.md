# Model: the slowest negative offsets

## Seen

Reading `model_calibration` before its first CI run showed that its slowest negative cases sat at -40.5 mV plus k steps, that is inside the +-40 mV window or even positive, so they tested nothing.

## Cause

The shift of a negative code is positive, and it was added to -40.5 mV where it had to be subtracted.

## Fix

The negative cases are -40.5 mV less the shift of code -k, the mirror of the positive ones, and the list stops where either passes 150 mV. The CI run of commit 834e39f has the fixed cases: 838 conversions at tt and 834 at ff_hot.
