# Pulse bias: a replica at mid-rail alone over-tracks at ss_cold

## What failed

The first plan biased a scaled X1 replica at mid-rail with a small drop across it, so that the starving current followed the replica's conductance. We swept a 1/8 replica (NMOS 1u/0.3u, PMOS 2u/0.3u) at the corners. Its conductance at mid-rail falls to 0.20 to 0.23 of the tt value at ss_cold, because both halves sit close to threshold at -40 C with VDDD = 1.08 V.

An estimate of the X1 exchange itself (two 1 pF nets, one at VDDD and one at VSS, joined by the full X1) only slows by 2.2 times at ss_cold, because most of the charge moves while the gate drive is still large. A slot that followed the mid-rail conductance would be over 4 times the tt slot, so we estimate the edge would pass 10 ns at ss_cold.

## Fix

The replica string now runs from a node held at VDDD/2 down to VSS, so it covers the lower half of the exchange. The string is 56 series TG units (NMOS 0.15u/0.3u, PMOS 0.3u/0.3u) so that it carries about 1 uA. A single long device was tried and does not track, because its threshold differs from that of an L = 0.3 um device.

| Corner | Reference current, ratio to tt |
|---|---|
| ss_cold | 0.66 |
| ff_hot | 1.14 |
| ss, -40 C, VDDD 1.32 V | 1.25 |
| ff, 105 C, VDDD 1.08 V | 0.75 |

## Later change

The string was cut to the NMOS half alone, 56 series NMOS units of 0.15u/0.3u, because the falling-edge exchange now runs through X1's NMOS half and the TG string doubled the device count of every converter run. The slot widths moved by under 3% and the bias start by under 10% at tt, ss_cold and ff_hot (pulse and bias_start benches).

Once X1 became a PMOS alone, the NMOS string no longer tracked the exchange. It was replaced by 16 series PMOS units from VDDD down to REP (see the note "Pulse bias: the NMOS replica stopped tracking the PMOS X1").
