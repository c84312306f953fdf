# Warvolt

Warvolt is a fully integrated 3:1 series-parallel switched-capacitor step-down converter on IHP SG13G2. It turns a 1.08 to 1.32 V input into a regulated 0.32 V rail for the always-on baseband of a low-power radio, at loads from 20 to 200 uW. Regulation is pulse-frequency control: a StrongARM comparator checks VOUT against VREF once per clock, and the logic fires one phase cycle whenever VOUT is low. The seven power switches are driven by charge sharing. At each phase edge, exchange switches first join the gate nets that must fall to those that must rise, and only then do the classic drivers finish the swing.

## Block diagram

```
 VIN ──────────────┐                   VDDD, VMAX = max(VIN, VDDD) ─────────┐
                   ▼                                                         ▼
 ┌──────────────────────────────┐  gates  ┌──────────────────────┐  slots ┌────────────────────┐
 │ warvolt_power                │◄────────│ warvolt_driver       │◄───────│ warvolt_pulse      │
 │ S1..S7, C1, C2 (cap_cmim)    │ P1 N1   │ exchange X1 X2,      │ PHD    │ starved delay, XOR │
 │ CDEC                         │ N2S N2C │ classic finish,      │ SLOT1  │ replica bias,      │
 └──────────────┬───────────────┘         │ guards, VMAX select  │ SLOT2  │ start-up           │
                │ VOUT                    └──────────▲───────────┘        └─────────▲──────────┘
                ▼                                    │ DRV_EN CS_EN                 │ PH EN
 VREF ──► warvolt_comp (StrongARM) ──CMP──► regulation logic (SystemVerilog) ──────┘
               ▲ CLK, CMP_EN                   ▲ CLK EN TM_DRV
```

The top level, spice/warvolt.spice, joins the four blocks and runs the logic in ngspice through d_cosim. The logic's outputs reach the blocks through kit standard cells, and TM_CLASSIC gates CS_EN through a kit cell outside the logic. The logic holds DRV_EN low and PH at 0 for 128 clocks after the synchronised EN, so that the slot bias has started before the first phase cycle.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.08 to 1.32 V | power input |
| VDDD | supply | 1.08 to 1.32 V | drivers, pulse generator, comparator, logic |
| VSS | ground | 0 V | |
| VOUT | output | 0.32 V | regulated rail, 2 nF bench load |
| VREF | input | 0.32 V | reference, decoupled by 20 pF inside the comparator |
| CLK | input | 50 MHz, VDDD swing | clock |
| EN | input | VDDD logic | low holds every switch open and the logic in reset |
| TM_CLASSIC | input | VDDD logic | high turns the exchange slots into plain dead time |
| TM_DRV | input | VDDD logic | high toggles the phases every clock with the comparator off |

## Results

