# Comparator: kickback on VREF

## What failed

With VREF fed through 10 kohm and no capacitance of its own, every decision at 1 mV overdrive came out as "VOUT below VREF". The same happened with VREF behind only 100 ohm.

## Cause

When the tail switch closes, the tail node climbs from about 0.65 V to near VDDD within 100 ps. This edge couples through the gate capacitance of the input pair (about 30 fC of gate charge at 3.2 um2) into both inputs. VOUT carries nanofarads and does not move, but a VREF node with only the gate on it rose by 5.7 mV with a 100 ohm source, so the decision was taken with VREF well above its source. The kick is a capacitive edge, not a DC current, so only decoupling at the node helps.

## Fix

A 20 pF MIM capacitor (115 um square) from VREF to VSS sits inside the comparator. The kick then moves VREF by well under 1 mV, and the comparator resolved 0.5 mV of overdrive in both directions with VREF behind 10 kohm at tt, ss_cold and ff_hot (quick runs of the block outside signoff, recorded here only). With 10 kohm the reference takes about 1 us (five time constants) to settle from power-up, which the 2.56 us start-up hold of the logic covers.
