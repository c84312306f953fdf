# Power stage: switches, flying capacitors and plates

The power stage (spice/warvolt_power.spice) is the 3:1 series-parallel stage with seven switches, two 200 pF flying capacitors on cap_cmim and the output decoupling CDEC, which has its own note (power-cdec.md). Every figure below is from the schematic, simulated with the kit's models.

## Switches

Each switch is sized at ss_cold (ss, -40 C, VIN = VDDD = 1.08 V, wcs capacitors) for a loop time constant of at most 6 ns, so that both phases settle to k >= 0.85 in the 15 ns left at the 25 MHz fire rate. Every device uses 4 um fingers and an even finger count, and AD, AS, PD and PS are given with the kit's own formulas for that layout.

| Switch | Connects | Device | W / L (um) | Fingers | Body |
|---|---|---|---|---|---|
| S1 | VIN to C1T | PMOS | 192 / 0.13 | 48 | VMAX |
| S2 | C1B to C2T | PMOS | 352 / 0.13 | 88 | C2T |
| S3 | C2B to VOUT | NMOS | 432 / 0.15 | 108 | VSS |
| S4 | C1T to VOUT | NMOS | 176 / 0.15 | 44 | VSS |
| S5 | C1B to VSS | NMOS | 88 / 0.13 | 22 | VSS |
| S6 | C2T to VOUT | NMOS | 176 / 0.15 | 44 | VSS |
| S7 | C2B to VSS | NMOS | 88 / 0.13 | 22 | VSS |

### Channel length

benches/switch_sweep.sp gives on-resistance times width (VDS = 10 mV) and gate charge per width over a full swing, with the NMOS biased as S3, S4 and S6 are (source at 0.32 V, body at VSS) and the PMOS as S2 is. We take the resistance at ss_cold, where the width is set, and the charge at tt, where the drive energy counts.

| L (um) | NMOS Ron W at ss_cold (ohm um) | NMOS Qg at tt (fC/um) | Product | PMOS Ron W at ss_cold (ohm um) |
|---|---|---|---|---|
| 0.13 | 2929 | 1.34 | 3922 | 7942 |
| 0.15 | 2617 | 1.47 | 3838 | 8259 |
| 0.16 | 2501 | 1.53 | 3834 | 8436 |
| 0.18 | 2344 | 1.67 | 3913 | 8819 |
| 0.25 | 2218 | 2.17 | 4804 | 10340 |
| 0.50 | 2891 | 4.02 | 11621 | 16402 |

The lower threshold of a longer NMOS pays off only up to about 0.25 um, where Ron W is lowest. Beyond that the channel resistance grows with L. The product is flat from 0.14 to 0.18 um, and we use 0.15 um for S3, S4 and S6, because it leaks less at ff_hot than 0.16 um or longer (the off current rises with L in this process, 3.4 nA/um at 0.15 um against 10 nA/um at 0.25 um, VGS = 0, VDS = 0.32 V). The PMOS is best at minimum length, so S1 and S2 use 0.13 um, as do S5 and S7, which have the full 1.08 V of drive.

Note that S3 is therefore not a long-channel device. Its current at VDS = 0.32 V with N1 at 0.3 VDDD is 0.24 mA at tt, 3.5 mA at ff_hot and 1 uA at ss_cold, and 26 uA at ff_hot with N1 at 0.1 VDDD. The guard that holds N2C low until N1 is below 0.1 V stays necessary.

### Width of S3 against S1 and S2

At a few MHz every phase settles fully (the time constants at tt are 2.7 and 3.0 ns against phases of 20 ns or more), so the conduction loss is the charge-sharing loss of the capacitors and does not depend on switch width. The total loss then changes only through the gate energy. The phase-1 loop resistance can be split between S1, S2 and S3 in any way that meets the time constant, and we split it so that the net drive energy with the exchange is lowest. N1 receives charge from N2S and P1 on one edge and returns it on the other, so a wider S3 costs much less than its classic CV^2.

We compared the chosen sizes with a stage sized for classic drive (S1 240 um, S2 440 um, S3 200 um), which has the same phase-1 time constant at ss_cold (4.91 ns). The gate capacitances come from benches/power_gate_charge.sp at tt. The exchange charge is an ideal two-slot share (N1 with N2S, then with P1 on the 2 to 1 edge, and the reverse on the 1 to 2 edge), with no switch loss.

| Sizing | P1 | N1 | N2S | N2C | Classic, sum of C (pF) | Ideal exchange (pF) | Saving |
|---|---|---|---|---|---|---|---|
| Classic sizing | 0.730 | 0.253 | 0.399 | 0.352 | 1.733 | 1.278 | 26% |
| Chosen | 0.587 | 0.544 | 0.399 | 0.349 | 1.879 | 1.093 | 42% |

The chosen sizing costs 8% more in classic drive and 14% less with the exchange, and its gate-only saving leaves room for the overheads of the exchange switches against the 28% row.

### Time constants

benches/power_open.sp measures each loop time constant in its last cycle from the decay of a switch's voltage drop between 3 ns and 9 ns after the gate edge (open loop, 10 MHz, 100 uW, VOUT settled at 0.328 V at ss_cold).

| Corner | Phase 1 (ns) | Phase 2, C1 (ns) | Phase 2, C2 (ns) |
|---|---|---|---|
| ss_cold | 4.98 | 5.03 | 4.99 |
| tt | 2.69 | 3.04 | 3.02 |
| ff_hot | 1.78 | 2.58 | 2.57 |
| ss, -40 C, wcs, VIN 1.08 V, VDDD 1.32 V | 4.74 | 2.49 | 2.48 |
| ff, 105 C, bcs, VIN 1.32 V, VDDD 1.08 V | 1.99 | 3.88 | 3.86 |

