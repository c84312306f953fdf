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
               ▲ CLK, CMP_EN                   ▲ CLK EN TM_CLASSIC TM_DRV
```

The top level, spice/warvolt.spice, joins the four blocks and runs the logic in ngspice through d_cosim. The logic's outputs reach the blocks through kit standard cells.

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

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine of this kind. The first runs the typical converter at 100 uW and prints its figures; the second runs everything that CI runs.

```
make typical
make test
```

`make test` builds the logic for d_cosim, runs the unit tests of the measurement script, runs `signoff run` on each configuration in signoff/, and prints the open items in signoff/pending. It fails on SIGNOFF FAIL.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the locked limits in signoff/warvolt.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its figure and reason.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and the top level |
| rtl/warvolt_logic.sv | regulation logic |
| benches/ | ngspice decks, named as the locked rows name them |
| scripts/packet_window.tcl | regulation figures over whole packet periods |
| tests/ | tests of the measurement script, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and open items |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |
