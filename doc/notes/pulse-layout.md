# Pulse generator and loop amplifier: drawn layout

The two leaves of the edge-pulse generator are drawn by layout/warvolt_bias_amp.tcl and layout/warvolt_pulse.tcl in Magic from the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. `make layout` builds both into build/layout/, and `make extracted` merges the pulse generator's fingers back into the schematic's devices (scripts/merge_fingers.tcl in its partial mode), so that the bias benches can still probe xmref and xncd. doc/warvolt_pulse.png shows the pulse generator (`make picture-pulse`).

## Floor plan

- Each transistor is one generated device with its own guard ring. The pulse generator's device list is a table at the top of its script, with the XOR and the replica unit drawn from their own small tables.
- Devices stand in rows, and each channel between two rows holds one horizontal Metal3 track per net. The row below reaches its tracks on Metal2 risers, the row above on Metal4 drops, so the two never meet.
- The bias mirror devices (xmref, xmnb, xmnc, xnbd, xncd and the four starving devices) share one row in one orientation, and the two delay cells face them across the first channel in the same device order.
- The replica string is eight generated units of seven series fingers whose inner strips are left open. It ends next to xmref.
- Nets on more than one channel, and the plates of the two 11.5 um capacitors, have a vertical Metal4 trunk right of the rows. A port on one channel only is labelled on its track.
- The two 1.45 um timing capacitors sit over the first channel and reach their tracks through stacked vias beside the plate.

## Checks

From the project root:

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation in either cell |
| LVS | same run | warvolt_bias_amp 6 devices and 7 ports, warvolt_pulse 137 devices and 12 ports match |
| Area | same run | 2685 um2 and 18632 um2 |
| Wiring capacitance | `signoff extract signoff/warvolt_core.toml warvolt_bias_amp warvolt_pulse` | 46 fF and 613 fF, capacitance only |

## What failed in the kit's generators

- The generated devices fail the kit's deck at the widths used here. A 0.15 um finger has a Metal1 pad of 0.26 by 0.16 um on each strip and gate contact (M1.d, 0.09 um2), and at L of 0.3 um and more the gate contact's Metal1 comes 0.1 um from the strips' (M1.b). The scripts grow every strip's Metal1 to 0.36 um, move the gate contact out with gate_to_polycont, and draw both gate pads to 0.21 um.
- The generator's via options leave Metal2 pads under the minimum area, so every via is drawn by the scripts on risers long enough for M2.d.
- cap_cmim below 2 um draws a Vmim contact of 1.05 um, in which Magic places no cut (MIM.h). The scripts draw a 1.2 um contact over the 1.45 um plates, which gives one cut.

## Loop margin

With both cells extracted, the first floor plan gave 29.2 degrees at ss_cold (bias_loop, 55.7 on the schematic). Removing the extracted capacitors by hand from the bench's netlist located the loss on REP: without the capacitors on REP the margin was 54.6 degrees, without those of the whole pulse generator 36.8 degrees, and without the PB to REP coupling alone it fell to 24.8 degrees. REP then ran from xmref across the first channel to a port trunk and up to the replica three channels higher. This is the replica string's pole, as in the note on the bias loop's phase margin.

The replica now ends beside xmref in the mirror row, and REP, MID, KICK and the other single-channel ports are labelled on their tracks rather than run to trunks. REP carries 6.4 fF of wiring in the two cells (3.4 fF in the pulse generator, 3.0 fF in the amplifier).

| Corner | Schematic (deg) | First floor plan (deg) | Now (deg) | Unity gain now |
|---|---|---|---|---|
| tt | 75.7 | 51.5 | 67.3 | 2.77 MHz |
| ss_cold | 55.7 | 29.2 | 42.0 | 3.41 MHz |
| ff_hot | 84.2 | 65.2 | 78.3 | 2.15 MHz |

All from `signoff sim signoff/warvolt.toml bias_loop --corner C` with both cells extracted. ss_cold still misses the 45 degree row. Removing REP's remaining capacitors from that netlist gives 54.1 degrees, and removing the amplifier's wiring 47.7 degrees, so the loop has about 2 degrees of margin per femtofarad on REP. The wiring between the two cells at the edge level is not counted yet.

## Slot timing

The pulse bench on the extracted cells misses the edge time by a factor of four (`signoff sim signoff/warvolt.toml pulse --corner tt`):

| Figure | Schematic | Extracted |
|---|---|---|
| edge_ns | 2.466 | 11.256 |
| x1_slot_ns | 1.005 | 3.287 |
| x2_slot_ns | 0.954 | 3.651 |
| e_edge_fj | 130.4 | 385.0 |
| e_cycle_pj | 0.261 | 0.770 |
| idd_static_ua | 2.778 | 2.778 |

At ff_hot the edge is 9.006 ns, and at ss_cold the slot sequence after the rising PH edge does not complete within the bench's window, so the run gives no figure.

The devices alone are not the cause. With every extracted capacitor of the pulse generator removed from the tt netlist, the same deck gave an edge of 2.233 ns and 118 fJ. The wiring on the slot path is:

| Net | Wiring (fF) | Load it drives in the schematic |
|---|---|---|
| S1, S2 | 11.9, 9.6 | 3.2 fF timing capacitor and two gates |
| T1, T2 | 39.7, 22.6 | minimum inverter driving ten and four gates |
| PH | 47.0 | the bench's buffer |
| D0, D1, D2 | 11.8, 23.6, 21.0 | XOR output driving two gates |

Removing only the capacitors on T1 and T2 brought the slots back to 0.98 and 1.66 ns with an edge of 7.43 ns, and removing also those of the XOR outputs and AND nodes gave 6.46 ns. Most of T1's capacitance is to VSS and VDDD along its tracks and risers, and to the guard rings next to the ten gate contacts it feeds.

This floor plan cannot meet the row. The timing nodes and the minimum inverters that drive T1 and T2 were sized without wiring, and a guard ring per device puts every gate at least 4 um from its neighbour. A tighter layout would share diffusion and rings among the logic devices, and the delay cells would need to be retuned against the extracted netlist.