All figures come from the schematic (the kit's SPICE models with junction areas and estimated wire loads); nothing is drawn or extracted yet. They come from `make test`, which runs `signoff run signoff/warvolt.toml`, in a clean clone on 2026-12-22 at the commit that gates CS_EN with TM_CLASSIC outside the logic. tt is typical at 1.2 V and 27 C, ss_cold is slow at 1.08 V and -40 C with wcs passives, ff_hot is fast at 1.32 V and 105 C with bcs passives.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VOUT mean, 20 / 100 / 200 uW (V) | 0.295 to 0.345 | 0.324 / 0.323 / 0.321 | 0.322 / 0.320 / 0.319 | 0.325 / 0.324 / 0.322 |
| Ripple at 200 uW (mV) | at most 20 | 7.8 | 3.8 | 11.3 |
| Efficiency at 100 uW (%) | at least 55 at tt, 45 elsewhere; stretch 62 at tt | 59.8 | 61.4 | 47.4 |
| Efficiency at 20 uW (%), no row | | 38.5 | 47.0 | 23.0 |
| Start-up to 0.295 V at 200 uW (us) | at most 8 | 3.00 | 3.08 | 3.00 |
| No-load input current (uA) | at most 30 at tt | 19.0 | | |
| Drive saving in TM_DRV (%) | at least 28; stretch 38 | 21.7 | 20.5 | 20.7 |
| Bias start-up from a VDDD ramp (ns) | at most 2000 | 731 | 1194 | 583 |
| CDEC, lowest at 0.30 to 0.35 V, -40 to 105 C (nF) | at least 4.5 | 5.14 | 4.73 | 5.45 |
| Capability at 0.32 V, full fire rate (mA) | at least 0.69 | 1.80 | 0.89 | 2.44 |
| S3 shoot-through per fired cycle (fC) | at most 500 | 0.27 | 0.0001 | 42 |
| X1 slot over exchange time | at least 1.25 | 1.60 | 0.76 | 2.15 |
| Phase edge to end of slot 2 (ns) | at most 5 | 2.62 | 4.60 | 2.35 |
| Comparator offset, sigma of 12 mismatch samples (mV) | at most 2.5 at tt | 1.90 | | |
| Slot overlap during start-up (ns) | at most 0.1 | 0 | 0 | 2.01 |

The start-up figures above are the first rise of VOUT through 0.295 V. The start-up bench now takes the last moment VOUT lies outside 0.295 to 0.345 V and runs to 6 us, failing unless VOUT stays inside for the last 1.5 us; a shortened run of it at tt (signoff sim, schematic) gave 3.00 us.

The drawn core has its own configuration, signoff/warvolt_core.toml, whose bench drive_core runs the pulse generator, the drivers and the switches alone in TM_DRV conditions. On the schematic at tt (signoff sim) it gives 4.45 pJ a cycle classic and 3.53 pJ exchanging, a saving of 20.7%, in 106 s of CPU. No block is drawn yet.

The efficiency figures count VIN and VDDD power and an estimate of the logic's power (1.8 uW at 1.2 V, from the typical Liberty's clock energy of the flops that run after start-up), because the logic draws nothing in d_cosim. Rows that are missed stand in signoff/pending with their reasons.

### Simulation time

Measured in an earlier full run of the same benches on 8 cores, with up to eight runs at once (wall time of each run, so a shared core stretches it):

| Bench | Runs | Time of one run |
|---|---|---|
| regulation | 9 (3 loads at 3 corners) | 7 to 22 min; 20 uW at ff_hot is the longest |
| startup | 3 | 19 to 29 min |
| capability | 3 | 8 to 9 min |
| noload | 1 | 6 min |
| drive | 3 | about 7 min |
| bias_start | 3 | about 3 min |
| comp_offset | 12 mismatch samples | about 1.5 min |
| pulse, comparator, cdec_cv | 3 each | under 1 min |

In CI, `make test` took 2069 s (35 minutes) in a clean clone with an empty HOME, over the 30 minute aim (2425 s in an earlier run of the same benches). The start-up runs are the longest because they cover the full 8.5 us at the full fire rate.

## Using it

Two commands do all the set-up on a fresh machine of this kind. The first runs the typical converter at 100 uW and prints its figures; the second runs everything that CI runs.

```
make typical
make test
```

`make test` builds the logic for d_cosim, runs the unit tests of the measurement script, runs `signoff run` on each configuration in signoff/, and prints the open items in signoff/pending. It fails on SIGNOFF FAIL. .ci/run prints the wall time and the CPU time of `make test`.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the locked limits in signoff/warvolt.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its figure and reason.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and the top level; warvolt_power joins the switch leaf warvolt_switches with the capacitors and CDEC |
| rtl/warvolt_logic.sv | regulation logic |
| benches/ | ngspice decks, named as the locked rows name them |
| scripts/packet_window.tcl | regulation figures over whole packet periods |
| tests/ | tests of the measurement script, with their inputs in tests/cases/ |
| signoff/ | sign-off configurations (warvolt for the converter, warvolt_core for the driver core), locked limits and open items |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |
