# Drivers: the VMAX reservoir leaked through its gate

## What failed

The driver_energy bench charges the VMAX selector 0.30 pJ a phase cycle at ff_hot and 0.075 pJ at tt (schematic), almost all of it static current: 5.7 uA at ff_hot and 1.2 uA at tt. That is as much as the whole decode at tt, and at ff_hot it adds about 7 uW to every converter run, efficiency and no-load current included.

## Cause

The 15 pF reservoir on VMAX was an NMOS of 1000 um² with its gate on VMAX. Thin-oxide gate current through that area is 4.3 uA at ff_hot and 0.40 uA at tt (one device at 1.32 V and 1.2 V in an operating point, schematic). The two long sinks of the selector's comparator draw the rest.

## Fix

The reservoir is a PMOS of the same size with its gate on VSS and its channel on VMAX. It leaks 0.44 uA at ff_hot and 0.08 uA at tt. The selector then costs 0.097 pJ a cycle at ff_hot and 0.060 pJ at tt (driver_energy bench, schematic).

A smaller reservoir (5 pF) or weaker sinks would save more, but both made the drive_core bench stop with "timestep too small" at node vin (see the note on the common cost), so they are not used.
