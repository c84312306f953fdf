# Top level: CS_EN stayed low with TM_CLASSIC held low

## What failed

With TM_CLASSIC tied low from the start of a run, CS_EN stayed low, so the regulation and capability runs used classic drive. The drive bench, where TM_CLASSIC changes during the run, showed CS_EN correctly.

## Cause

CS_EN was a plain inverse of the TM_CLASSIC input. d_cosim passes only output changes from Icarus to ngspice, and the bridge starts every output at 0. An output that is settled at time zero never changes, so it was never passed on.

## Fix

CS_EN is now high only while DRV_EN is high and TM_CLASSIC is low. It rises with DRV_EN at the end of the start-up hold, which is also the right behaviour: the exchange has nothing to do while the drivers are disabled.
