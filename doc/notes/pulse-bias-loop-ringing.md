# Pulse bias: the replica loop rang for microseconds

## What failed

The first loop used a five-transistor OTA with its output on PB and its tail biased from NB. In the VDDD ramp bench at tt the replica node swung between 0.4 V and 1.1 V for about 2 us, and the start-up device never turned off.

## Cause

The OTA output resistance against the PB gate load put the loop crossover well above the pole of the replica string. A second effect kept it underdamped after we made the amplifier diode-loaded. The tail current follows PB through NB, so at balance the current level has a unity positive feedback and integrates on PB. With the replica pole that forms a second-order loop.

## Fix

- The amplifier pair now steers its tail into a diode-connected PMOS on PB (1/8 of the reference device), and the pair is narrow and long (0.5u/2u).
- PB has 1 pF of MIM to VDDD, which sets the integrator time constant well below the replica pole.
- The tail is sized at 2 Iref/8, so the pair balances with REP at MID.

The bias now settles within 10% in 755 ns at tt and 1203 ns at ss_cold.
