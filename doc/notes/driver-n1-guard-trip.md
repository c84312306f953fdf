# Drivers: the N1 guard tripped near S3's threshold

## What failed

In idle 2, N2C's pull-up may start only once N1 is below 0.1 V, so that S3 and the switch on N2C never conduct together. The N1 guard was a skewed NOR with N1 on its gates (an 8 um NMOS against a 0.15/0.5 um PMOS), and it released N2C at 0.348 to 0.363 V over 20 mismatch samples at tt (guard_trip bench, schematic). On real edges only its delay kept N1 lower when N2C started to rise.

## Cause

A gate driven by N1 compares N1 with an NMOS threshold. Below threshold the NMOS current falls by about a decade every 80 mV, so a trip at 0.1 V would need a pull-up about two thousand times weaker than the NMOS at its threshold. Such a pull-up takes tens of nanoseconds to lift the output, and the trip still follows the threshold over mismatch and corners.

## Fix

The guard now compares N1 with VSS through a matched pair instead of a threshold:

- xdn1n4 is a diode fed by xdn1p3 (about 9 uA at tt) and sets the gate of xdn1n5, a device of the same size whose source is N1.
- With N1 at VSS, xdn1n5 copies the diode's current. Each thermal voltage that N1 rises above VSS divides that current by e, so xdn1n5 overcomes the load xdn1p4 (a third of the bias current) only once N1 is within one to two thermal voltages of VSS. It then pulls n1_low_b down, and the NOR with n2s_pu_b raises n2c_arm as before.
- The bias and the load are both gated by n2c_arm, so the detector draws current only from the start of idle 2 to its decision, about 1.5 ns at tt. After the trip xdn1n6 ties n1_low_b to N1, which holds the state without current.
- xdn1n7 (N1 on its gate) pulls n2c_arm low while N1 is near VDDD. It clears the tripped state in which the detector can start when its supply ramps up in idle 2 with N1 high. On a real edge it is off long before the trip.

The trip follows the thermal voltage rather than a threshold, so it is lowest at ss_cold. The replica and the input device are 1/0.5 um, so that their mismatch moves the trip by about 7 mV (one sigma) at tt.

## Attempts

1. The common-gate stage with its bias and load gated by n2c_arm, without xdn1n6 and xdn1n7. The nominal trip was 0.049 V at tt, but in the guard_trip bench, which enables the detector during the supply ramp with N1 at VDDD, n2c_arm came up high at tt and ss_cold and stayed there, so the bench found no release. With n2c_arm high both currents are off, and nothing lifts n1_low_b whatever N1 does.
2. With the hold and the clear added, a bias of 0.15/1 um (5 uA at tt) and a load of 0.15/4 um, the row was met: 0.031 to 0.059 V over 20 samples at tt (guard_trip bench, schematic). n2c_arm rose 2.1 ns after idle 2 started at tt, against 1.3 ns before (driver_energy deck, scratch copy with extra measures, schematic switches).
3. The bias doubled to 0.15/0.5 um and the load shortened to 0.15/1.5 um, which is the circuit now in the driver. A weaker bias (0.15/2 um) was slower (3.9 ns) and took more energy, because n1_low_b then crosses the NOR's threshold slowly. A 2/0.5 um pair lowered the nominal trip at ff_hot by 12 mV for 4 fJ and 0.2 ns more, while the shorter load lowered it by 15 mV at no cost.

## Figures

| Figure | Bench, corner | Before | After |
|---|---|---|---|
| Trip, 20 mismatch samples (V) | guard_trip, tt, schematic | 0.348 to 0.363 | 0.031 to 0.056 |
| Trip, nominal (V) | guard_trip, tt / ss_cold / ff_hot, schematic | 0.357 / 0.419 / 0.262 | 0.047 / 0.020 / 0.076 |
| Detector current while armed, N1 above the trip (uA) | scratch copy of guard_trip with VDDD_DET metered, tt / ss_cold / ff_hot, schematic | 0 | 9.3 / 6.8 / 11.7 |
| VDDD_DET current 5 us after the trip, N1 at 0 V (nA) | same deck, tt / ff_hot | 0.42 / 56 | 0.18 / 24 |
| Detectors a cycle, exchange / classic (pJ) | driver_energy, tt | 0.049 / 0.033 | 0.063 / 0.049 |
| Final stages a cycle, exchange / classic (pJ) | driver_energy, tt | 0.049 / 0.105 | 0.041 / 0.089 |
| Driver a cycle, exchange / classic (pJ) | driver_energy, tt | 2.116 / 3.084 | 2.124 / 3.079 |
| Driver saving (%) | driver_energy, tt | 31.40 | 31.04 |
| Idle 2 start to n2c_arm at half VDDD, exchanging (ns) | driver_energy copy, tt / ss_cold / ff_hot, schematic | 1.32 / 1.83 / 1.15 | 1.49 / 2.18 / 1.24 |
| Idle 2 start to N2C at half VDDD, exchanging (ns) | same | 1.94 / 2.77 / 1.62 | 2.00 / 2.95 / 1.63 |
| Drive saving (%) | drive, tt | 25.08 | 24.78 |
| X1 slot over exchange time | drive, tt | 1.439 | 1.432 |
| S3 shoot-through per fired cycle (fC) | capability, tt / ff_hot | 0.26 / 40.9 | 0.26 / 40.9 |

The driver_energy, drive and capability runs use the extracted switches and loop amplifier with the driver's schematic. Their "before" figures and the nominal trips before come from runs of the previous commit, except the shoot-through, which is the last CI run's.

The new devices cost about 15 fJ a cycle in the detectors. The final stages take 8 to 16 fJ less, mostly because N1 no longer carries the gate of the 8 um NMOS, so the driver takes 7.6 fJ more a cycle exchanging and 4.9 fJ less in classic mode, and the drive saving falls by 0.3 points. N2C still rises within 3 ns of the start of idle 2 at every corner. The shoot-through row is unchanged, so the charge that it counts does not come from N2C rising early in idle 2.

The six added devices change the random draws of every later device in a mismatch run. In the guard_trip bench the N2C guard's 20 samples are therefore a new draw, 0.477 to 0.503 V with one sample above its 0.5 V row, while its nominal trip is unchanged at 0.487 V. The previous netlist gives 0.479 to 0.497 V with another seed (--seed 2). The N2C guard has about two sigma of margin on its row.

## The N2C guard after the change

On the new draw the N2C guard's row missed by 3 mV in sample 12. Its NMOS on N2C (xdn2n1) is now 6 um in place of 4 um, which lowers the trip to 0.453 to 0.476 V over the same 20 samples at tt (guard_trip bench, schematic) and leaves the N1 guard's figures as above. X2 then closes a little later on the rising edge, and the drive bench at tt gives a saving of 24.67% (24.78% with 4 um) with the X1 slot 1.43 times its exchange (schematic driver, extracted switches and loop amplifier).
