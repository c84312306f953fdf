# Testbench: EN rising before the first clock edge

## What failed

A run with EN rising at 2 ns never left reset: DRV_EN sat at the bridge's unknown level and the logic fired at random.

## Cause

The flops reset asynchronously on the falling edge of EN. In Icarus a signal that is low from time zero has no falling edge, so the reset never ran, and with EN high before the first clock edge the flops kept their unknown start values.

## Fix

The converter benches raise EN at 20 ns, after the first rising clock edge at 10 ns, so the reset is seen. In silicon EN low holds the reset, so the product needs no change; the reset test in Icarus, which is not built yet, must start with EN low and check every output.
