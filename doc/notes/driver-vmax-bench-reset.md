# Drivers: S1 leaked in the VMAX bench because DRV_EN rose with the supply

## What failed

After the h latch's pull-downs were widened to 0.6 um for the drawn h_b wiring, the vmax_leakage bench gave 240 uA through S1 at ff_hot against the 6 uA row (signoff sim, schematic driver), with P1 at 0.60 V instead of VMAX. The crossings ff_hot_vddd_low and ff_hot_cap_wcs gave the same figure (make crossings). At tt it stayed at 0.005 uA.

## Cause

The bench raised DRV_EN together with VDDD, so the latch that releases P1's pull-up never saw DRV_EN low and came up in whatever state the supply ramp left it. At ff_hot with the wider pull-downs it came up set (h at VDDD), which turns P1's pull-up off, and P1 then drifted down while the bench held the phase-2 idle state. In the converter the logic holds DRV_EN low for 128 clocks after EN, and DRV_EN low resets h through xhbp3.

A hand rerun of the ff_hot deck with DRV_EN taken high at 10 ns, low from 0.81 to 1.5 us and high again showed h at 1.08 V before the low pulse and at 0 V after it, with S1 back at 1.02 uA, so the reset holds against the latch's keeper.

## Fix

The bench raises DRV_EN and CS_EN 200 ns after the supplies, as the logic's start-up hold does. vmax_leakage gives 1.02 uA at ff_hot and 0.005 uA at tt (signoff sim, schematic driver).
