# Drivers: compact drawing of the driver and its wiring

## Layout

The driver is drawn by layout/warvolt_driver.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators, and `make layout` builds build/layout/warvolt_driver.gds. The script holds its own tables and does not read the schematic, so a resize is an edit of the device table and of spice/warvolt_driver.spice together. LVS fails if the two differ.

- The device table gives every device with its width, length, fingers, strips left and right as drawn, gate and bulk. Every VDDD_* and VMAX_* pin is taken as the wrapper's VDDD and VMAX.
- The row table places the devices as columns, one PMOS over one NMOS, in seven rows from the bottom: finals, decode, latch, exchange, selector and two reservoir rows. The reservoir is drawn as two halves of five 10 um fingers, which LVS merges into the schematic's device.
- Each row has one p-tap strip on VSS under its NMOS and one n-tap strip over each run of PMOS on one well net. The VMAX PMOS of a row stand in their own n-well at its right end, 2.8 um of active from the VDDD ones. The rails run on Metal1 over the taps to Metal5 spines, VSS and VDDD on the left and VMAX on the right.
- Devices stand 0.21 um of active apart where the facing strips are on one net or carry no via, and 0.45 um apart where a via pad faces the gap. Series neighbours are joined on Metal1 and take no track.
- Each gate runs on Metal1 from its contact to its net's track, with a stacked via there. Strips off the rails reach their tracks on Metal2, multi-finger drains through a Metal2 bar, and the multi-finger sources of X1 and X2 on Metal4.
- The nets between gates run on Metal3 tracks at a pitch of 0.62 um, one per net and row, named in the track table (net, row, track). Nets that reach several rows have Metal4 risers, named in the riser table (net, device, offset, rows).
- The N1 detector and the N2C pull-up gate stand at the left end of the finals row with 3 um of free room left of them. The final stages, X1 and X2 stand in the finals row under the decode that drives them, and P1, N1, N2S and N2C are labelled on their tracks there. The decode row is offset by the detector's width (4.39 um), so that the risers between the decode and the final stages keep their columns. PHD, SLOT1 and SLOT2 enter at the right edge of the decode row, next to the slot gates.
- The selector's input pair and its loads stand side by side in one orientation, and so do each level shifter's cross-coupled PMOS and the N1 detector's matched pair (xdn1n4, xdn1n5). Each level shifter has the right end of a row to itself, next to the gates that drive it, and the N2C guard's wide NMOS stands next to the final stage of N2C.
- The copy of h for X1's decode (xx1hp, xx1hn) stands at the left end of the latch row, next to the other gate on h_b, and reaches the exchange row on a riser of its own (note "Drivers: X1's falling-edge slot decoded from the latched phase").

## Checks

From the project root, on the drawn driver:

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation |
| LVS | same run | 148 devices and 13 ports match |
| Wiring capacitance | same run | 390.5 fF, capacitance only |
| Area | same run | 4734 um2 |
| Extraction | `signoff extract build/layout/warvolt_core_extract.toml warvolt_driver` | 176 devices, 775 capacitors |

Magic's own count in `make layout` is 37, all inside the generated cells (the minimum Metal1 area of their gate contacts), which the gate wires of the top cell cover. The script refuses to write a layout in which two nets' gate wires, stubs, risers or tracks would come too close.

Of the wiring, 116 fF is the VMAX n-wells to the substrate, mostly the reservoir's, and 31 fF the VDDD n-wells. The named decode nets carry (extracted, coupling included):

| Net | fF | Net | fF |
|---|---|---|---|
| PHD | 18.1 | idle | 10.9 |
| n2s_pu_b | 13.9 | r1_b | 9.9 |
| ph_n | 13.6 | SLOT1 | 9.0 |
| h_b | 12.7 | x2_on, x2_arm | 8.0 |
| SLOT2 | 11.6 | x1p_b | 7.2 |

