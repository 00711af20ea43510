Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases as calculations against the kit's model files, with no simulation, and reported only faults they could show. Each finding is kept below with its fix and the run that covers it. Where the covering run belongs to a later part of the work, it is listed in ``signoff/pending`` and the table says so.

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
     - ``frame`` bench, rows ``function_typical`` (tt) and ``function`` (every corner), which the README's results table lists by name. ``tests/test_readout.tcl`` checks the latency measure with known edges.
   * - R4
     - A crossing measure on a background line finds nothing in the passing case and voids the run.
     - Major
     - Background lines are counted from the peak of each line over the 20 us window.
     - ``step`` bench, row ``background``. ``tests/test_readout.tcl`` forces one and two background lines and expects 1 and 2.
   * - R5
     - The trim measures current at ``iref_test`` and never sees the buffer's offset, which moves vth for all 64 pixels. With 10 um2 devices a 3-sigma part trips at 0.50 nA at ss, 0 C and 1.84 nA at ff, 70 C.
     - Major
     - The buffer's input pair and first-stage mirror take at least 100 um2 a device. The trip budget carries a 3-sigma global term and a 3 mV systematic offset.
     - ``make trip-seeds`` runs the trip bench over 30 mismatch seeds at ss_cold, 0 C, 1.62 V and ff_hot, 70 C, 1.98 V and records ``doc/trip_seeds.rst``. The mean less 3 sigma is 0.829 nA at its lowest and the mean plus 3 sigma 1.376 nA at its highest, and every code found lies within 2 to 29 (page "Trip photocurrent over mismatch seeds", made before the release timer, as the README says).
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
     - ``make integration`` runs frames at 2, 3, 4 and 5 nA at each corner and records them in ``doc/integration_threshold.rst``. It now runs 4 nA too. Spots at 5 nA are found at every corner, at 4 nA at tt and ff_hot, at 3 nA only at ff_hot, and at 2 nA nowhere (``make integration`` on a clean clone of c54cab4, extracted array). The datasheet's Thresholds section states both thresholds, with the model's ``make latency-sweep``.
   * - R9
     - A missing via on one pixel's row pull-down leaves every row met, because its neighbours still pull that row.
     - Major
     - ``signoff/pixel_array.toml`` of kind analog with DRC, LVS and the ``pixel_map`` row on the extracted array.
     - ``signoff/pixel_array.toml``: DRC, LVS and the ``pixel_map`` row on the extracted array, with the planted fault ``tests/faults/missing_via.patch`` caught by both LVS and ``pixel_map``.
   * - R10
     - The nine 3 by 3 spots give only even codes, so a stuck code bit 0 passes every transistor row.
     - Minor
     - The function rows also run spot 10, a 2 by 2 spot with codes 7 and 9.
     - ``frame`` bench at spot 10. ``tests/centroid_tb.sv`` and ``tests/test_readout.tcl`` also check odd codes.
   * - R11
     - ``rst_n`` rises while capture is high, and the falling edge loads the cleared first rank, so ``no_sun`` rises with no capture since reset.
     - Minor
     - A flag register, set on the capture rising edge and cleared by ``rst_n``, enables the second rank.
     - ``tests/centroid_tb.sv`` releases ``rst_n`` while capture is high and expects ``valid`` and ``no_sun`` low until the next rising edge. The ``logic`` bench runs the same sequences and the ``por`` sequences around the model, row ``logic``, and its reset test holds row ``logic_reset``.
   * - R12
     - The growth note overstated the power of 1024 comparators.
     - Minor
     - 1024 comparators at 20 nA bring the macro to about 44 uW, inside the power row and over only the stretch.
     - No test is needed. The datasheet's growth section uses the corrected figure, about 42 uW with the 7.2 uW measured on the present macro at tt.
   * - R13
     - About 150 runs, 33 of them whole-macro transients, in 200 core-minutes.
     - Minor
     - Rows with the same bench and conditions share runs, and one whole-macro transient must stay under 4 core-minutes.
     - One step run at ss_cold took 98 CPU-seconds before the first whole run (``signoff sim signoff/gaspix.toml step --corner ss_cold --at spot=5``, 5 ns print step), and the longest whole-macro transient, powerup at ss_cold, takes 103 CPU-seconds. The CI run at commit 5119102 took 5139 s, over the 30-minute aim. After the offset and map sweeps and the whole-macro runs were sped up (design notes), the CI run at commit 43303d5 took 1211 s and 84 CPU-minutes. The release bench's runs take 246 to 273 s each, over the 4 core-minute aim, because the 0.5 us captures through 205 us put about 1,640 edges into the run. The CI run at commit 174de44, with the release, slow-ramp and ready edge benches, took 1330 s and 99 CPU-minutes. The CI run at commit 0112a16, with the model bench fitted on block runs, took 2044 s and 153 CPU-minutes on a machine that ran the same benches 1.2 to 1.9 times slower, so the budget is open again in ``signoff/pending``. The README gives where its time goes.

