# Drivers: X2 missed its slot on the rising edge

## What failed

On the rising edge X2 joins N1 and N2S in slot 1, once N2C is below S7's threshold. With the first driver and an ideal X2 slot of 1.0 ns at tt (driver_energy bench, schematic), X2 never conducted inside the slot: N1 ended slot 1 at -0.03 V and N2S at 1.21 V. X2's gate rose 0.2 ns after the slot had ended, while N2S was already being pulled down, so its charge went to VSS. With the pulse generator's 1.1 ns slot the converter's drive bench had shown N1 at 0.31 V and N2S at 0.92 V.

## Cause

N2C's pull-down was reached through four standard-cell stages and was 3 um wide, so N2C fell below the detector's trip point about 0.6 ns after the edge. The detector's buffer and four more cells (and3, or2, and2, buf_2) then added about 0.4 ns before X2's gate rose.

## Fix

- An 8 um NMOS gated by PHD itself pulls N2C down with no gate delay. PHD is high only from the rising edge to the falling edge, where N2C is low anyway.
- PHD also discharges the arm node of N2C's pull-up and the pull-up's NAND sees ph_n, so the pull-up no longer fights the pull-down.
- The guard is a skewed NOR on N2C (4 um NMOS against two 1 um PMOS in series), enabled by slot 1 of the rising edge, followed by one complex gate and X2's inverter.

## Figures

driver_energy bench, schematic, ideal X2 slot of 1.0 ns:

| | tt | ss_cold |
|---|---|---|
| N2C below 0.1 VDDD after the slot starts | about 0.3 ns | about 0.3 ns |
| X2's gate up after the slot starts | about 0.45 ns | about 0.45 ns |
| N1 / N2S at the end of slot 1 | 0.55 / 0.65 V | 0.40 / 0.73 V |
| Slot start to N2S - N1 below 0.1 VDDD | 0.93 ns | 1.62 ns |

X2 now works inside its slot, but at ss_cold it still loses almost half of it, so the row's aim (joined within about 0.8 ns) is missed there. The driver sees no edge before PHD, so N2C cannot fall before the slot starts. Either slot 1 of the rising edge must start later than PHD, by about 0.4 ns at ss_cold, or the X2 slot must be wider on that edge. Both belong to the pulse generator and to the timing of its ports.

The shoot-through guard is kept: X2's gate cannot rise while the detector sees N2C above its trip point.