Most of a net's capacitance is coupling to the nets on the neighbouring tracks and to the risers that cross them, not the length of its own track. Moving the X2 decode over X2 shortened the decode tracks of x2_on from 12.4 to 2.7 um and of r1_b from 14.6 to 7.5 um, but took only 0.6 fF off each.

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
| Level shifters next to their inputs | 374.5 | 3.453 | 2.855 | 17.34 | 1.102 | 1.017 |
| Schematic with the matched-pair N1 guard | | 3.099 | 2.290 | 26.10 | 1.482 | 1.524 |
| Matched-pair N1 guard drawn | 392.2 | 3.529 | 2.946 | 16.53 | 1.098 | 1.022 |
| Schematic with X1's slot from the latched phase | | 3.101 | 2.287 | 26.26 | 1.660 | 1.528 |
| X1's slot from the latched phase drawn | 390.8 | 3.494 | 2.913 | 16.64 | 1.322 | 1.003 |
| Schematic with the h latch's pull-down at 0.6 um | | 3.099 | 2.288 | 26.19 | 1.659 | 1.521 |
| h latch's pull-down at 0.6 um drawn (now) | 390.5 | 3.495 | 2.889 | 17.34 | 1.327 | 1.052 |

The level-shifter drawing gave 14.78% and a ratio of 1.009 at ss_cold, and 17.72% and 1.343 at ff_hot. With the pulse generator's layout as well (the core configuration as it stands, with the pulse generator's first drawing) it gave -2.09% and a ratio of 3.90 at tt, because slot 1 of that drawing lasts 7.8 ns. At ss_cold the matched-pair N1 guard drawing gives 13.90% and a ratio of 0.998, and the present one 15.57% and 1.228, where its schematic gives 25.17% and 1.578 (24.89% and 1.397 before these changes). At ff_hot the present drawing gives 17.88% and 1.600, and its schematic 25.54% and 1.965.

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

## Exchange energy

The drawn driver spends 0.43 pJ a cycle more than its schematic in classic mode and 0.66 pJ more when exchanging (matched-pair N1 guard drawn, tt). Within 2 points of the schematic's saving, the exchange cycle may take only about 0.39 pJ more than the schematic's while the classic one takes 0.43 pJ more, so the energy that the drawing adds in exchange mode alone has to go, and a little more.

We metered the driver's VDDD pin in a hand rerun of the signoff deck (a 0 V source in series, same options) over the last falling and rising edge of each mode, on the same drawing:

| Edge, mode | Schematic (pJ) | Drawn (pJ) | Drawn over schematic (pJ) |
|---|---|---|---|
| Falling, classic | 1.073 | 1.262 | 0.189 |
| Rising, classic | 1.670 | 1.825 | 0.155 |
| Falling, exchanging | 1.243 | 1.499 | 0.256 |
| Rising, exchanging | 0.690 | 0.997 | 0.307 |

The rising edge carries most of the excess that is particular to exchanging. On that edge P1's pull-up gate (p1_pu_b) crossed VDDD/2 0.28 ns after X1's gate (x1p_b) did, against 0.08 ns on the schematic. P1's release runs from SLOT2 through gate_b, gate, the h latch and the P1 level shifter, and took 0.89 ns on the drawn driver against 0.39 ns on the schematic, of which the h latch took 0.48 against 0.18 ns. In the same reruns the pulse generator spent 0.09 pJ a cycle more on the driver's PHD, SLOT1 and SLOT2 wiring in both modes.

On the drawing with a local phase inverter for X1 (below), hand reruns with groups of the driver's wiring capacitors left out gave:

| Capacitors left out | saving_pct | slot_exchange_ratio |
|---|---|---|
| None | 17.05 | 1.178 |
| On the nets that switch only when exchanging (gate, gate_b, x1_b and its series nodes, x1, ls2_a, ls2_b, x1p_b, r1_b, x2_arm, x2_on_b, x2_on) | 22.75 | 1.561 |
| On P1's release path (gate_b, gate, h_b, h, ls1_a, ls1_b, p1_pu_b) | 19.26 | 1.172 |
| On the X1 path (x1_b and its series nodes, x1, ls2_a, ls2_b, x1p_b) | 18.24 | 1.559 |
| On the slot inputs, ph_n, idle and the other nets that switch in both modes | 21.47 | 1.271 |

