Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete
failing case, and the plan was changed before the first circuit. A second
reading of the plan added cases S1 to S3. Each row names the run that covers
it; "pending" means that run is not in CI yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A p+ gate over an n-well at VSS is depleted at +0.32 V, so the
       planned CDEC gave 1.1 to 2.5 nF instead of 5 nF and ripple reached
       24 to 30 mV at ff_hot.
     - high
     - CDEC is 16 tiles of long-channel NMOS (L = 4 um, gate on VOUT) with
       MIM stacked above, chosen from the kit model's C-V at 0.30 to 0.35 V.
     - Row cdec_capacitance (cdec_cv bench, lowest value over the corner,
       -40 C and 105 C); the ripple row.
   * - R2
     - The drive budget left out the exchange switches, which cost 0.55 to
       1.6 pJ a cycle and cut the saving to 16 to 26%.
     - high
     - X2 is a minimum-length NMOS, X1 a transmission gate of L = 0.3 um with
       one half switched per slot. Both are counted in the drive bench,
       which takes all VDDD energy.
     - Row drive_saving (drive bench at every corner); missed, see
       signoff/pending.
   * - R3
     - Plate parasitics and the pulse generator were missing from the
       efficiency budget, and ss_cold and offset were never budgeted.
     - high
     - Plate parasitics of 0.5% (bottom) and 0.1% (top) are in the power
       stage netlist. The comparator pair is sized for an offset sigma under
       2 mV.
     - Efficiency rows at three corners; row comparator_offset (12
       mismatch samples); the extracted MIM unit is pending.
   * - R4
     - With VIN = 1.32 V and VDDD = 1.08 V, P1 at VDDD leaves S1 at
       VSG = 0.24 V, which leaks up to 500 uA at ff and 105 C.
     - high
     - P1 swings to VMAX from a selector with a comparator between VIN and
       VDDD, so there is no threshold gap at equal supplies. VMAX also biases
       S1's well and the PMOS of the P1 driver and X1.
     - The crossing VIN 1.32 V, VDDD 1.08 V at ff and 105 C: pending.
   * - R5
     - N1 ends the 1 to 2 edge at 0.3 VDDD and S3 conducts there, so S3 and
       S7 shorted VOUT to VSS when N2C rose with the edge.
     - medium
     - N2C rises only after a delay cell and once a ratioed detector sees N1
       low. X2 waits for a detector that sees N2C low.
     - Row shoot_through (capability bench).
   * - R6
     - At 25 MHz each phase has 15 ns, and a 10 ns time constant at ss_cold
       left a capability of 0.57 mA against the 0.625 mA load.
     - medium
     - Switches are sized at ss_cold for a time constant near 5 ns in both
       phases.
     - Row capability (capability bench); vout_mean at 200 uW at ss_cold.
   * - R7
     - A constant-gm bias halves the slot from -40 C to 105 C while the
       exchange gets no faster.
     - medium
     - The starving current is set by a string of 16 scaled copies of
       X1's PMOS from VDDD down to a node held at mid-rail, since X1 is a
       PMOS alone. A replica held at mid-rail alone over-tracked at
       ss_cold, and the earlier NMOS string stopped tracking once X1
       became a PMOS.
     - Rows slot_margin (drive bench, worse of the two edges),
       edge_time (pulse bench) and slot_margin_mismatch (core_edges
       bench), with the figures of the last CI run in the README; the
       crossings are recorded in the document "Crossings" (make
       crossings).
   * - R8
     - Nine regulation runs of 12 CPU minutes do not fit the 30 minute CI
       aim, and a window not aligned to packets is off by about 6%.
     - medium
     - Regulation starts settled, with the load connected after the
       start-up hold, and is measured between the first and last packet
       edges of the window, at least five periods.
     - CPU times in the README; tests/packet_window_test.tcl.
   * - R9
     - VIN = 1.08 V with VDDD = 1.32 V raises gate energy by half at the
       lowest headroom.
     - medium
     - None yet beyond the per-cycle energy budget.
     - The crossing VIN 1.08 V, VDDD 1.32 V at ss and -40 C: pending.
   * - S1
     - CDEC was sized at ff_hot, but a slow, cold NMOS at 0.32 V is only
       weakly inverted, and the worst ripple is cold with VIN at 1.32 V.
     - high
     - CDEC is held to 4.5 nF at every process corner from -40 C to
       105 C.
     - Row cdec_capacitance; the ripple crossing ss, -40 C,
       VIN = VDDD = 1.32 V with wcs capacitors is pending.
   * - S2
     - The logic fired phase cycles as soon as EN was synchronised, while
       the slot bias was still starting. Overlapping slots join P1, N1 and
       N2S at mid-rail, and S1 with S5 then charges C1 from VIN to VSS.
     - high
     - The logic holds DRV_EN low and PH at 0 for 128 clocks (2.56 us)
       after the synchronised EN, longer than the bias start at every
       corner.
     - Row slot_overlap (startup bench; missed at ff_hot by crossover at
       the slot boundaries, see signoff/pending); row bias_startup.
   * - S3
     - The logic runs in d_cosim and draws nothing, yet efficiency counts
       all VDDD power. A few microwatts of logic power would move the
       efficiency row across its limit.
     - medium
     - The benches add the logic's power from its routed netlist at the
       typical corner, 226 fJ a clock and 42.8 fJ a PH edge (flow bench),
       scaled with VDDD squared. The start-up synchroniser and counter are
       clock gated by the kit's sg13g2_lgcp_1 once the hold ends. Most of
       the energy a clock is spent in the flow's clock tree.
     - regulation, noload and flow benches.

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, with the driver bench
rerun at tt and the whole of CI rerun on a clean clone. Its findings are D1
to D10; D11 came later, from the drawn driver. A second reading of the
revised plan, by hand calculation, added E1 to E5. Most of these are still
open; each open one stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The drive saving is 21.7 / 20.5 / 20.7% at tt / ss_cold / ff_hot
       against 28%. Decode, pre-drivers, level shifters, detectors and the
       pulse generator (about 1.4 pJ a cycle in both modes) and 0.35 pJ of
       exchange switches dilute a 42% share on the gates.
     - high
     - Partly. The decode is custom and minimum-size (140 devices in
       place of 245), X1 is a 10 um PMOS sized at ss_cold, and N2C is
       pulled down from PHD. The drive bench gives 24.9 / 23.9 / 24.4% at
       tt / ss_cold / ff_hot. A third slot that recovers N2C's charge was
       reviewed (F1 to F9 below) and is not built.
     - Rows drive_saving in warvolt and in warvolt_core; the
       driver_energy bench; pending.
   * - D2
     - On the 2 to 1 edge X2 ends slot 1 with N1 at 0.31 V and N2S at
       0.92 V, because it waits about 0.55 ns for N2C to fall below S7's
       threshold.
     - high
     - Partly. An NMOS on PHD pulls N2C down with no gate delay, so X2
       now conducts inside its slot, but at ss_cold it closes about 0.45 ns
       into the 1.0 ns slot.
     - driver_energy bench (slot-end levels); item driver_x2_slot in
       signoff/pending.
   * - D3
     - The replica loop of the slot bias is a feedback amplifier whose
       stability is not shown.
     - high
     - Fixed. The loop amplifier is its own leaf, warvolt_bias_amp, and the
       bias_loop bench breaks the loop at its output by Middlebrook's double
       injection: 70.5 / 63.9 / 79.0 degrees at tt / ss_cold / ff_hot
       with the amplifier and the pulse generator drawn and extracted (CI
       run on a clean clone at 9e61735).
     - Row bias_loop_stability at every corner.
   * - D4
     - At ss_cold the X1 exchange takes 2.5 ns against a 1.9 ns slot
       (margin 0.76).
     - medium
     - Fixed. The four starving devices are sized apart, the replica
       copies X1's PMOS, and the delay cells are sized against the drawn
       pulse generator's wiring, so the slot tracks the exchange on both
       edges at every corner and over 20 mismatch samples at tt (figures
       of the last CI run in the README; note "Pulse generator: the rising
       X1 slot short at ss_cold").
     - Rows slot_margin, edge_time, slot_margin_mismatch and
       edge_time_mismatch, with the pulse generator extracted.
   * - D5
     - SLOT1 and SLOT2 cross over at every slot boundary, 2.0 ns in all at
       ff_hot during start-up.
     - medium
     - Fixed. SLOT2 is gated by SLOT1, so it rises only after SLOT1 has
       fallen. The pulse bench shows no overlap over eight edges, with
       90 ps as the smallest gap at ff_hot.
     - Row slot_overlap (startup bench); the pulse bench's overlap figure.
   * - D6
     - The start-up time was the first rise of VOUT through 0.295 V, which
       an overshoot above 0.345 V would pass.
     - medium
     - Fixed. The time runs to the last moment VOUT is outside 0.295 to
       0.345 V, and the run fails unless VOUT stays inside for its last
       1.5 us.
     - Row startup (startup bench).
   * - D7
     - The no-load window of 1.5 us holds zero or one packet.
     - medium
     - Partly. A run at tt showed a single packet in 12 us, so whole packet
       periods need a run far longer than CI allows. The current is still
       taken over a fixed window, which now prints its packet count (0 at
       tt, 15.5 uA).
     - Row noload_current; item noload_window in signoff/pending.
   * - D8
     - The comparator draws 11.5 uA against 4 uA planned.
     - medium
     - Partly. The tail is cut once the latch has decided: 7.8 uA at tt
       and 13.5 uA at ff_hot (17.2 uA before), still above the plan.
     - Comparator bench at three corners; rows efficiency and
       efficiency_stretch; item comparator_current in signoff/pending.
   * - D9
     - CI took 330 CPU-minutes and its start-up run at ss_cold passed its
       time-out.
     - high
     - Fixed. The decode is custom (fewer device evaluations), the
       extracted switches are merged back into seven devices, and the
       start-up run ends at 5.2 us. CI took 145 CPU-minutes and 1201 s on
       8 cores, with no run over 646 s, with the pulse generator
       extracted (CI run at 9e61735).
     - CPU time printed by .ci/run; per-bench times in the README.
   * - D10
     - A regulation run at tt with VIN 1.08 V, VDDD 1.2 V and 200 uW
       stopped with "timestep too small" during a near-balanced comparator
       decision.
     - high
     - Open. The same run now ends normally at later commits, and a
       comparator run at exactly zero overdrive also ends normally, so the
       stop is not reproduced and its cause is not found. Stops of the same
       kind came back at reltol=1e-3 in two core_edges mismatch samples and
       in the capability run at ff_hot, during the bias start, so those
       decks run at reltol=1e-4 like the drive decks. The startup run at
       ss_cold stopped the same way once the pulse generator was
       simulated extracted, and its deck now carries a 1 Tohm shunt on
       every node.
     - make timestep-case; item timestep_case in signoff/pending.
   * - D11
     - Drawn driver at ss_cold_vddd_high: the h latch is not set in the
       0.41 ns slot 2, so P1 stays low through phase 2.
     - high
     - Fixed. Set path 2 um, h inverter doubled.
     - Configuration warvolt_drawn, rows gate_rails and h_latch.
   * - E1
     - X1 sized for the slot margin at ss_cold needs more gate energy than
       the first budget booked.
     - high
     - Open, with D1 and D4.
     - Rows drive_saving, slot_margin and edge_time.
   * - E2
     - The logic and input buffers cost about 0.10 pJ a phase cycle, not
       0.05 pJ.
     - medium
     - Fixed. The drive bench adds 538 fJ a phase cycle from the logic's
       routed netlist at the typical corner (flow bench), scaled with VDDD
       squared.
     - Drive bench.
   * - E3
     - The simulation budget left out the model bench, the flow, the
       faults and the extracted switch array.
     - high
     - Fixed, with D9. The extracted switch array is merged into seven
       devices, which keeps each run at the schematic's time.
     - CPU time printed by .ci/run.
   * - E4
     - No locked corner exercises the VMAX selector.
     - medium
     - Fixed. The vmax_leakage bench holds VDDD 0.24 V below VIN in the
       phase-2 idle state: S1 passes 1.03 uA at ff_hot (signoff sim,
       schematic).
     - Project row s1_leakage (at most 6 uA) at every corner.
   * - E5
     - The loop amplifier's output is an inner net once drawn, and a plain
       LC break at that node would drop its loading pole.
     - high
     - Fixed, with D3.
     - Row bias_loop_stability.

Review of the proposed third slot
---------------------------------

With two slots an edge the drivers reach a 40% gate share, and N2C, driven
classically on both edges, recovers none of its charge. The proposed change
adds a third slot on the falling edge, in which an NMOS X3 joins N1 (left
near 0.55 V after slot 2) to N2C before the finish. A scratch run at tt with
ideal controls raised the drivers' own saving from 29.7% to 34.0%. One
reviewer read only the specification, the architecture and the change, and
worked by hand calculation, with no simulation. The change is not built. Its
findings, F1 to F9, are the conditions for building it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
   * - F1
     - The slots fire on both PH edges. If X3 conducted on the rising
       edge, N1 and N2C would meet at 0.4 to 0.6 V, above both thresholds,
       and S3 with S7 would short VOUT to VSS.
     - high
     - X3's driver input enabled only in slot 3 of the falling edge, with
       EN high, the bias started and TM_CLASSIC low.
     - Regulation at tt and ff_hot with X3's gate watched on every rising
       edge; startup; bias_start.
   * - F2
     - In normal operation N1 may meet N2C near 0.13 V, within a detector
       offset of the 0.1 V trip. If the N1 detector fires while X3 is on,
       N2C's pull-up drags N1 up through X3 and S3 conducts with S7.
     - high
     - N2C's pull-up released only once X3 is sensed off and N1 is below
       its trip; N1's pull-down only after X3 is off.
     - Regulation at ss_cold and ff_hot with detector mismatch samples.
   * - F3
     - The projected gain mixes two energy bases, and X3's gate and driver
       (0.06 to 0.09 pJ) are undercounted. Recomputed, the change alone
       gives about 24.5 to 27% on the converter at tt, short of 28%.
     - high
     - One table of absolute energies per block and mode from one run; X3
       inside the exchange-only budget; the slot adopted only together
       with the overhead cuts of the drive budget.
     - drive at every corner; drive_core extracted at every corner.
   * - F4
     - With slots of 3.1, 1.0, 0.2 and 0.8 ns and the finish, the falling
       edge would take about 6.4 to 7.1 ns at ss_cold against 5 ns.
     - medium
     - Slot 3 sized to what X3 needs (0.3 to 0.4 ns), N2S driven high at
       the start of slot 3, the edge's end defined, X1's slot reworked.
     - Pulse bench at ss_cold with an edge-time row; capability.
   * - F5
     - The meeting levels were measured in TM_DRV with VIN at 0 V. In
       regulation S1 is inverted from VIN and N1 meets N2C lower, so the
       third slot may save little in normal operation.
     - medium
     - Regulation at 100 uW with TM_CLASSIC set and cleared; the slot kept
       only if it gains there.
     - Pairs of regulation runs at three corners.
   * - F6
     - The change does not say that X3 stays open in TM_CLASSIC; its gate
       energy would then inflate the measured saving by about a point.
     - medium
     - X3's driver input gated by TM_CLASSIC, as for X1 and X2.
     - Classic half of the drive bench.
   * - F7
     - The source of the slot-3 signal is undefined; a third tap costs
       common energy and tracks X1 rather than X3.
     - medium
     - One source chosen, its width and gap stated at every corner, and a
       slot-3 margin row.
     - Pulse bench with mismatch at ss_cold and ff_hot.
   * - F8
     - At ff_hot in TM_DRV the nets meet near 0.38 V, at both thresholds.
       This is harmless with VIN at 0 V, but the safety argument should
       rest on C2B's level, and at start-up S3 and S6 can conduct weakly.
     - low
     - The argument restated on C2B; the S3, S6 and S7 current in slot 3
       recorded against a project limit.
     - Regulation and startup at ff_hot.
   * - F9
     - The budget line for X1 and X2, the classic baseline (X3's junctions
       on N1 and N2C) and the model's gate charges would go stale.
     - low
     - Budget, baseline and model parameters updated with X3.
     - drive_core; the model bench.
