# Power stage bench: pulse sources gave back the gate energy

## What failed

The first power_open bench took the drive energy from the power of the four gate sources. It gave 0.5 pJ a cycle at tt, against 2.7 pJ from the gate capacitances.

## Cause

A pulse source behind 50 ohm charges a 0.5 pF net with a time constant of 25 ps, far shorter than its 0.5 ns edge. The net then follows the ramp, and on the falling edge the source takes back almost all of the energy that it gave, as an adiabatic driver would.

## Fix

power_open reports the stage efficiency from VIN alone. The gate capacitance comes from power_gate_charge, which integrates each net's charge on its rising edge. That charge times the swing is what a classic driver draws.
