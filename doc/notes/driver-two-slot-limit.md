# Drivers: two slots cannot reach the 31% aim

## What failed

After the custom decode, the PMOS X1 and the early N2C pull-down, the drive saving on the schematic is 24.9%, 23.9% and 24.4% at tt, ss_cold and ff_hot on the converter (drive bench, with the logic's estimated 0.144 pJ a cycle in both modes), and 25.6%, 24.0% and 25.1% on the core alone (drive_core). The row asks for 28% and the schematic aim is 31%.

## Cause

With two slots an edge, three of the four gate nets recover about half of their charge, and N2C recovers none, because it is driven classically on both edges. The driver_energy bench (schematic, tt, ideal slots of 3.1 and 1.0 ns) gives the VDDD energy that reaches each net's switch gates and wiring a cycle:

| Net | Classic | Exchange | Saved |
|---|---|---|---|
| P1 | 0.790 pJ | 0.376 pJ | 52% |
| N1 | 0.976 pJ | 0.397 pJ | 59% |
| N2S | 0.598 pJ | 0.404 pJ | 32% |
| N2C | 0.618 pJ | 0.623 pJ | 0% |
| All four | 2.982 pJ | 1.800 pJ | 40% |

N2C is now a third of the exchange-mode gate energy. Meanwhile N1 ends slot 2 of the falling edge at 0.545 V, and its pull-down then dumps that charge to VSS just before N2C is pulled up from 0 V.

The block's other costs at tt are 0.28 pJ classic and 0.31 pJ exchanging (decode, pre-drivers, level shifter, detectors and selector), 0.18 pJ of exchange drive and 0.02 to 0.09 pJ of final-stage overhead, so the block alone saves 31.0%. The pulse generator (0.42 pJ) and the logic (0.14 pJ) in both modes bring the converter to 24.9%.

## Proposed sequence change (not built)

A third slot on the falling edge, after slot 2: once X2 is off, N1's pull-down and the N2S and N2C pull-ups wait, and a third exchange switch X3 (an NMOS between N1 and N2C) joins N1 and N2C. In the trial below the two nets met at 0.36 V at tt, below both S3's and S7's thresholds, so N2C stays below S7's threshold while N1 is above S3's. At ff_hot, where the thresholds are lower, the shoot-through row must confirm this. The finish (N1 low, N2S and N2C high) follows the third slot.

We tried this on the schematic in a scratch copy of the energy bench at tt, on an earlier cut of the driver (29.7% without X3), with ideal controls: the holds on the three finishers as behavioural sources, and X3 (16/0.13 um) switched by an ideal source from 0.2 ns after slot 2 ends, for 0.8 ns. N2C's gate energy fell from 0.623 to 0.496 pJ and the block's exchange energy from 2.373 to 2.227 pJ, a block saving of 34.0% against 29.7%. X3's own gate and driver would take back about 0.05 pJ, so the third slot is worth about 0.10 pJ a cycle at tt. On today's converter (4.12 pJ classic, 3.10 pJ exchanging) that gives about 27.3%. With the pulse generator at its 0.20 pJ budget as well, the converter would reach about 28.8% at tt. The 31% aim then still needs about 0.09 pJ less in exchange mode, for example the logic at its 0.10 pJ budget and a selector without its static current.

The third slot needs a slot signal from the pulse generator, or an internal delay, and lengthens the falling edge by that much. At ss_cold the X1 slot (3.1 ns), the X2 slot (1.0 ns) and a third slot of 1 ns would pass the 5 ns edge limit, so the third slot must stay near 0.6 ns there or the X1 slot must shrink.
