# VMAX selector bench: the S1 current probe read with the wrong sign

## What failed

The first vmax_leakage deck negated the PSP device's ids to get the current from VIN into C1T. At ff_hot it printed -1.03 uA, which the s1_leakage row (at most 6 uA) would have passed whatever the leakage, because a negative reading meets a lone maximum.

## Cause

For a PMOS conducting from source to drain, the PSP model's ids is positive. A single sg13_lv_pmos with its source at 1.2 V and its drain at 0.3 V gave ids = +197 uA, equal to the current out of its drain (ngspice, tt, by hand).

## Fix

The deck takes ids as it is, and its comment records the check. The row now reads 1.02 uA at ff_hot, and the planted fault with P1's pull-up on VDDD reads 131 uA there (CI run on a clean clone, schematic driver, extracted switches).
