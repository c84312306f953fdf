# Drivers: compact drawing of the driver and its wiring

## Layout

The driver is drawn by layout/warvolt_driver.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators, and `make layout` builds build/layout/warvolt_driver.gds. The script holds its own tables and does not read the schematic, so a resize is an edit of the device table and of spice/warvolt_driver.spice together. LVS fails if the two differ.

- The device table gives every device with its width, length, fingers, strips left and right as drawn, gate and bulk. Every VDDD_* and VMAX_* pin is taken as the wrapper's VDDD and VMAX.
- The row table places the devices as columns, one PMOS over one NMOS, in seven rows from the bottom: finals, decode, latch, exchange, selector and two reservoir rows. The reservoir is drawn as two halves of five 10 um fingers, which LVS merges into the schematic's device.
- Each row has one p-tap strip on VSS under its NMOS and one n-tap strip over each run of PMOS on one well net. The VMAX PMOS of a row stand in their own n-well at its right end, 2.8 um of active from the VDDD ones. The rails run on Metal1 over the taps to Metal5 spines, VSS and VDDD on the left and VMAX on the right.
- Devices stand 0.21 um of active apart where the facing strips are on one net or carry no via, and 0.45 um apart where a via pad faces the gap. Series neighbours are joined on Metal1 and take no track.
- Each gate runs on Metal1 from its contact to its net's track, with a stacked via there. Strips off the rails reach their tracks on Metal2, multi-finger drains through a Metal2 bar, and the multi-finger sources of X1 and X2 on Metal4.
- The nets between gates run on Metal3 tracks at a pitch of 0.62 um, one per net and row, named in the track table (net, row, track). Nets that reach several rows have Metal4 risers, named in the riser table (net, device, offset, rows).
- The N1 detector and the N2C pull-up gate stand at the left end of the finals row with 3 um of free room. The final stages, X1 and X2 stand in the finals row under the decode that drives them, and P1, N1, N2S and N2C are labelled on their tracks there. PHD, SLOT1 and SLOT2 enter at the right edge of the decode row, next to the slot gates.
- The selector's input pair and its loads stand side by side in one orientation, and so do each level shifter's cross-coupled PMOS. Each level shifter has the right end of a row to itself, next to the gates that drive it, and the detectors' wide NMOS stand next to the final stages of N1 and N2C.

## Checks

From the project root, on the drawn driver:

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation |
| LVS | same run | match |
| Wiring capacitance | same run | 374.5 fF, capacitance only |
| Area | same run | 4700 um2 |
| Extraction | `signoff extract signoff/warvolt_core.toml warvolt_driver` | 171 devices, 744 capacitors |

Magic's own count in `make layout` is 33, all inside the generated cells (the minimum Metal1 area of their gate contacts), which the gate wires of the top cell cover. The script refuses to write a layout in which two nets' gate wires, stubs, risers or tracks would come too close.

Of the wiring, 116 fF is the VMAX n-wells to the substrate, mostly the reservoir's, and 30 fF the VDDD n-wells. The named decode nets carry (extracted, coupling included):

| Net | fF | Net | fF |
|---|---|---|---|
| PHD | 20.7 | h_b | 11.0 |
| ph_n | 19.3 | SLOT1 | 9.0 |
| n2s_pu_b | 12.0 | n1_pu_b | 8.0 |
| SLOT2 | 11.7 | x1_b | 6.8 |

## What failed before

The first drawing gave every device its own guard ring (about 4.2 um a device), read its devices from the schematic and ran every net through channels of lanes that the script assigned. Its wiring was 840 fF, with 21 to 54 fF on each of the nets above. On drive_core at tt the extracted driver no longer completed the exchange: slot 2 reached only 0.75 V at the driver, the latch did not open, and saving_pct was -247.8.

## Cause

The decode is built from devices near minimum size, which the schematic loads with their gates only. The old drawing spread each net over rows about 250 um long, which put several times the gate load on the nets that must switch inside a slot.

