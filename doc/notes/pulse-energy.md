# Pulse generator: energy per phase cycle over its budget

## What failed

The plan books at most 0.20 pJ a phase cycle for the pulse generator. The first circuit took 0.42 pJ at tt (pulse bench, 212 fJ an edge), with kit cells for the tap buffer, the three XORs and the three ANDs, and 7.2 um starving devices.

## Cause

The outputs alone take a large share. Each slot output pulses once an edge and PHD toggles once, so the bench's 20 fF loads (about four driver inputs each) cost 5 C VDDD^2 a cycle, 0.144 pJ at tt. The rest went into the kit cells' internal nodes, the tap buffer and the large starving devices' precharged drain nodes.

## Fix

The tap buffer is gone (PH drives cell 1), the taps and the decode are custom devices at about a third of the kit's widths, and the starving devices are smaller. The pulse bench now integrates the supply over three whole phase cycles and removes the idle current.

| Corner | Energy a cycle | Output loads | Generator itself | Idle current |
|---|---|---|---|---|
| tt | 0.261 pJ | 0.144 pJ | 0.117 pJ | 2.78 uA |
| ss_cold | 0.204 pJ | 0.117 pJ | 0.087 pJ | 1.75 uA |
| ff_hot | 0.376 pJ | 0.174 pJ | 0.202 pJ | 3.39 uA |

All from the pulse bench on the schematic. The budget is still missed at every corner, narrowly at ss_cold. The 20 fF output loads leave only 0.056 pJ at tt for the generator itself, so the smaller inputs of a custom driver decode are the larger lever. The idle current rose by 0.55 uA at tt, which is the NC line's Iref/2.
