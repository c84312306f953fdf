# Drivers: the drawn h latch was not set inside the falling edge's slot 2

## What failed

With VDDD at 1.32 V and VIN at 1.08 V, slow transistors and -40 C (the crossing ss_cold_vddd_high of the document "Crossings"), the converter with the drawn driver did not regulate. P1 ended phase 2 at 0.47 V instead of VMAX and N2S at 0.61 V instead of VDDD, so S1 conducted through phase 2 while S4 and S5 were half on. The converter's benches and the crossings had all simulated the driver's schematic, and the drawn driver ran only in drive_core at the three locked corners, with VIN at 0 V.

The gate_rails bench of the configuration warvolt_drawn shows it on the drawn core: pulse generator, drawn driver and switches with the top level's logic output cells, VIN at the corner's value, VOUT held at 0.32 V, ten phase cycles from the end of a 2 us hold. It reads the four gate nets 1 ns before each PH edge (rail_pct, the lowest as a percentage of the way to its rail), and the latched phase h where slot 2 ends (h_miss_pct, its distance from the new level as a percentage of VDDD).

`signoff run signoff/warvolt_drawn.toml` on the driver as it was drawn:

| Corner | rail_pct | h_miss_pct | Slot 2 of the falling edge (ns) |
|---|---|---|---|
| tt | 99.996 | 96.3 | 0.494 |
| ss_cold | 31.3 | 105.2 | 0.753 |
| ff_hot | 99.995 | 77.7 | 0.369 |
| ss_cold_vddd_high | 43.6 | 102.8 | 0.411 |
| ss_cold_high_supply | 40.4 | 102.9 | 0.412 |
| ff_hot_vddd_low | 99.989 | 68.3 | 0.552 |
| tt, 12 mismatch samples | 37.6 to 99.996 (samples 4 and 5 under 95) | 90.6 to 102.1 | |

In the same run the converter at ss_cold_vddd_high gave a VOUT mean of 0.227 V at 100 uW and 0.197 V at 200 uW, 10.7% efficiency at 100 uW, and did not start at 200 uW.

## Cause

h is latched from PHD while gate_b is low, that is during slot 2 and one NOR delay after it. On the falling edge h_b is pulled up through xhbp1 (PHD) and xhbp2 (gate_b), two 0.45 um PMOS in series, and that slot 2 is the short one: 0.41 ns at the driver at ss_cold_vddd_high. In the drawing h_b carries 12.7 fF of wiring, 1.1 fF of it to SLOT2, against roughly 8 fF of gates and junctions (estimated from the widths). At ss_cold_vddd_high h_b reached 0.83 V before gate_b rose again, and the keeper (xhkn1, xhkn2) then pulled it back, so h never fell and P1's pull-up never turned on. At tt and ff_hot h flipped only after slot 2 had ended, inside the NOR's delay, so the margin was small everywhere; the schematic, with none of the wiring, set h 0.27 ns into the slot at ss_cold_vddd_high. The pull-downs that reset h on the rising edge, whose slot 2 lasts about 0.8 ns, had already been widened to 0.6 um for the same wiring; the set path had not.

## Fix

The set path is widened and the latch's own inverter made stronger, with the same logic:

| Device | Was | Now | Why |
|---|---|---|---|
| xhbp1, xhbp2 | 0.45 um | 2 um, 2 fingers | pull h_b up within the short slot against its wiring |
| xgate_bn1 | 0.3 um | 1 um, 2 fingers | gate_b falls about 25 ps sooner, with xhbp2's wider gate on it |
| xhp, xhn | 0.45 / 0.3 um | 0.9 / 0.6 um | h follows h_b inside the slot and turns the keeper over |

In the drawing xhbp1 keeps VDDD on its outer strips and xhbp2 h_b on its middle strip, so that h_b gains little junction. The PHD riser moved 0.31 um right of xhbn2 to clear SLOT1's, and n2s_pd took track 7 of the latch row, since gate_b now reaches further left on track 4. The cell keeps its 4734 um2, and DRC and LVS are clean (`signoff run signoff/warvolt_core.toml --only drc,lvs,pex`).

