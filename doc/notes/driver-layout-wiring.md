# Drivers: the drawn driver's wiring breaks the exchange

## Layout

The driver is drawn by layout/warvolt_driver.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators, and `make layout` builds build/layout/warvolt_driver.gds. The script reads the devices and their sizes from spice/warvolt_driver.spice, with every VDDD_* and VMAX_* pin taken as VDDD and VMAX, as the wrapper ties them.

- Every device has its own guard ring, with the gate contacted at both ends. NMOS rings are substrate ties on VSS. Each PMOS sits in its own n-well with an n-tap ring on its bulk net, VDDD or VMAX.
- The devices stand in pairs of rows that face one channel, PMOS above and NMOS below. The reservoir has a row of its own, the VMAX selector takes the second pair, and the rest of the driver the third (61 PMOS over 63 NMOS). The VMAX PMOS of that row (level shifters, P1 pull-up, X1) form one group 2 um from the VDDD wells.
- Every source, drain and gate drops a Metal2 stub into the channel. The nets run on lanes 1 um apart, on Metal3 and on Metal1 midway between, and nets share a lane where their spans leave room. The rings are joined by a Metal1 rail along their edge on the channel's side.
- VDDD, VSS and VMAX, the nets that reach more than one channel, have Metal2 spines on the left. The other ports are labelled at the left end of their lanes, next to the final stages for P1, N1, N2S and N2C.
- The selector's input pair and its loads, each level shifter's cross-coupled pair and the two detectors' wide NMOS (next to N1's and N2C's pull-downs) stand side by side in one orientation.

## Checks

From the project root, on the drawn driver:

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/warvolt_core.toml --only drawn` | no violation |
| LVS | same run | 140 devices and 13 ports match |
| Wiring capacitance | same run | 840 fF, capacitance only |
| Area | same run | 16824 um2 |
| Extraction | `signoff extract signoff/warvolt_core.toml warvolt_driver` | 171 devices, 827 capacitors |

Magic's own count in `make layout` is 50. Every one of them is the minimum Metal1 area of a gate contact inside a generated cell, which the script's pads cover in the top cell.

## What failed first

- With the generator's own vias, the devices under about 0.5 um had their gate and source-drain Metal2 pads 0.06 to 0.13 um apart. The script now draws every via itself beside the strips and the gate contacts, and the rings are drawn 0.25 um further out to make room.
- On the 0.15 um devices (the selector's tails and the N1 detector's long PMOS) the generator puts the gate contacts 0.15 um from the dogbone's source and drain Metal1. Fingers under 0.3 um are drawn with gate_to_polycont 0.32.
- The first arrangement gave every row its own channel and sent every shared net to a spine on the left. Its extracted wiring was 2.0 pF, with 110 to 160 fF on PHD, SLOT1, SLOT2 and ph_n. Facing the rows in pairs and sharing lanes brought it to 840 fF.

## What fails now

`signoff sim signoff/warvolt_core.toml drive_core --corner tt`, once with the driver's layout and once from a copy of the configuration with its layout key emptied. The two diagnostic rows are the signoff deck of the extracted run, rerun by hand with ngspice with part of the driver's wiring capacitors removed.

| Driver | Classic (pJ) | Exchange (pJ) | saving_pct | slot_exchange_ratio | slot_exchange_ratio_rise |
|---|---|---|---|---|---|
| Schematic | 3.130 | 2.319 | 25.92 | 1.132 | 1.371 |
| Extracted layout | 4.186 | 14.561 | -247.8 | 0.477 | 0.413 |
| Extracted, no wiring capacitors | 3.042 | 2.194 | 27.88 | 1.234 | 1.517 |
| Extracted, only the capacitors to VSS, VDDD, VMAX and VIN | 3.403 | 2.734 | 19.68 | 0.877 | 0.965 |

Each extracted run took about 85 s of CPU.

Classic switching still works. When exchanging, on the falling edge x1_b takes about 0.7 ns to fall, so X1 starts to join N1 and P1 only near the end of slot 1. Slot 2 of the falling edge then reaches only 0.75 V at the driver's input (1.20 V with the schematic driver), the latch does not open and h stays high. P1 stops at 0.67 V and N2S at 0.53 V for the rest of the phase, and the energy from VDDD in the exchange window rises to 14.6 pJ a cycle.

## Cause

The decode is built from devices near minimum size, which the schematic gives only their gate loads. The drawn wiring puts tens of fF on the nets that must switch inside a slot (extracted, coupling included):

| Net | fF | Net | fF |
|---|---|---|---|
| ph_n | 53.6 | n2s_pu_b | 34.2 |
| PHD | 48.7 | SLOT1 | 29.5 |
| SLOT2 | 39.8 | h_b | 23.6 |
| n1_pu_b | 34.7 | x1_b | 21.3 |

The benches assume 10 fF of wire on each of PHD, SLOT1 and SLOT2. Most of the rest comes from the pitch of the devices (about 4.2 um with a ring on each) and the Metal2 stubs across a channel of 12 lane levels. Removing only the capacitors between two signal nets lets the driver work again, but at 19.7%, because the total load on these nets is still several times their gate load.

## What it needs

The layout needs about a third of this wiring on the decode nets. That takes shared guard rings per region instead of one per device, gates abutted with their own Metal1 wiring, and short nets from the slot inputs. Stronger decode devices on ph_n, x1_b and the h latch would also work but change the schematic, and the slot inputs' load belongs with the pulse generator's output stage.
