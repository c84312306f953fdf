# Warvolt: 3:1 switched-capacitor converter, 0.32 V, IHP SG13G2

Warvolt is a fully integrated series-parallel switched-capacitor step-down converter for the always-on baseband of a low-power radio. It takes a 1.08 to 1.32 V input down to a regulated 0.32 V rail at loads from 20 to 200 uW. The two 200 pF flying capacitors and the 5 nF output decoupling are on chip, so the block needs no external component beyond the load's own decoupling.

Regulation is pulse-frequency control. A clocked StrongARM comparator checks VOUT against VREF once per clock, and the logic fires one phase cycle whenever VOUT is low, so the input current follows the load and the no-load current is that of the comparator, the bias and the logic. The seven power switches are driven by charge sharing: at each phase edge, exchange switches first join the gate nets that must fall to those that must rise, and only then do the classic drivers finish the swing. A test mode (TM_DRV) lets a production tester read the gate-drive saving from the VDDD current alone.

## Block diagram

```
 VIN ──────────────┐                   VDDD, VMAX = max(VIN, VDDD) ─────────┐
                   ▼                                                         ▼
 ┌──────────────────────────────┐  gates  ┌──────────────────────┐  slots ┌────────────────────┐
 │ power stage                  │◄────────│ drivers              │◄───────│ edge-pulse         │
 │ S1..S7, C1, C2, CDEC         │ P1 N1   │ exchange X1 X2,      │ PHD    │ generator:         │
 │                              │ N2S N2C │ classic finish,      │ SLOT1  │ starved delay,     │
 └──────────────┬───────────────┘         │ guards, VMAX select  │ SLOT2  │ replica bias       │
                │ VOUT                    └──────────▲───────────┘        └─────────▲──────────┘
                ▼                                    │ DRV_EN CS_EN                 │ PH EN
 VREF ──► StrongARM comparator ──CMP──► regulation logic ───────────────────────────┘
               ▲ CLK, CMP_EN                   ▲ CLK EN TM_DRV TM_CLASSIC
```

Phase 1 puts C1, C2 and the output in series from VIN (S1, S2, S3). Phase 2 puts C1 and C2 each across the output (S4 to S7) and is the idle state, so between packets the flying capacitors add to the output capacitance. Each fired cycle lasts one clock in phase 1 and at least one clock in phase 2, which limits the fire rate to 25 MHz.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.08 to 1.32 V | power input, feeds S1 |
| VDDD | supply | 1.08 to 1.32 V | drivers, pulse generator, comparator and logic |
| VSS | ground | 0 V | |
| VOUT | output | 0.32 V | regulated rail |
| VREF | input | 0.32 V | reference, decoupled by 20 pF inside the comparator |
| CLK | input | 50 MHz, VDDD swing | clock |
| EN | input | VDDD logic | low holds every switch open, the bias off and the logic in reset |
| TM_CLASSIC | input | VDDD logic | high turns the exchange slots into plain dead time |
| TM_DRV | input | VDDD logic | high toggles the phases every clock with the comparator off |

VIN and VDDD are independent inside their common range. The P1 gate net swings to VMAX, the higher of the two, from a well-switched selector, so S1 stays off when VIN is above VDDD.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.08 | 1.2 | 1.32 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Load power at 0.32 V | 20 | | 200 | uW |
| Load capacitance on VOUT | | 2 | | nF |
| VREF source resistance | | 10 | | kohm |
| CLK frequency | | 50 | | MHz |

The figures below are judged at three corners of process, supply and temperature. tt is typical transistors at 1.2 V and 27 C. ss_cold is slow transistors at 1.08 V and -40 C with worst-case resistors and capacitors. ff_hot is fast transistors at 1.32 V and 105 C with best-case resistors and capacitors. VIN and VDDD are equal at each corner.

## Electrical characteristics

