# Transitions bench: the time step of the logic run

## Seen

The `transitions` bench on the schematic bank at tt (`signoff sim signoff/rajpipe.toml transitions --corner tt --schematic`, commit 54ed20f) gave calibrated errors of 7.1 to 44.9 mV over its ten mismatch samples, four of them over 40 mV, although the trim search on transistors had found codes within 10 mV in every sample. The logic had moved codes away from the search's codes in six samples, always by one step in the wrong direction. The same deck with no mismatch moved comparator 1 from code 0 to +1 and ended at 32.2 mV. The extracted bank in the CI run held every code, so the locked row was met there.

## Cause

The logic run used a 2 ns largest time step, and the decisions were meant to set the time points. Traced conversion by conversion, comparator 1 decided "above" 37 mV below its transition and "below" up to 200 mV above it, with both outputs high in some conversions. The integration phase, where the few millivolts between the two sides build up, fell between time points. Slowing the logic run fivefold did not help, and with a 0.1 ns step every decision of the ramp was right.

## Fix

The logic run takes a 0.1 ns largest step. On the schematic at tt the ten samples then give 4.3 to 15.5 mV with every code held, for 26 to 34 s of logic CPU time against 15 to 23 s before (same command, with the fix). The bisection transients keep their short runs (3 and 10 ns), whose largest step ngspice limits to 60 and 200 ps.
