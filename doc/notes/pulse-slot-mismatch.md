# Pulse generator: the X1 slot spreads too far under mismatch

## What failed

The core_edges bench runs the pulse generator, the drivers and the extracted switches for five phase cycles in exchange mode with VIN at 0 V, and takes the X1 slot over the X1 exchange time on both edges. Its row asks for at least 1.25 in every one of 20 mismatch samples at tt. All figures below are from `signoff sim signoff/warvolt.toml core_edges --corner tt` (20 samples, extracted switches, schematic pulse generator and drivers).

| Pulse generator | Falling edge | Rising edge | Worse edge |
|---|---|---|---|
| NMOS replica (before the replica change) | | | 0.93 to 1.26 |
| PMOS replica, first retune | 1.12 to 1.60 | 0.94 to 1.80 | 0.94 to 1.59 |
| PMOS replica, reference mirrors at four times their area | 1.39 to 1.88 | 1.25 to 1.76 | 1.25 to 1.74 in 19 samples, one stopped |

The exchange itself moves little between samples (about 20 ps on the falling edge). The slot moves by a sigma of about 0.1 ns on a slot of about 1.2 ns.

## Cause

Each slot is the time a starved inverter takes to ramp its timing node to the next inverter's threshold. The current comes from the replica through two or three mirror stages (xmref and xnbd, xmnb against xs1p and xs2p, and xmnc with xncd against xs1n and xs2n), and most of these devices are under 1 um2 and run near weak inversion, where a few mV of threshold mismatch is several percent of current. The minimum-size stacked inverters that read the timing nodes add their own threshold mismatch to each slot.

Scaling the five reference devices (xmref, xnbd, xmnb, xmnc, xncd) by two in W and L narrowed the spread only slightly and moved the nominal ratio up, because their L no longer equals the starving devices' L. Scaling the starving devices as well shortened every slot to under half, because their larger precharged drains dump more charge onto the timing nodes when the cell switches (see the note on charge sharing in the starved cells). One sample of the scaled-reference run stopped with "timestep too small" at node vddd, 1.59 us into the run.

## Drawn cell

The retune against the drawn cell's wiring (note "Pulse generator and loop amplifier: drawn layout") made the starving devices three to nine times wider at the same L and the inverters that read the timing nodes three and five times wider. On the extracted pulse generator the same bench gives:

| Pulse generator | Falling edge | Rising edge | Worse edge |
|---|---|---|---|
| Drawn, PHD 57 to 107 ps behind SLOT1 | 0.83 to 1.53 | 1.30 to 2.50 | 0.83 to 1.53, 8 samples under 1.25 |
| Drawn, PHD within 20 ps of SLOT1, xs2n 5.58 um | 1.33 to 1.79 | 1.44 to 2.28 | 1.33 to 1.79 |
| Same, xs1p 6.3 um (the present cell) | 1.39 to 1.87 | 1.44 to 2.28 | 1.39 to 1.87 |

In the first run the low samples were not short slots. Their falling exchange took up to 3.2 ns against about 1.4 ns, and the slot ended first. With PHD's path widened the falling exchange varies by a sigma of 16 ps, and the falling X1 slot by 152 ps. The edge_time_mismatch row gives 3.03 to 4.06 ns on the present cell.

## Status

The earlier status below holds for the schematic. On the drawn and retuned cell the row was met in each of the last two runs of 20 samples (`signoff sim signoff/warvolt.toml core_edges --corner tt --samples 20`), with the five reference devices unchanged.

Not fixed on the schematic. The row stays in the pending list. A fix needs the mirrors and the starving devices larger at the same L with their drains kept small (for example, the starving device split from its precharged node by a cascode), and the inverters that read the timing nodes sized for matching, followed by a retune of the slots at the three corners.
