# Calibration register defaults

## Seen

With mu = 2, delta = 5 and S = 6, the model took 1354 conversions to converge at a back-end latency of 4 with the smallest trim step measured on the extracted comparator (11.6 mV at ss_cold), against 1000 allowed. The sweep is in "Choice of the calibration registers" (`tools/calibration_choice.py`).

## Cause

Each code change needs the estimate to cross the dead zone again, and with mu = 2 that takes three results. Small steps need many code changes for a large offset.

## Fix

mu = 4 and S = 4 with delta = 5: two results move a code, and the largest step (45.5 mV at ff_hot) still ends within 13.4 mV with no code moving at rest. The RTL, the bit-true model and the logic bench follow. The d_cosim smoke test drives fixed decisions and a fixed back-end code that push comparator 3 upwards without end. With the faster rule comparator 3 reached +7 by the old read-back time of 3.98 us, so the test now reads the codes at 2.88 us, between its steps to +5 and +6. With the new defaults `model_calibration` gives 838 conversions at tt and 834 at ff_hot in the CI run of 2026-12-21 (commit 5deb48b). At ss_cold no register choice helps, because codes -7 and +7 reach only +110 and -91 mV there.
