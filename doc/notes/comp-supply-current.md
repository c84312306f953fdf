# Comparator: VDDD current over its budget

## What failed

The plan books 4 uA of VDDD for the comparator and its clock. With the input pair and latch sized for the offset row (8 um2 input devices, 2 um2 latch devices), the comparator bench gives 11.5 uA at tt with 50 MHz clocking, against 4.6 uA for the first sizing, whose offset sigma was 4.7 mV over 8 mismatch samples (signoff sim, comparator and comp_offset benches).

## Cause

Each cycle the tail swings from about 0.65 V to VDDD and back through the gate capacitance of the input pair, and both latch nodes and both drain nodes are charged to VDDD and dumped at reset. Offset falls with the square root of gate area while this charge grows with it. A current limiter in series with the tail switch did not help, because the tail still reaches VDDD before the end of the 10 ns evaluation, and it pushed the delay to 9 ns.

## Fix

Not done. The no-load row keeps its margin, and the efficiency rows carry the extra 8 uW. Cutting the tail off once either latch output has switched would remove most of this charge and most of the kickback; it is left for the next revision of the comparator.
