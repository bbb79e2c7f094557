# Comparator layout: offset and speed from the wiring

## Seen

The first drawn comparator passed DRC and LVS, but its extracted netlist in the `comparator` bench at tt gave an offset of 17.4 mV with no mismatch, against -0.55 mV for the schematic. The decision at 1 mV took 2.19 ns against 0.87 ns, the energy per decision rose from 218 to 529 fJ, and the trim steps shrank from 25 to 40 mV to 11 to 17 mV.

The second drawing put the core devices in a short row of their own and brought the offset back to within a millivolt of the schematic's, but its wiring still about doubled the switched capacitance. At ss_cold it decided in 2.78 ns against 1.38 ns for the schematic, its single steps at comparator 4 were 8.8 to 11.5 mV, and codes -7 and +7 moved that comparator's transition by only +77 and -67 mV.

## Cause

In the first drawing all devices of one type sat in one 48 um row, so the latch nodes (lp, ln) and the integration nodes (sp, sn) ran on met2 tracks across the whole cell and carried 14 to 20 fF of wiring each. The offset came from what those tracks had beside them. lp lay next to the strobe and ln did not (2.0 against 1.0 fF), and in the input group the inp side took the outer pair and the inn side the inner pair, so sp was longer than sn and coupled more to the tail.

In the second drawing the PMOS latch and reset devices, the trim capacitors and their drivers each had a row of their own. Every node that touched more than one row went up a met3 column through the channels between, so sp and sn carried 9.2 fF of wiring and lp and ln 11.4 to 11.9 fF.

## Fix

The core NMOS row holds the input group, the latch and buffer NMOS and the tail fingers. The input group is dummy, inp, refn, refp, inn, dummy, so both pairs are centred on the axis, and every row is its own mirror image with the inp side on the left. Across one channel above it stand the PMOS devices with their sources and drains facing down, and on either side of them the trim and hold capacitors with their gates facing down. sp, sn, lp and ln therefore stay in that one channel and need no met3 column.

Each latch and buffer NMOS has its PMOS straight above it. One poly line carries both gates straight across the channel and is contacted beside itself on the latch track it belongs to, and one met1 strap joins the two drains. The reset devices sit in the PMOS row across from the input group, and the drain of the sp reset device lands on the same track as the input drains. The trim and hold capacitors of one side join their gates on a met1 bar under them and drop to the sp or sn track once. The buffer outputs rise from their drain straps straight into their met3 columns. The NMOS sources on vssa drop to the substrate tap below the row, so the channel carries no vssa track, and its tracks sit on a 0.5 um pitch.

The latch nodes cross the axis on two tracks and change places there. lp climbs from the lower track to the upper one by a short middle track and ln steps straight down across it, so each node runs half its length beside the integration nodes and half beside vdda. With lp on one track and ln on the other the offset at ss_cold was -6.9 mV, because lp took 0.95 fF from sp and 0.35 fF from sn against 0.64 and 0.10 fF for ln. The strobe stays on the axis between the vssa and vdda columns, which run the full height of the cell. The dp and dn columns sit beside the static trim rails rather than beside t and tb, which had coupled 2.1 to 2.4 fF into them.

The trim and hold capacitors are long and narrow, because the overlap capacitance that they add while off grows with width alone. The unit is 0.42 x 1.25 um, 1.25 times the gate area of the earlier 0.84 x 0.5 um unit, and the hold capacitors keep three eighths of each weight by length. An early state of this drawing with the old unit stepped 9.5 to 12.6 mV at comparator 4 at ss_cold and decided in 2.42 ns. A 1.5 um length, tried by resizing the capacitors in the extracted netlist, took the outer comparator's steps at ff_hot to 48 mV against the 50 mV ceiling.

The drawing was reached in two passes. The first kept a vssa track in the channel, a 0.6 um pitch and poly lines set 0.6 um aside from the drain straps, and decided in 2.44 ns at ss_cold with steps of 11.3 to 27.3 mV. The second pass gave the drawing described here. Running the poly straight took 0.3 fF off each latch node without changing the coupling between them, and the lower channel took another 0.5 fF off the latch nodes and the integration nodes.

`signoff extract signoff/rajpipe_bank.toml rajpipe_comparator` now gives 7.1 fF of wiring on sp and 7.0 fF on sn (9.2 before), 6.2 fF on lp and on ln (11.4 to 11.9) and 15.3 fF on the strobe (17.3). sp and sn differ by 0.05 fF, and lp and ln by 0.04 fF. The cell is 1588 um², against 1450 um².

