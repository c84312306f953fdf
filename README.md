# Warvolt

Warvolt is a fully integrated 3:1 series-parallel switched-capacitor step-down converter on IHP SG13G2. It turns a 1.08 to 1.32 V input into a regulated 0.32 V rail for the always-on baseband of a low-power radio, at loads from 20 to 200 uW. Regulation is pulse-frequency control: a StrongARM comparator checks VOUT against VREF once per clock, and the logic fires one phase cycle whenever VOUT is low. The seven power switches are driven by charge sharing. At each phase edge, exchange switches first join the gate nets that must fall to those that must rise, and only then do the classic drivers finish the swing.

## Block diagram

```
 VIN ──────────────┐                   VDDD, VMAX = max(VIN, VDDD) ─────────┐
                   ▼                                                         ▼
 ┌──────────────────────────────┐  gates  ┌──────────────────────┐  slots ┌────────────────────┐
 │ warvolt_power                │◄────────│ warvolt_driver       │◄───────│ warvolt_edge       │
 │ warvolt_switches S1..S7      │ P1 N1   │ exchange X1 X2,      │ PHD    │ warvolt_pulse:     │
 │ C1, C2 (cap_cmim), CDEC      │ N2S N2C │ classic finish,      │ SLOT1  │  starved delay,    │
 └──────────────┬───────────────┘         │ guards, VMAX select  │ SLOT2  │  replica, decode   │
                │ VOUT                    └──────────▲───────────┘        │ warvolt_bias_amp   │
                ▼                                    │ DRV_EN CS_EN       └─────────▲──────────┘
 VREF ──► warvolt_comp (StrongARM) ──CMP──► regulation logic (SystemVerilog) ──────┘ PH EN
               ▲ CLK, CMP_EN                   ▲ CLK EN TM_DRV
```
The top level, spice/warvolt.spice, joins the blocks and runs the logic in ngspice through d_cosim. warvolt_power and warvolt_edge are levels that join leaf cells: the seven switches (warvolt_switches) with the capacitors, and the delay line (warvolt_pulse) with the amplifier of its replica bias loop (warvolt_bias_amp), which is a leaf of its own so that a bench can break the loop at its output. The logic's outputs reach the blocks through kit standard cells, and TM_CLASSIC gates CS_EN through a kit cell outside the logic. The logic holds DRV_EN low and PH at 0 for 128 clocks after the synchronised EN, so that the slot bias has started before the first phase cycle.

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

