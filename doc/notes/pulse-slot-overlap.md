# Pulse generator: SLOT1 and SLOT2 crossed at every slot boundary

## What failed

The startup bench gave 2.01 ns of slot overlap at ff_hot against 0.1 ns. There was no long overlap. Every slot boundary added about 7 ps with both slots above 0.6 V.

## Cause

SLOT1 = AND(XOR(T0, T1), EN) fell and SLOT2 = AND(XOR(T1, T2), EN) rose on the same T1 edge through equal gates, so the two outputs crossed near mid-rail. At ff_hot, 0.6 V is 0.45 VDDD, below the crossing.

## Fix

SLOT2 comes from a NOR of the inverted slot-2 term and SLOT1 itself, so it can only rise once SLOT1 has fallen through that gate's threshold. The pulse bench now runs four phase cycles and reports the time with both slots above 0.6 V over all eight edges, and the least gap from SLOT1 falling to SLOT2 rising at mid-rail.

| Corner | Overlap, eight edges | Least gap |
|---|---|---|
| tt | 0 ns | 134 ps |
| ss_cold | 0 ns | 238 ps |
| ff_hot | 0 ns | 90 ps |

These are from the pulse bench on the schematic. The gap is dead time inside the edge, so it counts against the 5 ns edge time.

On the whole converter the startup bench gives 0 ns of overlap at tt and ff_hot (signoff sim) and at ss_cold (the same deck run by hand with the ss_cold corner settings, 844 s CPU; an earlier signoff sim run at ss_cold, before NB's capacitor was cut, also gave 0 ns). The start-up time is 3.00 us at tt and ff_hot and 3.08 us at ss_cold.
