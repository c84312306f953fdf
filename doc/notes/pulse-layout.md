# Pulse generator and loop amplifier: drawn layout

The two leaves of the edge-pulse generator are drawn by layout/warvolt_bias_amp.tcl and layout/warvolt_pulse.tcl in Magic from the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. `make layout` builds both into build/layout/, and `make extracted` merges the pulse generator's fingers back into the schematic's devices (scripts/merge_fingers.tcl in its partial mode), so that the bias benches can still probe xmref and xncd. doc/warvolt_pulse.png shows the pulse generator (`make picture`).

The pulse generator's device table follows the reworked schematic. It has the PMOS replica (16 units of X1's PMOS from VDDD to REP, sunk by an NMOS xmref on NB), delay-cell inverters stacked two high, 1.15 um timing capacitors and the retrimmed starving devices, XOR taps, A2 gate and SLOT2 pull-down.

## Floor plan

- Each transistor is one generated device with its own guard ring. The pulse generator's device list is a table at the top of its script, with the XOR and the replica unit drawn from their own small tables.
- Devices stand in rows, and each channel between two rows holds one horizontal Metal3 track per net. The row below reaches its tracks on Metal2 risers, the row above on Metal4 drops, so the two never meet.
- In each channel the nets of the row below come first, the shared nets next and the nets of the row above last. The slot path's nets (S1, S2, T1, T2, PH and the decode nets) stand nearest the row that uses them.
- The bias mirror devices (xmref, xmnb, xmnc, xnbd, xncd and the four starving devices) share one row in one orientation, and the two delay cells face them across the first channel in the same device order.
- The replica string is two generated units of eight series fingers whose inner strips are left open. Its REP end stands next to xmref.
- Each side of a delay-cell inverter (xr1p with xr1p2, xr1n with xr1n2, and the same in cell 2) is one generated device of two fingers whose middle strip is left open, so the inner node needs no track.
- Nets on more than one channel, and the plates of the two 11.5 um capacitors, have a vertical Metal4 trunk right of the rows. A port on one channel only is labelled on its track.
- The two 1.15 um timing capacitors sit over the first channel and reach their tracks through stacked vias beside the plate.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation in either cell |
| LVS | same run | warvolt_bias_amp 6 devices and 7 ports, warvolt_pulse 101 devices and 12 ports match |
| Area | same run | 2785 um2 and 13026 um2 |
| Wiring capacitance | same run | 46 fF and 566 fF, capacitance only |

## What failed in the kit's generators

- The generated devices fail the kit's deck at the widths used here. A 0.15 um finger has a Metal1 pad of 0.26 by 0.16 um on each strip and gate contact (M1.d, 0.09 um2), and at L of 0.3 um and more the gate contact's Metal1 comes 0.1 um from the strips' (M1.b). The scripts grow every strip's Metal1 to 0.36 um, move the gate contact out with gate_to_polycont, and draw both gate pads to 0.21 um.
- The generator's via options leave Metal2 pads under the minimum area, so every via is drawn by the scripts on risers long enough for M2.d.
- cap_cmim below 2 um draws a Vmim contact of 1.05 um, in which Magic places no cut (MIM.h). The script paints a 1.14 um contact over each 1.15 um timing plate, which holds one cut.
- The kit allows no MIM plate under 1.14 um or 1.30 um2 (MIM.a, MIM.f), so the timing capacitors are 1.15 um square in the schematic and the layout. The note on the size of the pulse timing capacitors gives the figures.

## Loop margin

On the schematic with the NMOS replica, the first floor plan gave 29.2 degrees at ss_cold with both cells extracted (bias_loop, 55.7 on the schematic). Removing the extracted capacitors by hand from the bench's netlist located the loss on REP: without the capacitors on REP the margin was 54.6 degrees, without those of the whole pulse generator 36.8 degrees, and without the PB to REP coupling alone it fell to 24.8 degrees. REP then ran from xmref across the first channel to a port trunk and up to the replica three channels higher. This is the replica string's pole, as in the note on the bias loop's phase margin.

The replica now ends beside xmref in the mirror row, and REP, MID, KICK and the other single-channel ports are labelled on their tracks rather than run to trunks. That gave 67.3, 42.0 and 78.3 degrees at tt, ss_cold and ff_hot on the NMOS replica, where removing REP's remaining 6.4 fF of wiring gave 54.1 degrees at ss_cold.

