# Top level: clock edges counted twice by the logic

## What failed

In the whole converter the logic fired at random: PH toggled only now and then in TM_DRV, and DRV_EN never rose in one run. The logic alone in d_cosim behaved with a 1 ns time step and misbehaved with 0.5 ns.

## Cause

The adc_bridge in front of d_cosim had a band between in_low (0.45 VDDD) and in_high (0.55 VDDD). A time point that landed inside the band on a clock edge gave the value unknown, and Icarus counts both 0 to x and x to 1 as rising edges. A flop that toggles on every edge then toggled twice.

## Fix

Both thresholds are set to 0.5 VDDD, so a sample is never unknown. PH then toggled on every clock in the same run.
