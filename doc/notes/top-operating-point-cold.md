# Testbench: no operating point at ss_cold

## What failed

Every converter run at ss_cold stopped at time zero with "Transient op failed, timestep too small" after gmin and source stepping had failed, so the regulation and start-up rows had no figure at that corner.

## Cause

With both supplies at full value at time zero, the operating point has to settle the comparator's latch, the SR latch, the level shifters and the logic's output cells at once, and at -40 C with slow devices the solver found no solution. The pulse generator's own bench had shown the same at ss_cold.

## Fix

VIN and VDDD ramp from 0 V in the first 10 ns of every converter bench, so the operating point is the trivial one at zero and the circuit powers up in the transient. EN still rises at 20 ns, after the first clock edge, and the figures are taken microseconds later.
