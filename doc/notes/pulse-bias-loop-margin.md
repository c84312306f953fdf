# Pulse bias: phase margin of the replica loop at ss_cold

## Loop break

The loop amplifier (the differential pair, its PB diode, its tail and the 1 pF on PB, with the start-up kick device that feeds the tail) is now its own leaf, warvolt_bias_amp, and the rest of the generator reads PB as an input. The level above, warvolt_edge, joins the two. The bias_loop bench instantiates both leaves and breaks PB between them with a 0 V source and a current source, both zero at DC, so the loop keeps its operating point and both sides keep their loading. Two AC runs give the voltage and current return ratios, and Middlebrook's double-injection formula combines them. On a linear test loop with a bilateral break the formula gave the loop gain found by hand (50.5 at DC, crossover 88.3 MHz with -163.4 degrees) before it was used here.

The bench prints phase_margin_deg only if the operating point carries current with REP within 20 mV of MID and KICK below 0.1 V, if the loop gain is inverting and above unity at the lowest frequency, and if it ends below unity. It takes the least margin over every unity crossing. Any other case quits with an error and prints no figure, so the row fails.

## What failed

With 1 pF on PB and the new delay cells, the margin at ss_cold was 48.3 degrees, and an attempt that moved the amplifier tail and the NB diode to 0.15 um devices gave 43.3 degrees and left REP 20 mV from MID at ff_hot. We take the non-dominant pole to be the replica string's (by estimate, about 780 kohm against some 30 fF at ss_cold, near 7 MHz). Removing most of NB's capacitor changed the margin by under 1 degree, so NB's pole is not the one that matters.

## Fix

NB and the tail are back at their first sizes (1 um and 0.5 um at L = 1 um), and PB has 1.5 pF. NB now feeds only the tail and the start-up pull-down, so its capacitor went from 1 pF to 0.2 pF. The margin moved by under 1 degree, and NB and the kick now settle with PB. With 1 pF on NB, the EN step of bias_block at ss_cold left KICK at 0.11 V 2.3 us after EN.

| Corner | Phase margin | Unity gain | DC loop gain | Start-up (bias_start) | NC settled |
|---|---|---|---|---|---|
| tt | 75.7 deg | 3.11 MHz | 23.6 dB | 920 ns | 1020 ns |
| ss_cold | 55.7 deg | 4.43 MHz | 33.0 dB | 1647 ns | 1816 ns |
| ff_hot | 84.2 deg | 2.34 MHz | 18.8 dB | 1161 ns | 1198 ns |

All from the schematic (bias_loop and bias_start benches). With 1 pF on PB the margins were 69.2, 48.3 and 79.1 degrees. The larger PB capacitor slows the start-up, which at ss_cold now has 18% margin against the 2 us row.
