# Calibration logic in the stock flow: two asynchronous loads

## Seen

The stock OpenROAD flow stopped in synthesis: Yosys's built-in `read_slang` refused `rajpipe_calibration` with "multiple asynchronous loads unsupported". The wake-up count was loaded on rst_n falling and on pd rising, so that clk may stop through a power-down.

## Cause

`read_slang` builds a flop with one asynchronous load only. Past synthesis, a second problem was the flow's own: it hands ABC the SDC's period, which is in nanoseconds, as a figure in picoseconds, so ABC would map for a period a thousand times too short.

## Fix

rst_n and pd now share one active-low load, `wake_load_n = rst_n && !pd`, which gives the same count in every case. A bounded equivalence check of 14 cycles after reset found the two versions equal, `make cosim-smoke` still passes, and every `logic_bench` case with clk stopped through pd passes. The flow gets `ABC_CLOCK_PERIOD_IN_PS = 100000` in `flow/config.mk`. In the CI run of 2026-12-21 (commit 5deb48b) `logic_flow` gives 65.48 ns of setup slack and 0.144 ns of hold slack.
