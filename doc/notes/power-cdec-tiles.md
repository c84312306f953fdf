# Power stage: small CDEC tiles slowed every run five times

## What failed

CDEC was first drawn as 65 tiles of 93 um, each an NMOS of 40 fingers under 3 x 3 MIM units. The power_open bench then took 106 s at tt against 19.5 s with a single tile.

## Cause

The run time follows the number of PSP instances, not their size. With the MIM units removed the run still took 92 s, and with the NMOS devices removed it took 28 s.

## Fix

CDEC is now 16 tiles of 186 um, each with one 160-finger NMOS under 6 x 6 MIM units. The gate area per unit of footprint is unchanged, and power_open takes 48 s at tt.

## Later change

The 36 MIM units of each tile and the 148 units of each flying capacitor are now simulated as one cap_cmim instance of the same capacitance (same area, and a perimeter term that differs by well under 1%). The 876 MIM subcircuits had added a node and two elements each to every converter run. cdec_cv gives the same 5.14 nF at tt as before.
