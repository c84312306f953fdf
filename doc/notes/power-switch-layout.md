# Power stage: drawn switches

The seven power switches are drawn by layout/warvolt_switches.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators. `make layout` builds build/layout/warvolt_switches.gds, and the core configuration simulates the netlist that sign-off extracts from it. The converter configuration keeps the switches' schematic for now (see below). doc/warvolt_switches.png shows the layout (`make picture`).

## Floor plan

- Each switch is one generated device in a row of its own, with the schematic's channel length and number of 4 um fingers, so the extracted fingers merge back into the schematic's seven devices.
- Each row has its own guard ring: substrate ties around every NMOS and an n-well tie ring around each PMOS, tied to VMAX for S1 and to C2T for S2. Rows on different wells are 2 um apart, the NMOS rows 1 um.
- The outer diffusion strips of every row carry the schematic's source, so the drawn junctions follow the schematic's ad and as.
- The rows are right-aligned, with one vertical Metal4 trunk per port to their right (2 um wide for the source and drain nets, 1 um for the gates and VMAX). Every port is labelled on its trunk in the top cell.
- Each row sends four Metal3 lines to the trunks: the gate from the generator's top gate rail, the outer strips from the upper half of the fingers, the inner strips from the lower half, and the guard ring from a via column on its right side. The source and drain lines are 1.5 and 1.6 um wide and also run on Metal4 over the fingers and on Metal5 up to the trunk.

## Checks

Extracted layout, from the project root:

