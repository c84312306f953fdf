# Pulse bias: the NMOS replica stopped tracking the PMOS X1

## What failed

Once X1 became a PMOS alone, the slot bias still came from 56 series NMOS units that copied X1's former NMOS half. The slot then no longer followed the exchange over the corners. On the drive bench (extracted switches, CI run) the X1 slot over the falling exchange was 1.10 at tt, 1.28 at ss_cold and 1.20 at ff_hot against 1.25. The drive_core bench gave the same picture on both edges.

| Corner | Falling edge | Rising edge | Falling exchange | Rising exchange |
|---|---|---|---|---|
| tt | 1.13 | 1.37 | 1.40 ns | 0.77 ns |
| ss_cold | 1.37 | 1.83 | 2.22 ns | 1.14 ns |
| ff_hot | 1.23 | 1.44 | 1.04 ns | 0.62 ns |

These are from drive_core with the extracted switches and the schematic drivers and pulse generator.

## Cause

The NMOS string at mid-rail sits near threshold at ss_cold, so its current fell to 0.67 of the tt value there, while the X1 exchange slows by only 1.6 times. Sized for ss_cold, the slot was therefore short at tt. X1's PMOS keeps its gate at 0 V while its source falls from VDDD toward about 0.7 VDDD, so it stays well above threshold at every corner.

## Fix

The replica is now 16 series PMOS units of 0.15/0.3 um (X1's L) with their gates at VSS and their well on VDDD, in its own subcircuit. The string runs from VDDD down to REP, and an NMOS of two NB-diode fingers sinks the reference current from REP. The string now pulls REP up when the current is too small, so the loop amplifier reads REP on its MID input and MID on its REP input. The swap is made where warvolt_edge instantiates the amplifier, and the amplifier itself is unchanged.

We compared strings by their DC current with the top at VDDD and the bottom held at a fraction k of VDDD (schematic, 8 units, ratios to tt).

| String | ss_cold | ff_hot |
|---|---|---|
| 56 NMOS, 0.15 um, VDDD/2 to VSS (before) | 0.67 | 1.10 |
| PMOS 0.15 um, k = 0.5 | 0.73 | 1.22 |
| PMOS 0.3 um, k = 0.5 | 0.71 | 1.31 |
| PMOS 0.15 um, k = 0.6 | 0.76 | 1.18 |
| PMOS 0.15 um, k = 0.7 | 0.81 | 1.14 |

A string down to about 0.67 VDDD would have tracked a little better. It needs a divider at two thirds of VDDD, and three diode PMOS of 0.15/10 um carried 0.05 nA at ss_cold against 5 nA at tt, far too little for MID to settle, so the string ends at the existing mid-rail MID. Wider bottom units moved the ratios by under 1%.

With the new string the four starving devices were retuned. The figures below are for the pulse generator after the energy cut (see the section "Second cut" of the note "Pulse generator: energy per phase cycle over its budget"). The drive_core and drive benches simulate the extracted switches with the schematic drivers and pulse generator, and the other benches are on the schematic.

| Corner | drive_core, falling | drive_core, rising | drive, slot_margin | Edge (pulse) | Phase margin (bias_loop) | Start-up (bias_start) |
|---|---|---|---|---|---|---|
| tt | 1.46 | 1.44 | 1.41 | 3.03 ns | 71.7 deg | 591 ns |
| ss_cold | 1.38 | 1.54 | 1.30 | 4.79 ns | 66.3 deg | 781 ns |
| ff_hot | 1.75 | 1.65 | 1.67 | 2.64 ns | 79.3 deg | 587 ns |

The X1 slots are 2.03, 3.08 and 1.78 ns on the falling edge and 1.10, 1.71 and 1.02 ns on the rising edge at tt, ss_cold and ff_hot (pulse bench, mid-rail). The reference current is 1.05 uA at tt, 0.76 uA at ss_cold and 1.28 uA at ff_hot, and REP sits within 9 mV of MID. The pulse bench shows no slot overlap at any corner, with a least gap of 84 ps at ff_hot, and the startup bench at tt gives 0 ns of overlap and a start-up of 3.00 us. NC now settles within 10% at 2014 ns at ss_cold, against 1816 ns before. The logic holds PH for 128 clocks (2.56 us) after the synchronised EN.

The falling X1 slot at ss_cold is held back by the 5 ns edge, so ss_cold has the least margin on the drive bench. Its slot is measured there at a fixed 0.6 V, which is past mid-rail at 1.08 V.

With the replica alone, before the energy cut, the drive bench gave 1.34 at tt, 1.29 at ss_cold and 1.51 at ff_hot.
