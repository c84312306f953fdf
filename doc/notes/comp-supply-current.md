# Comparator: VDDD current over budget

## What failed

The VDDD current at 50 MHz was 3.86 uA at tt (W = 3 um input pair), 2.87 uA at ss_cold and 5.62 uA at ff_hot, against a budget of about 3 uA at tt. The first sizing with a 4 um pair drew 4.57 uA at tt. The gated current is 0.23 uA at tt, mostly leakage of the latch and the standard cells with the tail switch off.

## Cause

Each cycle the tail and both P-nodes are charged to VDDD and then dumped to VSS by the reset switches. The channel charge of the two input devices in full inversion is the largest part, and it is the same charge that kicks VREF.

## Fix

Not done. Cutting the tail off once either latch output has switched would remove most of this charge, as noted for the VREF kickback.
