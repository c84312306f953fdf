# Pulse bias bench: a failed operating point printed empty figures

## What failed

At ss_cold the EN-step run of bias_start started with VDDD already at its full value and EN low. The initial operating point did not converge, the transient aborted, and the deck still exited with 0 and printed empty figures.

## Fix

Both supplies in the bench now ramp from 0 V in 100 ns, and EN rises at 500 ns. Every figure in the control block is set to a failing value before the transient, so an aborted run falls into the checks and quits with an error.
