# Comparator: decisions alternate near the trip point

## What failed

The first StrongARM alternated its decision on every clock at 0.5 mV of overdrive, whatever the sign, with an ideal VREF. At ff_hot it alternated at 1 mV. Its latch outputs drove the SR latch directly, and its input pair had L = 1 um with small cross-coupled devices.

## Fix

The latch was redrawn with a 4/0.8 um input pair, 1/0.13 um cross-coupled devices on both sides, and one inverter on each latch output before a NAND SR latch, so that both outputs see the same load in every state. The redrawn latch resolved 0.5 mV in both directions at tt, ss_cold and ff_hot with a 10 ohm and a 10 kohm VREF source (quick runs of the block outside signoff). Which part of the old latch held the memory was not isolated.

A first version of the new SR latch had its set and reset inputs swapped, so CMP was high when VOUT was above VREF. The quick run showed every decision inverted, and the inputs were exchanged.