Before drawing, the widths were chosen by editing the extracted netlist's widths by hand, with the wiring unchanged, at ss_cold_vddd_high. The time is from SLOT2 rising through mid-rail at the driver on the last falling edge:

| Widths changed | h_b at mid-rail (ps) | h at mid-rail (ps) | h_miss_pct |
|---|---|---|---|
| none | never | never | 102.8 |
| xhbp1, xhbp2 1.2 um | not read | not read | 53.3 |
| and xgate_bn1 0.6 um | not read | not read | 6.2 |
| xhbp1, xhbp2 2 um, xgate_bn1 0.6 um | 193 | 298 | 0.47 |
| and xhp 0.9 um, xhn 0.6 um | 196 | 271 | 0.26 |
| and xgate_bn1 1 um (drawn) | 161 | 235 | 0.21 |

## Figures

The same configuration, on the drawn and extracted driver as it is now (signoff run on 2026-12-23). h_flip_pct is the time from SLOT2 rising to h crossing mid-rail, as a percentage of the slot's width, worst over nine cycles and both edges.

| Corner | rail_pct | h_miss_pct | h_flip_pct | Slot 2 of the falling edge (ns) |
|---|---|---|---|---|
| tt | 99.996 | 0.07 | 54.0 | 0.480 |
| ss_cold | 99.985 | 0.33 | 64.6 | 0.700 |
| ff_hot | 99.994 | 0.09 | 42.7 | 0.363 |
| ss_cold_vddd_high | 99.999 | 0.25 | 62.9 | 0.398 |
| ss_cold_high_supply | 99.999 | 0.42 | 64.5 | 0.393 |
| ff_hot_vddd_low | 99.989 | 0.08 | 42.9 | 0.549 |
| tt, 12 mismatch samples | 99.996 to 99.997 | 0.02 to 0.56 | 47.8 to 73.0 | 0.370 to 0.522 |

The worst sample, 5, is the one whose pulse generator gives the shortest slot.

In the same run the converter with the drawn driver at ss_cold_vddd_high gives a VOUT mean of 0.321 V at 100 uW and 0.319 V at 200 uW, 56.2% efficiency at 100 uW, and starts in 3.04 us at 200 uW.

On the drawn core in TM_DRV (drive_core, signoff sim of the core's configuration, before and after) the saving went from 16.54 to 17.55% at tt and from 13.94 to 15.08% at ss_cold, and is 17.52% at ff_hot. The exchange energy fell by 0.04 pJ a phase cycle at tt and at ss_cold and the classic energy by 0.005 and 0.012 pJ. In classic mode h follows PHD, so only the exchanging latch changed timing; the drop fits an overlap, with h late, of N2S's pull-down (held on by h) with its pull-up at the end of slot 2, though the waveforms were not read for it. The rising edge's X1 slot over its exchange went from 1.336 to 1.327 at tt and from 0.872 to 0.857 at ss_cold, probably because h_b now carries more junction and gate, so h rises later (not measured); no row judges that ratio on the drawn core.

The converter with the drawn driver at 100 uW (`signoff sim signoff/warvolt_drawn.toml regulation --at pload=100u`, before and after the change, same day):

| Corner | efficiency_pct before | after | VOUT at the window's end less its start, after (mV) |
|---|---|---|---|
| tt | 60.04 | 59.12 | +0.80 |
| ss_cold | no figure: 4 whole packet periods in the window, 5 needed | 62.77 | -0.40 |
| ff_hot | not run | 48.98 | +0.19 |

The tt figures differ by less than the window's own error. The regulation bench counts output energy over whole packet periods from one PH rise to another, and each fire waits for a clock, so VOUT at the two ends of the window differs by up to about one clock's droop (0.9 mV at 100 uW on about 7.5 nF). In the run after the change it ended 0.80 mV higher, which stores about 1.9 pJ, 0.9% of the window's input energy; counted in, the two runs give 60.0 and 60.1%. VIN drew 32.13 pJ a fired cycle after the change and 32.15 pJ before (a rerun of both decks with VIN and VDDD power written apart).
