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

## Second cut

After the slot-bias replica became a PMOS string (see the note "Pulse bias: the NMOS replica stopped tracking the PMOS X1"), the generator took 0.265 pJ at tt, 0.203 pJ at ss_cold and 0.390 pJ at ff_hot. We ran a copy of the pulse bench with the delay cells, the decode and the output stages on supplies of their own to find where the rest of the energy goes.

| Part, tt | Energy a cycle |
|---|---|
| Output loads, 3 x 20 fF | 144 fJ |
| Decode (three XOR taps, three AND gates) | 63 fJ |
| Delay cells | 30 fJ |
| Output stages themselves | 27 fJ |

Once the decode had been cut (first item below), the two inverters that read the timing nodes took 74 fJ at ff_hot, against 15 fJ at tt and 5 fJ at ss_cold. Their inputs ramp over the whole slot, and at 1.32 V and 105 C both devices conduct over most of the ramp.

We made these changes:

- The XOR taps went to near-minimum widths, and so did the SLOT2 gate and the NOR's pull-down.
- Each inverter that reads a timing node is stacked two high on both sides. This halves its crossover current and slows the cell, so the timing capacitors went from 1.45 um to 1.1 um square and the starving devices were retrimmed.

Two attempts failed. Shrinking the SLOT1 and PHD output stages and their gates to about 0.6 times their widths saved a further 9 fJ at tt (0.242 against 0.251 pJ). But SLOT1 then turned X1 on later, so the falling exchange grew from 1.40 to 1.46 ns at tt and from 2.22 to 2.35 ns at ss_cold, and the slot ratio fell to 1.31 at ss_cold (drive_core). Those two paths keep their first sizes. Doubling L in the inverters cut the delay cells' energy at ff_hot by only 12 fJ and stretched the slots by 8 to 42%.

| Corner | Before the replica change | After the replica change | Now | Output loads |
|---|---|---|---|---|
| tt | 0.261 pJ | 0.265 pJ | 0.245 pJ | 0.144 pJ |
| ss_cold | 0.204 pJ | 0.203 pJ | 0.191 pJ | 0.117 pJ |
| ff_hot | 0.376 pJ | 0.390 pJ | 0.335 pJ | 0.174 pJ |

These are from the pulse bench on the schematic. The budget of 0.20 pJ is met at ss_cold only. At tt the loads leave 0.056 pJ for the generator itself, which now takes 0.101 pJ, so smaller driver inputs are still needed to meet it.

The drive saving moved as follows (extracted switches, schematic drivers and pulse generator, single runs):

| Bench | Corner | Before the replica change | After the replica change | Now |
|---|---|---|---|---|
| drive_core | tt | 25.9% | 26.3% | 26.5% |
| drive_core | ss_cold | 25.3% | 25.3% | 25.4% |
| drive_core | ff_hot | 25.3% | 25.4% | 25.8% |
| drive | tt | 24.5% | 24.8% | 25.1% |
| drive | ss_cold | 24.0% | 23.9% | 24.1% |
| drive | ff_hot | 23.9% | 24.1% | 24.4% |

The figures before the change are from the CI run, and the rest from signoff sim. The 28% row is still missed at every corner.
