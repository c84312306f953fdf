# Pulse generator: delay cells kicked the NMOS bias line

## What failed

Slots after the rising PH edge were about half as long as those after the falling edge, and the second slot was shorter than the first.

## Cause

NB had no decoupling. Each delay cell couples through the gate-drain capacitance of its 7.2u starving NMOS when its switch closes. NB rose by 25 to 40 mV during an edge, and NB is in weak inversion, so the starving current more than doubled for the cell that fired next.

## Fix

NB has 1 pF of MIM to VSS, as PB has to VDDD. The NMOS starving devices were then trimmed from 12u to 7.2u to balance the rising and falling slots. A difference of about 20% between cell 1 and cell 2 remained, and it is evened out by the cell capacitors (1.45 um and 1.8 um square).

## Later change

The NMOS starving devices now mirror their own line, NC, and NB feeds only the loop amplifier's tail and the start-up pull-down. NB and NC each have 0.2 pF, small enough that they settle with PB (NC within 10% at 1816 ns at ss_cold in bias_start, schematic). The slots moved by under 4% when NC's capacitor was cut from 1 pF (pulse bench, ss_cold).
