# Pulse timing capacitors: 1.1 um is below the kit's smallest MIM

## What failed

The reworked delay cells asked for xc1 and xc2 as 1.1 um square MIM plates, about 1.99 fF in the kit's model. Drawn at that size, warvolt_pulse failed the kit's KLayout deck twice on each of MIM.a (minimum width 1.14 um), MIM.f (minimum area 1.30 um2) and MIM.h (no Vmim cut), in `signoff run signoff/warvolt_core.toml --only drawn`.

## Cause

A plate must be at least 1.14 um wide and 1.30 um2 in area, so no legal plate has the 1.21 um2 of a 1.1 um square. A wider plate of the same capacitance cannot be drawn either, because it would need a side under 1.14 um. One Vmim cut needs a contact of 1.14 um (a 0.42 um cut with 0.36 um around it), and cap_cmim draws none in plates under 2 um.

## Fix

The timing capacitors are 1.15 um square in the schematic and the layout, the smallest square that MIM.a and MIM.f allow, which gives 2.17 fF. The layout script paints a 1.14 um contact over each plate, which holds exactly one cut. Both cells then pass DRC and LVS in the same run.

The larger plates lengthen the slots on the schematic by about 5% (`signoff sim signoff/warvolt.toml pulse --corner tt`, schematic):

| Figure | 1.1 um | 1.15 um |
|---|---|---|
| edge_ns | 3.033 | 3.207 |
| x1_slot_ns | 1.104 | 1.156 |
| x2_slot_ns | 1.241 | 1.288 |
| e_edge_fj | 122.3 | 122.3 |

At ss_cold the edge grew from 4.79 to 4.99 ns against 5 ns. Three starving devices were then widened about 5 to 10% (xs1p 1.85 to 1.9 um, xs1n 1.5 to 1.65 um, xs2p 4.0 to 4.4 um), while xs2n keeps 1.35 um, because a wider xs2n cut the rising X1 slot over its exchange from 1.48 to 1.31 at tt (drive_core, schematic). The edge is then 4.79 ns at ss_cold (pulse bench, schematic), and drive_core at tt gives 1.55 on the falling edge and 1.48 on the rising edge (schematic).