Leaving out the release path's capacitors turned the overlap into a gap of 0.27 ns. Even with none of the exchange-only wiring the drawn driver stays 3.4 points short of its schematic.

## Measures tried

Each was drawn and checked (DRC and LVS clean) and run on drive_core at tt. The schematic runs use the same configuration with the driver's layout key emptied.

| Change | Drawn saving_pct | Drawn ratio / rise | Schematic saving_pct | Schematic ratio / rise |
|---|---|---|---|---|
| None (matched-pair N1 guard drawn) | 16.53 | 1.098 / 1.022 | 26.10 | 1.482 / 1.524 |
| Phase inverter of X1's own next to its decode (A) | 17.05 | 1.178 / 1.021 | 26.18 | 1.514 / 1.524 |
| A, with an interlock in x1_b: X1's rising-edge term in series with p1_pu_b | 14.38 | 1.142 / 0.598 | | |
| A, with that interlock and a faster release (B: h latch pull-down 0.6 um, xhp and xgatep 0.9 um, xls1na 1 um) | 15.49 | 1.139 / 0.654 | 25.43 | 1.492 / 1.080 |
| A and B, with the interlock in X1's last stage instead (x1p_b a NAND of ls2_b and p1_pu_b) | 16.46 | 1.145 / 0.969 | 25.22 | 1.475 / 1.379 |
| A and B, no interlock | 17.38 | 1.163 / 1.048 | 25.83 | 1.505 / 1.513 |
| A and B, with the X2 decode moved over X2 | 17.41 | 1.175 / 1.044 | | |
| A, with the X1 level shifter's NMOS at 0.8 um and PMOS at 0.3 um | 16.85 | 1.204 / 1.049 | 25.88 | 1.507 / 1.516 |
| X1's falling-edge slot from h | 16.68 | 1.322 / 0.985 | stopped, "timestep too small" | |
| X1's falling-edge slot from a copy of h (C) | 16.64 | 1.322 / 1.003 | 26.26 | 1.660 / 1.528 |
| C, with the h latch's pull-down at 0.6 um (kept) | 17.34 | 1.327 / 1.052 | 26.19 | 1.659 / 1.521 |
| C, with that pull-down and xhp at 0.9 um | 17.39 | 1.327 / 1.054 | 26.11 | 1.656 / 1.519 |
| C, with that pull-down and xls1na at 1 um | 17.32 | 1.324 / 1.055 | 26.18 | 1.654 / 1.517 |

The interlock works, since X1 no longer turns on before P1's pull-up is off, but it puts X1 behind the whole release path. On the drawn driver the rising-edge exchange then runs past slot 2, and even on the schematic the interlock in the last stage cost 0.6 point against the 0.08 ns race that it removes. All of B helps the drawn driver by 0.3 point and costs the schematic 0.35 point, while the wider h latch pull-down alone gives 0.7 point on the drawn driver for 0.07 on the schematic. The stronger X1 level shifter buys ratio with energy. The copy of h, which gives the falling edge its margin (note "Drivers: X1's falling-edge slot decoded from the latched phase"), and the wider h latch pull-down are kept.

On the converter's drive bench at tt (`signoff sim signoff/warvolt.toml drive --corner tt`, schematic driver, extracted switches and loop amplifier) the kept changes give a saving of 24.83% with the X1 slot 1.503 times its exchange on the worse edge, against 24.67% and 1.431 before.

## What remains

The drawn driver now meets the slot ratio at tt (1.33) but not quite at ss_cold (1.23), and it saves 17.3% at tt where its schematic saves 26.2%. The gap is the energy of the wiring on the nets that switch only when exchanging, about 0.25 pJ a cycle, plus the race on the rising edge. Closing it needs those nets drawn with a fraction of their present coupling (more space between their tracks, or the X1 and X2 decode beside their switches) and a release path that is as fast as X1's, which the present row plan does not give. The converter's configuration therefore keeps the driver's schematic.
