# Drivers: the drive saving is held down by fixed overhead

## What failed

The drive row asks for 28% less VDDD energy per cycle with the exchange than without. The first drive bench at tt gave 20.7% (4.92 pJ classic, 3.90 pJ exchange), and the X1 exchange took 1.5 ns against a slot of 1.1 ns.

## Cause

The power stage needs much less gate charge than the plan assumed: the four gate nets carry 1.9 pF with 0.24 pF of estimated wiring, so classic drive costs about 3.05 pJ a cycle against the plan's 7.2 pJ. Everything else on VDDD is nearly the same in both modes and dilutes the saving. The driver alone (decode cells, pre-drivers, level shifters, guard detectors) costs about 1 pJ a cycle with its gate nets unloaded, and the pulse generator about 0.42 pJ (two edges of 212 fJ). X1 and X2 add their own gate charge only in exchange mode. With unloaded nets the driver alone drew 0.99 pJ classic and 1.37 pJ exchange.

## Fix so far

The final stages were cut to the real gate loads (P1 pull-up 12 um, N1 8 um, N2S and N2C 6 um; pull-downs 3 to 4 um), the pre-drivers went from buf_4 to buf_2, and X1's NMOS half grew to 24/0.3 um so that the falling-edge exchange finishes in 0.77 ns. The driver on the power stage then saves 24.9% (driver_block bench, ideal slot sources, tt).

Still open: the row is not met. The next steps are a custom decode in place of the standard cells, a shorter X1 (its gate charge is a third of the exchange-mode overhead), and less switched capacitance in the pulse generator's delay cells.
