# Drivers: X1's falling-edge slot decoded from the latched phase

## What failed

On the drawn driver, X1 turned on late in slot 1 of the falling edge, and the X1 slot lasted only 1.10 times the exchange (drive_core, tt, driver extracted, pulse generator from its schematic). The aim is at least 1.25. In slot 1 of the rising edge, where X1 must stay off, x1_b also dipped to 0.55 V and x1 rose to 0.28 V. The schematic showed the same dip to 0.63 V, with x1 at 0.08 V.

## Cause

The falling-edge term of x1_b's pull-down was ph_n and SLOT1. At the driver, SLOT1 changes before PHD on both edges (by 0.09 ns at the falling edge and 0.06 ns at the rising edge, drawn driver), and the drawing puts about 20 fF of wiring on ph_n. ph_n therefore rose 0.31 ns after SLOT1 at the falling edge, and X1 waited for it. At the rising edge, ph_n fell 0.29 ns after SLOT1, and for that time the gate saw the new SLOT1 with the old phase.

## Fix

The term now uses x1_h, a copy of the latched phase h, in place of ph_n (xx1bp1, xx1bn2). When exchanging, h is high from slot 2 of the rising edge to slot 2 of the falling edge, so it is settled half a period before slot 1 of the falling edge and stays low through slot 1 of the rising edge. The slot sequence is unchanged.

The copy comes from h_b through a minimum inverter of its own (xx1hp, xx1hn) at the left end of the latch row, so that its riser and track to the exchange row do not load h, which drives P1's level shifter. Its delay does not matter.

## Figures

`signoff sim CONFIG drive_core --corner C`. "Drawn" is a copy of the core configuration under build/ with the pulse generator's layout and extracted keys emptied, and "schematic" empties the driver's layout key as well.

| Figure | Driver, corner | Before | After |
|---|---|---|---|
| slot_exchange_ratio (falling edge) | drawn, tt | 1.098 | 1.322 |
| slot_exchange_ratio_rise | drawn, tt | 1.022 | 1.003 |
| X1 exchange on the falling edge (ns) | drawn, tt | 1.875 | 1.549 |
| saving_pct | drawn, tt | 16.53 | 16.64 |
| slot_exchange_ratio | drawn, ss_cold | 0.998 | 1.227 |
| saving_pct | drawn, ss_cold | 13.90 | 13.98 |
| slot_exchange_ratio / rise | schematic, tt | 1.482 / 1.524 | 1.660 / 1.528 |
| saving_pct | schematic, tt | 26.10 | 26.26 |
| slot_exchange_ratio | schematic, ss_cold | 1.397 | 1.576 |
| saving_pct | schematic, ss_cold | 24.89 | 25.03 |
| Drive saving (%) / X1 slot over exchange, worse edge | drive bench (`signoff/warvolt.toml`), tt, schematic | 24.67 / 1.431 | 24.81 / 1.506 |
| x1_b lowest / x1 highest in slot 1 of the rising edge (V) | drawn, tt, hand rerun of the deck | 0.55 / 0.28 | 1.17 / 0.001 |

The earlier X1 does not lower the energy of the falling edge, because the exchange already ended within the slot. The saving moves by 0.1 point only, and the gain is margin.

Using h itself on the X1 gates gave the same ratio (1.322 drawn at tt) but a saving of 16.68%, with ratio_rise at 0.985, because the extra load on h slowed P1's release on the rising edge. On the schematic at tt that netlist stopped the drive_core run with "timestep too small" on VIN at 2.274 us, so it was not kept.

The driver as committed also has the h latch's pull-down widened to 0.6 um. With both changes the figures are 17.34% and 1.327 drawn at tt, 15.57% and 1.228 drawn at ss_cold, 26.19% and 1.659 on the schematic at tt, 25.17% and 1.578 on the schematic at ss_cold, and 24.83% and 1.503 on the drive bench at tt (note "Drivers: compact drawing of the driver and its wiring").

Under mismatch (`signoff sim -j 1 signoff/warvolt.toml core_edges --corner tt --samples 20`, schematic driver) the falling edge's ratio is now 1.40 to 2.15, against 1.28 to 1.95 before. The row takes the worse edge, and that is the rising edge, at 1.01 to 2.31 (1.02 to 2.36 before), so the row still misses in 4 of 20 samples. Sample 11 of the previous netlist stopped with "timestep too small" on VDDD at 0.31 us, and its figures before are over the other 19 samples.
