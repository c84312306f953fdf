# Top level: CS_EN and TM_CLASSIC through the logic

## What failed

First, with TM_CLASSIC tied low from the start of a run, CS_EN stayed low, so the regulation and capability runs used classic drive. Then, with CS_EN made from the start-up hold inside the logic, the drive bench at ff_hot gave the same energy in both windows to 0.01%: the clearing of TM_CLASSIC between them never reached CS_EN, while the same bench at tt saved 21.7%.

## Cause

d_cosim passes only changes between Icarus and ngspice, and its output bridge starts at 0. An output that is settled at time zero never changes, so it was never passed on. Why the single TM_CLASSIC edge was lost at ff_hot was not isolated; the waveform showed the edge at the logic's input buffer and no change of CS_EN after it. Each change crosses the bridge only once, so a lost one is never repeated.

## Fix

TM_CLASSIC is a static test pin and needs no clock, so it no longer goes through the logic. A kit NOR cell at the top level makes CS_EN high only while DRV_EN is high and TM_CLASSIC is low. The exchange then has nothing to do while the drivers are disabled, and a test pin reaches the drivers whatever the co-simulation does.
