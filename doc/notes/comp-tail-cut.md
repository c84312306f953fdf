# Comparator: tail cut after the decision

## What failed

The comparator drew 11.5 uA from VDDD at tt with 50 MHz clocking, against 4 uA in the plan's budget, and 17.2 uA at ff_hot (comparator bench, signoff sim, schematic). At ff_hot this left the efficiency row 2.4 points of margin.

## Cause

Every evaluation charged the tail, both drain nodes of the input pair and the winning latch output to VDDD, and the reset dumped that charge. The latch has decided long before the 10 ns evaluation ends.

## Fix

A PMOS (xcut) in series with the tail switch is turned off by a NAND of the two inverted latch outputs, so the tail opens as soon as either output trips its inverter. The winning output then rests near 0.95 V at tt instead of VDDD. That is high enough to hold the SR latch and the loser low, and the inverter it drives leaks only nanoamps there.

| Corner | VDDD current before (uA) | After (uA) | Delay after (ns) |
|---|---|---|---|
| tt | 11.46 | 7.78 | 2.75 |
| ss_cold | | 5.50 | 3.95 |
| ff_hot | 17.17 | 13.46 | 2.30 |

The figures come from the comparator bench (signoff sim, schematic) on 2026-12-22; the ss_cold figure before the cut was not rerun. The comparator still makes no error at 1 mV at all three corners, and the offset sigma over the 12 mismatch samples at tt is 1.79 mV (comp_offset, signoff sim, 957 s of CPU for the 12 samples). The current stays above the 4 uA budget, because the tail and drain nodes are still charged to about 0.95 V every cycle.
