# Pulse bias: start-up leg stayed on

## What failed

The KICK node sat at 0.12 to 0.34 V after start-up at tt, so the kick device kept pulling on PB.

## Cause

The pull-up of KICK (PMOS 0.15u/10u) passed a few hundred nA, about as much as its NB-gated pull-down (1u/1u) sinks with NB near 0.28 V in weak inversion.

## Fix

The pull-up is now 0.15u/20u and the pull-down 4u/1u, so KICK settles below 10 mV once NB is up. The kick device injects into the amplifier tail rather than into PB. The pair then passes that current to PB only while REP is below MID, so a strong kick cannot drive REP past mid-rail. The bias_start bench quits with an error if KICK is above 0.1 V at the end of either run.
