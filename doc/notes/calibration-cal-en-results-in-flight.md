# Results in flight when cal_en falls

## Seen

In `logic_bench`, the `cal_en_low` case at a back-end latency of 4 drops cal_en while comparator 4 has an estimate of 4 and more results that push it upwards are still in the delay line. Comparator 4's code moved on the first edge after cal_en fell, and its estimate moved with it.

## Cause

cal_en cleared only the valid bit that entered the delay line. The results already in the line kept their valid bits and updated the estimates for up to L conversions after cal_en fell, while pd and the wake-up count clear every valid bit in the line. The calibration rule in the architecture clears the valid bit while cal_en is low in the same way as while pd is high.

## Fix

cal_en low now flushes the whole line, as pd and the wake-up count do. When cal_en rises again, the first update comes L conversions later, from the first result decided with cal_en high. The bit-true model follows the logic, and the case passes (`signoff sim signoff/rajpipe.toml logic_bench`, 2026-12-21, commit 2e66fc2, and every CI run since).
