# Comparator layout: offset and speed from the wiring

## Seen

The first drawn comparator passed DRC and LVS, but its extracted netlist in the `comparator` bench at tt gave an offset of 17.4 mV with no mismatch, against -0.55 mV for the schematic. The decision at 1 mV took 2.19 ns against 0.87 ns, the energy per decision rose from 218 to 529 fJ, and the trim steps shrank from 25 to 40 mV to 11 to 17 mV.

The second drawing put the core devices in a short row of their own and brought the offset back to within a millivolt of the schematic's, but its wiring still about doubled the switched capacitance. At ss_cold it decided in 2.78 ns against 1.38 ns for the schematic, its single steps at comparator 4 were 8.8 to 11.5 mV, and codes -7 and +7 moved that comparator's transition by only +77 and -67 mV.

## Cause

In the first drawing all devices of one type sat in one 48 um row, so the latch nodes (lp, ln) and the integration nodes (sp, sn) ran on met2 tracks across the whole cell and carried 14 to 20 fF of wiring each. The offset came from what those tracks had beside them. lp lay next to the strobe and ln did not (2.0 against 1.0 fF), and in the input group the inp side took the outer pair and the inn side the inner pair, so sp was longer than sn and coupled more to the tail.

In the second drawing the PMOS latch and reset devices, the trim capacitors and their drivers each had a row of their own. Every node that touched more than one row went up a met3 column through the channels between, so sp and sn carried 9.2 fF of wiring and lp and ln 11.4 to 11.9 fF.

The latch nodes cost the most time. In the drawing described below, removing the wiring capacitance of lp and ln from the extracted netlist shortens the decision at ss_cold by 0.58 ns, that of sp and sn by 0.27 ns, that of dp and dn by 0.17 ns and that of the tail by 0.02 ns (ngspice on the netlist of the ss_cold run below, 1 mV beyond the transition of comparator 4).

## Fix

The core NMOS row holds the input group, the latch and buffer NMOS and the tail fingers. The input group is dummy, inp, refn, refp, inn, dummy, so both pairs are centred on the axis, and every row is its own mirror image with the inp side on the left. Across one channel above it stand the PMOS devices with their sources and drains facing down, and on either side of them the trim and hold capacitors with their gates facing down. sp, sn, lp and ln therefore stay in that one channel and need no met3 column.

Each latch and buffer NMOS has its PMOS straight above it. One poly line carries both gates across the channel, offset 0.6 um from the drain so that it does not run under the met1 strap that joins the two drains, and is contacted on the latch track it belongs to. The reset devices sit in the PMOS row across from the input group, and the drain of the sp reset device lands on the same track as the input drains. The trim and hold capacitors of one side join their gates on a met1 bar under them and drop to the sp or sn track once. The buffer outputs rise from their drain straps straight into their met3 columns.

The latch nodes cross the axis on two tracks and change places there. lp climbs from the lower track to the upper one by a short middle track and ln steps straight down across it, so each node runs half its length beside the integration nodes and half beside vdda. With lp on one track and ln on the other the offset at ss_cold was -6.9 mV, because lp took 0.95 fF from sp and 0.35 fF from sn against 0.64 and 0.10 fF for ln. The strobe stays on the axis between the vssa and vdda columns, which run the full height of the cell. The dp and dn columns sit beside the static trim rails rather than beside t and tb, which had coupled 2.1 to 2.4 fF into them.

The trim and hold capacitors are long and narrow, because the overlap capacitance that they add while off grows with width alone. The unit is 0.42 x 1.25 um, 1.25 times the gate area of the earlier 0.84 x 0.5 um unit, and the hold capacitors keep three eighths of each weight by length. An earlier state of this drawing with the old unit stepped 9.5 to 12.6 mV at comparator 4 at ss_cold and decided in 2.42 ns. A 1.5 um length, tried by resizing the capacitors in the extracted netlist, took the outer comparator's steps at ff_hot to 48 mV against the 50 mV ceiling.

`signoff extract signoff/rajpipe_bank.toml rajpipe_comparator` now gives 7.6 fF of wiring on sp and 7.5 fF on sn (9.2 before), 7.0 fF on lp and on ln (11.4 to 11.9) and 15.1 fF on the strobe (17.3). sp and sn differ by 0.05 fF, and so do lp and ln. The cell is 1636 um², against 1450 um².