Review of the first landed circuit
----------------------------------

The first landed circuit was reviewed the same way, as netlists and single runs at points outside the three sign-off corners, with trim code 13 unless the bench trims. Six faults were found. Each is kept below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The buffer bench held every pixel at 1 nA. With every pixel at 10 nA the switching comparators load vth harder, and the margin was 57.2 degrees at ff_hot and 55.7 degrees at ff, 70 C, 1.62 V.
     - Major
     - The second stage of the threshold buffer runs at 400 nA from repeated driver and load units, which moves its output pole above the lit array's Miller load. The lit margin is 64.64 degrees at ff, 70 C, 1.62 V (CI run of 174de44).
     - ``buffer`` bench at both array loads, each printed as ``phase_margin_deg`` and held by ``phase_margin``. Project row ``phase_margin_low_supply`` (at least 60 degrees) at ff_hot with vdd = 1.62.
   * - V2
     - The trim search picks code 4 at ss with low-resistance poly and 22 at ff with high-resistance poly, and 30 mismatch seeds spread the code by about 11 either way, so parts at the crossings run off the trim range.
     - Major
     - The DAC was rebuilt without its follower and divider, which cut its own gain spread from 12.2% to 1.5%. The bias generator's core pair and its DAC reference sink were rebuilt from series-parallel strings of the unit device, and the range was centred on the crossings with 63 reference units. The DAC current's sigma fell from 10.2% to 3.2% (code 14, tt, 30 seeds). A larger core pair would cut it further but pushes ``startup`` past its row.
     - ``make trip-seeds`` at ss_cold, ff_hot, ss_low_passives and ff_high_passives, recorded in ``doc/trip_seeds.rst``: codes 14 to 20, 8 to 13, 2 to 6 and 22 to 29, every one within 2 to 29 but with the extreme seeds on the limits. Row ``trim_code`` at every sign-off corner.
   * - V3
     - After ``por`` falls, a 1 pC hit drawn from nbias leaves the pixel tails at 4.6 nA of 1.26 uA for good, with ``por`` low, so the macro reports no sun while it looks ready.
     - Major
     - The start-up stays armed and is held off only by the core's own current, an imbalance detector catches a surge drawn from pbias, and both assert ``por``, which holds the centroid logic clear.
     - ``upset`` bench at tt and ss_cold, 0.3 and 1 pC from nbias and from pbias. Project rows ``upset_recovery_nbias`` and ``upset_recovery_pbias`` (back within 2% within 20 us) and ``upset_cover_nbias`` and ``upset_cover_pbias`` (no time with a bias current 2% off while ``por`` is low, from 0.5 us after the hit). The crossing runs found ``por`` released 0.03 us early at ff, 70 C, 1.62 V, which a larger delay cap mended, and row ``upset_cover_pbias_low_supply`` holds that corner.
   * - V4
     - The trip point moves with supply as much as with temperature, 0.911 to 1.072 nA from 1.62 to 1.98 V at ss with low-resistance poly, because the core's mirrors are not cascoded.
     - Minor, no row fails
     - None for a row. The datasheet gives trip against supply and temperature at the typical part's code.
     - ``trip`` bench, which sweeps both supplies and both temperature ends at every corner, ``make crossings``, and ``make trip-sweep`` from 0 to 70 C at both supplies, recorded in ``doc/trip_sweep.rst``.
   * - V5
     - The whole-macro benches ran the typical trim code at every corner, so latency and background were judged at a threshold the part would not have.
     - Minor
     - None in the circuit. The crossing runs of frame and step use the code that the trim search finds at the same corner.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - V6
     - The trip bench runs ngspice outside the HSPICE mode that signoff sets, and its comment claimed four-digit agreement, which holds only at tt.
     - Minor
     - First kept with the measured difference stated: the same trip point and code at tt, 0.8% lower at ss_cold and 1.5% lower at ff_hot, where the code differed by one. The trip bench now runs in signoff's own mode on a one-pixel fixture (S2), and the release rows follow its codes (S1).
     - One trip run in each mode at tt, ss_cold and ff_hot, recorded in ``doc/design_notes.rst``. Every trip run in CI is now in signoff's mode.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, found one case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A start-up that kicks the core on a 10 us ramp but not on a 1 ms ramp, as a capacitively coupled one can, leaves every bias output at leakage after the slow ramp. If settled meant within 2% of the end of the run, that leakage would count as settled and ``startup_slow`` would pass.
     - Major
     - Already caught by the check against the design currents, which counts a current more than a factor of 2 away as never settled. A coupling-cap start-up planted in a copy read 120 us at tt and ss_cold, so ``startup_slow`` failed. The settle measure now also works against the live-state currents from an operating point at the same corner and supply, and powerup runs both ramps at every corner and ends with the lit spot read.
     - ``startup`` bench, rows ``startup`` and ``startup_slow``. ``powerup`` bench on 10 us and 1 ms ramps at every corner, rows ``powerup`` and ``powerup_read``.

