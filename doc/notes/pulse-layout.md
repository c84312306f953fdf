# Pulse generator and loop amplifier: drawn layout

The two leaves of the edge-pulse generator are drawn by layout/warvolt_bias_amp.tcl and layout/warvolt_pulse.tcl in Magic from the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. `make layout` builds both into build/layout/, and `make extracted` merges the pulse generator's fingers back into the schematic's devices (scripts/merge_fingers.tcl in its partial mode), so that the bias benches can still probe xmref and xncd. doc/warvolt_pulse.png shows the pulse generator (`make picture-pulse`).

The pulse generator's device table follows the schematic with the PMOS replica (16 units of X1's PMOS from VDDD to REP, an NMOS xmref on NB) and the retrimmed starving devices, XOR taps, A2 gate and SLOT2 pull-down. Until that schematic is in this tree, LVS of warvolt_pulse fails here.

## Floor plan

- Each transistor is one generated device with its own guard ring. The pulse generator's device list is a table at the top of its script, with the XOR and the replica unit drawn from their own small tables.
- Devices stand in rows, and each channel between two rows holds one horizontal Metal3 track per net. The row below reaches its tracks on Metal2 risers, the row above on Metal4 drops, so the two never meet.
- In each channel the nets of the row below come first, the shared nets next and the nets of the row above last. The slot path's nets (S1, S2, T1, T2, PH and the decode nets) stand nearest the row that uses them.
- The bias mirror devices (xmref, xmnb, xmnc, xnbd, xncd and the four starving devices) share one row in one orientation, and the two delay cells face them across the first channel in the same device order.
- The replica string is two generated units of eight series fingers whose inner strips are left open. Its REP end stands next to xmref.
- Nets on more than one channel, and the plates of the two 11.5 um capacitors, have a vertical Metal4 trunk right of the rows. A port on one channel only is labelled on its track.
- The two 1.45 um timing capacitors sit over the first channel and reach their tracks through stacked vias beside the plate.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation in either cell |
| LVS | same run | warvolt_bias_amp 6 devices and 7 ports, warvolt_pulse 97 devices and 12 ports match |
| Area | same run | 2785 um2 and 13055 um2 |
| Wiring capacitance | same run | 46 fF and 570 fF, capacitance only |

## What failed in the kit's generators

- The generated devices fail the kit's deck at the widths used here. A 0.15 um finger has a Metal1 pad of 0.26 by 0.16 um on each strip and gate contact (M1.d, 0.09 um2), and at L of 0.3 um and more the gate contact's Metal1 comes 0.1 um from the strips' (M1.b). The scripts grow every strip's Metal1 to 0.36 um, move the gate contact out with gate_to_polycont, and draw both gate pads to 0.21 um.
- The generator's via options leave Metal2 pads under the minimum area, so every via is drawn by the scripts on risers long enough for M2.d.
- cap_cmim below 2 um draws a Vmim contact of 1.05 um, in which Magic places no cut (MIM.h). The scripts draw a 1.2 um contact over the 1.45 um plates, which gives one cut.

## Loop margin

On the schematic with the NMOS replica, the first floor plan gave 29.2 degrees at ss_cold with both cells extracted (bias_loop, 55.7 on the schematic). Removing the extracted capacitors by hand from the bench's netlist located the loss on REP: without the capacitors on REP the margin was 54.6 degrees, without those of the whole pulse generator 36.8 degrees, and without the PB to REP coupling alone it fell to 24.8 degrees. REP then ran from xmref across the first channel to a port trunk and up to the replica three channels higher. This is the replica string's pole, as in the note on the bias loop's phase margin.

The replica now ends beside xmref in the mirror row, and REP, MID, KICK and the other single-channel ports are labelled on their tracks rather than run to trunks. That gave 67.3, 42.0 and 78.3 degrees at tt, ss_cold and ff_hot on the NMOS replica, where removing REP's remaining 6.4 fF of wiring gave 54.1 degrees at ss_cold.

On the schematic with the PMOS replica the loop has more room, and the extracted cells meet the row:

| Corner | Schematic (deg) | Extracted (deg) | Unity gain, extracted |
|---|---|---|---|
| tt | 71.9 | 67.4 | 1.75 MHz |
| ss_cold | 66.6 | 60.9 | 1.81 MHz |
| ff_hot | 79.4 | 76.1 | 1.43 MHz |

All from `signoff sim signoff/warvolt.toml bias_loop --corner C`, with and without the layout keys. The bias_start bench on the extracted cells gives 676 ns at tt and 887 ns at ss_cold (NC settled at 1380 and 2131 ns). REP carries 1.9 fF of wiring in the pulse generator and 2.9 fF in the amplifier. The wiring between the two cells at the edge level is not counted yet.

## Slot timing

The pulse bench on the extracted cells misses the edge time by a factor of three to four (`signoff sim signoff/warvolt.toml pulse --corner C`, PMOS replica):

| Figure | Schematic, tt | Extracted, tt | Schematic, ff_hot | Extracted, ff_hot |
|---|---|---|---|---|
| edge_ns | 2.921 | 10.571 | 2.450 | 8.648 |
| x1_slot_ns | 1.203 | 2.835 | 1.073 | 2.572 |
| x2_slot_ns | 1.132 | 2.577 | 0.867 | 2.414 |
| e_edge_fj | 125.7 | 358.7 | 188.6 | 533.6 |
| e_cycle_pj | 0.251 | 0.717 | 0.377 | 1.067 |
| idd_static_ua | 2.443 | 2.443 | 3.066 | 3.066 |

At ss_cold the slot sequence after the rising PH edge does not complete within the bench's window, so the run gives no figure. Before the tracks were ordered by row, the extracted edge at tt was 13.707 ns.

The devices alone are not the cause. With every extracted capacitor of the pulse generator removed from the tt netlist, the same deck gave an edge of 2.680 ns and 116 fJ. The wiring on the slot path is:

| Net | Wiring (fF) | Load it drives in the schematic |
|---|---|---|
| S1, S2 | 7.3, 8.7 | 3.2 fF timing capacitor and two gates |
| T1, T2 | 31.5, 20.4 | minimum inverter driving ten and four gates |
| PH | 49.2 | the bench's buffer |
| D0, D1, D2 | 8.7, 22.1, 15.9 | XOR output driving two gates |

On the NMOS replica, where T1 carried 40 fF, removing only the capacitors on T1 and T2 brought the slots from 3.3 and 3.7 ns back to 0.98 and 1.66 ns, with an edge of 7.43 ns. Most of T1's capacitance is to VSS and VDDD along its tracks and risers, and to the guard rings next to the gate contacts it feeds. Closer track spacing (0.7 um in place of 1 um) gave 10.774 ns, no better.

This floor plan cannot meet the row. The timing nodes and the minimum inverters that drive T1 and T2 were sized without wiring, and a guard ring per device puts every gate at least 4 um from its neighbour. A tighter layout would share diffusion and rings among the logic devices, and the delay cells would need to be retuned against the extracted netlist.
