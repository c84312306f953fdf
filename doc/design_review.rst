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
     - The starving current is set by a string of scaled copies of X1's
       NMOS half from mid-rail to VSS. A replica held at mid-rail alone
       over-tracked at ss_cold.
     - Rows slot_margin (drive bench; missed at ss_cold, see
       signoff/pending) and edge_time (pulse bench); the crossings are
       pending.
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
     - The benches add an estimate of the logic's power, from the typical
       Liberty's clock energy of the flops that run after start-up, scaled
       with VDDD squared. The start-up synchroniser and counter are clock
       gated once the hold ends. The figure from the routed netlist is
       pending with the flow.
     - regulation and noload benches.