Review of the landed macro
--------------------------

The macro with the drawn array was read again (netlists, layout script, model bench and RTL), with short runs on transistors with the array extracted, and the plan for its repairs was then worked through by cases. The cases below are those covered so far: W1, W2, W4, Q1 and Q4 by the release and power-up work, and W3, W5 and Q3 by the model and its records. Q2 concerns the faults once the bias generator is drawn and is taken up with that drawing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Continuous mode after a 10 us ramp, a 3 by 3 spot at 10 nA with one edge column at 2 nA. pd_ref relaxes from the boost with C n VT / I_ref after ``por`` falls, and the logic is already live, so at tt the first 5 captures report ``no_sun`` and the next 2 ``valid`` one half pixel short. The same follows ``trim_test``, which did not hold the logic clear at all.
     - Major
     - A release timer in the bias generator drives ``ready``, low while ``por`` or ``trim_test`` is high and for 17 to 25 us after both fall, and the logic's clear is ``rst_n`` and ``ready``. The datasheet gives the wait.
     - ``release`` bench at tt, ss_cold and ff_hot with a graded spot, captures every 0.5 us through both releases. Rows ``release_wrong_valid``, ``release_no_sun`` and ``release_held_flags`` at each corner, all 0. The logic bench checks the wait after ``por`` and after ``trim_test`` on the model.
   * - W2
     - On 5 and 10 ms ramps ``por`` falls at 1.17 to 1.42 V while the supply and the bias still rise, against a datasheet that promised ``por`` until the bias settles on any ramp. No bench showed it, because powerup held ``rst_n`` low until the ramp's end.
     - Minor, no false capture
     - None in the circuit (see Q1). The datasheet states the supply at which ``por`` falls at each corner and that the threshold then follows the supply.
     - ``startup`` at ``ramp_us`` = 5000 and 10000 at every corner, rows ``por_supply_slow`` (1.1 to 1.5 V) and ``por_bias_live_slow`` (bias within 2% of its live state at that supply). ``powerup`` on a 5 ms ramp with ``rst_n`` tied to the supply, row ``powerup_slow`` at tt, and ``make powerup-slow`` at every corner (``doc/powerup_slow.rst``).
   * - W4
     - The flow bounded ``por`` at 66 ns into the logic, and its max-slew report flagged the input buffer (1.5 ns limit) by 64.5 ns.
     - Minor
     - The logic's clear takes ``ready`` from its own minimum-length driver, and the constraints bound it at 0.6 ns above the measured 0.19 to 0.40 ns.
     - ``ready_edge`` bench at every corner on 10 us and 1 ms ramps, rows ``ready_edge_transitions``, ``ready_edge_output`` and ``ready_edge_reset``, and the flow's report.
   * - Q1
     - A ``por`` hold stretched to cover a 10 ms ramp keeps ``por`` high about 200 us after a fast ramp and runs past the fixed windows of the startup, edge, upset, dac, powerup and frame benches.
     - Critical
     - No stretched hold. Slow ramps are judged by the supply and the bias at the fall of ``por``. The benches that release the logic measure ``por`` and ``ready`` from their records, and the edge bench runs 150 us past the ramp, because ``ready`` comes after ``por``.
     - ``startup`` at 10 us, 1 ms, 5 ms and 10 ms ramps at every corner. ``upset``, ``dac`` and ``powerup`` still met at ss_cold. The frame's 100 us fallback operating point, forced at ss_cold, leaves ``ready`` high and reads the frame as Newton's operating point does.
   * - Q4
     - The whole-macro benches use code 14 everywhere, which gives 1.25 nA at ff_hot, so an edge fixed at 1.2 nA never trips there whatever the release does.
     - Major
     - The release bench runs each corner at its own production code and grades its edges against that corner's trip current (1.25 and 1.9 times).
     - ``release`` rows at each corner, with ``trim_code`` and ``trip_na`` set from the trip bench.
   * - W3
     - The model bench fitted the anode capacitance, the DAC unit and the buffer offset from a whole-macro charging run of spot 5 at 10 nA, the transient that it then compared, so about three quarters of the 5.24 us latency at tt agreed by construction. Off that point the model's 10.0 us at 5 nA stood against 8.89 us in an older integration record.
     - Major
     - Each parameter is fitted on its own block's run at the corner: the DAC and buffer at their operating point, the anode capacitance from one lit pixel of the extracted array with vth from a source, the comparator from anode ramps at 0.1 and 0.02 V/us, and the lines from their own run. The model is then compared at 10, 5 and 4 nA.
     - ``model`` bench at every corner, locked row ``model_agreement`` at 10 nA and project rows ``model_agreement_5na`` and ``model_agreement_4na``, at most 20%. Single runs on a clean clone of b0a2d73 read 0.11 to 3.42%.
   * - W5
     - ``signoff/pending`` held a row that called the label "met on the schematic" a tool fault, though signoff labels so any row whose bench holds a block with no layout, and the frame bench holds four. The integration record dated from trim code 13 and the schematic array, and the review table quoted a phase margin and trip spread that CI no longer gave.
     - Minor
     - The row is removed, and the README's results text says why every whole-macro row reads "on the schematic". ``make integration`` ran again on a clean clone of c54cab4. R5 and V1 quote the records and CI run they come from, and the README lists each record made with local changes or before the current design.
     - ``signoff/pending``, which CI prints, and the run line at the head of each record.
   * - Q3
     - A model comparison at 3 nA cannot run at ss_cold, where the spot needs about 16.9 us to reach vth and switch, and the frame ends 14.7 us after reset release.
     - Major
     - The model is compared at 5 and 4 nA, no dimmer. At ss_cold and 4 nA the lines rise 14.0 us after release, inside the frame's run.
     - ``model`` bench prints the model's and the frame's latency at each of the three lights at every corner.

