# Drivers: guard detectors of the wrong polarity

## What failed

In the first driver bench N2C rose late on the falling edge, and on the rising edge X2 closed while N2C was still high.

## Cause

Each guard detector is a ratioed inverter on the net it watches, whose output is already high while the net is low. A second inverter after it turned n1_low and n2c_low into their opposites.

## Fix

The second stage is a buffer. With the detectors right, X2 waits for N2C to fall and N2C rises only once N1 is low (driver_block bench at tt).
