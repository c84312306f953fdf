# Comparator: decisions alternate near the trip point

## What failed

With an ideal VREF (1 ohm source) the latch resolved a 1 mV overdrive correctly at tt, but at 0.5 mV it alternated high and low on every clock whatever the sign. With the 10 pF VREF capacitor and the 10 kohm source, a 1 mV step below VREF gave the pattern high, low, high, low at tt, and at ff_hot every decision alternated at 1 mV. A 2 mV step passed at tt with no error.

## Observations

- Both P-nodes dip to about -0.55 V for 100 ps as the tail switch closes. Part of the channel charge of the input pair is drawn from the drains, the reset switches are opening at the same moment, and the n+ junctions of the reset switches clamp the dip.
- The tail rests at 0.66 V at the end of reset instead of discharging fully, so its starting point depends on the previous cycle.
- The SR latch presents a state-dependent load on the two latch outputs.

Which of these sets the memory was not isolated. The band is about 1 mV wide at tt and wider at ff_hot.

## Next steps

- Release the P-node reset a little after the tail switch closes, so that the drains of the pair are held while the channel forms.
- Buffer the latch outputs with equal loads before the SR latch.
- Repeat the 0.5 mV test with an ideal VREF after each change, since it separates this memory from the kickback.