## Fix

The devices stand in rows of columns with shared wells and taps, each net has one short track per row, and the gates that share a net stand together. This brought the wiring to 374.5 fF and the decode nets to 7 to 21 fF, and the exchange completes again.

## Figures

`signoff sim CONFIG drive_core --corner tt`. Unless noted, the pulse generator is simulated from its schematic (a copy of the core configuration under build/ with the pulse generator's layout and extracted keys emptied). Each run took about 90 s.

| Driver | Wiring (fF) | Classic (pJ) | Exchange (pJ) | saving_pct | slot_exchange_ratio | ratio_rise |
|---|---|---|---|---|---|---|
| Schematic | | 3.098 | 2.276 | 26.53 | 1.488 | 1.503 |
| First compact drawing | 406.6 | 3.516 | 2.934 | 16.54 | 1.025 | 0.909 |
| Phase inverter next to its loads | 384.5 | 3.482 | 2.882 | 17.23 | 1.058 | 0.922 |
| Level shifters next to their inputs (now) | 374.5 | 3.453 | 2.855 | 17.34 | 1.102 | 1.017 |

The present drawing gives 14.78% and a ratio of 1.009 at ss_cold, and 17.72% and 1.343 at ff_hot. With the pulse generator's layout as well (the core configuration as it stands, with the pulse generator's first drawing) it gives -2.09% and a ratio of 3.90 at tt, because slot 1 of that drawing lasts 7.8 ns.

## Resizes that were tried

The wiring slows every decode stage by 20 to 30%. Doubling the phase inverter (xph_np, xph_nn), x1_b's pull-down (xx1bn1 to xx1bn5), x1's PMOS (xx1ip), the X1 level shifter's pair (xls2na, xls2nb, xls2pa, xls2pb) and its output NMOS (xls2on) raised the drawn driver's ratio to 1.319, but lowered its saving to 14.20%. On the schematic the same widths gave 24.16% and a ratio of 1.601 on drive_core, and the converter's drive bench at tt (`signoff sim signoff/warvolt.toml drive --corner tt`, schematic) fell from 25.08% to 22.61%. Doubling only x1's PMOS, the X1 level shifter and its output NMOS gave 15.86% and 1.197 drawn, and 25.34% and 1.525 on the schematic. Doubling the h latch's pull-down, h's PMOS and the P1 level shifter's pair gave 17.46% and 1.104 drawn, no better than without. None of these is kept.

On the resized drawing we reran the signoff deck by hand with ngspice, each time with a group of the driver's wiring capacitors left out:

| Capacitors left out | saving_pct | slot_exchange_ratio |
|---|---|---|
| None | 14.20 | 1.319 |
| Every one in the driver | 26.96 | 1.729 |
| On PHD, SLOT1 and SLOT2 | 17.31 | 1.446 |
| On the decode row's nets | 16.53 | 1.446 |
| On the latch, level shifter and x1_b nets | 15.94 | 1.515 |
| On P1, N1, N2S, N2C and N2C's pull-up | 14.65 | 1.346 |

With the drawn devices alone the driver does better than its schematic, so the loss is the energy of the wiring itself. No single group of nets carries it, and the slot inputs, which switch twice a cycle, cost the most. A faster X1 path alone costs energy too: on the first resized floor plan, leaving out the X1 path's capacitors raised the ratio to 1.548 and lowered the saving to 11.73%, and on the rising edge of the resized drawing X1 turned on 0.51 ns before P1's pull-up turned off, against 0.14 ns on the resized schematic.

## What remains

The drawn driver completes the exchange again, but with a ratio of 1.10 at tt and 1.01 at ss_cold against the aim of 1.25, and it saves 17.3% at tt where its schematic saves 26.5%. Both aims need roughly a third of the present wiring on the switching nets, the slot inputs first. The converter's configuration therefore keeps the driver's schematic.
