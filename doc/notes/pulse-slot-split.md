# Pulse generator: equal slots missed the X1 exchange at ss_cold

## What failed

Both delay cells had the same starving current on both edges, so all four slots were equal (1.1 ns at tt, 1.9 ns at ss_cold). The slot_margin row (drive bench) gave 0.76 at ss_cold, because the falling-edge X1 exchange takes about 2.5 ns there. Two slots of 3.1 ns would not fit the 5 ns edge.

## Cause

X1 works in slot 1 of the falling PH edge and in slot 2 of the rising edge, X2 in the other two. Each cell charges its timing node through the PMOS starving device on one edge and discharges it through the NMOS device on the other, so the four slots can be set apart. In the chain (PH drives cell 1, T1 drives cell 2, each cell inverts twice) the slots map as follows.

| Slot | Transition | Switch |
|---|---|---|
| Falling edge, slot 1 | cell 1, PMOS-starved | X1 |
| Falling edge, slot 2 | cell 2, PMOS-starved | X2 |
| Rising edge, slot 1 | cell 1, NMOS-starved | X2, after the N2C guard |
| Rising edge, slot 2 | cell 2, NMOS-starved | X1 |

Note that the X1 slots are not both PMOS-starved. Cell 1 is PMOS-starved in its X1 slot and cell 2 is NMOS-starved in its X1 slot, so each of the four starving devices is sized on its own.

## Fix

- The delay cells, the taps and the decode are custom devices at near-minimum size. PH drives cell 1 directly.
- The PMOS devices mirror PB as before. The NMOS devices mirror a new line, NC, fed with Iref/2 from PB into a diode of two 0.15 um fingers. The starving devices are built from the same fingers (11 for the rising X2 slot, 8 for the rising X1 slot), so that they track the diode over the corners.
- The rising-edge X2 slot must hold the N2C guard as well as X2's own exchange. With a 1 ns slot at ss_cold, X2 never turned on (drive_core, ss_cold), so that slot is now about 1.9 ns at ss_cold and the rising X1 slot takes the rest of the edge.

Slot widths from the pulse bench (schematic), measured at mid-rail:

| Corner | Fall, X1 | Fall, X2 | Rise, X2 | Rise, X1 | Edge |
|---|---|---|---|---|---|
| tt | 1.57 ns | 0.50 ns | 0.95 ns | 1.01 ns | 2.47 ns |
| ss_cold | 3.08 ns | 1.03 ns | 1.92 ns | 2.04 ns | 4.78 ns |
| ff_hot | 1.28 ns | 0.41 ns | 0.68 ns | 0.89 ns | 1.97 ns |

The X1 slots now slow by about 2x from tt to ss_cold, against 1.7x before, which is closer to the X1 exchange itself (about 4.8x on the falling edge with the present X1).

## Ratios on the driver core and the converter

drive_core (schematic, present driver, X1 not yet resized) prints the slot against the exchange on the last falling edge (N1 and P1 within 10% of VDDD, as in the drive bench) and on the last rising edge (P1 and N1 within 10%). The drive bench gives the row's figure on the whole converter.

| Corner | drive_core, falling | drive_core, rising | drive_core saving | drive, slot_margin | drive saving |
|---|---|---|---|---|---|
| tt | 1.93 | 1.41 | 21.3% | 2.20 | 22.4% |
| ss_cold | 0.78 | 1.88 | 20.0% | 0.78 | 21.8% |
| ff_hot | 2.58 | 1.43 | 20.5% | 2.62 | 20.9% |

The falling-edge X1 exchange takes 3.85 ns at ss_cold with the present X1, so the row is still missed there. The slot is sized for an X1 that exchanges within 2.4 ns at ss_cold, which would give 1.28. Two of these runs stop with "timestep too small" under the configuration's reltol of 1e-3 (drive_core at ff_hot and drive at ss_cold), and their figures come from copies of the same decks at reltol 1e-4 (see the note on those stops). These runs predate the cut of NB's capacitor to 0.2 pF, which left every pulse-bench figure unchanged. Before the change, drive gave 1.60, 0.76 and 2.15 and saved 21.7%, 20.5% and 20.7%, and drive_core saved 20.6% at tt and 19.0% at ss_cold.
