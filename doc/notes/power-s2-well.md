# Power stage: S2's well on VMAX missed the phase-1 time constant

## What failed

With S2's n-well on VMAX, as S1's is, the phase-1 time constant at ss_cold was 7.29 ns against the 6 ns bound (power_open, open loop at 10 MHz, S1 176 um, S2 328 um, S3 400 um). The same sizes gave 5.38 ns with the well on C2T and 5.53 ns with it on C1B.

## Cause

S2 conducts with its source near 2 VIN/3, so a well on VMAX back-biases it by about VIN/3 (0.36 V at ss_cold, 0.6 V with VDDD at 1.32 V). Its on-resistance times width at ss_cold is 11700 ohm um with that bias and 7960 ohm um without it, at VSG = 0.72 V, where the PMOS is close to threshold.

## Fix

The well is tied to C2T. Its source side, C1B, was tried as well and dropped. On the 1 to 2 edge, S5 grounds C1B while C2T still sits near 2 VIN/3 until S6 and S7 turn on after the N1 guard, so the C2T junction is forward biased by up to 0.76 V. In power_open, where N2S and N2C rise together, this cost 0.4 points of stage efficiency at tt and 0.5 points at ff_hot, and the guard delay of the real sequence would make it worse. For the rest of phase 2 the junction stays forward biased by VOUT, and a 400 um S2 then leaks 0.13 uA out of VOUT at ff_hot.

With the well on C2T, the junction to C1B is reverse biased throughout phase 2. It is forward biased only at the start of phase 1, by at most VIN - 3 VOUT while S2 turns on. The n-well capacitance lands on C2T, which swings less than C1B. Phase-1 time constant and stage efficiency at the three corners:

| Well on | ss_cold (ns) | Efficiency, tt | Efficiency, ff_hot |
|---|---|---|---|
| VMAX | 7.29 | 81.80% | 79.74% |
| C1B | 5.53 | 81.41% | 79.19% |
| C2T | 5.38 | 81.82% | 79.71% |

S2's drive no longer depends on VMAX either, so the crossing with VDDD above VIN does not slow it.
