# Driver core: runs stop with "timestep too small" after the new slots

## What failed

With the new slot timing two runs stop under the configuration's reltol of 1e-3, both in the exchange window:

| Run | Stops at | ngspice's message |
|---|---|---|
| drive_core, ff_hot | 2.7535 us | trouble with node "vin" |
| drive, ss_cold | 2.8755 us | cause unrecorded |

Both benches ran to the end at these corners with the first pulse generator.

## Cause

Not found. In the drive_core stop, the nodes that moved most over the last three time points belong to the N1 guard detector and its buffer (n1_low_b rising from 0.38 V to 0.69 V about 3.5 ns after PH fell). The detector is a ratioed inverter with a 0.15/1 um pull-up, so its output edge is slow and its gain high.

## Workaround

Copies of both decks, taken from the signoff run folders with only reltol changed to 1e-4, run to the end (drive_core ff_hot 169 s CPU, drive ss_cold 631 s CPU), and the figures quoted for those corners come from them. The configuration is unchanged, so both rows stay without a value at that corner until the configuration's tolerance or the detector changes.
