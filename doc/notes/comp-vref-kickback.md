# Comparator: kickback on VREF

## What failed

With VREF fed through 10 kohm and no capacitance of its own, every decision at 1 mV overdrive came out as "VOUT below VREF". VREF rose by about 140 mV as the tail switch closed and took about 2 ns to recover, so the decision was taken with VREF far above its source.

## Cause

The input pair turns fully on in every evaluation. Its tail climbs from about 0.47 V to VDDD and both drains follow, so the full channel charge of the VREF-side device (about 20 fC with 3 um2 of gate) is pulled through the gate each cycle and returned at reset. VOUT carries nanofarads and does not move, so the whole kick appears as a differential input error.

## Fix so far

A 10 pF MIM capacitor from VREF to VSS is placed inside the block. VREF then sits about 0.7 mV low during reset and rises by about 1.5 mV during evaluation, against 140 mV without it. With 3 pF the error was still near 1 mV, and with 1 pF the binary-search offset was 1.46 mV. With 10 kohm the capacitor gives a 100 ns time constant, so a testbench must clock for a few hundred nanoseconds before its decisions count. The comparator testbench discards its first ten cycles (200 ns), which is only two time constants.

The capacitor treats the symptom. Two cures of the cause were tried and dropped:

- Tying the input sources to VDDD and switching the drains instead. The kick became a sharp 77 mV dip that recovered within the evaluation, but the drain nodes then charge the latch by charge sharing before the pair can integrate, and every decision went the same way.
- Reducing the gate area. The kick scales with the gate area, and so does the offset sigma, so there is little room below 3 um2.

A lasting fix must cut the tail or the drains off once the latch has decided, so that the pair never reaches full inversion. That would also lower the supply current (see the note on the decision alternation).
