# Pulse generator: the rising X1 slot short at ss_cold

## What failed

The drive bench now takes the slot margin on the worse of the two edges. With the drawn pulse generator and the driver's latched-phase decode, the rising edge set it at ss_cold: X1's slot 2 lasted 1.24 times its exchange against the row's 1.25, while the falling edge had 1.42 (drive bench, ss_cold, CI run on a clean clone at efce791, driver from its schematic).

## Cause

On the rising edge X1's slot is set by delay cell 2's NMOS starving device xs2n. It was narrowed from 5.94 to 5.58 um for the mismatch row at tt, which left the rising slot at 1.43 ns at ss_cold against an exchange of 1.21 ns.

## Fix

xs2n is 5.31 um (nine fingers of 0.59 um) in the schematic and the layout's table. The rising X1 slot at ss_cold grows from 1.433 to 1.511 ns with the edge time unchanged at 4.896 ns (pulse bench, extracted), the drive bench gives 1.31 on the rising edge and 1.42 on the falling one at ss_cold, and core_edges gives 1.48 to 1.99 over 20 mismatch samples at tt with the edge at most 4.48 ns (signoff sim on 2026-12-23).