| Check | Command | Result | CPU |
|---|---|---|---|
| Magic DRC | `make layout` | 0 errors | 2 s |
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drc,lvs,pex` | no violation | 13 s for the three |
| LVS | same run | 7 devices and 12 ports match (376 fingers merged) | |
| Wiring capacitance | same run | 993 fF, capacitance only | |
| Area | same run | 4506 um2 | |
| Extraction | `signoff extract signoff/warvolt_core.toml warvolt_switches` | build/extracted/warvolt_switches.spice | 2 s |

## Drive core on the extracted switches

`signoff sim signoff/warvolt_core.toml drive_core --corner tt`, once with the layout key and once from a copy of the configuration with the key emptied, both runs at the same time on the same machine:

| Switches | Classic (pJ) | Exchange (pJ) | saving_pct | CPU (s) |
|---|---|---|---|---|
| Schematic | 4.447 | 3.529 | 20.65 | 86.0 |
| Extracted layout | 4.799 | 3.678 | 23.36 | 179.4 |

In the whole configuration run (`signoff run signoff/warvolt_core.toml -j 2`, 441 s of CPU for every check) the extracted switches gave 23.36% at tt and 21.91% at ff_hot. ss_cold is below.

The extracted switches add 130 fF of wiring to P1, 104 fF to N1 and about 70 fF each to N2S and N2C. This is gate charge that the exchange recycles, while the fixed overhead of the driver and the pulse generator stays the same, so the saving rises. Note that the deck still carries its estimated 60 fF on each gate net for the wires across the switch array, which the extracted switches now hold themselves. The same tt deck run by hand without those four estimates gives 22.24% (4.465 and 3.472 pJ, 175.8 s).

The run takes twice the CPU time because every finger is its own PSP instance in the extracted netlist: 376 devices where the schematic has 7.

The extracted junction areas, summed over each switch's fingers, equal the schematic's ad, as, pd and ps exactly. With the fingers merged back into seven multi-finger devices and Magic's 66 capacitors kept, the tt deck run by hand took 77.6 s and gave 23.71%. A netlist of that form would keep the extracted wiring at the schematic's speed.

## Converter runs

We ran two converter benches at ss_cold with the layout key set in the converter configuration as well (`signoff sim signoff/warvolt.toml BENCH --corner ss_cold`), and from a copy of it without the key:

| Bench | Switches | Result | CPU (s) |
|---|---|---|---|
| drive | Schematic | saving_pct 20.49, slot_exchange_ratio 0.760 | 315.7 |
| drive | Extracted layout | saving_pct 22.80, slot_exchange_ratio 0.763 | 649.7 |
| capability | Schematic | capability_ma 0.888, shoot_through_fc 8.5e-5 | 320.8 |
| capability | Extracted layout | no value | 623.3 |

The capability bench measures shoot-through from S3's channel current, which it probes by the schematic's instance name (xsw.xs3). The extracted netlist holds S3 as 108 unnamed fingers, so the probe, and with it every figure of the run, is lost. The converter configuration therefore keeps the schematic until that bench measures shoot-through without naming a device inside the switches. Every converter run would also take about twice the CPU time with the fingers extracted one by one.

## Drive core at ss_cold

With the extracted switches, `signoff run signoff/warvolt_core.toml` gets no value from drive_core at ss_cold: ngspice stops with "timestep too small" at 2.05 us, on node vin, 3.6 ns after the second rising PH edge, near the end of that edge's sequence. tt and ff_hot run. We ran the same deck by hand with ngspice, each time with one change:

| Change to the ss_cold deck | saving_pct | CPU (s) |
|---|---|---|
| None | stops at 2.05 us | |
| reltol=1e-4 in place of 1e-3 | 22.35 | 408 |
| The 70 fF between VIN and C1T left out | 22.29 | 207 |
| Every extracted capacitor on VIN left out | 22.02 | 202 |
| Every extracted capacitor left out | 18.10 | 212 |
| Fingers merged into seven devices, capacitors kept | stops at 2.01 us | |
| Fingers merged, capacitors kept, reltol=1e-4 | 22.82 | 190 |

The trigger is the coupling between S1's two straps, which run 0.4 um apart on three layers along the row. It is a real capacitance across S1, so it stays in the layout. The run needs the tighter reltol, which the kit's MOS models often need in this project, at twice the CPU time.

## Wire resistance

Only capacitance is extracted. From Magic's sheet resistance of 88 mohm per square for Metal3 to Metal5, the straps of each row (a third of their resistance over the fingers, where the current is collected evenly, and all of it from the row's end to the trunk) come to:

| Switch | Row length (um) | Straps (ohm) | On-resistance at ss_cold (ohm) |
|---|---|---|---|
| S1 | 24.8 | 1.09 | 41.4 |
| S2 | 45.2 | 1.28 | 22.6 |
| S3 | 57.6 | 1.31 | 6.1 |
| S4 | 23.7 | 0.65 | 14.9 |
| S5 | 11.6 | 0.65 | 33.3 |
| S6 | 23.7 | 0.80 | 14.9 |
| S7 | 11.6 | 0.80 | 33.3 |

The on-resistances are the switch_sweep figures at ss_cold divided by the widths. Over the phase-1 loop (S1, S2 and S3) the straps add 3.7 ohm to about 70 ohm, about 5%, which the extracted netlist leaves out. The trunks are left to the level above, which can tap them anywhere along their 53 um (2.3 ohm end to end for a 2 um trunk), and the wires to the capacitor arrays are not counted here either.

## What failed first

The first script drew each device with its gate contact on top only and tied the guard ring through a via bar along its bottom side. With the bottom gate contact left out, the generator placed the ring too close to the open gate ends: Magic reported 686 errors, all of them pSD.i or pSD.j (gate to tap spacing, 0.3 um). Every device now has gate contacts at both ends, where the generator keeps the ring at the rule's distance, and the ring is tied through a via column on its right side. A first stack of Via3 and Via4 along the straps also lacked Metal4 around it (V4.c1) until the Metal4 strap was drawn under the vias.

## What the runs simulate

Every configuration now simulates the switches from build/layout/warvolt_switches.spice, which `make extracted` writes: Magic's extraction through `signoff extract`, with scripts/merge_fingers.tcl merging the fingers of each switch back into one device named as in the schematic, and every extracted capacitor kept. Benches can therefore still probe S1 and S3 by name. The 60 fF gate-net estimates are gone from the top level and the drive_core deck, because the extracted switches carry their own gate wiring.

The drive and drive_core decks run at reltol=1e-4. At 1e-3 the merged netlist at ss_cold gave 20.25% where 1e-4 gave 22.82%, and the finger-by-finger netlist stopped on node vin. Solver options alone (rshunt=1e12, or a looser vntol and abstol) also let the ss_cold run finish at 1e-3, and trap integration gave 20.79%, so the saving's spread at 1e-3 is about two points there, which the tighter tolerance removes. These runs were made by hand with ngspice on the signoff deck of drive_core at ss_cold, with the earlier driver.
