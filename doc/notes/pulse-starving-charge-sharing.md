# Pulse generator: large starving devices set the slot by charge sharing

## What failed

Three attempts on the way to the present delay cells missed their slots by far (pulse bench, schematic).

1. Starving devices at the rails and switches at the timing node, with the NMOS devices mirrored from NB (7.8 um at L = 1 um for 3.9 Iref). The rising-edge slot 1 was 0.21 ns at tt against about 0.6 ns planned.
2. The same devices with the switches at the rails and the starving devices at the timing node. The falling-edge slot 1 was 11.5 ns at tt.
3. NMOS starving devices of 0.15 um fingers mirrored from a single 0.15 um diode fed with Iref/4 from a 0.3 um PMOS. At ss_cold no slot appeared at all, and the timing node fell at about 9 mV/ns.

## Cause

1. The drain node between a starving device and its switch is precharged to the rail while the switch is open. A 7.8 um device holds several fF there, which is dumped onto a timing node of about 5 fF when the switch closes, so the node starts past the inverter threshold.
2. With the switch open, the other starving device's channel stays joined to the timing node while that node is near its rail. Its gate area (7.8 um2) then loads the node, and the start of each ramp slowed to a tenth of its final rate.
3. At ss_cold the NC line carried far less than Iref/4, so every NMOS-starved slot nearly stopped. Its two devices were both narrow (a 0.3 um PMOS against the 1.2 um reference, a single 0.15 um diode), and we did not find out which of them failed, because the next attempt replaced both.

## Fix

The switches sit at the timing node and the starving devices at the rails, and the NMOS devices are small: NC is a diode of two 0.15 um fingers fed with Iref/2 by a 0.6 um PMOS (as NB is), and the starving devices use the same 0.15 um fingers. The X2-slot PMOS in cell 2 has two fingers so that its drain, the precharged node, is shared. The NMOS-starved slots now slow by about 2x from tt to ss_cold, as the PMOS-starved ones do.