The 1 ns of margin at ss_cold is kept for the wiring between the switch array and the capacitor arrays, which is estimated only as capacitance (30 fF on each flying node) until the layout is extracted.

## Flying capacitors

C1 and C2 are 148 units of cap_cmim, 30 um x 30 um, each (200.5 pF at typical, 220 pF at wcs, 180 pF at bcs). The kit's model has no plate parasitics, so the schematic adds plain capacitors from each plate to VSS, scaled with the corner's cap_cpara. They are estimates from the layer stack: the Metal5 bottom plate lies about 7 um above the substrate, which gives 0.35% of C by area and about 0.5% with fringe, and the top plate is shielded by the bottom plate except at its edges (0.1%).

The bottom plates (MINUS) are on C1B and C2B. A plate parasitic costs output charge in proportion to its node's swing, twice over on C1 because its charge also bypasses C2. At 1.2 V and VOUT = 0.32 V, C1B swings 0.76 V against 0.88 V on C1T, and C2B swings 0.32 V against 0.44 V on C2T. We checked this with power_open at tt for all four orientations. The output rises when a bottom plate moves to the top node, because the parasitic then pumps charge straight from VIN, so we compare efficiency against the charge-transfer limit 3 VOUT/VIN at each one's own VOUT.

| Bottom plates on | VOUT (V) | Stage efficiency | Ratio to the limit |
|---|---|---|---|
| C1B, C2B | 0.3617 | 81.71% | 0.9036 |
| C1B, C2T | 0.3622 | 81.73% | 0.9027 |
| C1T, C2B | 0.3627 | 81.74% | 0.9014 |
| C1T, C2T | 0.3632 | 81.77% | 0.9006 |

These runs predate the wire loads and the final CDEC tiling. With both, the stage efficiency at tt is 81.47%.

## S2 well

S2's n-well is tied to C2T. The alternatives and why they lost are in power-s2-well.md.

## Gate capacitance

benches/power_gate_charge.sp moves each gate net alone, 10 ns apart from the others, through one cycle of the stage with VOUT held at 0.32 V, and divides the charge that the net takes on its rising edge by its swing (VMAX for P1, VDDD for the others).

| Net | Switches | tt (pF) | ss_cold (pF) | ff_hot (pF) |
|---|---|---|---|---|
| P1 | S1, S2 | 0.587 | 0.537 | 0.635 |
| N1 | S3 | 0.544 | 0.470 | 0.616 |
| N2S | S4, S5 | 0.399 | 0.365 | 0.431 |
| N2C | S6, S7 | 0.349 | 0.315 | 0.383 |

N2S and N2C are below 0.5 pF because the phase-2 loops need no more to meet their time constant. At tt the classic gate energy is 2.7 pJ a cycle.

## Leakage

benches/power_leakage.sp holds VOUT at 0.32 V and takes two operating points: every switch open, and the phase-2 idle state. A positive current flows into VOUT.

| Corner | All open, into VOUT (uA) | of which CDEC (uA) | All open, from VIN (uA) | Idle, into VOUT (uA) | Idle, from VIN (uA) |
|---|---|---|---|---|---|
| ff_hot | -3.29 | -3.18 | 0.002 | -3.48 | 1.01 |
| ff, 105 C, VDDD 1.08 V | -3.29 | -3.18 | 0.002 | -3.50 | 1.01 |
| tt | -0.35 | -0.35 | 0.002 | -0.35 | 0.005 |
| ss_cold | -0.04 | -0.04 | 0.000 | -0.04 | 0.000 |

With every switch open, the stage leaks 0.11 uA out of VOUT at ff_hot, and CDEC's gate tunnelling current adds 3.2 uA. In the idle state S1 passes 1 uA from VIN through S4 into VOUT, while S3 sinks about 1.3 uA from VOUT through S7.

## Open-loop check

benches/power_open.sp drives the gates from pulse sources behind 50 ohm with 0.5 ns edges. Every 100 ns it runs one 20 ns phase 1 with 1.5 ns of dead time on each side, and phase 2 for the rest. VOUT starts at 0.32 V into a 100 uW resistor (1024 ohm) and the 2 nF bench load. The figures are the mean of the last 10 cycles of 6 us. The stage efficiency counts VIN power only.

| Corner | VOUT (V) | Ripple (mV) | Stage efficiency |
|---|---|---|---|
| tt | 0.3618 | 3.1 | 81.5% |
| ss_cold | 0.3278 | 2.7 | 81.5% |
| ff_hot | 0.3931 | 3.5 | 79.4% |
| ff, -40 C, wcs | 0.4014 | 3.3 | 81.5% |
| ss, -40 C, bcs | 0.3219 | 2.8 | 80.9% |

At tt a packet formula of 2.25 (C1 + C2)(VIN/3 - VOUT) at 10 MHz against 1024 ohm gives 0.361 V, so the stage delivers its full charge. The gate drive is left out of this efficiency, because a pulse source with slow edges takes back most of the gate energy (power-open-drive-energy.md).

## Area

| Part | Content | Area (mm2) |
|---|---|---|
| C1 and C2 | 296 MIM units of 30 um x 30 um, 31 um pitch | 0.284 |
| CDEC | 16 tiles of 186 um x 186 um | 0.554 |
| Switches | 376 fingers of 4 um, with guard rings | about 0.005 |
| Total | | about 0.84 |

The switch area is an estimate before layout, and the routing between the arrays is not included.

## How the benches were run

The power_open, power_gate_charge, power_leakage and switch_sweep benches are design benches and are not listed in signoff/warvolt.toml. They were run outside CI with `signoff sim` at tt, ss_cold and ff_hot and at the crossings named in the tables. cdec_cv is the bench of the warvolt_power cell in signoff/warvolt.toml.