Unless noted, the figures come from .ci/run on a clean clone at commit dcb4621 (signoff run). Source T is the whole converter on transistors, with the switches, the pulse generator and the loop amplifier simulated from their extracted layouts and the driver and the comparator from their schematics. The chip has the drawn driver, which the T benches do not simulate. With it the efficiency at ss_cold is lower than the T figure, and the TM_DRV saving that a tester reads is below the T row and close to the E row (62.8% at 100 uW at ss_cold against 64.8%, and a saving of 16.2 / 14.1 / 16.2% at tt / ss_cold / ff_hot, from signoff sim of the configuration warvolt_drawn's regulation and drive benches on 2026-12-23). E is the driver core (pulse generator, driver and switches) wholly drawn and extracted. X is a block bench with its extracted layouts, S a block bench on the schematic, and M the real-number model.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| VOUT mean | 20 / 100 / 200 uW | 0.295 to 0.345 V | 0.324 / 0.323 / 0.321 V | 0.322 / 0.321 / 0.320 V | 0.326 / 0.324 / 0.323 V | T |
| Ripple, peak to peak | 200 uW | at most 20 mV | 8.1 mV | 5.4 mV | 11.2 mV | T |
| Efficiency | 100 uW | at least 55% at tt, 45% elsewhere | 61.0% | 64.8% | 49.6% | T |
| Efficiency | 20 / 200 uW | | 40.2 / 64.9% | 47.6 / 64.8% | 25.1 / 57.0% | T |
| Packet period | 20 / 100 / 200 uW | | 1117 / 228 / 116 ns | 596 / 124 / 57 ns | 1437 / 303 / 157 ns | T |
| Start-up, EN to VOUT within 25 mV | 200 uW | at most 8 us | 3.00 us | 3.08 us | 3.00 us | T |
| No-load input current | VIN plus VDDD | at most 30 uA at tt | 17.8 uA | | | T |
| Capability at 0.32 V | a cycle every second clock | at least 0.69 mA | 1.79 mA | 0.87 mA | 2.43 mA | T |
| Drive energy, classic / exchange | TM_DRV, VIN at 0 V, per phase cycle | | 3.76 / 2.91 pJ | 2.90 / 2.29 pJ | 4.92 / 3.85 pJ | T |
| Drive saving | TM_DRV | at least 28% | 22.4% | 21.0% | 21.8% | T |
| Drive saving, core alone | TM_DRV | at least 28% | 17.5% | 15.1% | 17.5% | E |
| S3 shoot-through | per fired cycle | at most 500 fC | 0.26 fC | 0.0001 fC | 41 fC | T |
| S1 current, VDDD 0.24 V below VIN | phase-2 idle | at most 6 uA | 0.005 uA | 0.000002 uA | 1.02 uA | S |
| Slot-bias start-up | VDDD ramp to within 10% | at most 2000 ns | 671 ns | 882 ns | 582 ns | T |
| Slot-bias loop phase margin | loop broken at the amplifier | at least 45 degrees | 70.5 | 63.9 | 79.0 | X |
| X1 slot over exchange time | worse edge | at least 1.25 | 1.64 | 1.30 | 1.89 | T |
| Phase edge to end of slot 2 | slower edge | at most 5 ns | 3.37 ns | 4.90 ns | 3.34 ns | X |
| Slot overlap | start-up from EN | at most 0.1 ns | 0 | 0 | 0 | T |
| CDEC, lowest | 0.30 to 0.35 V, -40 and 105 C | at least 4.5 nF | 5.14 nF | 4.73 nF | 5.45 nF | S |
| Comparator errors | 1 mV overdrive, both signs | 0 | 0 | 0 | 0 | S |
| Comparator delay | falling clock to CMP | | 2.75 ns | 3.95 ns | 2.30 ns | S |
| Comparator supply current | clocked at 50 MHz | | 7.8 uA | 5.5 uA | 13.5 uA | S |
| Comparator offset | sigma of 12 mismatch samples | at most 2.5 mV at tt | 1.79 mV | | | S |
| Comparator input-referred noise | estimate, see below | | 388 uV | 322 uV | 455 uV | S |
| N1 guard trip | 20 mismatch samples | at most 0.1 V at tt | 0.039 to 0.057 V | | | S |
| N2C guard trip | 20 mismatch samples | at most 0.5 V at tt | 0.456 to 0.470 V | | | S |
| X1 slot over exchange time | 20 mismatch samples | at least 1.25 at tt | 1.48 to 1.99 | | | S |
| Edge time | 20 mismatch samples | at most 5 ns at tt | 3.04 to 4.48 ns | | | S |
| Model efficiency | 100 uW | within 3 points of T | 61.1% | | | M |
| Logic energy | routed netlist, typical | | 92.6 fJ a clock, 64.1 fJ a PH edge | | | flow |
| Logic timing | routed, 5% derate, slow / fast Liberty | no negative slack | setup 9.09 / 9.62 ns, hold 0.320 / 0.105 ns | | | flow |

The drive saving misses the specification's 28% on the converter and on the drawn core. The gate nets give back about 40% of their energy with two exchange slots an edge, because N2C is driven classically on both edges, and the pulse generator, the logic and the drawn driver's wiring add to both modes. The efficiency meets its limits at every corner and misses the 62% stretch at tt.

The drawn driver is also judged at the crossings of supply and temperature, in the driver core and in the converter (configuration warvolt_drawn, in the CI run above, SIGNOFF PASS). Its gate nets end every phase within 0.02% of their rails at tt, ss_cold, ff_hot and the crossings ss_cold_vddd_high, ss_cold_high_supply and ff_hot_vddd_low, and on 12 mismatch samples at tt; the latch that releases P1's pull-up settles within 0.6% of VDDD before slot 2 ends. With the drawn driver at ss_cold_vddd_high (VIN 1.08 V, VDDD 1.32 V, slow, -40 C) the converter gives a VOUT mean of 0.321 / 0.319 V at 100 / 200 uW, 56.2% efficiency at 100 uW and a start-up of 3.04 us at 200 uW.

The comparator noise comes from bench comp_noise (signoff sim, not run in CI, since no row reads it). ngspice has no periodic noise analysis, so the bench holds the latch at the start of an evaluation, takes the input-referred density of the pair at that point, and integrates it up to 1/(2 t_int), with t_int the integration time from a transient (0.86 ns at tt). The figure is an estimate. It is larger than the 1 mV overdrive of the error row, whose transient runs are noiseless, so decisions that close to the threshold are not guaranteed in silicon.

The model agrees with the transistors within 1 point of efficiency at 20 and 100 uW at all three corners, and at 200 uW within 0.5 points at tt, 3.4 points (high) at ss_cold and 1.8 points (low) at ff_hot (make model-sweeps at 76b22fe, recorded in doc/model_sweeps.md, against the CI run above). Its TM_DRV energy per phase cycle is within 3% of the transistors' at each corner.


## Curves

All three plots are drawn by `make plots` from the runs of the CI run above and from doc/model_sweeps.md.

![Efficiency against load, model lines and transistor points](datasheet_efficiency.png)

Efficiency against load at each corner's own supply. The lines are the real-number model, the points the transistor runs (T).

![VOUT in regulation at 200 uW](datasheet_vout.png)

VOUT at 200 uW in the window of whole packet periods that the regulation bench measures (T). Each rise is one fired cycle.

![Drive energy per phase cycle in TM_DRV](datasheet_drive.png)

VDDD energy per phase cycle in TM_DRV with VIN at 0 V, with TM_CLASSIC set (classic) and clear (exchange), on the converter (T) and on the drawn core alone (E).


## Layout

The seven power switches, the drivers, the edge-pulse generator and the loop amplifier of its bias are drawn in Magic from the kit's device generators, one Tcl script a block in layout/. They pass the kit's DRC deck with no violation and match their schematics in LVS. The switches, the pulse generator and the loop amplifier are simulated from their extracted layouts in every converter bench; the driver is extracted in the driver core's own bench and in the configuration warvolt_drawn, not in the converter's benches of the table above, because its drawn wiring still costs about nine points of drive saving on the core.

| Cell | Area (um2) | Extracted wiring |
|---|---|---|
| Power switches | 4506 | 993 fF |
| Loop amplifier | 2785 | 46 fF |
| Edge-pulse generator | 3005 | 179 fF |
| Drivers | 4734 | 393 fF |

![Drawn power switches](warvolt_switches.png)

![Drawn pulse generator](warvolt_pulse.png)

![Drawn driver](warvolt_driver.png)

## Test modes

TM_CLASSIC and TM_DRV are static pins. With TM_CLASSIC high the slots of every edge act as dead time: the falling nets are driven at the edge, the rising ones at the finish, and the exchange switches stay open. Regulation works in both settings.

With TM_DRV high the logic toggles PH on every clock and holds the comparator off, so the phases run open-loop at 25 MHz. The stage then still moves charge whenever VIN is present, and VOUT rises toward VIN/3 (0.44 V at a VIN of 1.32 V), far above its regulated level. TM_DRV is therefore meant for a tester that holds VIN at 0 V, where only the gate drive draws current from VDDD.

## Tester procedure for TM_DRV

The drive saving is the ratio of two VDDD currents read in TM_DRV, with the exchange bypassed and with it working.

1. Apply VDDD at the test level (1.08, 1.2 or 1.32 V) and VIN at the same level, with EN, TM_DRV and TM_CLASSIC low and CLK running at 50 MHz. The part is powered up from VIN as in operation; a power-up with VIN at 0 V throughout has not been simulated.
2. Set TM_DRV and TM_CLASSIC high, then raise EN. The logic synchronises EN in two clocks and then holds the drivers off for 128 clocks (2.6 us at 50 MHz) while the slot bias starts.
3. Pull VIN to 0 V within the first 2 us after EN, before the hold ends, and keep it there. The phases start toggling once the hold is over.
4. Wait at least 1 us after the hold for VDDD to settle, then read the mean VDDD current I_classic over at least 10,000 clocks.
5. Clear TM_CLASSIC, wait at least 1 us, and read the mean VDDD current I_exchange over the same number of clocks.
6. The energy per phase cycle is E = VDDD x I x 40 ns in each mode, and the saving is 1 - I_exchange / I_classic. The specification's limit is a saving of at least 28% at every supply and temperature. The mean VDDD current in either mode includes the logic and the input buffers, which draw the same in both. On the chip this reading belongs to the drawn driver, so it compares with the E row rather than the T row.

Both readings share the supply level and the temperature, so the ratio needs no absolute calibration of the current meter.
