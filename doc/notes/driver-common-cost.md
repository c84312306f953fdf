# Drivers: the standard-cell decode cost twice its budget

## What failed

The drive budget allows 0.30 pJ a phase cycle for the decode, pre-drivers, level shifters, guard detectors and VMAX selector together. The first driver, measured part by part with the driver_energy bench (schematic, tt, ideal slots of 3.1 ns for X1 and 1.0 ns for X2), drew 0.51 pJ classic and 0.49 pJ exchanging in the decode and pre-drivers alone, 0.055 pJ in the detectors and 0.07 pJ in the level shifters. The whole block drew 3.91 pJ classic and 2.99 pJ exchanging (23.4%).

## Cause

The decode was built from 37 standard cells (198 transistors), most of them in AND, OR and buffer cells whose inner nodes switch on every slot edge. The pre-drivers were buf_2 cells driving final stages sized for 0.5 ns edges. Both detectors were ratioed inverters that draw a static current whenever their net is high, and each was followed by a buffer cell.

## Fix

- The decode is written in plain sg13_lv devices at or near minimum size: one inverter for PHD, one NOR for the idle states, and one complex gate for each pre-driver, which drives its final stage directly.
- The final stages are halved (P1 pull-up 6 um, N1 4 um, N2S and N2C 3 um; pull-downs 1.5 to 3 um) for finish edges near 1 ns.
- The P1 pull-up release (h) is a latch loaded from PHD during slot 2. A gate on PHD and SLOT1 would glitch at the falling edge, where both change at once.
- The detectors are skewed NOR gates enabled only in the slot or idle state that reads them, so they draw current only while their net crosses the trip point.

The driver now has 140 devices (245 before), none of them in standard cells.

## Figures

driver_energy bench, schematic, ideal slots of 3.1 and 1.0 ns, final sizes:

| Part (pJ a cycle) | tt classic | tt exchange | ss_cold classic | ss_cold exchange | ff_hot classic | ff_hot exchange |
|---|---|---|---|---|---|---|
| Decode and pre-drivers | 0.146 | 0.161 | 0.111 | 0.122 | 0.199 | 0.219 |
| Level shifter (P1) | 0.036 | 0.034 | 0.030 | 0.028 | 0.046 | 0.043 |
| Detectors | 0.033 | 0.049 | 0.023 | 0.036 | 0.058 | 0.080 |
| VMAX selector | 0.061 | 0.060 | 0.043 | 0.044 | 0.100 | 0.096 |
| All of the above | 0.276 | 0.305 | 0.207 | 0.230 | 0.402 | 0.438 |

At tt the budget of 0.30 pJ is met classic and missed by 0.005 pJ exchanging, because the N2C detector draws crossover current and the latch gate switches only when exchanging. At ff_hot they cost 0.40 pJ classic, a fifth more than the rise of VDDD squared alone would give, part of it the selector's leakage.

The selector's figure is almost all static: the two long sinks of its comparator draw about 1.2 uA at tt, and the reservoir's gate current is in its own note. A 5 pF reservoir and sinks of four long devices in series brought it to 0.022 pJ at tt. With both changes the drive_core bench stopped with "timestep too small" at node vin at 2.06 us at ss_cold, and VMAX sagged to 0.58 V for 200 ns after VIN was pulled to 0 V, because the weak sinks slowed the selector. With the 5 pF reservoir alone drive_core stopped the same way at 0.39 us at tt. The reservoir therefore keeps its 15 pF and the sinks are unchanged.

Finish edges, classic cycle at tt, from the slot edge that starts the pull-up to 90% of VDDD: P1 1.03 ns, N1 1.61 ns, N2S 1.36 ns and N2C 2.22 ns (N2C waits for its guard). At ss_cold they are 1.45, 2.03, 1.77 and 3.06 ns, and at ff_hot 0.78, 1.27, 1.07 and 1.78 ns.