The figures below come from `signoff sim signoff/rajpipe.toml comparator --corner ss_cold -j 1 --out build/comp2-ss` and the same at tt and ff_hot, on the extracted cell and with `--schematic`, runs of 2026-12-21. The earlier drawing's figures are the same bench on the drawing of commit 54ed20f. Steps are every single step of comparators 4 and 6, and the reach is comparator 4's move from code 0 to codes -7 and +7.

| figure | budget | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| decision at 1 mV, drawn (ns) | 1.5 | 2.35 | 1.57 | 1.17 |
| decision at 1 mV, earlier drawing (ns) | | 2.78 | 1.87 | 1.40 |
| decision at 1 mV, schematic (ns) | | 1.42 | 1.00 | 0.76 |
| single steps, drawn (mV) | 17 to 50 | 11.5 to 27.9 | 17.2 to 36.7 | 22.2 to 45.5 |
| single steps, earlier drawing (mV) | | 8.8 to 19.2 | 12.1 to 24.5 | 15.4 to 30.1 |
| single steps, schematic (mV) | | 17.4 to 41.6 | 24.4 to 51.2 | 30.6 to 60.9 |
| reach at -7 and +7, drawn (mV) | +-150 | +110, -91 | +152, -128 | +192, -164 |
| reach at -7 and +7, earlier drawing (mV) | | +77, -67 | +102, -91 | +127, -114 |
| energy per decision, drawn (fJ) | 150 | 365 | 416 | 485 |
| energy per decision, earlier drawing (fJ) | | 438 | 499 | 581 |
| offset of comparators 4 and 6, drawn (mV) | | -1.09, -2.65 | -1.27, -3.60 | -1.51, -4.28 |

`signoff run signoff/rajpipe_bank.toml -j 3 --out build/comp2-bank` passes DRC in KLayout and Magic, LVS of the three cells and the planted fault `ladder_taps_swapped`, and the bank row gives 4.09 mV at tt, 3.11 mV at ss_cold and 4.58 mV at ff_hot against 5 mV (4.21, 3.48 and 4.58 mV before). `signoff sim signoff/rajpipe.toml transitions --corner ss_cold -j 3 --out build/comp2-tr-ss` meets comparator_transition with 9.8 to 14.6 mV over its ten samples, and the logic held every code. Their raw offsets were only 29 to 96 mV, against 149.6 mV in the worst sample before, so these samples test little of the reach.

## Open

The drawn cell is faster and steps further than the earlier drawing at every corner, but it still misses its budgets at ss_cold. It decides in 2.35 ns against 1.5 ns, its smallest step there is 11.5 mV against 17 mV, and codes -7 and +7 reach +110 and -91 mV against 150 mV. At tt the reach at +7 is -128 mV.

What remains is the wiring itself, about 6 to 7 fF on each of sp, sn, lp and ln, mostly the substrate capacitance of the poly lines, the drain straps, the capacitor bar and the two latch tracks. Removing the wiring capacitance of lp and ln from the extracted netlist shortens the decision at ss_cold by about 0.4 ns, that of sp and sn by 0.3 ns, that of dp and dn by 0.15 ns and that of the tail by 0.02 ns, and removing all of it leaves 1.48 ns (ngspice on the netlist of the ss_cold run above, 1 mV beyond the transition of comparator 4). The schematic now steps past 50 mV at tt and ff_hot, because it lacks that wiring, and the energy stretch row is still missed by 2.4 to 3.2 times.

Larger capacitors would buy steps at ss_cold only with a slower decision and steps at ff_hot near the ceiling. The wiring that is left is spread over many short pieces, so no single change of the drawing is likely to take more than a few tenths of a femtofarad off a node.

## A denser drawing, tried and not kept

A denser core was drawn on a side branch on 2026-12-21 and measured there with the commands named below: shared drain diffusions for the input and reference pairs, the latch tracks beside the rows, the plate drivers in a row of their own, and trim and hold capacitors 1.5 times as long to win back the step. `signoff extract` then gave 7.96 fF of wiring on sp and sn (9.2 before) and 9.1 to 9.6 fF on lp and ln (11.4 to 11.9). The extracted comparator at ss_cold stepped by 11.9 to 16.8 mV and reached +109 and -90 mV at codes -7 and +7, but decided in 2.85 ns, and the schematic itself took 1.63 ns there. The bank row (`signoff run signoff/rajpipe_bank.toml`) rose to 5.80 mV at tt and 6.29 mV at ff_hot against its 5 mV, from the outer comparators' own offset, and with the original trim lengths the denser drawing alone gave 5.31 and 5.68 mV. The drawing here does not share drain diffusions and keeps the bank row.