Second review of the landed macro and of the cheaper sign-off
-------------------------------------------------------------

The macro at f2c3e0c was read and run again, and the plan to cut the sign-off's cost was then worked through by cases. W6 and W7 concern the macro, S1 to S5 the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W6
     - The offset row read a sigma of 3.68 mV at ss_cold in one CI run and 5.52 mV in a later one, with no change to the pixel. Only the bias generator had gained devices, which gave every later device a new fixed-seed draw, and 30 samples fix a sigma only to about 25%.
     - Minor
     - ``make offset-seeds`` runs the offset bench over 100 fixed seeds at each corner and records the sigma, its 95% interval and the estimate from the kit's matching constants. The CI row keeps its 30 seeds.
     - ``doc/offset_seeds.rst``, made on a clean clone of 41c1a1a: 4.911, 5.017 and 4.727 mV at tt, ss_cold and ff_hot, with 95% intervals of 4.31 to 5.71, 4.41 to 5.83 and 4.15 to 5.49 mV. The estimate from the pair and the mirror is 3.90 mV, 1.21 to 1.29 times below the measured sigmas.
   * - W7
     - The datasheet gave ``ready``'s wait as 17 to 25 us from the CI corners alone, while the release bench at the crossings ff_hot_low_supply and ss_low_passives saw 14.5 us.
     - Minor
     - ``make crossings`` runs the release bench once at each crossing, at the trim code and trip current that the trip bench finds there. The datasheet gives the wait over all of them.
     - ``doc/crossings.rst``, made on a clean clone of a304336: ``ready`` rises 14.44 to 28.74 us after ``por`` or ``trim_test`` falls over the six crossings, against 16.96 to 24.94 us at the CI corners. Every release row reads 0 at every crossing.
   * - S1
     - In signoff's simulator mode the trim search picks code 11 at ff_hot, not 10, so release rows graded against 1.189 nA would run one LSB below production against a current that no bench prints.
     - Major
     - The release rows take their trim code and trip current from the new trip bench at each corner's own supply and temperature: 14 and 1.059 nA at tt, 16 and 0.9605 nA at ss_cold (was 0.951 nA), 11 and 1.203 nA at ff_hot (was 10 and 1.189 nA). The release figures at both are in the design notes.
     - Release rows at tt, ss_cold and ff_hot at the new codes, all 0 in the CI run of e61585a.
   * - S2
     - A one-pixel trip fixture checked only at each corner's own point would miss the trip row's extremes, and a fixture with the schematic pixel differs from the drawn pixel, whose split fingers fall into other model bins.
     - Major
     - The fixture's pixel is cut at run time from the extracted array (pixel 0,0 with its junctions and capacitors). ``make trip-check`` compares the fixture with the 64-pixel array bench at all 12 points of the trip row and the 3 trim points, both in signoff's mode.
     - ``doc/trip_check.rst``, made on a clean clone of e19dfc1: 15 of 15 points agree, the largest difference +0.031% at ss_cold, 0 C, 1.62 V, with the same codes and iref_test currents. The schematic pixel reads 0.2% lower at tt.
   * - S3
     - Thinning the release captures drops captures that the rows judge, and a dense window placed at the expected rise of ``ready`` would miss a timer that releases at ``por``'s fall.
     - Major
     - Every capture stays, every 0.5 us. Each costs less: a square generator with the same 2 ns edges, which sets no tenfold step cut after its corners, no 5 fF load on capture, and ngspice's default truncation tolerance on the analog nodes. ``trim_test`` is placed from the measured fall of ``por`` and rise of ``ready``, no sooner than before, and the script looks for ``ready``'s release from ``por``'s rise on.
     - Release rows at three corners. ``tests/test_release.tcl`` judges a record released at ``por``'s fall and one released before it, with figures.
   * - S4
     - The named cuts reach about 100 CPU-minutes, not 90, before the drawn blocks add theirs.
     - Budget
     - Every part of the table was cut, with the map, powerup, step, offset and the faults as well as trip and release.
     - The README's CI time table from the CI run of e61585a under ``/usr/bin/time``: 799 s and 87 CPU-minutes on 8 cores, against 22 minutes and 100 CPU-minutes. A second run of the same design took 990 s and 104 CPU-minutes, so ``ci_time`` stays open. Trip, the faults and the map came in under their targets, and release (1081 against 800 run-seconds), powerup (587 against 450), step (440 against 400) and ready_edge (712 against 300) did not.
   * - S5
     - The trip seed record took its cells from the bench being replaced and would compare a fixture figure with array seeds.
     - Minor
     - ``tools/trip_seeds.tcl`` runs the 64-pixel array bench in signoff's mode and names the mode on its page.
     - ``make trip-seeds``, run with two seeds at ff_hot to show that it works. The whole record, about 12 CPU-hours, was not run, so ``doc/trip_seeds.rst`` still describes the bench of a1b81cf outside the mode.
   * - W8
     - Found after this review: ``ready`` can rise before pd_ref settles after a ``por`` that an upset raises at full supply, at fast corners.
     - Minor
     - None in the circuit; the documents limit the claim.
     - No bench or row.
