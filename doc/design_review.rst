Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand against the kit's model files and reported only faults they could show. Each finding is kept below with its fix and the run that covers it. Where the covering run belongs to a later part of the work, it is listed in ``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Continuous mode at ss, 1.62 V, 0 C. The anodes sit at Voc(100 pA) = 0.375 V while pd_ref rises from 0 V on 1 nA for 45 to 72 us, so every comparator fires and a capture reports codes 7 and 7 with valid high.
     - Critical
     - bias_generator gives ``por``, high until at least 2 us after the bias settles. trim_dac adds about 100 nA onto pd_ref while ``por`` or ``trim_test`` is high, so pd_ref starts above vth and relaxes down to it. ``por`` also holds the centroid logic clear, because the boost comes up with the same bias as the comparators. An early capture then misses the spot.
     - ``powerup`` bench on 10 us and 1 ms ramps at every corner, project rows ``powerup`` (false captures 0) and ``powerup_read`` (the last capture reads the lit spot exactly). The bench also prints the first exact capture time.
   * - R2
     - A weak-inversion beta multiplier settles 200 to 450 us before a 1 ms ramp ends, so a settle time counted from the ramp end is negative and fails a lone maximum.
     - Major
     - Settled means every bias output current stays within 2% of its live-state value, from an operating point at the same corner and final supply. ``settle_after_ramp_us`` is max(0, settled time minus ramp end).
     - ``startup`` bench at ``ramp_us`` = 10 and 1000, rows ``startup`` and ``startup_slow``. ``tests/test_measure.tcl`` feeds records that settle 100 us before and 5 us after the ramp end, and a missing record.
   * - R3
     - Capture at 15 us with codes registered on its falling edge reports after 15 us, and a read at the rising edge sees the reset codes.
     - Major
     - Capture is high from 13.5 to 14.0 us after reset release and codes are read at 14.5 us. Latency runs from ``pix_rst`` falling through vdd/2 to the last of the spot's hit lines rising through vdd/2.
     - ``frame`` bench, rows ``function_typical`` and ``function``. ``tests/test_readout.tcl`` checks the latency measure with known edges.
   * - R4
     - A crossing measure on a background line finds nothing in the passing case and voids the run.
     - Major
     - Background lines are counted from the peak of each line over the 20 us window.
     - ``step`` bench, row ``background``. ``tests/test_readout.tcl`` forces one and two background lines and expects 1 and 2.
   * - R5
     - The trim measures current at ``iref_test`` and never sees the buffer's offset, which moves vth for all 64 pixels. With 10 um2 devices a 3-sigma part trips at 0.50 nA at ss, 0 C and 1.84 nA at ff, 70 C.
     - Major
     - The buffer's input pair and first-stage mirror take at least 100 um2 a device. The trip budget carries a 3-sigma global term and a 3 mV systematic offset.
     - ``make trip-seeds`` runs the trip bench over 30 mismatch seeds at ss_cold, 0 C, 1.62 V and ff_hot, 70 C, 1.98 V and records ``doc/trip_seeds.rst``. The mean less 3 sigma is 0.77 nA and the mean plus 3 sigma is 1.41 nA. The trim codes reach both ends of their range in that sweep, which is listed in ``signoff/pending``.
   * - R6
     - Minimum-length PMOS bit switches at ff, 70 C leak about 400 pA, so the DAC gives 1.54 nA for 1.13 nA.
     - Major
     - Every bit always flows and is steered to pd_ref or a dump node. Steering devices are long enough to leak under half an LSB at ff_hot.
     - ``dac`` bench at codes 0 and 31, project row ``dac_error`` within 1 LSB.
   * - R7
     - With I = I_unit x (32 + code), 1 nA is reachable only for I_unit from 15.9 to 31.3 pA, and the old rule passed a design whose code 31 gives 0.92 nA.
     - Minor
     - I_unit of 22.3 pA, the geometric centre of the window. The LSB is at most 3.2%.
     - ``trip`` bench prints the code it finds. Project row ``trim_code`` between 2 and 29.
   * - R8
     - In integration mode a 2 nA pixel has not reached vth by a capture 14 us after reset, so the effective threshold is 2.2 to 3.6 nA.
     - Major, no row fails
     - The datasheet states that the trimmed threshold holds in continuous mode and gives the integration-mode threshold.
     - ``make integration`` runs frames at 2, 3 and 5 nA at each corner and records them in ``doc/integration_threshold.rst``. Spots at 5 nA are found at every corner, at 3 nA only at ff_hot, and at 2 nA nowhere. The datasheet that will state the threshold is listed in ``signoff/pending``.
   * - R9
     - A missing via on one pixel's row pull-down leaves every row met, because its neighbours still pull that row.
     - Major
     - ``signoff/pixel_array.toml`` of kind analog with DRC, LVS and the ``pixel_map`` row on the extracted array.
     - The drawn array and its planted missing-via fault. Not built yet; listed in ``signoff/pending``.
   * - R10
     - The nine 3 by 3 spots give only even codes, so a stuck code bit 0 passes every transistor row.
     - Minor
     - The function rows also run spot 10, a 2 by 2 spot with codes 7 and 9.
     - ``frame`` bench at spot 10. ``tests/centroid_tb.sv`` and ``tests/test_readout.tcl`` also check odd codes.
   * - R11
     - ``rst_n`` rises while capture is high, and the falling edge loads the cleared first rank, so ``no_sun`` rises with no capture since reset.
     - Minor
     - A flag register, set on the capture rising edge and cleared by ``rst_n``, enables the second rank.
     - ``tests/centroid_tb.sv`` releases ``rst_n`` while capture is high and expects ``valid`` and ``no_sun`` low until the next rising edge.
   * - R12
     - The growth note overstated the power of 1024 comparators.
     - Minor
     - 1024 comparators at 20 nA bring the macro to about 44 uW, inside the power row and over only the stretch.
     - No test is needed. The datasheet's growth paragraph uses the corrected figure.
   * - R13
     - About 150 runs, 33 of them whole-macro transients, in 200 core-minutes.
     - Minor
     - Rows with the same bench and conditions share runs, and one whole-macro transient must stay under 4 core-minutes.
     - One step run at ss_cold took 98 CPU-seconds before the first whole run (``signoff sim signoff/gaspix.toml step --corner ss_cold --at spot=5``, 5 ns print step), and the longest whole-macro transient, powerup at ss_cold, takes 103 CPU-seconds. The whole sign-off time is recorded in the README.
