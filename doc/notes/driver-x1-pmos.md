# Drivers: X1's NMOS half could not finish the falling-edge exchange

## What failed

The slot margin row asks the X1 exchange on the falling edge (N1 and P1 within 10% of VDDD) to take at most 1/1.25 of the X1 slot, which the pulse generator is to make about 3.1 ns at ss_cold, so at most 2.4 ns. The first driver's NMOS half (24/0.3 um) took 3.67 ns at ss_cold in the driver_energy bench (schematic, ideal 3.1 ns slot), and 3.45 ns once the custom decode had removed a pull-up that still ran into the slot.

## Cause

With VIN at 0 V, N1 and P1 do not meet at mid-rail. N1 holds most of its charge above S3's threshold, while P1's switches are not inverted, so on the falling edge the nets meet at 0.69 V at ss_cold (0.77 V at tt), and on the rising edge at 0.74 V (0.80 V at tt). An NMOS with its gate at VDDD and its source on P1 has less than 0.4 V of gate drive near the end of the exchange at ss_cold and finishes in its subthreshold tail. A PMOS with its gate at 0 V and its source on the higher net keeps 0.7 V or more on both edges.

## Fix

X1 is its PMOS half alone, switched in both X1 slots (slot 1 of the falling edge and slot 2 of the rising edge) through the VMAX level shifter. It keeps L = 0.3 um.

| X1 PMOS, L = 0.3 um | falling exchange, ss_cold | falling exchange, tt | exchange drive at tt |
|---|---|---|---|
| 16 um | 1.72 ns | | |
| 12 um | 2.02 ns | 1.34 ns | 0.242 pJ (X2 12 um) |
| 10 um | 2.13 to 2.25 ns | 1.43 ns | 0.213 pJ (X2 8 um), 0.185 pJ with minimum-size drive logic |

All from the driver_energy bench on the schematic with ideal slots of 3.1 ns (X1) and 1.0 ns (X2). The 10 um device is used. With its decode gates at minimum size and smaller inverters for X1 and X2, the exchange drive (X1, X2, their decode and X1's level shifter) is 0.185 pJ a cycle at tt and 0.148 pJ at ss_cold, within the 0.20 pJ budgeted at tt.

The slot bias replica in the pulse generator then still copied X1's NMOS half, which X1 no longer has. It is now a string of PMOS units from VDDD down to mid-rail with the gates at VSS, as described in the note "Pulse bias: the NMOS replica stopped tracking the PMOS X1".