The figures below come from `signoff sim signoff/rajpipe.toml comparator --corner ss_cold -j 1 --out build/comp-ss` and the same at tt and ff_hot, on the extracted cell and with `--schematic`, runs of 2026-12-21. The earlier drawing's figures are the same bench on the drawing of commit 54ed20f. Steps are every single step of comparators 4 and 6, and the reach is comparator 4's move from code 0 to codes -7 and +7.

| figure | budget | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| decision at 1 mV, drawn (ns) | 1.5 | 2.44 | 1.62 | 1.20 |
| decision at 1 mV, earlier drawing (ns) | | 2.78 | 1.87 | 1.40 |
| decision at 1 mV, schematic (ns) | | 1.42 | 1.00 | 0.76 |
| single steps, drawn (mV) | 17 to 50 | 11.3 to 27.3 | 16.7 to 35.7 | 21.8 to 44.4 |
| single steps, earlier drawing (mV) | | 8.8 to 19.2 | 12.1 to 24.5 | 15.4 to 30.1 |
| single steps, schematic (mV) | | 17.4 to 41.6 | 24.4 to 51.2 | 30.6 to 60.9 |
| reach at -7 and +7, drawn (mV) | +-150 | +107, -89 | +148, -125 | +187, -160 |
| reach at -7 and +7, earlier drawing (mV) | | +77, -67 | +102, -91 | +127, -114 |
| energy per decision, drawn (fJ) | 150 | 371 | 423 | 493 |
| energy per decision, earlier drawing (fJ) | | 438 | 499 | 581 |
| offset of comparators 4 and 6, drawn (mV) | | -1.15, -2.66 | -1.26, -3.55 | -1.60, -4.28 |

`signoff run signoff/rajpipe_bank.toml` passes DRC in KLayout and Magic, LVS of the three cells and the planted fault `ladder_taps_swapped`, and the bank row gives 3.97 mV at tt, 3.11 mV at ss_cold and 4.58 mV at ff_hot against 5 mV (4.21, 3.48 and 4.58 mV before). `signoff sim signoff/rajpipe.toml transitions --corner ss_cold -j 3 --out build/comp-tr-ss` meets comparator_transition with 7.8 to 13.7 mV over its ten samples and held every code. Its raw offsets were only 39 to 83 mV, against 149.6 mV in the worst sample before, so these samples test little of the reach.

## Open

The drawn cell is faster and steps further than the earlier drawing at every corner, but it still misses its budgets at ss_cold. It decides in 2.44 ns against 1.5 ns, its smallest step there is 11.3 mV against 17 mV, and codes -7 and +7 reach +107 and -89 mV against 150 mV. At tt the reach at +7 is -125 mV. Stripping all wiring capacitance from the extracted netlist gives 1.48 ns at ss_cold, so what remains is the wiring itself, about 7 fF on each of sp, sn, lp and ln, mostly the substrate capacitance of the poly links, the drain straps and the two latch tracks. The schematic now steps past 50 mV at tt and ff_hot, because it lacks that wiring, and the energy stretch row is still missed by a factor of about three.

Larger capacitors would buy steps at ss_cold only with a slower decision and steps at ff_hot near the ceiling. The remaining wiring could shrink by dropping the vssa track from the core channel (the tail, buffer and dummy sources can reach the substrate tap below the row), by linking the shared gates in met1 between two short poly stubs instead of poly across the channel, and by a narrower track pitch in that channel. By the capacitance figures above, each should take well under 1 fF off a latch node.

## A denser drawing, tried and not kept

A denser core was drawn on a side branch on 2026-12-21 and measured there with the commands named below: shared drain diffusions for the input and reference pairs, the latch tracks beside the rows, the plate drivers in a row of their own, and trim and hold capacitors 1.5 times as long to win back the step. `signoff extract` then gave 7.96 fF of wiring on sp and sn (9.2 before) and 9.1 to 9.6 fF on lp and ln (11.4 to 11.9). The extracted comparator at ss_cold stepped by 11.9 to 16.8 mV and reached +109 and -90 mV at codes -7 and +7, but decided in 2.85 ns, and the schematic itself took 1.63 ns there. The bank row (`signoff run signoff/rajpipe_bank.toml`) rose to 5.80 mV at tt and 6.29 mV at ff_hot against its 5 mV, from the outer comparators' own offset, and with the original trim lengths the denser drawing alone gave 5.31 and 5.68 mV. The drawing here does not share drain diffusions and keeps the bank row.