On the PMOS replica the loop has more room, and with the reworked delay cells the extracted cells still meet the row:

| Corner | Pulse generator schematic (deg) | Extracted (deg) | Unity gain, extracted |
|---|---|---|---|
| tt | 70.4 | 67.4 | 1.76 MHz |
| ss_cold | 64.2 | 60.9 | 1.81 MHz |
| ff_hot | 78.6 | 76.1 | 1.43 MHz |

All from `signoff sim signoff/warvolt.toml bias_loop --corner C`, the extracted column on a copy whose pulse generator has the layout and extracted keys of warvolt_core.toml. The amplifier is extracted in both columns. The bias_start bench on the extracted cells gives 675 ns at tt and 887 ns at ss_cold (NC settled at 1379 and 2130 ns). REP carries 1.9 fF of wiring in the pulse generator and 2.9 fF in the amplifier. The wiring between the two cells at the edge level is not counted yet.

## Slot timing

The pulse bench on the extracted cells gives an edge about four times that of the schematic, far over the row's 5 ns (`signoff sim signoff/warvolt.toml pulse --corner C`, and the same copy for the extracted cells):

| Figure | Schematic, tt | Extracted, tt | Schematic, ff_hot | Extracted, ff_hot |
|---|---|---|---|---|
| edge_ns | 3.207 | 13.254 | 2.797 | 11.010 |
| x1_slot_ns | 1.156 | 3.842 | 1.047 | 3.251 |
| x2_slot_ns | 1.288 | 4.363 | 0.998 | 3.233 |
| e_edge_fj | 122.3 | 356.0 | 169.0 | 495.8 |
| e_cycle_pj | 0.245 | 0.712 | 0.338 | 0.992 |
| idd_static_ua | 2.443 | 2.443 | 3.062 | 3.062 |

With the earlier single delay-cell inverters and 1.45 um timing capacitors, this note gave an extracted edge of 10.571 ns at tt and 8.648 ns at ff_hot. The stacked inverters have about half the drive of the single ones against the same wiring on T1 and T2, which is the likely cause of the longer extracted slots. No run separated it from the smaller capacitors. The schematic edge grew less, from 2.921 to 3.207 ns at tt.

The drive_core bench on the extracted pulse generator gives a saving of 3.75% against the 28% of the row, with X1's slot 3.29 times its falling exchange and 2.03 times its rising one (`signoff sim signoff/warvolt_core.toml drive_core --corner tt`, e_classic 5.483 pJ, e_exchange 5.277 pJ).

At ss_cold the slot sequence after the rising PH edge did not complete within the bench's window on the earlier schematic, and that corner was not run on this one. Before the tracks were ordered by row, the extracted edge at tt was 13.707 ns on the NMOS replica.

The devices alone are not the cause. On the schematic with single inverters, with every extracted capacitor of the pulse generator removed from the tt netlist, the same deck gave an edge of 2.680 ns and 116 fJ. The wiring on the slot path is:

| Net | Wiring (fF) | Load it drives in the schematic |
|---|---|---|
| S1, S2 | 8.2, 9.6 | 2.2 fF timing capacitor and four gates |
| T1, T2 | 30.5, 19.3 | stacked minimum inverter driving ten and four gates |
| PH | 49.4 | the bench's buffer |
| D0, D1, D2 | 8.7, 22.1, 15.9 | XOR output driving two gates |

On the NMOS replica, where T1 carried 40 fF, removing only the capacitors on T1 and T2 brought the slots from 3.3 and 3.7 ns back to 0.98 and 1.66 ns, with an edge of 7.43 ns. Most of T1's capacitance is to VSS and VDDD along its tracks and risers, and to the guard rings next to the gate contacts it feeds. Closer track spacing (0.7 um in place of 1 um) gave 10.774 ns, no better.

This floor plan cannot meet the row. The timing nodes and the inverters that drive T1 and T2 were sized without wiring, and a guard ring per device puts every gate at least 4 um from its neighbour. A tighter layout would share diffusion and rings among the logic devices, and the delay cells would need to be retuned against the extracted netlist.