The figures below come from `make test` in a clean clone with an empty HOME on 2026-12-24 (.ci/run at commit dcb4621). The seven switches, the loop amplifier and the pulse generator are simulated from their extracted layouts (capacitance only, the switches' fingers merged), and the driver and the comparator from their schematics. The driver is drawn too. The driver core's configuration simulates it extracted at these three corners (the drive_core row), and the configuration warvolt_drawn in the core and in the whole converter at more crossings (Drawn driver, below). The chip has the drawn driver, which the converter benches of this table do not simulate: with it the efficiency at 100 uW at ss_cold is lower than the figure here (62.8% against 64.8%), and the TM_DRV saving that a tester reads is below this table's drive saving row and close to the drive_core row (16.2 / 14.1 / 16.2% at tt / ss_cold / ff_hot; `signoff sim signoff/warvolt_drawn.toml regulation --at pload=100u` and `drive` at the three corners on 2026-12-23). tt is typical at 1.2 V and 27 C, ss_cold is slow at 1.08 V and -40 C with wcs passives, ff_hot is fast at 1.32 V and 105 C with bcs passives. The datasheet, doc/datasheet.md, gives the same figures with the curves and the tester procedure for TM_DRV.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VOUT mean, 20 / 100 / 200 uW (V) | 0.295 to 0.345 | 0.324 / 0.323 / 0.321 | 0.322 / 0.321 / 0.320 | 0.326 / 0.324 / 0.323 |
| Ripple at 200 uW (mV) | at most 20 | 8.1 | 5.4 | 11.2 |
| Efficiency at 100 uW (%) | at least 55 at tt, 45 elsewhere; stretch 62 at tt | 61.0 | 64.8 | 49.6 |
| Start-up from EN at 200 uW (us) | at most 8 | 3.00 | 3.08 | 3.00 |
| No-load input current (uA) | at most 30 at tt | 17.8 | | |
| Drive saving in TM_DRV (%) | at least 28; stretch 38 | 22.4 | 21.0 | 21.8 |
| Drive saving of the core alone, drive_core, all four cells drawn and extracted (%) | at least 28; stretch 38 | 17.5 | 15.1 | 17.5 |
| Bias start-up from a VDDD ramp (ns) | at most 2000 | 671 | 882 | 582 |
| Bias loop phase margin, amplifier and pulse generator extracted (degrees) | at least 45 | 70.5 | 63.9 | 79.0 |
| CDEC, lowest at 0.30 to 0.35 V, -40 to 105 C (nF) | at least 4.5 | 5.14 | 4.73 | 5.45 |
| Capability at 0.32 V, full fire rate (mA) | at least 0.69 | 1.79 | 0.87 | 2.43 |
| S3 shoot-through per fired cycle (fC) | at most 500 | 0.26 | 0.0001 | 41.0 |
| S1 current with VDDD 0.24 V below VIN (uA) | at most 6 | 0.005 | 0.000002 | 1.02 |
| X1 slot over exchange time, worse edge | at least 1.25 | 1.64 | 1.30 | 1.89 |
| Phase edge to end of slot 2 (ns) | at most 5 | 3.37 | 4.90 | 3.34 |
| Slot overlap during start-up (ns) | at most 0.1 | 0 | 0 | 0 |
| Comparator errors at 1 mV | 0 | 0 | 0 | 0 |
| Comparator offset, sigma of 12 mismatch samples (mV) | at most 2.5 at tt | 1.79 | | |
| N1 guard trip, 20 mismatch samples (V) | at most 0.1 at tt | 0.039 to 0.057 | | |
| N2C guard trip, 20 mismatch samples (V) | at most 0.5 at tt | 0.456 to 0.470 | | |
| X1 slot over exchange time on the worse edge, 20 mismatch samples | at least 1.25 at tt | 1.48 to 1.99 | | |
| Phase edge to end of slot 2 on the slower edge, 20 mismatch samples (ns) | at most 5 at tt | 3.04 to 4.48 | | |
| Model efficiency at 100 uW (%), model bench | within 3 points of the transistors at tt | 61.1 | | |
| Logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | |
| Flow: violations; setup and hold slack, slow / fast (ns) | 0; at least 0 | 0; 9.09 / 9.62 and 0.320 / 0.105 | | |

The drive saving is missed on the converter and on the drawn core, and both stand in signoff/pending with their reasons. The efficiency at 100 uW misses its 62% stretch at tt, because the logic's energy now comes from its routed netlist (92.6 fJ a clock, 64.1 fJ a PH edge, about 5 uW at tt), where the benches used to take 36 fJ a clock from the typical Liberty. With VIN equal to VDDD, which every locked corner has, the VMAX selector rests at its balance point and draws about 13 uA more at ff_hot than with unequal supplies (item vmax_selector_current).

The drive, drive_core, core_edges and gate_rails decks and the capability deck run at reltol=1e-4, because at 1e-3 the saving moved by up to two points at ss_cold (note "Power stage: drawn switches") and some runs stopped with "timestep too small". The startup deck carries a 1 Tohm shunt on every node for the same kind of stop (note on the timestep case). The efficiency figures count VIN and VDDD power and the logic's power, which the decks add because the logic draws nothing in d_cosim. The comparator draws 7.8 / 5.5 / 13.5 uA at tt / ss_cold / ff_hot with its tail cut after each decision (comparator bench, schematic, in the same run).

### Drawn driver

The configuration signoff/warvolt_drawn.toml runs the drawn and extracted driver where the locked corners do not reach it: at tt, ss_cold and ff_hot and at the three crossings of the document "Crossings" where VIN and VDDD differ or both are high at -40 C (ss_cold_vddd_high, ss_cold_high_supply, ff_hot_vddd_low), and over 12 mismatch samples at tt. Its limits are the project's own. The gate_rails bench runs the pulse generator, the drawn driver and the switches with the top level's logic output cells, VIN at the corner's value and VOUT held at 0.32 V, for ten phase cycles after the start-up hold. rail_pct is the lowest of the four gate nets 1 ns before each PH edge, as a percentage of the way to its rail. h_miss_pct is the distance of the latched phase h, which releases P1's pull-up and holds N2S's pull-down, from its new level where slot 2 ends, as a percentage of VDDD. h_flip_pct, printed only, is the time from slot 2 rising to h crossing mid-rail as a percentage of the slot's width. The converter rows take the specification's VOUT, efficiency and start-up limits with the drawn driver at ss_cold_vddd_high (VIN 1.08 V, VDDD 1.32 V, ss, -40 C), where the high VDDD makes slot 2 of the falling edge short (0.40 ns at the driver, as at ss_cold_high_supply) while the transistors are slow.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_vddd_high | ss_cold_high_supply | ff_hot_vddd_low |
|---|---|---|---|---|---|---|---|
| Gate nets at their rails, lowest (%) | at least 95 | 99.996 | 99.985 | 99.995 | 99.999 | 99.997 | 99.989 |
| h from its level where slot 2 ends (% of VDDD) | at most 10 | 0.07 | 0.33 | 0.09 | 0.25 | 0.42 | 0.08 |
| h crossing mid-rail, into slot 2 (%) | | 54.0 | 64.6 | 42.7 | 62.9 | 64.5 | 42.9 |
| Gate nets at their rails, 12 mismatch samples at tt (%) | at least 95 | 99.996 to 99.997 | | | | | |
| h where slot 2 ends, 12 mismatch samples at tt (% of VDDD) | at most 10 | 0.02 to 0.56 | | | | | |
| h crossing mid-rail, 12 mismatch samples at tt (%) | | 47.8 to 73.0 | | | | | |
| VOUT mean, 100 / 200 uW, converter (V) | 0.295 to 0.345 | | | | 0.321 / 0.319 | | |
| Efficiency at 100 uW, converter (%) | at least 45 | | | | 56.2 | | |
| Start-up from EN at 200 uW, converter (us) | at most 8 | | | | 3.04 | | |

The figures come from the CI run above, where this configuration gave SIGNOFF PASS. The latch's set path, two 2 um PMOS in series, is sized for the short slot 2 of the falling edge against the drawn h_b wiring (note "Drivers: the drawn h latch was not set inside the falling edge's slot 2").

### Model

model/ holds a real-number SystemVerilog model of the converter for chip-level simulation in Icarus, one module a file. It contains the regulation logic itself (rtl/warvolt_logic.sv, instantiated) and has the converter's pins, with real-valued supplies, reference and load resistance, and it gives VOUT and the energy drawn from each supply.

| Module | What it models |
|---|---|
| warvolt_stage_model | charge moved through the switch resistances into C1, C2 and the output, each conducting loop relaxed as an RC over a 0.1 ns step; plate parasitics charged entering phase 1 and given to VOUT or VSS entering phase 2; CDEC with the 2 nF bench load; the load and VOUT's leakage |
| warvolt_drive_model | the phase that ends opens at each PH edge, and the new one conducts after the edge time (to the end of slot 2); the VDDD charge of each edge in either mode, on a line in VIN between the runs at 0 V and at the corner's VIN |
| warvolt_comp_model | a decision on each falling clock edge after the comparator's delay, with an input offset; the VDDD charge of each decision |
| warvolt_model | the top: the logic, the static currents of VIN and VDDD, the clock buffers and the logic's own energy |

The parameters come from the model bench (bench model, scripts/model_bench.tcl), which simulates the blocks at the corner that signoff sets, with the switches, the pulse generator and the loop amplifier extracted as in the converter benches. Its decks in benches/model/ give the switches' on-resistances and the capacitors of the stage, the core in operation (pulse generator, driver and stage with VIN present and VOUT held at 0.32 V, then with both at 0 V as in TM_DRV, PH toggled every clock in both modes) for the charge and time of each edge and the idle currents, and the comparator with its clock buffer for its delay and charges. scripts/model_params.tcl derives the parameters and writes them as an include, and the model then runs at 100 uW over 20 packet periods (benches/model_regulation.sv). The logic's energy is the flow's routed figure, as in the transistor benches. model/params/tt/ holds the typical include, which the logic bench uses.

The model against the transistors, with VIN at each corner's own value (model from make model-sweeps at 76b22fe, transistors from the CI run above; TM_DRV energy per phase cycle with VIN at 0 V):

| Figure | tt, model / transistors | ss_cold | ff_hot |
|---|---|---|---|
| Efficiency at 20 uW (%) | 40.2 / 40.2 | 48.4 / 47.6 | 24.8 / 25.1 |
| Efficiency at 100 uW (%) | 61.1 / 61.0 | 65.6 / 64.8 | 48.8 / 49.6 |
| Efficiency at 200 uW (%) | 65.4 / 64.9 | 68.2 / 64.8 | 55.2 / 57.0 |
| Drive energy, classic (pJ) | 3.68 / 3.76 | 2.84 / 2.90 | 4.94 / 4.92 |
| Drive energy, exchange (pJ) | 2.83 / 2.91 | 2.23 / 2.29 | 3.87 / 3.85 |

The goal model_error_pp holds the model within 3 points of the transistors at 100 uW and tt, and the row model_efficiency_floor holds the model to the specification's 55% there. Away from that point the model stays within 1 point except at 200 uW, where it is 3.4 points high at ss_cold and 1.8 points low at ff_hot. The cause of the difference at 200 uW has not been traced.

`make model-sweeps` runs the model bench at every corner with VIN at 1.08, 1.2 and 1.32 V and sweeps the load from 20 to 200 uW in the model; the results are recorded in doc/model_sweeps.md with their date and commit.

### Layout

Four cells are drawn in Magic from the kit's device generators, one Tcl script each in layout/, and `make layout` builds them into build/layout/. In the CI run above all four pass the kit's KLayout DRC deck with no violation and match their schematics in LVS (signoff run on the driver core's configuration).

| Cell | Area (um2) | Extracted wiring | Simulated extracted in |
|---|---|---|---|
| warvolt_switches | 4506 | 993 fF, fingers merged into the seven devices | every converter and core bench |
| warvolt_bias_amp | 2785 | 46 fF | every converter and core bench |
| warvolt_pulse | 3005 | 179 fF | every converter and core bench |
| warvolt_driver | 4734 | 393 fF | drive_core and every bench of warvolt_drawn |

The driver and the pulse generator are drawn the way standard cells are: rows of gates, PMOS over NMOS, with shared wells and taps, neighbours joined on Metal1 and the nets between gates on short tracks listed in each script's tables. The pulse generator's delay cells are sized against its drawn wiring, so the converter simulates its extracted netlist, and its schematic alone no longer times correctly at ss_cold (item pulse_schematic in signoff/pending). The extracted driver completes the exchange, but its wiring on the nets that switch only when exchanging costs about 9 points of drive saving against its schematic at tt (17.3% against 26.2%, drive_core with the pulse generator from its schematic, signoff sim), so the converter's configuration still simulates the driver from its schematic (item layout), and warvolt_drawn runs the converter with the drawn driver at one crossing.

![Drawn power switches](doc/warvolt_switches.png)

![Drawn pulse generator](doc/warvolt_pulse.png)

![Drawn driver](doc/warvolt_driver.png)

The pictures are drawn by `make picture` from the built GDS files.

### Logic

The start-up domain's clock is gated by the kit's sg13g2_lgcp_1, and d_cosim runs the RTL with the kit's Verilog models of the cells. scripts/flow.tcl takes the logic through the stock OpenROAD flow for ihp-sg13g2 with the constraints in rtl/warvolt_logic.sdc. It times the routed layout with its extracted parasitics and a 5% derate, with one corner's Liberty loaded at a time, and takes the logic's power at the typical corner from the same layout. The figures below come from `signoff sim signoff/warvolt.toml flow --corner tt`, which took 41 s of wall time and 49 s of CPU.

| Figure | Limit | Value |
|---|---|---|
| Routing DRC and antenna violations | 0 | 0 |
| Setup slack, slow / fast corner (ns) | at least 0 | 9.09 / 9.62 |
| Hold slack, slow / fast corner (ns) | at least 0 | 0.320 / 0.105 |
| Energy per clock, typical (fJ) | | 92.6 |
| Energy per PH edge, typical (fJ) | | 64.1 |

The worst setup path is EN's release, which is bounded to 10 ns. The tree is built for the gated clock alone, with three sg13g2_buf_1, and the clock port drives the phase register and the clock gate directly. After the hold the energy per clock is in the phase register (51.2 fJ), the clock gate (15.9 fJ) and the charge of the clock's net (25.4 fJ), which the flow adds to the power report because that report books it to no instance. The stock tree held twelve buffers and drew 245 fJ a clock counted the same way (note "Logic: twelve clock buffers for two running sinks"). A hold buffer on the path to the PH output adds to the energy per PH edge.

### Logic bench

The regulation logic is verified in Icarus by two tests, which scripts/logic_bench.tcl compiles and runs with the kit's Verilog cell models (bench logic, one run, no corner).

The first drives the real-number model through power-up and the start-up hold, regulation at 20, 100 and 200 uW and at no load, TM_DRV and TM_CLASSIC set and cleared in phase 1 and in phase 2 (at a rising edge and between edges), and EN dropped during the hold, in phase 1, in phase 2 and in TM_DRV. Its checker is written from the rules below, not from the RTL, and prints a line for every rule broken. Where an input moves within 0.5 ns before to 1 ns after a rising edge, either level is accepted at that edge.

| Rule | Check |
|---|---|
| ph_one_clock | PH is never high at two rising edges in a row |
| fire_on_cmp, fire_needs_cmp | outside TM_DRV, after a clock of phase 2, PH rises exactly when CMP is high at the edge |
| tm_drv_toggle | with TM_DRV high, PH toggles at every rising edge |
| cmp_en_in_tm_drv, cmp_en_follows | CMP_EN equals DRV_EN and not TM_DRV |
| hold_drv_en, drv_en_after_hold | DRV_EN rises at the 130th rising edge after EN (two synchroniser flops and 128 clocks) |
| hold_ph | PH stays low at an edge with DRV_EN low before it |
| reset_async, reset_hold | PH, DRV_EN and CMP_EN are low 0.2 ns after EN falls and while EN is low |
| output_between_edges, tm_classic_independent | an output moves only after a rising edge, EN falling, or (CMP_EN) TM_DRV |
| outputs_known | no output is x or z after the first reset |
| exercised, run_complete | every check above was exercised, the fire rate falls with the load, and the sequence ran to its end |

The bench prints `failures = N`, the count of rules broken. The second test resets the logic, with the kit cells that join it to the pins, from 192 states: every level of CLK, CMP, TM_DRV and TM_CLASSIC with the registers unknown (EN high or unknown before it falls), and the same levels after 1 to 151 clocks of running. It samples PH, DRV_EN, CMP_EN and CS_EN every 2 ns from EN falling through the hold and 30 clocks beyond, and prints `unknown_outputs = N`, the count of samples that were x or z. `make logic-bench` runs both into build/logic_bench/.

With the model's typical parameters, `signoff sim signoff/warvolt.toml logic --corner tt` gave failures = 0 over 6646 checked edges (342 cycles fired, 265 TM_DRV toggles, 7 holds, 8 resets) and unknown_outputs = 0 over 320832 samples, in 7 s of wall time. Run by hand on copies with the logic changed, the bench also caught PH held for two clocks, TM_DRV ignored, CMP_EN left high in TM_DRV, a hold one clock short, a single synchroniser flop and PH free during the hold. A reset that leaves PH as it was, or resets it only at a clock edge, was caught by both tests.

### Simulation time

In the CI run above, `make test` took 1675 s of wall time on 8 cores and 10037 s of CPU (167 CPU-minutes), within the 200 CPU-minute budget. Each ngspice run has one thread, so the wall time of a run is close to its CPU time. The times of the transistor benches below are from the same run, read off the times of each run's files; the model, logic and flow benches were timed with signoff sim:

| Bench | Runs | Time of one run (s) |
|---|---|---|
| regulation | 9 (3 loads at 3 corners) | 181 to 597; 20 uW is the longest |
| capability | 3 | 328 to 391 |
| drive | 3 | 332 to 397 |
| startup | 3 | 243 to 343 |
| noload | 1 | 141 |
| drive_core | 3 | 83 to 94 |
| comp_offset | 12 mismatch samples | 69 to 74 each |
| comparator | 3 | 61 to 63 |
| bias_start | 3 | 48 to 53 |
| pulse | 3 | 34 to 35 |
| core_edges | 20 mismatch samples | 20 to 23 each |
| guard_trip | 20 mismatch samples | 9 to 13 each |
| vmax_leakage, cdec_cv, bias_loop | 3 each | under 10 |
| gate_rails (warvolt_drawn) | 6 corners and 12 mismatch samples | 43 to 55 |
| regulation (warvolt_drawn) | 2 (100 and 200 uW at ss_cold_vddd_high) | 257 to 265 |
| startup (warvolt_drawn) | 1 | 372 |
| model | 1, at tt | about 80 |
| flow | 1 | about 45 |
| logic | 1 | about 8 |

No run comes near the 15 CPU-minute limit. The guard detectors and the core edges have 20 mismatch samples each, and the comparator offset keeps its 12, because each of its samples takes over a minute; with the drawn core's 12 samples the mismatch rows together take about 35 CPU-minutes.

## Using it

Two commands do all the set-up on a fresh machine of this kind. The first runs the typical converter at 100 uW and prints its figures; the second runs everything that CI runs.

```
make typical
make test
```

`make test` builds the logic for d_cosim and the four layouts, extracts the switches and the pulse generator (Magic through `signoff extract`, with their fingers merged back into the schematic's devices by scripts/merge_fingers.tcl), runs the unit tests of the measurement script, runs `signoff run` on each configuration in signoff/, and prints the open items in signoff/pending. It fails on SIGNOFF FAIL. .ci/run prints the wall time and the CPU time of `make test`.

Other targets run outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the switches, the driver, the pulse generator, its loop amplifier and one MIM unit into build/layout/ |
| `make picture` | redraws the three layout pictures in doc/ from the built layouts (KLayout in batch) |
| `make mim_unit` | prints the extracted plate capacitance of one MIM unit to the substrate |
| `make crossings` | runs each block's shortest bench at the five crossings and writes doc/crossings.md |
| `make timestep-case` | reruns the regulation point that once stopped with "timestep too small" |
| `make flow` | takes the logic through the stock OpenROAD flow into build/flow/ and prints its routed figures |
| `make logic-bench` | runs the logic bench and the reset test (scripts/logic_bench.tcl) into build/logic_bench/ |
| `make model-sweeps` | runs the model bench at every corner and input supply and the model over load, and writes doc/model_sweeps.md and .csv |
| `make plots` | draws the datasheet's curves in doc/ from the runs of the last `make test` and the model sweeps (installs Debian's gnuplot-nox if missing) |

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the locked limits: signoff/warvolt.limits.toml for the converter and signoff/warvolt_core.limits.toml for the driver core (pulse generator, drivers and switches), whose one row is the drive saving on the core alone. It also runs the layout checks of the drawn cells (DRC, LVS, extraction) and the planted faults in tests/faults/: a P1 pull-up on VDDD, caught by the S1 leakage row, S2 drawn with its well on VMAX, caught by LVS, a fire condition in the logic that forgets phase 2, caught by the logic bench, and C1's bottom-plate parasitic typed ten times too large, which the model reads and the row model_efficiency_floor catches. The third configuration, signoff/warvolt_drawn.toml, holds the drawn driver to the project's own limits (Drawn driver, above); it runs no layout check or fault of its own. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its figure and reason.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and the levels that join them: warvolt (top), warvolt_power (switches, capacitors, CDEC), warvolt_edge (delay line and its bias amplifier) |
| rtl/warvolt_logic.sv | regulation logic |
| rtl/warvolt_logic.sdc | the logic's constraints for the flow |
| scripts/flow.tcl | the logic through the stock OpenROAD flow, its routed timing and its power (flow bench) |
| benches/logic/ | Icarus bench of the logic around the model with its rule checker, and the reset test with its pin wrapper |
| scripts/logic_bench.tcl | compiles and runs both, and prints failures and unknown_outputs |
| layout/ | Magic scripts of the drawn cells (switches, driver, pulse generator, loop amplifier) and of one MIM unit, with the helpers they share |
| benches/ | ngspice decks, named as the rows name them, and the files they share (sources, controls and the measure of X1's exchange against its slots) |
| scripts/packet_window.tcl | regulation figures over whole packet periods |
| scripts/model_bench.tcl | the model bench: block runs at the corner from the decks in benches/model/, the model's parameter include, and the model at 100 uW |
| scripts/model_params.tcl | the model's parameters from the block runs, and the writer of their include |
| model/params/tt/ | the model's parameter include at tt, from a run of the model bench |
| scripts/merge_fingers.tcl | merges the extracted fingers of each switch, and of the pulse generator's devices, back into the schematic's devices (make extracted) |
| scripts/mim_unit_parasitics.tcl | plate capacitance of the extracted MIM unit (make mim_unit) |
| scripts/crossings.tcl | block benches at the crossings, written to doc/crossings.md (make crossings) |
| tests/ | tests of the measurement script and of the model's parameters, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (warvolt for the converter, warvolt_core for the driver core, warvolt_drawn for the drawn driver at crossings and over mismatch, crossings/ for the runs outside CI), locked limits and open items |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |
| doc/warvolt_*.png | the drawn switches, pulse generator and driver (make picture) |
| doc/datasheet.md | the datasheet, with the curves doc/datasheet_*.png (make plots) and the tester procedure for TM_DRV |
| doc/model_sweeps.md | the model's load sweeps (generated by make model-sweeps) |
| model/ | the real-number model, one module a file |
| benches/model_*.sv | the model's run tops, in regulation and in TM_DRV |
| scripts/model_sweeps.tcl, scripts/datasheet_plots.tcl | the model sweeps and the datasheet's curves |
| doc/crossings.md | block benches at the five crossings (generated by make crossings) |
