# Pulse generator and loop amplifier: drawn layout

The two leaves of the edge-pulse generator are drawn by layout/warvolt_bias_amp.tcl and layout/warvolt_pulse.tcl in Magic from the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. Both take each transistor from one procedure in layout/drawing.tcl, which applies the fixes listed at the end of this note. `make layout` builds both into build/layout/, and `make extracted` merges the pulse generator's fingers back into the schematic's devices (scripts/merge_fingers.tcl in its partial mode), so that the bias benches can still probe xmref and xncd. doc/warvolt_pulse.png shows the pulse generator (`make picture`).

## Floor plan

The pulse generator is drawn the way standard cells are, in two rows that share one VDDD rail and one n-well.

- Row A holds, from the left, the two divider PMOS, the replica string over xmref, the bias mirrors, delay cell 1 and delay cell 2. Its NMOS stand below its channel and its PMOS above.
- Row B is flipped onto row A's VDDD rail and holds the start-up and enable devices, then the slot group: PHD's output and AND gate, the three XORs, and the AND gates and outputs of SLOT1 and SLOT2. The XORs stand over the delay cells.
- Every device is generated without a guard ring. Each row has one p-tap strip under its VSS rail, and the shared rail sits on one n-tap strip. Rails are Metal1 over the taps, and a Metal2 strap right of the rows joins the two VSS rails.
- A column holds one gate, PMOS over NMOS, and devices stand 1.1 um apart from strip to strip, which leaves room for each gate's riser. Neighbours that share a net join their strips on Metal1 (series stacks, the starving devices and their switches, the XOR's inner nodes), and neighbours on one input join their gate pads on Metal1.
- Each net between gates has a Metal3 track in its row's channel, given in the track table at the top of the script. Devices below a channel reach it on Metal2 risers and those above it on Metal4 drops, so the two never meet. PH, T1, T2, EN, NB and PB reach row B through a Metal5 jumper placed clear of the drops.
- The device table gives each device's row and column. The divider PMOS keep their own guard rings and wells, because xdivlo's well sits at MID, and both are drawn alike.
- The mirror devices (xmref, xnbd, xmnb, xncd, xmnc and the four starving devices) stand in row A in one orientation. Delay cell 2 is the mirror image of cell 1, so that T1 runs only from one inverter to the next, and each timing capacitor stands below the channel over its cell's switches.
- The replica string is two units of eight series fingers with their inner strips left open. Its REP end stands over xmref.
- The two 11.5 um bias capacitors stand left of row A, with their bottom plates on the VSS rail.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation in either cell |
| LVS | same run | both cells match |
| Area | same run | warvolt_pulse 3005 um2 (13055 um2 before), warvolt_bias_amp 2785 um2 |
| Wiring capacitance | same run | warvolt_pulse 179 fF (570 fF before), warvolt_bias_amp 46 fF |

## What failed in the first floor plan

The first drawing gave every transistor its own guard ring and every net one Metal3 track across a full-width channel. It passed DRC and LVS but carried 570 fF of wiring, with 30 fF on T1, 49 fF on PH and 22 fF on D1. Its extracted edge was 13.25 ns at tt against 5 ns (pulse bench), so the converter simulated the pulse generator from its schematic.

The cause was the spacing that the rings force, at least 4 um between neighbouring gates, and tracks that ran the whole row. The fix is the redraw above. On the same delay cells as the schematic of the time, the redraw gave 167 fF and an edge of 9.08 ns at tt.

## What failed after the redraw

The slots were still two to four times the schematic's (pulse bench, tt, extracted, delay cells as first sized):

| Figure | Schematic | Extracted |
|---|---|---|
| slot1_rise_ns | 1.172 | 2.803 |
| slot2_rise_ns | 1.137 | 3.645 |
| slot1_fall_ns | 2.046 | 5.706 |
| slot2_fall_ns | 0.574 | 2.611 |
| edge_ns | 3.029 | 9.077 |

The timing nodes carry 4 to 6 fF of wiring on top of about 4 fF of devices, so each ramp takes about twice as long. T1 and T2 carry 6 to 11 fF where the schematic loads them with a few gates, and the minimum stacked inverters and XOR taps then add about 0.5 ns at each step. On an earlier version of the redraw, removing the extracted capacitors on S1 and S2 alone from the tt netlist gave an edge of 4.00 ns, and removing those on T1, T2, PH, the D nets and the AND outputs alone gave 4.43 ns.

We retuned the delay cells against the extracted netlist, first by scaling device widths in copies of both netlists and then in the schematic and the layout together:

| Device | Before | After |
|---|---|---|
| xs1p | 1.9 um | 6.3 um, 5 fingers |
| xs1n | 1.65 um, 11 fingers | 5.5 um, 11 fingers |
| xs2p | 4.4 um, 2 fingers | 39.6 um, 15 fingers |
| xs2n | 1.35 um, 9 fingers | 5.58 um, 9 fingers |
| xr1p, xr1p2 / xr1n, xr1n2 | 0.3 / 0.15 um | 0.9 / 0.45 um |
| xr2p, xr2p2 / xr2n, xr2n2 | 0.3 / 0.15 um | 1.5 / 0.75 um |
| XOR taps, PMOS / NMOS | 0.22 / 0.15 um | 0.44 / 0.3 um |
| PHD's AND gate and output (xa0*, xo0n, xo0p) | as SLOT1's | twice SLOT1's |

The lengths are unchanged. xs2p and cell 2's inverter are the largest steps, because the falling edge at ss_cold ends with cell 2's PMOS ramp. Trials with xs2p at 26.4 um left that edge at 5.06 ns, and xs1p at 7.6 um shortened the falling X1 slot to a ratio of 1.21 over its exchange (drive_core, tt). At 6.65 um it left the drive bench's slot_margin at 1.25 at ss_cold, and at 6.3 um that figure is 1.31 while the edge at ss_cold grows from 4.77 to 4.90 ns.

After the first retune PHD ran 57 to 107 ps behind SLOT1's rise at tt, because SLOT1's path drove less wiring than PHD's AND gate and output. In 8 of 20 mismatch samples the falling exchange then took up to 3.2 ns and the X1 slot ended first (core_edges, tt, worst ratio 0.83). PHD's AND gate and output are now twice SLOT1's, which brings the skew to 11 and -17 ps at tt, and xs2n went from 5.94 to 5.58 um to widen the rising X1 slot.

## Slot timing

Pulse bench (`signoff sim signoff/warvolt.toml pulse --corner C`), extracted pulse generator and loop amplifier:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slot1_rise_ns | 1.272 | 1.346 | 1.209 |
| slot2_rise_ns | 1.365 | 1.433 | 1.600 |
| slot1_fall_ns | 2.139 | 3.057 | 1.824 |
| slot2_fall_ns | 0.519 | 0.794 | 0.400 |
| edge_ns | 3.306 | 4.896 | 3.265 |
| e_cycle_pj | 0.441 | 0.353 | 0.619 |
| phd_to_slot1_rise_ps | 10 | 5 | 11 |
| phd_to_slot1_fall_ps | -17 | -48 | 0 |

The edge meets 5 ns at every corner. The energy a cycle does not come back to the schematic's 0.246 pJ at tt. About 120 fF of wiring switches each cycle (the D, AND and slot nets twice), which costs about 0.18 pJ at tt, and the wider starving devices and inverters add their own charge.

The retuned schematic no longer times correctly on its own, because it lacks the wiring it was sized against. At tt its slots are about half the extracted ones (slot1_rise 0.641, slot1_fall 1.085 and slot2_fall 0.086 ns, edge 1.708 ns), and at ss_cold the slot sequence after the falling PH edge is incomplete: D2 ends only 160 ps after SLOT1 falls, too soon for SLOT2 to rise (pulse bench, schematic). The converter's configuration therefore simulates the extracted netlist, and the schematic serves LVS.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| S1, S2 | 4.2, 6.3 | D0, D1, D2 | 5.8, 6.3, 6.3 |
| T1, T2 | 10.9, 6.3 | A0B, A1B, A2B | 4.4, 2.6, 4.4 |
| PH | 6.6 | SLOT1, SLOT2, PHD | 3.8, 2.7, 2.1 |
| S1P, S1N, S2P, S2N | 1.3, 2.2, 5.0, 1.9 | REP | 1.7 |

T1 is over the 8 fF we aimed at. It reaches cell 2's switches in row A and two XOR inputs in row B through a jumper, and about a third of its capacitance is coupling to S2, D1 and an XOR's inner node beside its risers.

## Converter benches

| Bench | Corner | Result |
|---|---|---|
| drive (converter, driver from its schematic) | tt / ss_cold / ff_hot | slot_exchange_ratio 1.509 / 1.308 / 1.740, saving 23.8 / 22.4 / 23.0% |
| drive_core, copy of the core configuration with the driver from its schematic | tt | slot_exchange_ratio 1.564 falling, 1.798 rising, saving 25.1% |
| drive_core, same copy with both cells from schematics (before the retune) | tt | 1.488, 1.503, saving 26.5% |
| drive_core, signoff/warvolt_core.toml as it stands | tt | 0.835, 0.501, saving -231.3% |
| core_edges, 20 mismatch samples | tt | slot_exchange_ratio 1.386 to 1.871, edge_ns 3.028 to 4.056 |

The last drive_core row runs the drawn driver extracted, whose exchange does not complete (note "Drivers: the drawn driver's wiring breaks the exchange"), so it says nothing about the pulse generator. The drive bench gave slot_margin 1.44, 1.32 and 1.70 and a saving of 25.1% at tt with the schematic pulse generator in CI. The drawn generator's extra energy lowers the saving, because it is spent in both modes.

## Loop margin

The bias loop keeps its margin with the retuned cells, which put about 25 um2 more gate area on PB and NC: 63.94 degrees at ss_cold (`signoff sim signoff/warvolt.toml bias_loop --corner ss_cold`, both cells extracted, 60.9 degrees before). bias_start gives 671 ns at tt (NC settled at 1406 ns). REP carries 1.7 fF of wiring in the pulse generator.

On the first floor plan with the NMOS replica, REP ran across a channel to a trunk, and the margin at ss_cold was 29.2 degrees. Removing the capacitors on REP alone restored 54.6 degrees, which is why the replica ends over xmref in both drawings.

## What failed in the kit's generators

- A 0.15 um finger has a Metal1 pad of 0.26 by 0.16 um on each strip and gate contact (M1.d, 0.09 um2), and at L of 0.3 um and more the gate contact's Metal1 comes 0.1 um from the strips' (M1.b). The scripts grow every strip's Metal1 to 0.36 um, move the gate contact out with gate_to_polycont, and draw the gate pad to 0.21 um.
- With a guard ring and only the channel-side gate contact, the generator puts the ring so close to the gate that pSD misses its 0.3 um around it (pSD.i). The divider PMOS, the only ringed devices, therefore keep both gate contacts, and xdivhi's source reaches its ring and the rail on Metal2 past the far contact.
- A strip bridge as tall as the strips comes 0.215 um from a long gate pad (M1.e, 0.22 um beside wide lines), so bridges are 0.06 um narrower than the strips.
- The generator's via options leave Metal2 pads under the minimum area, so every via is drawn by the scripts.
- cap_cmim below 2 um draws a Vmim contact of 1.05 um, in which Magic places no cut (MIM.h). The script paints a 1.14 um contact over each 1.15 um timing plate, which holds one cut.
