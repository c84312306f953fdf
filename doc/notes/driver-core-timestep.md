# Drivers: drive_core stops on small changes of the driver

## What failed

While the driver was resized, the drive_core bench stopped three times with "timestep too small", each time at node vin and each time on the schematic:

| Change in the driver | Corner | Stop |
|---|---|---|
| VMAX reservoir 5 pF and the selector's sinks four devices long | ss_cold | 2.058 us |
| VMAX reservoir 5 pF | tt | 0.389 us |
| N1 pull-up's NAND at 0.6 um instead of 0.8 um | ff_hot | 2.852 us |

The same netlists ran at the other corners, and the last one ran at ff_hot again once its NAND was put back to 0.8 um (25.1%).

## Cause

Not found. The ff_hot stop comes as slot 2 of the rising edge ends, when P1 is pulled down and S1 opens VIN (0 V through 0.5 ohm) onto C1T. With VIN at 0 V and every switch open, C1T and C1B float on the 200 pF capacitor, and the falling N2S had pulled both to -0.11 V through S4's and S5's overlap. No driver node was out of its range at the stop. The converter's regulation bench has a stop of the same kind that is also open.

## Workaround

The driver keeps the sizes with which drive_core runs at all three corners: the 15 pF reservoir, the original sinks, and 0.8 um devices in the N1 pull-up's NAND. A sizing change in the driver must be followed by drive_core at all three corners.
