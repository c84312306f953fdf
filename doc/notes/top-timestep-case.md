# Converter: a regulation run that stopped on a balanced decision

## What failed

A regulation run at tt with VIN 1.08 V, VDDD 1.2 V and 200 uW stopped 4.26 us in with "timestep too small". It stopped during a comparator evaluation with VOUT within a fraction of a millivolt of VREF, where both latch outputs stood at 0.39 V and had only begun to part. The regulator puts VOUT near VREF at every decision, so any converter run can meet such a balance once a change moves its time points.

## What was run

`make timestep-case` reruns that point (signoff sim, schematic). On 2026-12-22 it ran to the end at two commits, the one that recorded the first CI time and the one that added the VMAX selector bench: 56.8% efficiency and a VOUT mean of 0.3188 V at both, in 313 and 327 s of CPU. The stop was seen on an earlier revision of the circuit, which was not rerun, so its cause is not found.

## Status

Open. The case stays as a make target outside CI. The comparator's tail is now cut once the latch has decided, which changes every decision's waveform, so the case is worth rerunning after each change to the comparator or the solver settings.

## Start-up at ss_cold

The same kind of stop came back in the startup run at ss_cold once the pulse generator was simulated extracted: "timestep too small" 4.74 us in, after VOUT had settled (CI run on a clean clone at efce791). The deck now carries a 1 Tohm shunt on every node (rshunt), 1 pA at 1 V. A hand rerun of that deck with the shunt finished in 321 s of CPU with the same start-up time (3.081 us), and `signoff sim` gives 3.081 us and no slot overlap at ss_cold.
