Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that gave them.

Pixel
-----

Offset too close to its target
   With 4 um2 input and mirror devices and pull-downs of L=0.5 the offset sigma was 5.38, 5.46 and 5.81 mV at tt, ss_cold and ff_hot (``offset``, 30 seeds), near the 6 mV target. The pair and mirror went to 6 um2, which gives 4.70, 4.80 and 4.52 mV and costs about 0.1 us of comparator delay.

Pull-downs loading the OTA output
   Pull-downs of L=0.5 slowed the OTA output by about 0.1 us. They are L=0.15 now, and seven idle ones leak 89 pA at ff and 70 C, far below the 0.3 uA pull-up.

Trip point taken at the OTA output
   The OTA output rises only to about 1.04 V at ff_hot, barely above vdd/2, so an offset taken where it crosses vdd/2 showed 32 mV of systematic offset. The ``offset`` bench takes the trip where row_n falls through vdd/2, which gives 1 to 2 mV.

Offset sweep slow in signoff's HSPICE mode
   Each DC point ran about 18 times slower under signoff's init, so a sample took 64 s. The bench finds vth with an operating point and then sweeps pd over 60 mV in 1 mV steps and 2 mV in 0.05 mV steps, about 12 s a sample.

   With the enlarged bias core and mismatch, a sample took up to 320 s, and the 90 samples held all eight cores for about 20 minutes of the CI run of 5119102. In the HSPICE mode a sweep point that Newton can't reach from the one before costs a whole operating point, and nearly every point of some samples also fell through to gmin stepping (204 times in 202 points, seed 2 at ss_cold, 95 s). Two parts of the bench set it off. A 1 Tohm resistor from pbias or nbias to ground brought that sample's sweep back to Newton, so the beta multiplier's loop is one. The idle receivers were the other: their lines had no pull-downs, so each pull-up sat at exactly zero drain-source voltage, and without them a sample that still failed every point ran in 4 s with the same offset to 0.1 uV. The bench now sets ``rshunt = 1e12`` (1 pS on every node, the size of the default gmin) and KLU, and each idle line carries the drains of its eight pixel pull-downs, as in the array. The shunt moved two samples' offsets by 7 uV, and 30 samples at ss_cold gave a sigma of 3.6778 mV against 3.6784 mV before, in 5 to 29 s each (``signoff sim signoff/gaspix.toml offset --corner ss_cold``). The sweeps now take 4 mV steps over 120 mV and 0.125 mV steps over 5 mV. The 10 us charging transient that printed the pixel's current and delays was left out, because no row, record or document reads them.

Bias generator and line receiver
--------------------------------

Start-up latch stuck at a few nA
   The first start-up latched itself off because pbias coupled down during the supply ramp, and the core then sat near 1 nA, growing too slowly to settle. The leaker that drives the kick transistor now stays armed while ``por`` is high, so a stalled core is kicked again.

Kick oscillation
   The kill transistor was too weak against the leaker, so the kick oscillated and the currents came out 40% high. At ff_hot a kick left partly on also disturbed the core when ``por`` fell. A longer leaker stack and a kill transistor of W=20 fixed both.

Wide devices do not scale in the binned models
   A pfet of W=6 L=4 gave 1.5 times the current of a W=1 device instead of 6 times, so mirrors built from wide devices or ``nf`` came out 40% high. Every mirror is now built from repeated unit devices.

Pclm failure at L=20
   A pfet of W=0.42 L=20 stops the ss models with a negative Pclm. The leakers use L=15.

Delay charger disturbing the core
   A ``por`` delay charger hung from pbias moved the core current by 5% when its drain saturated, and one gated from ``vbp_pixel`` ran through its delay while ``vbp_pixel`` recovered. The delay now discharges a cap hung from vdd with a 10 nA nbias unit.

Slow load nodes
   ``vbp_pixel`` and the DAC reference node slewed down from vdd at their bias current alone. The DAC node carries about 320 um2 of gate on 10 nA, so settling took 29 to 31 us. Small pull-downs now hold those nodes low during the kick.

``por`` released before the bias settles on a slow ramp
   On a 1 ms ramp ``por`` fell at vdd of about 1 V, 360 us before the bias had settled by the 2% rule (the DAC current was at 40% of its final value at tt). A supply-level threshold alone cannot fix this, because the bias outputs move about 18% a volt with vdd and only settle within 0.14 V of the final supply. A supply slew detector now holds ``por`` while vdd is still rising, with a level detector as a guard. ``por`` now falls 105 to 119 us after the bias settles on a 1 ms ramp (``startup``, ramp_us = 1000, every corner). The cost is a longer ``por`` after a fast ramp, 65 to 84 us.

Pull-up of the hold node three times too strong
   A pfet of W=0.42 L=8 gave 31 nA instead of about 5 nA, because narrow devices are strong in the binned models, so the slew detector never held. The pull-ups are unit W=1 L=4 devices on ``vbp_pixel``.

Hysteresis disturbing every bias output
   Switching the drain of nbias sinks with ``por`` kicked nbias by about 1 mV at release, which pushed ``settle_us`` to 1045 us at tt. The hysteresis now switches the comparator's pull-down at its source.

A bias that collapsed after ``por`` fell never restarted
   The leaker that drives the kick was gated by ``por``, so once ``por`` fell nothing could restart the core. A 1 pC hit (10 uA for 100 ns drawn from nbias at 150 us, 10 us ramp) pulled nbias to -0.28 V, and 145 us later the pixel tails carried 4.6 nA of 1.254 uA with ``por`` still low (``upset``, tt, first version of the bench). A 0.3 pC hit recovered on its own, but the pixel tails sat near 15% for about 10 us with ``por`` low. The leaker's gates now sit at vss, so the kick stays armed and only the core's own current through ``xkill`` holds it off. The leaker draws 144 nA at tt (87 to 216 nA from 1.6 to 2.0 V) through ``xkill`` in triode, which leaves the kick node near 11 mV. A kick also pulls ``kickb`` low, which asserts ``por`` again and restarts its delay. The leaker and the imbalance detector below add about 0.17 uA, which raises the power with spot 5 lit from 6.55 to 6.96 uW (``frame``, tt).

Buffered kick fired in a loop
   A first fix sensed the core with two 10 nA units against the leaker and buffered the kick to full swing. The leaker turned out to carry 144 nA, not a few nA, so two units could never hold it off. The kick fired every few microseconds with the bias 10 to 80 times high (``upset``, tt). The kick is the leaker against the W=20 L=0.5 ``xkill`` again, as at power-up.

Charge drawn from pbias missed by ``por``
   A 1 pC hit drawn from pbias surges every output up to 30 times for a few hundred nanoseconds, and the outputs stay more than 2% off for about 4.5 us (``upset``, tt). The core never collapses, so the kick never fires, and ``por`` stayed low. A branch imbalance detector now compares three stacked PMOS copies on pbias (about 22 nA) with four nbias units and pulls ``kickb`` low when the PMOS branch runs near 1.6 times the NMOS branch. A hit drawn from nbias trips it too.

Imbalance detector blind to a small surge at a crossing
   At ss and 0 C with low-resistance poly (1.62 V), a 0.3 pC hit drawn from pbias left ``por`` low while the outputs were more than 2% off for 4.5 us (``upset`` on the crossings configuration, ``ss_low_passives``). nbias followed the surge within 50 ns, so the nbias units surged along with the PMOS copies, and the detector node reached only 0.57 V for about 30 ns. A stronger W=2 L=0.5 output device did not help. The nbias units now see nbias through six res_high_po segments and a 100 fF cap, about 0.1 us, so they hold their old current through a surge. A 200 fF cap also worked but loaded nbias enough to stretch ``startup`` at ss_cold from 14.2 to 17.2 us. Over the nine corners of both configurations the PMOS copies carry 0.57 to 0.67 times the units' current at rest, so the detector trips near 1.6 times.

``por`` released before a surge had settled
   With the 50 fF delay cap ``por`` fell 5 us after a 1 pC hit on pbias, with the pixel tails still 3.7% high (``upset``, tt). The cap is now 98 fF, which holds ``por`` about 10 us after the last hold request. After a 10 us ramp ``por`` now falls 70 to 91 us after the ramp starts.

``por`` edge kicking the DAC reference sink
   ``por`` fell in about 4 ns, and the edge coupled through the DAC into ibias_dac. The 10 nA sink read 3.8% high for about 1 ns at each release, which counted as 0.8 ns (tt) and 1.7 ns (ff_hot) of bias out while ``por`` was low and stretched the recovery to 10.9 us (``upset``, pbias 1 pC). The output driver uses W=0.42 L=4 devices, so ``por``'s edges take about 66 ns and the step stays under 2%. The logic that takes ``por`` must accept a slow edge (a Schmitt input or a buffer in the standard-cell flow).

Start-up slowed by the enlarged core
   The first enlargement made each side of the PMOS pair 12 strings of 9 series units (27 times the W=4 L=4 area), each core diode unit a string of 3 by 3 units and the DAC sink 12 strings of 6 units. It cut the sigma of the DAC current to 1.83% (code 14, tt, 30 seeds), but the kick then pulled the large pbias gate far down, the pixel tails overshot to 31 uA and the core crept back over tens of microseconds, so ``startup`` read 36.7 us at tt, 38.8 us at ss_cold and 34.1 us at ff_hot. At tt, 10 us ramp, a pair of 8 strings of 6 units read 27.0 us, a pair of 4 strings of 3 units with the 3 by 3 diode read 19.8 us, and the large pair with single diode units and a smaller sink read 31.9 us. The pair is now 4 strings of 3 units a side (three times the old area, pbias within 1 mV of the W=4 L=4 pair at 100 nA), the core diode keeps its ten single units and the sink is 8 strings of 4 units. ``startup`` reads 16.94, 18.27 and 15.76 us at tt, ss_cold and ff_hot (against 13.2 to 13.6 before), ``startup_slow`` 0 us and ``por_margin`` 57.9 to 129.4 us (``signoff sim signoff/gaspix.toml startup --corner tt,ss_cold,ff_hot``, with the delay cap of the next entry). The upset runs recover in 7.9 to 9.6 us with nothing unguarded (``upset`` at tt, ss_cold and ff_hot), against 4.5 to 7.1 us before.

``por`` released before the slower recovery had settled
   With the enlarged core the outputs recover more slowly after a hit, and at ff_hot a 1 pC hit drawn from pbias left the pixel tails more than 2% off until 8.07 us after the hit while ``por`` fell at 7.98 us, so ``unguarded_us`` read 0.11 us (``upset``, ff_hot, outside the rows' corners). The delay cap is now 128 fF, which holds ``por`` about 13 us after the last hold request, and every upset run at tt, ss_cold and ff_hot reads 0 us unguarded. After a 10 us ramp ``por`` now falls 73.6 to 96.0 us after the ramp starts.

``por`` released early after a hit at the fast, hot, low-supply crossing
   At ff, 70 C and 1.62 V with low-capacitance passives, a 1 pC hit drawn from pbias left the pixel tails more than 2% off until 8.46 us after the hit, while ``por`` fell 8.43 us after it, so ``unguarded_us`` read 0.081 us (``upset`` on the crossings configuration, ``ff_hot_low_supply``, and ``signoff sim signoff/gaspix.toml upset --corner ff_hot --at vdd=1.62``). The imbalance detector fired at once; the delay after its last hold request was the short part, because the cap's swing to the Schmitt threshold shrinks with the supply and the MIM cap is at its low end. The delay cap is now 200 fF (10 by 10 um). ``por`` now falls 15.0 to 19.2 us after a hit at that corner, 24.1 to 28.5 us at tt and 33.0 to 34.4 us at ss_cold, and every upset run at tt, ss_cold and ff_hot at 1.62 V reads 0 us unguarded (``upset``, same commands). The recovery times do not change (8.1 to 9.7 us). After a 10 us ramp ``por`` falls up to 107.4 us after the ramp starts at ss_cold, and ``por_margin`` reads 77.7, 88.9 and 65.6 us at tt, ss_cold and ff_hot (``startup``). The powerup rows at ss_cold still read 0 false captures and an exact last capture on both ramps, and ``dac_settle`` reads 1.49 us there (``powerup``, ``dac``). The project row ``upset_cover_pbias_low_supply`` keeps the case at ff_hot with vdd = 1.62; it read 0.081 us with the 128 fF cap. ``make crossings`` ran again with the new cap and now reads 0 misses in 108 rows (doc/crossings.rst). It started at commit c36b32c. Its frame and step runs began after those two benches gained the 100 us fallback operating point described under the frame seeds below. None of its runs fell back to that operating point, so the change could not move their figures (a search of the runs' logs for ngspice's transient operating point note found none).

How the upset rows judge a hit
   The ``upset`` bench runs the startup fixture with its real loads, releases ``por`` after a 10 us ramp and draws 0.3 or 1 pC from nbias or from pbias at 150 us. Each hit is a current pulse with 10 ns edges behind 10 Gohm and 5 fF. ``benches/upset.tcl`` reads the four bias currents of the startup bench. ``recover_us`` is the time from the hit until every current stays within 2% of its value just before the hit, and a current that ends outside counts as the whole 60 us after the hit. ``unguarded_us`` is the time during which any current is more than 2% off while ``por`` is below half the supply, counted from 0.5 us after the hit. Because ``por`` holds the centroid logic clear, ``valid`` can only rise while ``por`` is low, so an unguarded time of 0 means that no capture can report ``valid`` while the bias is out. The 2% band is the settling band of the startup rows. The 0.5 us covers the detection, which takes 0.06 to 0.36 us. In 0.5 us pd_ref loses at most 5 mV even with no DAC current at all (1 nA of diode current from 100 fF), which moves the trip point by under 20%, inside the margin of the trip row. A whole-macro run with captures was not chosen, because it would judge one spot at a few capture times, while the current record covers every moment after the hit.

   .. list-table:: ``signoff sim signoff/gaspix.toml upset --corner tt,ss_cold,ff_hot``, final design
      :header-rows: 1

      * - Hit
        - recover_us tt
        - recover_us ss_cold
        - recover_us ff_hot
        - unguarded_us
        - por_rise_us
      * - 0.3 pC from nbias
        - 8.90
        - 9.34
        - 8.26
        - 0 at every corner
        - 0.14 to 0.37
      * - 1 pC from nbias
        - 8.95
        - 9.63
        - 8.26
        - 0 at every corner
        - 0.14 to 0.35
      * - 0.3 pC from pbias
        - 8.54
        - 9.05
        - 7.88
        - 0 at every corner
        - 0.10 to 0.14
      * - 1 pC from pbias
        - 8.86
        - 9.44
        - 8.18
        - 0 at every corner
        - 0.06 to 0.10

   The rows run at tt and ss_cold. On the four crossing corners that run the upset bench (ss_cold_high_supply, ff_hot_low_supply, ss_low_passives and ff_high_passives) the same runs recover in 7.24 to 11.24 us with nothing unguarded (page "Crossing corners", made before the release timer). Charge pushed into nbias or pbias is not run.

Logic released before the threshold had settled
   After ``por`` falls, pd_ref relaxes from the boost level with C n VT / I_ref, about 3 us at ss_cold, while ``por`` was all that held the logic clear. In continuous mode after a 10 us ramp, with a 3 by 3 spot at 10 nA and one edge column at 2 nA, the first 5 captures every 0.5 us from the fall of ``por`` reported ``no_sun`` with the sun in view, the next 2 reported ``valid`` one half pixel short, and the first exact capture came 4.1 us after the fall at tt (6, 3 and 5.1 us at ss_cold). The same followed the fall of ``trim_test``, and while ``trim_test`` was high the logic was not held clear at all. The bias generator now has a release timer and a ``ready`` output, and the logic's clear is ``rst_n`` and ``ready``. A cap hung from vdd is held at vdd while ``por`` or ``trim_test`` is high and is then drained by a 10 nA nbias unit, the same unit that sets I_ref through the DAC, so the wait follows the threshold's time constant. A Schmitt trigger and two minimum-length inverters drive ``ready``. In the startup fixture (code 13) pd_ref is within 1 mV of its final value 11.3, 12.7 and 13.9 us after ``por`` falls at ff_hot, tt and ss_cold. A 200 fF cap gave waits of 22.8, 28.5 and 33.8 us, and the cap is now 8.5 by 8.5 um, about 145 fF, for 16.9, 21.2 and 25.1 us, which is 1.5 times the 1 mV settling at ff_hot (``startup`` with pd_ref and ``ready`` saved, exploration decks not kept). The release bench showed that pd_ref does not settle monotonically. It falls from the boost level to 12 to 21 mV below its final value 4 to 6 us after the fall, then returns within 1 mV after 12 to 14 us, so a pixel at half the trip current reads lit in the dip. The wait covers the dip too, and the bench's spot is ringed by pixels at 0.7 times the trip current, which must read dark. Copies of the design with the cap cut to 5 by 5 and 6 by 6 um (waits of 6.8 and 9.1 us at ff_hot) also read 0 misses on the release bench (``release``, ff_hot, copies not kept), so the bench shows the release at the drawn wait, but not how short a wait would first fail. The wait keeps the margin of 1.5 times the 1 mV settling.

``por`` released on slow ramps while the supply still rises
   The slew detector holds ``por`` only while vdd rises faster than about 1 V/ms. On a 5 ms ramp the level detector released ``por`` at 3.65 ms (tt), 4.38 ms (ss_cold) and 2.96 ms (ff_hot), at 1.315, 1.419 and 1.171 V, and ``por_margin`` against the bias at the final supply read -1045, -338 and -1725 us (-2141 us on a 10 ms ramp at tt), while the datasheet promised that ``por`` stays high until the bias has settled on any ramp. A hold that grows to the end of a 10 ms ramp would keep ``por`` high about 200 us after a fast ramp and run past the fixed windows of the startup, upset, dac, powerup and frame benches, so the circuit is unchanged. The startup bench now solves the live state at the supply where ``por`` falls and prints that supply and the bias against it. The bias is within 0.2% of its live state there on 5 and 10 ms ramps at every corner, and the datasheet gives the supply at each corner and says that the threshold then follows the supply. The powerup bench on a 5 ms ramp with ``rst_n`` tied to the supply reads no false capture at tt, ss_cold or ff_hot, with the first exact capture 40 to 72 us after ``por`` falls (``make powerup-slow``). Rows ``por_supply_slow`` (1.1 to 1.5 V), ``por_bias_live_slow`` (at most 2%) and ``powerup_slow`` (tt) hold it. The upper limit keeps a part on a slowly rising 1.62 V supply from staying in reset.

Trim DAC and threshold buffer
-----------------------------

Trapezoidal ringing on the ammeters
   Integration ringing put spikes of 5 nA on the 0 V ammeters, which read as 7 LSB of DAC error and corrupted the end-of-run currents of the startup bench. The ``dac`` and ``startup`` benches use Gear integration.

DAC unit 20% high
   The output conductance of the NMOS divider in weak inversion adds about 9% at 0.85 V of extra drain voltage, even at L=10 to 20. The divider feeds 8 PMOS diode units instead of 7.

Phase margin of 55.5 degrees with every pixel lit
   The comparators add Miller load on vth when their outputs swing. The nulling resistor went from 1.0 to 1.5 Mohm, which gives 64 degrees with all 64 pixels at 10 nA.

Phase margin of 55.7 degrees with the lit array at the low supply
   The buffer bench held every pixel at 1 nA, where the margin was 66 to 68 degrees. With every pixel at 10 nA the switching comparators add Miller load on vth, and at ff, 70 C and 1.62 V the margin fell to 55.7 degrees (65.9 at threshold). A 0.65 pF compensation cap gave 65.3 degrees but cut the unity-gain frequency to 107 kHz. The second stage now runs at 400 nA from two driver units and four load units, which moves its output pole up and gave 67.6 degrees lit and 73.6 at threshold at 147 kHz for 0.36 uW more (``buffer``, ff_hot at vdd = 1.62, at that time). Later changes to the bias generator leave 64.64 degrees lit at that corner (row ``phase_margin_low_supply``, CI run of 174de44). The bench now prints the margin at both loads, and the project row ``phase_margin_low_supply`` holds 60 degrees there. Over tt, ss_cold and ff_hot the lit margin is 69.1 to 71.3 degrees.

R-2R DAC ratio error
   A PMOS R-2R ladder settles fast, but in these models each stage split 1.8 to 1.86 to 1 instead of 2, giving 3.9 to 4.3 LSB of ``dac_error``. It was reverted to the unit-mirror DAC.

DAC too slow from a cold power-up
   The unit-gate node drove 71 units of 20 um2 (about 12 pF while off) from about 156 pA, so it slewed for milliseconds with a time constant near 1 ms. In a power-up run at ss_cold the DAC gave 0.175 nA for 0.98 nA 10 us after ``por`` fell. The benches that start from an operating point never saw it. The units now run at the reference density of 1.25 nA, a follower drives their gate bus from the reference diode, and the summed current is divided by 62 after steering. The DAC current is within 2% 4.8 to 6.7 us after ``por`` falls (``dac``, every corner). The follower's offset, about 5 mV, is global and the trim takes it out, but it drifts about 3 mV to either end of the temperature range. The block now draws about 0.25 uA against the plan's 0.1 uA.

Replica loop oscillating
   The first cold-start fix used replica units whose drain drove a follower on the unit gate. The drain swung to the rails and could only return on 156 pA, so the loop relaxed and oscillated. It was replaced by the follower above.

Boost switching kicking ibias_dac
   The W=60 L=2 boost switching off pushed ibias_dac up by about 8 mV, 25% of the current, for over 10 us. Short W=4 L=0.5 devices on ibias_dac fixed most of it. With the real DAC as the startup bench's load, ``por`` release still kicked the 10 nA reference current 13% for about 30 ns, because the fast edge jumped the drains of the feed and boost mirrors by 0.88 V through their gate overlap. The bias then counted as settled only at ``por`` release, and ``startup`` read 74.9 us at tt. A 200 fF decoupling cap on ibias_dac did nothing, because the ammeter sees the bias-side charging current. The por-gated pull-ups became 30 nA current sources with 50 fF ramp caps, so those nodes rise over about 3 us. ``startup`` now reads 13.4 us at every corner, and the remaining 1.7% step at ff_hot comes from the bias generator's own ``por`` edge.

Uncascoded divider copy
   The 1:62 divider's copy sat 0.7 V above its diodes, giving 0.95 LSB of ``dac_error``. Cascodes on both sides bring it to 0.35 LSB.

Follower tail in triode
   With a regular-threshold input pair the short follower tail left saturation, its gm collapsed and the bus took about 15 us. The pair is low-threshold now. A long W=120 tail slowed ibias_dac itself, so the tail is W=8 L=0.5.

Sum node slewing after the kick
   The divider and output mirror slewed for about 15 us on the DAC current after the bias kick. A feed of about 100 nA onto the sum node while ``por`` is high fixed it.

Centroid logic
--------------

False full-array spot at the end of the supply ramp
   With the logic released from reset at the end of the 10 us ramp, the first capture returned codes 7 and 7 with ``valid`` high (``powerup``, ss_cold). The bias and with it the boost were not up yet, so pd_ref still sat below the anodes and every comparator fired. The boost alone can't cover this window, because it comes up with the same bias as the comparators. ``por`` now also holds the centroid logic clear, so a capture before the bias has settled reports neither ``valid`` nor ``no_sun``.

Trim range used up under mismatch
   Over 30 mismatch seeds the trim search chose codes 2 to 31 at ss_cold and 0 to 24 at ff_hot (``make trip-seeds`` at commit 52ad4eb), and at the passive crossings it chose code 4 (ss_low_passives) and 22 (ff_high_passives) without mismatch, so parts at the crossings could not be trimmed. To split the spread, one ngspice process a seed solved the operating point of the bias generator and the DAC at code 13, tt, 27 C, with ``trim_test`` high (30 seeds, exploration decks not kept). The old DAC's gain from ibias_dac to iref_test had a sigma of 12.2% with an ideal 10 nA feed. Its low-Vt follower pair (20 um2 at 10.9 mV um), its output mirror (4 um2) and its divider copy (8 um2) set that gain, and the weak-inversion units turn each millivolt of offset into about 3% of current. The bias generator's ibias_dac had a sigma of 9.5% by itself.

Trim range budget
   Codes 2 to 29 give 34 to 61 units, a current ratio of 1.79. At 27 C and 1.8 V the bias generator's DAC reference at ss_low_passives is 1.59 times that at ff_high_passives, a ratio that comes from the poly resistor, and the DAC's gain differs by under 1% between the two, so the crossings use about 1.61 of the 1.79 (``dac`` bench through the crossing configuration, first DAC rebuild). Centred, that leaves about 5% on either side for mismatch and for half a step of quantisation. Thirty seeds reach about 2.1 sigma on either side, so the total sigma of the DAC's output current must stay near 2.3% for every code to stay within 2 to 29. Before this design the DAC current had a sigma of 10.2% (code 14, tt, 30 seeds), 9.5% of it from ibias_dac (see the spread by device below), and over 30 seeds (``make trip-seeds`` at commit 43d4cfb) the code reached 0 to 11 at ss_low_passives and 15 to 31 at ff_high_passives.

   This is the second attempt at the range, after the DAC rebuild. The DAC sink is now 8 strings of 4 series units at 20 nA into 63 reference units, each side of the core pair 4 strings of 3 series units, and the split 4 output devices of 64. The sigma of the DAC current is 3.20% (core current 2.74%, DAC sink against the core diode 1.31%, DAC gain 1.54%; code 14, tt, 30 seeds), above the 2.3% aim, because a larger pair slowed the start-up past its row (see the bias generator's entries). The nominal codes stay at 14 (tt), 16 (ss_cold), 10 (ff_hot), 4 (ss_low_passives) and 25 (ff_high_passives) with 63 reference units (``trip``). Over 30 seeds (``make trip-seeds`` at commit a1b81cf with these notes edited, before the delay cap of ``por`` grew to 128 fF and later to 200 fF, which no DC solution of the trip bench sees) the code reaches 14 to 20 at ss_cold, 8 to 13 at ff_hot, 2 to 6 at ss_low_passives and 22 to 29 at ff_high_passives, so every code lies within 2 to 29, with the lowest and the highest seed on the limits. The array-mean trip point spans 0.889 to 1.333 nA, and the mean plus and minus 3 sigma 0.829 to 1.376 nA. A part beyond 2.1 sigma at a crossing may still trim to code 1 or 30, which the sweep's 30 seeds can't show.

DAC rebuilt without follower and divider
   The units are now W=1 L=4, and 29 of them form the reference diode on ibias_dac, which is also the gate bus of the 63 switched units, so no buffer offset enters the gain. The summed current (about 14 nA at code 14) flows into 16 high-Vt W=3 L=20 devices with their gates at vss and their bulks at vdd, and one of them feeds the output. The sum node carries no gate capacitance and settles on the whole sum current, so the split can be large (60 um2 a device) without slowing the output. The step is (10 nA / 29) / 16, about 21.7 pA at tt, and at code 0 it is 3.11% of the current at every corner (``dac``), inside the 3.2% limit. ``dac_error`` is 0.18 to 0.19 LSB and ``dac_settle`` 0.9 to 1.5 us (``dac``, every corner), against 0.31 to 0.35 LSB and 4.8 to 6.7 us before. The array-mean trip point now spans 0.9455 to 1.192 nA over every corner, supply and temperature (``trip``), against 0.8945 to 1.257 nA before. The boost now flows all the time, so the block draws its 80 to 217 nA even after ``por`` falls.

Trim range centred on the crossings
   The first split, 32 reference units and 16 split devices, trimmed to code 18.6 at tt and 7.4 and 31.4 at the passive crossings (``dac`` bench at 27 C and 1.8 V, codes read off the linear fit), off the top of the range. With 29 reference units the crossings sit at 3.7 and 25.4 and tt at 13.9. The ratio steps of the two counts (about 3%) leave the low side with 4.9% of margin and the high side with 6.3%. The trim search now picks code 14 at tt, 16 at ss_cold and 10 at ff_hot (``trip``), and the frame and step benches run at code 14. The powerup bench still sets code 13, one step low, which only makes pd_ref settle nearer its start.

Switch wells forward-biased by the sum node
   With the steering switches' wells on their cell nodes, the split held the sum near 1.1 V above a dumped cell at about 0.4 V, so the off switch's drain junction was forward-biased into the cell. Code 0 gave 0.41 nA for 0.94 nA and ``dac_error`` was 20.9 LSB at ff_hot and 1.7 LSB at tt. Every switch well is now at vdd.

Boost switched on the gate bus
   The first rebuild switched the boost mirror, ten W=4 L=0.5 copies on ibias_dac, and pulled boost_b up with copies on the same bus. Turning the boost off kicked ibias_dac by 3 mV, which recovered on 10 nA over about 15 us, and ``dac_settle`` read 17.7 to 23.5 us (``dac``, every corner). The boost now flows all the time and is steered to pd_ref or to a diode-connected NMOS that holds boost_source near the level it has on pd_ref, and boost_b is pulled up by a stack of four W=0.42 L=15 devices with their gates at vss. Thirteen copies give 80 to 217 nA of boost (ss_cold to ff_hot).

Boost steering broke before it made
   With the dump switch driven from boost_b through an inverter, the pd_ref switch let go as boost_b rose while the dump was still off, so boost_source jumped from 1.1 to 1.62 V and ibias_dac's current rose 2.4% for 0.25 us at ``por`` release. ``startup`` then counted the bias as settled only at ``por`` release (75.2 us at tt, ``por_margin`` -0.28 us). The dump is now driven from ``por`` and ``trim_test`` through a NOR, so it takes the boost at once and boost_b lets go of pd_ref afterwards.

Dump edge spiking ibias_dac
   The NOR's fast edge on the dump gate put a 5 ns spike of -4% on ibias_dac's current at ss_cold (``startup`` 84.1 us). The inverter that drives the dump has a W=0.42 L=8 pull-down, so the dump turns on over tens of nanoseconds. ``startup`` reads 13.2 to 13.6 us and ``por_margin`` 52.0 to 119.4 us (``startup``, every corner), as before the rebuild.

Split too low for its output device
   With the split grown to 128 devices and 8 of them on the output, each device carried about 0.13 nA and the sum node sat lower, so the output device's drain voltage weighed more at code 0. ``dac_error`` read 0.84, 0.76 and 0.96 LSB at tt, ss_cold and ff_hot (``dac``), against 0.18 to 0.19 before. With 64 devices and 4 on the output it reads 0.47, 0.43 and 0.51 LSB, and ``dac_settle`` 1.10, 1.49 and 0.87 us.

Spread of the DAC current by device
   The spread was split with one ngspice process a seed, solving the operating point of the bias generator and the DAC (code 14, ``trim_test`` high, tt, 27 C, 1.8 V, 30 seeds, exploration decks not kept). A group's own mismatch was switched off by giving its instances a huge ``mult``, which in the kit's models enters only the mismatch term. The sigmas, in percent:

   .. list-table::
      :header-rows: 1

      * - Quantity
        - Before
        - Before, group without mismatch
        - Final design
      * - core current
        - 5.43
        - 0.82 without the PMOS pair, 5.23 without the core diode and the wide device
        - 2.74
      * - DAC sink against the core diode
        - 6.42
        - 1.88 without the sink, 5.80 without the core diode
        - 1.31
      * - ibias_dac
        - 9.52
        - 6.08 without the sink, 6.90 without the pair
        - 3.21
      * - DAC gain, iref_test over ibias_dac
        - 1.74
        - 1.39 without the split
        - 1.54
      * - iref_test
        - 10.20
        - 7.84 without the pair, 6.37 without the sink
        - 3.20

   The PMOS pair carried 5.3% through the core current and the single-unit DAC sink 6.1%, and the core diode about 2% through the mirror. The core diode and the wide device move the core current by under 1.5%. In the DAC the 63 switched units and the reference diode carry about 1.4% and the split about 1%. The final design has the pair of 4 strings of 3 units, the sink of 8 strings of 4 units at 20 nA, 63 reference units and a split of 4 output devices of 64.

``por``'s slow edge into the logic's clear
   ``por`` falls in 6 to 12 ns on purpose, so that its edge does not kick the DAC, and the flow's constraints bounded it at 66 ns. The max-slew report then flagged the input buffer on ``por`` (1.5 ns limit) by 64.5 ns. The logic now takes ``ready`` instead, whose own driver gives a 10 to 90% rise of 0.19 to 0.40 ns at the logic's input (``ready_edge``, 10 us and 1 ms ramps, every corner). The constraints bound ``ready`` at 0.6 ns, and the report shows no slew, capacitance or fanout violation (flow bench in the CI run of commit 174de44, with setup slack 1.358 and 1.799 ns and hold slack 0.817 and 0.217 ns at the slow and fast corners). ``por`` drives no logic.

Logic bench blind to a release that ignored ``trim_test``
   The first logic bench with the release held ``trim_test`` high for 17 us, shorter than the wait, so a model whose ``ready`` ignored ``trim_test`` still passed. It now holds ``trim_test`` 32 us. A model with no wait fails 26 checks and one whose ``ready`` ignores ``trim_test`` fails 2 (``make logic`` on copies of the model, not kept). Icarus rejects automatic variables inside ``fork``, so the model's wait runs in an automatic task.

Pixel array layout
------------------

Dummies counted as devices by LVS
   The first layout shorted each dummy's drain to its source and tied its gate to the guard ring, which is vss at the mirror and tail at the pair. LVS counted them (448 nfets in the layout against 320 in the schematic), because it drops a dummy only when gate, drain and source are on one net. The pair's dummies now take their gates from the mirror drain they already share. A mirror dummy beside the out drain would have gate, drain and source on out, and one W=0.75 L=4 device shorted like that adds 5 to 6 fF (an AC run at tt), which would double the OTA output's capacitance. Each mirror row is therefore split into two islands with the dummies at their source ends, all on vss, and the drains of the two islands face each other in the middle, where the rows cross over.

Gate contacts as wide as the gate
   ``polycov 50`` narrows the poly contact, but the kit's procedure sizes the metal1 above it from ``viagate``, so the pads still spanned the whole gate and left no room for the diffusion straps between them (265 metal1 spacing errors in one pixel, Magic's full rules). The devices are drawn with ``viagate 50`` as well.

Small metal1 and tap shapes
   The unused gate contacts of the minimum-length pull-downs had 0.067 um2 of metal1 against the 0.083 um2 minimum, and a tap of one substrate contact was under the 0.070 um2 p-tap minimum. Both are drawn larger.

Notch between a via and a dummy strap
   A via1 landing on the pair's outer drain and the strap that shorts the dummy beside it left a 0.125 um notch in metal1. The strap is now 0.2 um above the diffusion's centre.

Fingers fall into other bins of the models
   The pair's W=3 devices are drawn as two W=1.5 fingers and the mirror's W=1.5 devices as two W=0.75 fingers, and the binned models do not treat them as the same width. At Vsg = 0.75 V two W=1.5 L=2 pfet fingers carry 2.69 nA against 1.67 nA in one W=3 device, and two W=0.75 L=4 nfet fingers carry 0.84 times the current of one W=1.5 device at Vgs = 0.4 V (DC sweeps at tt). Both sides of the pair and of the mirror change alike, so no systematic offset follows, and LVS merges the fingers. The ``offset`` bench still runs the schematic pixel with single devices.

Magic script placing nothing
   ``box position`` left the box in the cell that was loaded before, so ``getcell`` placed no device in the pixel, and a ``.mag`` file left by the last run was read back, so every pixel landed on a copy of itself. The script sets the box with ``box values`` and deletes its old cells before it draws.

Benches and measurements
------------------------

A wrong operating point counted as settled
   With the start-up transistor's gate wired to vss (the planted ``dead_startup`` fault), the bias came up in a wrong state, with 153 uA in the pixel tails for 1.28 uA, and that state settled too, so ``startup`` passed. The settle measure now checks every final current against its design value in ``benches/startup_nominal.txt``. A current that ends more than a factor of 2 away counts as never settled, and the settle time is then the whole record. A first version refused to print any figure instead, which signoff counts as a run with no value rather than a failed row.

Start-up blind to a slow ramp
   A start-up that kicks on a 10 us ramp but not on a 1 ms ramp leaves every output at leakage after the slow ramp, and a settle band taken from the end of the run would call that settled. A throw-away patch replaced the leaker with a 3.2 pF coupling cap from vdd and a stacked NMOS sink. It settled in 14.6 us on a 10 us ramp, and on a 1 ms ramp left ibias_dac at 6.7 pA (tt) and 4.0 pA (ss_cold), while the core started from leakage at ff_hot. ``startup_slow`` read 120 us, the whole record, at tt and ss_cold, because the check of the final currents against their design values already counted it as never settled. That check allowed a factor of 2, so a bias stuck at 60% of its value would still have passed. The startup bench now solves the live state first, with an operating point at the same corner and final supply guided by ``.nodeset`` on nbias and pbias. The settle time is taken against those currents, a current that ends more than 2% away counts as never settled, and a live state more than a factor of 2 from the design values fails the run. The live state agrees with the end of the 10 us ramp run to nine digits at tt. With the patch, ``startup_slow`` still reads 120 us at tt and ss_cold. The powerup bench also runs both ramps at every corner and prints ``end_miss``, which is 0 only when its last capture, 145 us after the ramp ends, reports ``valid`` with the lit spot's exact codes. A 1 ms ramp starts the captures one period before the ramp ends, because the logic is held in reset until then, and lets the step grow to 1 us. The six powerup runs take 44 to 66 s each (``signoff sim signoff/gaspix.toml powerup --corner tt,ss_cold,ff_hot --at ramp_us=10,1000``), and every one reads 0 false captures and an exact last capture.

Latency rows not measured
   The latency rows name ``pixel_array``, and signoff would not measure them while ``pixel_array`` was only included by the benches. It is now a listed cell of the configuration.

Background lines counted as 0 when nothing could be read
   With the hit lines missing from the saved vectors, the background count kept its initial 0 and printed a passing figure. Each line's peak is now preset below ground, unread lines are counted, and no figure is printed unless every line was read. The readout and latency measures work the same way (``tests/test_readout.tcl``, case missing lines).

Trip sweep broken by interleaved notes
   ngspice writes its notes to standard error, which broke the long lines of sweep data when both streams went to one log. The data now go to ``wrdata`` tables read by ``measure::read_table``.

Trip bench at five CPU-minutes a run
   Every point of the trim search and the photocurrent sweep used ``alterparam`` and ``reset`` and then a cold operating point. The trim code is now a voltage that a DC sweep steps through the 32 codes, and one light source is mirrored into every photodiode so one DC sweep moves all 64 photocurrents. signoff's init runs ngspice in its HSPICE mode, under which almost every sweep point fell back to gmin stepping (35 of 41 points, 76 s against 21 s). The trip decks run with the same init less that mode. A trip run took about 80 CPU-seconds then and takes about 35 with the rebuilt DAC.

Trip bench outside the HSPICE mode
   The trip decks run without signoff's HSPICE mode for speed, and the mode moves the ss and ff models. One trip run at each corner's own supply and temperature, without and with the mode (the mode run used a copy of the bench that keeps the init's ngbehavior line), gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Trip point, nA
        - Difference
        - CPU-seconds
      * - tt, 27 C, 1.8 V
        - 14 and 14
        - 1.059 and 1.059
        - 0.0%
        - 35 and 312
      * - ss_cold, 0 C, 1.62 V
        - 16 and 16
        - 0.9461 and 0.954
        - -0.8%
        - 33 and 277
      * - ff_hot, 70 C, 1.98 V
        - 10 and 11
        - 1.184 and 1.202
        - -1.5%
        - 32 and 181

   The iref_test currents of the trim search differ by about 0.9% at ss_cold and ff_hot, which moves ff_hot's code by one. The mode would cost 15 trip runs of about 4 to 5 CPU-minutes in every sign-off and make the 120 runs of ``make trip-seeds`` take about 8 CPU-hours, so the bench keeps the speed-up. Its figures at ss and ff corners read up to 1.5% low against the mode, far inside the trip row's 0.6 to 1.6 nA.

Trip bench blind to the drawn array
   With the array drawn, the whole-macro benches simulate its extracted netlist, which flattens each pixel's ``out`` into the net ``x_r0_c0_out`` and so on, and the trip sweep stopped with no such vector ``xtop.xarray.x_r0_c0.out`` (``make trip-seeds``, ss_cold). The trip bench now reads the netlist and names the outputs in whichever form it holds, and it stops when it finds neither.

Comparator output is not full swing
   The pixel's OTA output rises only to about 0.95 V, near its tail node, so a crossing of vdd/2 was never found at 1.98 V. Each pixel's trip point is now where its output crosses the middle of its own swing over the sweep, which must be at least vdd/4.

Temperature set before a reset is lost
   ``set temp`` given before ``reset`` was undone by the reset. The trim deck now puts ``.temp 27`` and ``.param vdd = 1.8`` after the corner header, which override it.

Logic released from reset at 0.16 V supply
   The first powerup bench released ``rst_n`` 1 us into the 10 us ramp, and the capture at 5 us, with vdd near 0.8 V, returned valid with wrong codes (ss_cold). The RTL's bridges switch at half the final supply, so they can't show logic below its operating range. ``rst_n`` is now released at the ramp end, as a supply supervisor would. The capture at 5 us stays in the bench.

Frame run voided when no spot line asserts
   At 2 nA no spot line asserts before the end of the frame, so the latency measure found nothing and signoff voided the whole run, codes included (``make integration``, tt). The frame bench lists ``t_line`` in ``may_fail``. Such a line keeps its preset of 1 s and reads as a huge latency, while the codes still report the miss.

Whole-macro transients slowed by the print step
   ngspice caps its internal step at the print step when no maximum is given, so the 5 ns step of frame and step and the 10 ns step of powerup forced thousands of points. Powerup at ss_cold took 243 CPU-seconds, over the 4 core-minute budget. Print steps of 20 ns (frame, step) and 50 ns (powerup) bring frame at tt from 42 to 28 CPU-seconds and powerup at ss_cold to 103. Latency moved by 0.1% and the powerup captures did not change.

Frame seeds could report the nominal run
   ``make frame-seeds`` copies the nominal run's folder for each seed and so also copied its ``run.log``. A seed whose ngspice never ran would then have reported the nominal codes and latency as its own. Each seed's folder now loses that log before the run, so a seed that never ran has no figures and is listed as a failed run. The record at the final design was made with the fixed tool.

A mismatch seed started its frame with ``por`` high
   In ``make frame-seeds`` at ss_cold, seed 3 gave no line and no valid at spot 5 and at spot 10, with 3.8 uW against 4.6 to 5.5 uW for the other seeds. With mismatch the operating point failed Newton, gmin and source stepping, and ngspice fell back to its transient operating point, which starts from zero charge and runs 10 us by default. The power-on delay cap hangs from vdd, so it starts full, and 10 nA drains its 200 fF in about 32 us. The frame began with the delay node at 1.26 V, ``por`` high and the logic held clear, and it fell only about 37 mV a microsecond (probes of the bias generator in a 1 us copy of the seed's deck). The bias itself was at its operating point. With the 128 fF cap the same fallback would have ended near the Schmitt threshold. The frame and step benches now set that fallback to 100 us, and the copy of seed 3 then starts with ``por`` and the delay node at 0 V. The nominal decks solve by Newton and never reach the fallback: ``frame`` at tt, spot 5, reads the same 6/8, 5.244 us and 7.23 uW. Seeds whose fallback repeated itself also ran slowly, because each pass of the analog and event solutions repeated the whole fallback. Seed 3 at spot 5 had made eight passes in 38 minutes when the run was stopped. In the record now in doc/frame_seeds.rst, 8 of the 20 runs at ss_cold took the fallback, each only once, and all 40 frames were exact, with latency 6.11 to 6.36 us at ss_cold and 3.87 to 4.04 us at ff_hot.

Map sweep slow at ss_cold
   The map bench's DC sweep moves the light from one pixel to the next in one step, which carries a Schmitt receiver across its hysteresis, so every point falls back to gmin stepping. One run takes about 2.5 CPU-minutes at tt and 8 at ss_cold on the extracted array (``map``, one thread). A four times finer sweep still needed gmin stepping at most points, ``itl2 = 300`` still needed it at every point (298 s at ss_cold, on a loaded machine), and fixed gmin steps fell through to source stepping. The bench is unchanged, and it sets the pixel array's share of the CI time.

   In the CI run of 5119102 the run at ss_cold took about 13 minutes and the planted missing via's about 16. With ``rshunt = 1e12``, as in the offset bench, the run at tt needed gmin stepping once and took 57 s against 8.3 minutes, and every receiver output agreed with the old run's to 69 nV. At ff_hot and ss_cold 33 and 51 of the 64 points still needed it (274 s and about 590 s), because there the Schmitt receivers' jump is what Newton can't follow. KLU factors each of those steps faster, and the three corners took 88 to 196 s in one ``make signoff`` of the work tree with these changes.

Centroid testbench judged by its last line
   The first CI run failed because the Makefile read the testbench's last line, which is the simulator's ``$finish`` note, not the count. The Makefile now looks for the ``N passed, 0 failed`` line.

Trip runs killed for memory while the sweeps shared the machine
   The first ``.ci/run`` at commit 9adbe9a ran while ``make crossings`` and ``make frame-seeds`` were running, four jobs each. Six of the twelve trip runs at tt were killed by the kernel's out-of-memory killer, and ``signoff/gaspix.toml`` ended in an error. An ngspice run of the whole macro on the extracted array holds about 1.75 GB, so the 24 GB machine holds about twelve of them at once, and it had nineteen. No figure was wrong, because the killed runs gave no value. CI was run again on a fresh clone with nothing else running. The sweeps and CI must not share the machine.

Model read no light at 0 C
   The first cut of ``model/gaspix_model.sv`` set the diode law in an ``always @*`` block. A testbench at 0 C assigns 0.0 to ``temperature``, which is already its value, so the block never ran, the saturation current stayed 0 and every anode and vth read NaN. The frame at spot 5 gave no line and ``no_sun``. The law is now worked out at each time step, and the same frame reads codes 6 and 8 at 0, 27 and 70 C (vth 0.4315, 0.3561 and 0.2348 V, as the photodiode bench model's table gives).

Logic bench expected settled lines after ``por``
   The first ``benches/logic_tb.sv`` expected the spot's full codes at the first capture after ``por`` was raised and dropped again. Under ``por`` the boost lifts pd_ref to Voc(100 nA), so after release the dimmer pixels of the graded spot are still below vth, and the model (stepped at 25 ns) read codes 8 and 10 from the brightest pixel alone. The logic was right and the bench was wrong. That check now compares the codes with the lines sampled at the rising edge and requires them to lie inside the spot.

Sun-angle page committed without its tables
   Commit 4e00fb7 recorded ``doc/sun_sweep.rst`` from a clone whose ``tools/sun_sweep.tcl`` already called a table helper that ``tools/record.tcl`` did not yet hold. The generator stopped after the image line, and the page it had written line by line was committed cut short. The helper was committed with its callers, and the three record generators now write their page in ``build/`` and move it into ``doc/`` only when it is whole. The page was recorded again from a clean clone.

``por`` edge quoted as 66 ns
   The note on the DAC's kick gave ``por``'s edges as about 66 ns, and the flow's SDC took that figure, so its max-slew check flagged the input buffer on ``por`` (sky130_fd_sc_hd__clkdlybuf4s15_1, 1.5 ns limit) by 64.5 ns. The ``por_edge`` bench drives the routed reset tree from the bias generator with its real loads and finds the release falling in 8.0 ns at tt, 12.3 ns at ss_cold and 6.2 ns at ff_hot at the port, with one clean transition for each edge on every net of the tree. The buffer's output falls in 0.09 to 0.14 ns and the flip-flops' reset pins rise in at most 0.87 ns. The SDC keeps 66 ns as a bound, and the max-slew report on that buffer stays.

``por`` edge bench stepped over the edges
   The first ``por_edge`` runs at ngspice's default tolerances took one step of about 9 ns across the por cell's whole output edge, and after a 1 ms ramp one 18 ns step crossed the start of the release, so the transition times were not measured. The bench now runs at ``reltol=1e-4 trtol=1``, paces the steps after the ramp with a sine into its own 1 pF capacitor that is not connected to the circuit, and fails if any step crosses more than half of an edge it measures.

Corner table could not read the offset row
   ``tools/corner_table.tcl`` split ``values.csv`` on every comma, and the sign-off quotes the offset row's place ("ss_cold, sigma of 30 samples"), so the first run on the CI values of 5119102 stopped on that line. The reader now takes a quoted field whole, and a test feeds it a quoted comma and an unclosed quote.

Sign-off over its 30-minute aim
   The CI run of 5119102 took 5139 s for ``make check`` and 403 CPU-minutes, against 30 minutes on 8 cores and 120 CPU-minutes. The offset and map sweeps (above) took most of it, and the whole-macro runs the rest. These changes bring it inside:

   - The macro's operating point converged by gmin stepping after Newton's 100 iterations, 877 iterations and 8.8 s in a step run at tt. Given 500, Newton reaches it in 259 iterations and 3.4 s, and every node agreed to nanovolts except one node inside the off stack of ``por``'s Schmitt trigger (0.9 mV). ``signoff/gaspix.toml`` sets ``itl1 = 500`` for every run.
   - KLU factors the macro's 9,000 equations about four times faster than Sparse. In a powerup run at tt the factor time fell from 45.7 to 11.0 s and the run from 127 to 82 s. The frame, step, powerup, startup, map, offset and trip decks set it. It is not set for the whole configuration, because it made the ``por_edge`` bench's gear transient at ``reltol = 1e-4`` about six times slower (403 to 449 s a run against 60 to 73 s).
   - The step bench lets its step grow to 100 ns between edges, which cut a run at tt, spot 5, from 1199 to 344 time points and from 41 to 24 s with the same codes and background count. The powerup bench's step on a fast ramp may now reach 200 ns, which cut its 10 us ramp at tt from 213 to 133 s with the same 12 exact captures, no false capture and ``por`` falling at 94.77 us against 94.70 us.
   - The trip sweep now spans 0.4 to 2.4 nA in 81 points instead of 0.2 to 3.2 nA in 121, still beyond the trip row's limits on both sides. At tt, 0 C and 1.62 V it reads 0.9611 nA against 0.9613 nA. The trim search still steps all 32 codes and takes about half of each trip run.
   - With the start-up dead (the planted fault), the startup run at ff_hot crawls through leakage for its whole record, 338 s with Sparse and 274 s with KLU. It sets the time of the faults check.

   One ``make signoff`` of the work tree with these changes took 1297 s and 95 CPU-minutes (``signoff/gaspix.toml`` 614 s for its rows and 252 s for its faults, ``signoff/pixel_array.toml`` 202 s and 227 s), and every row read as in the CI run of 5119102 within 0.3%. The CI run on a clean clone of 43303d5 took 1211 s and 84 CPU-minutes for ``make check``, with both configurations ending SIGNOFF PASS, and the README gives where its time goes.

Startup figures voided when ``por`` never falls
   The first slow-ramp deck measured the supply at the fall of ``por`` with a measure that later lines used. Under the planted dead start-up ``por`` never falls, so signoff voided the whole run and lost ``settle_us``, the figure that catches that fault. The startup bench lists ``por_supply_v`` in ``may_fail``, and under the fault it still prints ``settle_us`` = 130 us at tt.

Slow power-up record read a range
   The first ``tools/powerup_slow.tcl`` read its figures from signoff's summary line, which gives a range for any name printed twice, and the powerup deck printed ``por_fall_us`` once in seconds from its measure and once in microseconds. The measure is now ``por_fall_s``, and the generator reads the deck's own log.

``ready`` edge bench expected a fall at power-up
   The first ``ready_edge`` run failed with "ready is low from the moment the supply reaches 0.5 V". ``ready`` never starts high, so the bench measures a power-up fall only where one exists and prints ``powerup_falls`` and ``ready``'s highest level before the release (8 to 10% of the supply).

``ready`` edge stepped over
   At ``reltol=1e-4`` one step of 3.3 to 3.5 ns crossed the whole 0.19 to 0.24 ns rise of ``ready`` at tt and ff_hot on a 10 us ramp, because the timer's nodes hold a few femtocoulombs, near ngspice's default chgtol. A chgtol of 1e-16 cost 1.8 times the run time and still left an 11.3 ns step at ss_cold on a 1 ms ramp. The bench now copies the timer's Schmitt output, ``ready``'s driver input and each measured net onto a 1 pF capacitor of its own through a controlled source that loads nothing, so the step control holds the steps to a sixth of each edge. The run may also go 150 us past the ramp, because at ss_cold ``ready`` rises 132.4 us after a 10 us ramp starts, and it prints times to 14 digits. It now stops 20 us after the release (entry below).

Release bench rows refused by the parameter check
   signoff first stopped the release bench with "the deck never uses {trip_na}", because its check does not read a braced expression with spaces, such as ``{1.25 * trip_na * 1n}``. The deck writes it without spaces. Two parameters in one ``--at`` are read as a sweep of the first, so each needs its own ``--at``.

Crossing found before its start time
   ``measure::first_rise_after`` can return a crossing just before its start time when one simulator step spans it, which the release script's unit tests showed. The release script finds its edges with its own crossing search, and the procedure is unchanged.

Release bench at five CPU-minutes a run
   Each release run took 278 to 306 s on one core while designing, and 246 to 273 s in the CI run of commit 174de44, over the 4 core-minute aim for one whole-macro transient. Of its 15,665 time points, 8,742 are sub-nanosecond steps at the 1,640 capture edges (2 ns edges every 0.5 us), so a longer maximum step would not help. The nine rows share three runs, which add about 13 CPU-minutes to CI.

Readout tests hung under a path with capitals
   ``make tests`` on a clone under ``/tmp/cD`` hung in ``tests/test_readout.tcl``, with both of ngspice's threads waiting in the Icarus shim. ngspice lowercases the path in the d_cosim model line, so it looked for ``/tmp/cd/build/rtl/centroid.vvp``, printed "Unable to open input file", ran the logic with no ports and then hung or read every code as 0 (a clone under ``/tmp/cE`` did the same, and one under ``/tmp/yy`` read correctly 8 times in 8). The test now runs ngspice under a 60 s time limit and fails a case whose output holds that message or the port-count warning, and the README asks for a path with no capitals.

Model fitted on the transient it was compared with
   The model bench took the anode capacitance, the DAC unit and the buffer offset from a whole-macro charging run of spot 5 at 10 nA and then compared the model with the frame at that same point, so most of the 3.36% agreement at tt held by construction. It fitted the comparator on anode steps and then ran it on ramps. The bench now fits each parameter on its own block's run: the DAC and buffer at their operating point, one lit pixel of the extracted array for the capacitance with vth from a source, two anode ramps at 0.1 and 0.02 V/us for the comparator, and the line run. Against the frame at 10, 5 and 4 nA the model reads 2.75, 1.03 and 0.59% at tt, 3.42, 1.74 and 1.19% at ss_cold and 2.47, 0.88 and 0.11% at ff_hot (``signoff sim signoff/gaspix.toml model`` on a clean clone of b0a2d73). The ramp fit gives a comparator time of 694 ns at tt, against 912 ns from the steps.

Reference run judged its time column
   The first reference run of the new model bench failed with "pd_ref moves from 1e-06 to 2e-06 between 1 and 2 us", because the table's first column is time and the loop paired it with the name pd_ref. The loop now skips the time column.

Records named the tree at their end
   ``tools/crossings.tcl``, ``tools/frame_seeds.tcl`` and ``tools/trip_seeds.tcl`` read the commit when they wrote their page, about an hour after the runs started, so ``doc/crossings.rst`` names 914f299 although its runs may have started from c36b32c or ecf8365. Each tool now reads the commit before its first run and adds the tree's commit at the end when that differs.

Second record of one clone marked with local changes
   ``make sun-sweep`` run after ``make latency-sweep`` in the same clone named its commit "with local changes", because the first record's new page was still uncommitted there. That page was thrown away. The committed ``doc/sun_sweep.rst`` was made again on a clean clone of 4374921 and names that commit with no local changes.

CI over its budget on a slower machine
   The CI run of 0112a16 took 2044 s and 153 CPU-minutes against 30 minutes and 120 CPU-minutes. Every bench that it shares with the CI run of 174de44 took 1.2 to 1.9 times as long (trip 2239 against 1204 run-seconds, release 1220 against 779, offset 754 against 611), and run alone afterwards the step bench at tt took 29.5 s against 24 s and the release bench at tt 307 s against 278 to 306 s, so the machine, loaded by eight runs at once, ran slower than before. The model bench's new runs add about 35 s a corner. No bench was cut for this run, and the item stays open in ``signoff/pending``. The trip bench's trim search takes about 56 of each run's 150 s, but most of that is the macro's operating point: its deck from the tt run of that CI took 55 s stepping every fourth code against 64 s for all 32, so fewer codes would not help. The release bench's 1,640 capture edges and the trip bench's operating points are the largest parts left to cut.

   The parts of that run, each the sum of its single-threaded runs timed from its first file to its last, and the time each held the sign-off:

   .. list-table::
      :header-rows: 1

      * - Part
        - Runs
        - Run-seconds
        - Wall seconds
      * - ``signoff/gaspix.toml``, rows
        - 194
        - 7125
        - 958
      * - of which trip
        - 15
        - 2239
        -
      * - of which release (one run at each corner)
        - 3
        - 1220
        -
      * - of which offset (30 seeds at each corner)
        - 90
        - 754
        -
      * - of which powerup (with the 5 ms ramp at tt)
        - 7
        - 720
        -
      * - of which step
        - 27
        - 626
        -
      * - of which ready_edge
        - 6
        - 525
        -
      * - of which model
        - 3
        - 393
        -
      * - of which frame, startup and the other benches
        - 43
        - 648
        -
      * - ``signoff/gaspix.toml``, three planted faults
        - 10
        - 517
        - 350
      * - ``signoff/pixel_array.toml``, DRC, LVS and extraction
        -
        -
        - 28
      * - ``signoff/pixel_array.toml``, pixel map
        - 3
        - 754
        - 349
      * - ``signoff/pixel_array.toml``, two planted faults
        - 3
        - 742
        - 382

Stale DAC diode in the offset and model array fixtures
   The offset bench loaded the bias generator's ibias_dac output with "eight W=2 L=10 units as one device" (W=16 L=10), the reference diode of a DAC that was rebuilt long ago, and the new model array fixture copied it. The DAC's reference diode is 63 W=1 L=4 units, so the fixtures held ibias_dac at the wrong voltage. Both now load it with one W=63 L=4 device. Run on the tree with that change, the offset row read the same sigmas as before to four digits (5.409, 5.519 and 5.220 mV at tt, ss_cold and ff_hot), and the model bench the same latencies, with only the fitted line release time moving by up to 2% (183.6, 205.2 and 158.4 ns).

Sign-off at a lower cost
------------------------

The entries below come from cutting the sign-off from about 2040 s and 150 to 170 CPU-minutes on 8 cores to its budget. Each change keeps its rows' names, limits, corners and at-points, except the release rows' trim codes and trip currents, which follow the trip bench. Unless an entry says otherwise, its seconds were measured on this machine while other runs shared it, so they compare runs made side by side and not with CI.

Trip bench too slow for CI and outside signoff's mode
   The CI run spent 2239 run-seconds on the 15 runs of ``trip``: a trim search on the whole macro and a DC sweep of one light mirrored into all 64 extracted pixels, in ngspice without signoff's HSPICE mode (the bench copied signoff's init less its ``ngbehavior`` line). The 64 trip points agreed to 1e-7%, so one pixel says what the array says. ``trip`` now runs in signoff's own mode (``ngbehavior=hsa``) on a fixture: the trim search on the bias generator and the trim DAC alone, with the buffer's bias diode on ``ibias_buf`` and the tester's pin at 0.36 V through 10 k, then the light on one pixel in a fixture of the bias generator, the DAC into the replica photodiode, the threshold buffer, the pixel's row and column lines with their receivers and the other pixels' pull-downs, and the other 63 tails, vth inputs and mirrors as wide load devices. The pixel is the drawn pixel x_r0_c0, cut at run time from the extracted array that signoff supplies in ``$SIGNOFF_NETLIST`` (14 devices with their extracted junctions and 38 coupling capacitors, a capacitor to another pixel's net taken to vss). The remaining 372 fF on vth from the extraction is one capacitor. Under ``--schematic`` the fixture holds the schematic pixel. The whole-macro bench became ``trip_array`` (``benches/trip_array.toml``, outside ``signoff/``).

   Figures, extracted pixel, schematics of the other blocks, signoff's mode, ``signoff sim signoff/gaspix.toml trip --corner C --at temp=T --at vdd=V`` as run by ``make trip-check`` (TRIP_JOBS=2) from commit 0de53e7 with local changes, which were the new trip benches, fixture decks, ``tools/trip_check.tcl`` and their tests, committed later as e19dfc1. The record ``doc/trip_check.rst``, made again on a clean clone of e19dfc1, gives the same figures:

   ========  =====  ======  ====  =========  ===========
   corner    temp   vdd     code  iref_test  trip (nA)
   ========  =====  ======  ====  =========  ===========
   tt        27     1.8     14    1.001      1.059
   tt        0      1.62    14    1.001      0.9611
   tt        70     1.62    14    1.001      1.146
   tt        0      1.98    14    1.001      1.011
   tt        70     1.98    14    1.001      1.195
   ss_cold   27     1.8     16    1.001      1.056
   ss_cold   0      1.62    16    1.001      0.9605
   ss_cold   70     1.62    16    1.001      1.140
   ss_cold   0      1.98    16    1.001      1.010
   ss_cold   70     1.98    16    1.001      1.188
   ff_hot    27     1.8     11    1.001      1.063
   ff_hot    0      1.62    11    1.001      0.9627
   ff_hot    70     1.62    11    1.001      1.154
   ff_hot    0      1.98    11    1.001      1.013
   ff_hot    70     1.98    11    1.001      1.203
   ========  =====  ======  ====  =========  ===========

   At each corner's own supply and temperature the new bench gives tt (27 C, 1.8 V) code 14 and 1.059 nA, ss_cold (0 C, 1.62 V) code 16 and 0.9605 nA, and ff_hot (70 C, 1.98 V) code 11 and 1.203 nA. The CI run outside the mode gave code 14 and 1.059, code 16 and 0.951, and code 10 and 1.189. The ff_hot code moves by one as the old bench's own note said, and the ss_cold trip point is 1.0% above the old figure. The release rows' at-points (trim_code, trip_na) still hold the old figures.

   The schematic pixel (``--schematic``, tt, 27 C, 1.8 V) gives 1.057 nA against 1.059 nA for the drawn pixel (-0.2%), both at code 14.

   Run time of ``trip`` (trim deck plus sweep deck, from the bench's own "ran in" lines, two runs at once on a machine loaded by other runs): 226 s for the 15 runs, 11 to 22 s a run. Alone, each at its corner's own supply and temperature (``signoff sim signoff/gaspix.toml trip --corner C --at temp=T --at vdd=V -j 1``, machine load about 3): tt 9.5 s of ngspice (16.7 s with signoff's own preparation), ss_cold 22.8 s (33.3 s), ff_hot 15.6 s (23.7 s). The 15 CI runs should come to about 230 run-seconds of benches, near the 300 run-second target once CI's 1.3 is applied.

DC sweep with the threshold buffer falls to gmin stepping in the HSPICE mode
   The first fixture swept the light with ``dc`` as the old bench did. At tt, 0 C, 1.62 V the sweep took 189 s: 50 of the 81 points fell back to dynamic gmin stepping. Taking parts out of the deck (11-point sweeps) showed the cause: without the threshold buffer (vth from a source) only the first point needed gmin stepping, without the pixel every point still did, and without the mode none did (9 s). ``rshunt = 1e12`` (156 s, 54 steppings), ``itl2 = 500`` (264 s, 50), ``reltol = 1e-4``, an ideal resistor or capacitor in place of the buffer's kit ones did not help, and 81 operating points in a loop were slower (211 s). A transient from the operating point needed no gmin stepping at all, so the bench now steps the light through the same 81 levels (0.4 to 2.4 nA by 0.025 nA), each held for 80 us with 2 us edges, and samples each output just before the next edge. Holds of 40 us (1 us steps) gave 0.96135 nA and holds of 20 us gave 0.9652 nA against 0.96111 nA from the DC sweep, because the comparator output's time constant near the trip is some 20 us. Holds of 80 us with 20 us steps gave 0.96110 nA, 12 s. At ss_cold, 0 C, 1.62 V, the slowest point, the staircase of the trip-check run gave 0.96051 nA and a DC sweep of the same deck 0.96052 nA (154 s, 61 gmin steppings; ``ngspice -b`` on the run's deck with ``dc istairs 0.4n 2.4n 0.025n`` in place of the transient, signoff's init of that run). The 14 idle receivers load only vbp_pullup's gate and were left out (12.6 s to 9.0 s a staircase).

   The same holds for the whole macro: in the mode its trim search took 295 s (18 gmin steppings in 32 codes) and its DC sweep reached 9 of 81 points in about 3 minutes, so ``trip_array`` steps the light in the same staircase, 40 to 74 s a run. At tt, 27 C, 1.8 V it gives 1.059 nA with a spread of 0.00015% over the 64 pixels, as the old DC sweep outside the mode did.

Trip fixture against the array (make trip-check)
   Every one of the 15 points agrees within 0.5%: the same codes, iref_test 1.001 nA on both, and trip points equal to the printed four digits except ss_cold, 0 C, 1.62 V (0.9605 against 0.9602 nA, +0.031%) and ff_hot, 0 C, 1.62 V (0.9627 against 0.9628 nA, -0.010%). See doc/trip_check.rst. The array's twelve trip points take the code found by its trim point (``--at trim_code=N``), because its trim search costs about 4 minutes a run. The array runs summed 1523 run-seconds and the whole check took about 19 minutes at two jobs.

Trip seed record on the array bench
   ``tools/trip_seeds.tcl`` now runs ``trip_array`` (nominal run through ``signoff sim benches/trip_array.toml``, seeds through ``benches/trip_array.tcl`` with signoff's init), in the mode, and names the mode on its page. It takes an optional list of corners and then writes build/trip_seeds.rst, leaving doc/trip_seeds.rst alone. ``tclsh tools/trip_seeds.tcl 2 2 ff_hot`` (two seeds, because the summary needs two) gave the nominal code 11 and 1.203 nA, seed 1 code 11 and 1.193 nA, seed 2 code 11 and 1.305 nA. Each seed's trim search on the whole macro took 310 s and its staircase 48 s, so the full record (4 corners, 30 seeds) costs about 12 CPU-hours, about 1.5 hours at eight jobs. It was not run.

Release bench steps held under a nanosecond after every capture edge
   Of the 15,626 time points of a release run at tt (``signoff sim signoff/gaspix.toml release --corner tt --at trim_code=14 --at trip_na=1.059``, schematic blocks with the extracted array), most came after the 1,640 capture edges. Each corner of the pulse source is a breakpoint, after which ngspice cuts the step to a tenth of the one before, so the step fell to 0.1 ns at the end of every 2 ns edge and took about 11 doublings to grow back to 100 ns. The 5 fF logic input load on capture then held the step small inside every edge as well, because its current through the 1 k source resistance sets the truncation error. In a 30 us run from vdd = 0 the captures added 1,867 points to the 646 of a run without them (31.6 points a capture). A square generator (the XSPICE ``square`` model), whose corners are temporary breakpoints that ngspice steps onto without the tenfold cut, added 2,364 with the load (it was worse) and 621 without it (10.5 points a capture). Edges of 10 ns would bring that to 338, but the bench keeps its 2 ns edges. The deck now drives capture from the square generator through 1 k and sets ``cload_capture`` to 0 in its control block, because no block of the macro sees capture and the load's time constant is 5 ps. The load stays in ``benches/centroid.sp`` for the other benches.

Release bench ran a fixed 205 us at every corner
   ``trim_test`` rose at a fixed 150 us and the run ended at 205 us, so at ff_hot the logic ran released for 52 us before ``trim_test`` and the run went on 45 us after the second release, while a fixed window also would not follow a timer that releases early. The control block now stops the transient on the measured rise and fall of ``por`` and the rise of ``ready`` (``stop when``), places ``trim_test`` with ``alter`` and goes on with ``resume``. ``trim_test`` rises once the logic has run released for 12 us and no sooner than 30 us after ``por`` falls, between a read and the next rising capture edge, and the run ends by the same rule after ``trim_test`` falls. A timer that released the logic at ``por``'s fall would thus still be read for 30 us through the threshold's dip. ngspice 45 sets no breakpoint on the corners of a source altered during a run (a small deck showed the 2 ns edge stepped over with 50 ns steps), so the control block puts a ``stop when time =`` on each corner of ``trim_test``, which does set one.

Release script blind to a release at ``por``'s fall
   The script looked for ``ready``'s first rise after ``por``'s last fall, so a record in which ``ready`` rose at the fall itself, or while ``por`` was still high, gave "ready never rises" and no figure. It now looks from ``por``'s last rise on. Two new cases, ``release_early`` (``ready`` rises at ``por``'s fall, two captures read while the threshold settles) and ``release_before_por`` (``ready`` rises 0.45 us before ``por`` falls), are judged with figures (``tests/test_release.tcl``). The old script stops on both with "trim_test rises at 4 us, before ready's first rise at 6 us".

Datasheet wait for ``ready`` narrower than the crossings
   The release bench ran once at each crossing of ``crossings/crossings.toml``, at the trim code and the trip current at the corner's own supply and temperature that the trip bench in the working tree found there (the one-pixel fixture on the drawn pixel, ``signoff sim crossings/crossings.toml trip --corner NAME --at vdd=V --at temp=T``). Every release row read 0 at every crossing. ``ready`` rose 14.44 us after ``por`` fell at ff_hot_low_supply and 28.68 us at ss_cold_high_supply, against the datasheet's 17 to 25 us (table below). ``tools/crossings.tcl`` now runs the release bench at every crossing and writes these waits and their range into its record. The datasheet's range is not changed here.

Release figures before and after
   Schematic blocks with the extracted pixel array. Sign-off corners: ``signoff sim signoff/gaspix.toml release --corner C --at trim_code=N --at trip_na=X -j 1 --out build/release/...``. Crossings: ``signoff sim crossings/crossings.toml release --corner C --at trim_code=N --at trip_na=X -j 1``, with the code and trip current from ``signoff sim crossings/crossings.toml trip --corner C --at vdd=V --at temp=T -j 1`` on the trip bench of the working tree, which changed while these ran (its sweep gave the figures of ss_cold_high_supply, ff_hot_low_supply and ss_low_passives, its light staircase those of ff_high_passives, sf and fs). Every run shared the 8 cores with 6 to 9 other simulations, so the seconds are ngspice's wall time under that load, from the deck's start to its last record. The old bench alone took 278 to 307 s at tt, and under the same kind of load 604 s. The old bench ran at tt only.

   .. list-table::
      :header-rows: 1

      * - Run
        - Code, trip (nA)
        - wrong_valid, no_sun, held_flags
        - Captures read
        - Wait after por, after trim_test (us)
        - Run ends (us)
        - Points
        - ngspice (s)
      * - old bench, tt
        - 14, 1.059
        - 0, 0, 0
        - 115
        - 21.22, 21.27
        - 205
        - 15,626
        - 604
      * - tt
        - 14, 1.059
        - 0, 0, 0
        - 47
        - 21.19, 21.25
        - 171.4
        - 6,252
        - 338
      * - ss_cold
        - 16, 0.951
        - 0, 0, 0
        - 47
        - 24.86, 24.94
        - 191.6
        - 6,946
        - 445
      * - ff_hot
        - 10, 1.189
        - 0, 0, 0
        - 52
        - 16.99, 17.02
        - 151.6
        - 5,691
        - 390
      * - ss_cold_high_supply
        - 16, 1.01
        - 0, 0, 0
        - 47
        - 28.68, 28.74
        - 203.8
        - 7,409
        - 441
      * - ff_hot_low_supply
        - 11, 1.154
        - 0, 0, 0
        - 62
        - 14.44, 14.54
        - 148.1
        - 5,589
        - 338
      * - ss_low_passives
        - 4, 0.9628
        - 0, 0, 0
        - 62
        - 14.51, 14.58
        - 140.6
        - 5,350
        - 371
      * - ff_high_passives
        - 26, 1.165
        - 0, 0, 0
        - 48
        - 24.90, 24.94
        - 204.5
        - 7,435
        - 410
      * - sf
        - 18, 1.089
        - 0, 0, 0
        - 47
        - 23.23, 23.29
        - 181.4
        - 6,941
        - 420
      * - fs
        - 11, 1.04
        - 0, 0, 0
        - 48
        - 19.45, 19.52
        - 162.6
        - 5,961
        - 370

   Over the six crossings ``ready`` rose 14.44 to 28.74 us after ``por`` or ``trim_test`` fell, and over the sign-off corners 16.99 to 24.94 us. At tt the new run took 0.56 of the old run's seconds under the same kind of load, with 0.40 of its points, because the points before ``por`` falls, while the macro starts, cost more than those between captures. Scaled from that, the three CI runs would take about 680 run-seconds under CI's load against 1220, which the CI run of e61585a measured at 1081 run-seconds.

Crossings record without the release bench
   ``tools/crossings.tcl`` ran frame and step at each crossing but not the release bench, so the datasheet's wait for ``ready`` rested on the sign-off corners. The tool now reads the trip current at each corner's own supply and temperature from the trip run's log, runs the release bench there at that corner's code, starts those six runs before the others because they are the longest, and writes the release rows once a run (the nine rows read one run) with a table of ``ready``'s waits and their range. A corner whose trip run gives no current is listed as a release that did not run. A whole ``make crossings`` was not run. From the runs above, under the same load, the trip stage takes about 2 minutes (24 to 30 s a supply and temperature point on the staircase trip bench, 4 or 5 points a corner), and the second stage about 5,100 run-seconds (release 2,400, offset 1,200, the rest about 1,500), about 11 to 12 minutes on 8 cores, with the longest run 7.5 minutes. That is about 14 to 15 minutes in all, of which the release runs add about 5.

Released captures cut with the run
   The first cut of the release sequence raised ``trim_test`` 12 us after ``ready``'s release and ended the run 12 us after the second, which read 47 released captures at tt against 114 in the fixed sequence. Those captures are judged by the release rows, so ``trim_test`` now rises no sooner than 150 us and the run ends no sooner than 205 us, as before, while the measured rules still move both later after a late release. A tt run then reads 114 released captures with 6,833 time points against 15,626 (``signoff sim signoff/gaspix.toml release --corner tt``), and waits of 21.29 and 21.2 us against 21.22 and 21.27 us.

Co-simulation stopped on a time reversal at ``trim_test``'s edge
   With ``xtrtol=7`` in the release deck as well, the runs at ss_cold and ff_hot stopped at 150.14 to 150.18 us, just after ``trim_test``'s rising edge, with "time reversal ... in Icarus Shim VPI". A long step across the edge of the altered source was rejected after the logic had already moved on to its end, and the co-simulation cannot go back. The tt run had passed. The release deck keeps the tight truncation tolerance that ngspice sets for XSPICE devices.

Map sweep solved afresh at every point in the HSPICE mode
   In signoff's HSPICE compatibility mode (the run log reads "Compatibility modes selected: hs a") ngspice 45 solves every point of a ``dc`` sweep of a purely analog circuit with a whole operating point from the junction guess, not from the point before, and on the macro that means gmin stepping at nearly every point. The map run at ss_cold needed it 57 times in 64 points and took 478 s on this machine under load (tt: 60 times, 398 s), of which parsing and expansion are about 8 s. ``itl1 = 500`` made an 8-point piece slower (75 s against 57 s of analysis at ss_cold, Newton still failed at 6 of 8 points), and ``.nodeset`` on nbias and pbias gained nothing (54 s). These pieces ran the ss_cold deck that signoff wrote (sweep points 22 to 29) under ``ngspice -b`` with ``set ngbehavior=hsa`` in a ``.spiceinit`` of their own. ngspice takes the usual path, each point started from the last and solved afresh only when that fails, as soon as the circuit holds an event-driven instance. The map deck now holds one ``adc_bridge`` on a 0 V source of its own, which loads no node of the macro. The sweep needs gmin stepping once (the first point) at ss_cold and ff_hot and never at tt, and every receiver output agrees with the run before to 1.1e-16 V at tt and ss_cold. Runs on the extracted array, one thread each, on this machine at a load of about 12 on 8 cores (``signoff sim signoff/pixel_array.toml map --corner tt,ss_cold -j 2`` before, the same with ff_hot after, and ``signoff run signoff/pixel_array.toml -j 2`` after):

   ======= ============ ====================== =======================
   Corner  Before (s)   After, sim (s)         After, signoff run (s)
   ======= ============ ====================== =======================
   tt      398          25                     46
   ss_cold 478          39                     49
   ff_hot  not run      36                     36
   ======= ============ ====================== =======================

   The CI run of dd5269b gave 754 s for the three corners. ``wrong_lines`` is 0 at every corner before and after. The offset bench sweeps in the same mode and might gain the same way; it was not tried.

Planted missing via caught by the whole map
   The fault ``missing_via_map`` reran the 64-point map at three corners, 742 s with the LVS fault in the CI run of dd5269b. The new project row ``line_pulls`` (bench ``pulls``, ``benches/pulls.sp`` and ``benches/pulls.tcl``) lights the array in eight steps, pixel r,c at step (c - r) mod 8, so each step lights one pixel in every row and every column and every line is pulled by exactly one pixel, then a ninth step with every pixel dark. Every line must be asserted at each lit step and released at the dark step, and the figure is the count of lines that are not, at most 0, at all three corners. Without the fault it reads 0 at tt, ss_cold and ff_hot in 15, 11 and 12 s (``signoff run signoff/pixel_array.toml -j 2``, extracted array). The fault now names ``spec:line_pulls``, and in that run it read 1 line at every corner ("step 1 row_hit3 not asserted", pixel 3,4 lit at step 1) in 38, 38 and 12 s, with ``missing_via_lvs`` caught by LVS in 10 s, so the two faults took about 98 run-seconds and the faults check 63 s against 742 run-seconds in the CI run of dd5269b. The whole run ended SIGNOFF PASS.

Dead start-up crawling to the end of its record
   Under the planted dead start-up the pixel bias is far off its live value (269 uA against 1.555 uA at ff_hot, 20 us into a 10 us ramp), and the run crawls through the whole 130 us record, 300 to 340 s at ff_hot in CI and more than 900 s under this machine's load before the run was killed. The startup deck now stops a run whose pixel bias is off its live value by a factor of 2 or more later than 20 us after the ramp ends, which has then missed both 20 us settle limits. The first cut stopped on the ``time`` vector. That puts a breakpoint at the stop time, and the working part's figures moved (tt, 10 us ramp: por_fall_us 94.73 to 94.61 us, bias_live_error_pct 0.0696 to 0.08049). At ff_hot on the 1 ms ramp settle_after_ramp_us moved from 0 to 59.81 us and por_margin_us from 119.2 to -16.95 us, because the new steps resolved a one-point glitch of +3.6% on the DAC current at 1059.8 us that the old steps pass over. The stop now reads the elapsed time from a node of its own (a 1 V/s source), which sets no breakpoint. Every startup_currents.txt and startup_por.txt of a working part is then byte for byte the same as before at the ramps 10, 1000, 5000 and 10000 us at tt, ss_cold and ff_hot (``signoff sim signoff/gaspix.toml startup --corner tt,ss_cold,ff_hot --at ramp_us=10,1000,5000,10000``). Under the fault (a copy with ``tests/faults/dead_startup.patch``) the 10 us ramp prints settle_us = 30.01, 30.03 and 30 us at tt, ss_cold and ff_hot, still over the 20 us limit, and the runs took 32, 10 and 124 s on this machine at a load of about 12 on 8 cores. In ``signoff run signoff/gaspix.toml --only faults -j 2`` the fault ``dead_startup`` failed ``startup`` with 30.03 us at ss_cold (3 values from 30 to 30.03) in 124, 12 and 57 s at ff_hot, ss_cold and tt, 182 s for the check, and ``pixel_tail_half`` ran its six bias runs in 36 s. ``short_last_line`` had not started, and on a copy of the commit with its patch ``signoff sim signoff/gaspix.toml logic`` read 40 failures in 59 s. That run was killed before its end, because with ``--only faults`` signoff also runs the whole specification on a clean copy first. The CI run of e61585a caught all three faults (README, "Planted faults").

   The working part's figures, the same before and after (schematic blocks, ``signoff sim signoff/gaspix.toml startup --corner tt,ss_cold,ff_hot --at ramp_us=10,1000,5000,10000``, before on a clean copy of the commit). Rows judge each figure only at its own ramps.

   ======= ======== ========== ==================== ============= ============ ===================
   Corner  Ramp     settle_us  settle_after_ramp_us por_margin_us por_supply_v bias_live_error_pct
   ======= ======== ========== ==================== ============= ============ ===================
   tt      10       16.99      6.992                77.74         1.8          0.0696
   tt      1000     926.2      0                    131.3         1.8          0.08404
   tt      5000     4699       0                    -1045         1.3153       0.1202
   tt      10000    9417       0                    -2141         1.3097       0.06178
   ss_cold 10       18.3       8.304                89.14         1.62         0.05592
   ss_cold 1000     928.3      0                    141.4         1.62         0.1681
   ss_cold 5000     4717       0                    -338.2        1.4186       0.09041
   ss_cold 10000    9452       0                    -741.3        1.4111       0.04676
   ff_hot  10       15.79      5.791                65.64         1.98         0.1396
   ff_hot  1000     923.6      0                    119.2         1.98         0.1893
   ff_hot  5000     4683       0                    -1725         1.1711       0.1792
   ff_hot  10000    9383       0                    -3486         1.1676       0.08512
   ======= ======== ========== ==================== ============= ============ ===================

Offset sweeps solved afresh at every point
   The offset bench sweeps pd in signoff's HSPICE mode, where ngspice 45 solves every point of a DC sweep of a purely analog deck afresh from the junction guess (the map's entry below). The deck now holds one ``adc_bridge`` on a source of its own, and each point starts from the one before. Samples 1 to 6 at ss_cold gave the same offsets to every printed digit, and took 3 to 4 s each against 7 to 43 s before, both at a load of about 11 on 8 cores (``signoff sim signoff/gaspix.toml offset --corner ss_cold --samples 6``).

Logic bridges tightening every analog step
   ngspice sets trtol to 1 wherever XSPICE devices are present, and the logic's bridges in the step and powerup decks are such devices, so every analog node was held to a truncation error seven times tighter than ngspice's default. Both decks set ``xtrtol=7``. A step run at tt, spot 5, took 18.5 s against 39 s before, with 274 time points against 354, and read the same codes and background count. The powerup runs at every corner kept their captures (false captures 0, exact captures 8, 14, 5, 10, 12 and 17, first exact capture at 120, 1080, 135, 1100, 100 and 1065 us for tt, ss_cold and ff_hot on 10 us and 1 ms ramps, before and after), and ``por`` fell within 0.2 us of its time before (94.54 against 94.73 us at tt on a 10 us ramp). Under a load of about 11 on 8 cores the powerup runs took 162 to 277 s against 248 to 316 s before.

Step bench's operating point by gmin stepping
   From zero, Newton missed the whole macro's operating point in the step bench's 500 iterations and fell back to dynamic gmin stepping, about 1,000 iterations. A ``.nodeset`` of nbias and pbias near their live values brings it to about 160 iterations at tt and ff_hot, with every node the same to 10 uV. At ss_cold Newton still falls back, even from the exact live values of the two nodes, so something else in the macro holds it there. That was not looked into further.

``ready``'s release edge in the DAC reference current
   The startup bench's ff_hot run on a 1 ms ramp passes over a spike in the DAC reference current at 1059.87 us, the release of ``ready``, which rises in about 0.19 ns there. A copy of the deck with a breakpoint every 2 ns from 1055 to 1066 us resolved it: i(vdac) falls to -0.14 times its final value and rises to 3.8 times within about 0.3 ns, and is back within 2% after about 1 ns. That is some 6 aC, which would move pd_ref by tens of nanovolts, so the threshold never sees it. The 2% band of ``startup_slow`` does see it wherever the steps land on it, and then reads 59.81 us. The committed steps miss it. The crossing record of a304336 shows the same spike in the upset bench: at ff_hot_low_supply and ff_high_passives every other bias current is back within 2% of its value 8.5 and 10.7 us after the hit, and the DAC reference alone is off again for about 2 ns at ``ready``'s release, 14.5 to 25 us after ``por`` falls, so the upset rows read 33.05 and 57.99 us of recovery and about 2 ns unguarded. The item is open in ``signoff/pending`` as ``ready_spike``, because these figures hang on the time steps rather than on what the threshold sees. It has not been mended.

``ready`` edge run went on long after the release
   Each ``ready_edge`` run went 150 us past the ramp's end, so at tt it simulated 44 us after ``ready`` had risen on a 10 us ramp and 71 us after it on a 1 ms ramp, about 400 and 470 accepted points that no figure used. The deck now stops once ``ready`` passes 90% of the supply, runs on for 5 us (and no sooner than 5 us after the ramp's end), and the bench fails if the record ends less than 5 us after the release or the ramp's end. The first cut ran on for exactly 5 us and failed its own check at tt on a 1 ms ramp ("the record ends 4.996 us after 0.001079164 s"), because ngspice substitutes the stop time into ``stop when time`` with six digits, which cut 4 ns at 1 ms. The deck adds 0.1 us to the margin. Nothing in the bias generator moves once ``ready`` has risen (the timer's cap is drained, ``por`` and ``trim_test`` are low), so 5 us show that each net stays released. The margin was then set to 20 us, so that a released net is still watched for about as long as the old run watched it at ss_cold (27 us), at a cost of about 150 accepted points a run. A run at ss_cold on a 10 us ramp with it read 0 extra transitions and the same edges (out_transition_ns 0.0843, reset_transition_ns 0.9006, release_wait_us 24.9) in 131 s on a lightly loaded machine. The limit of 150 us past the ramp stays as the guard, and a run that reaches it without a release fails.

KLU slowed the ``ready`` edge runs at ss_cold and ff_hot
   With ``.option klu`` the ramp alone (0 to 12 us, tt, 10 us ramp) took 919 accepted points against 925 and factored in 2.7 s against 9.6 s. On whole runs side by side with the committed bench, the KLU version was faster at tt (99 against 138 s of simulation on a 10 us ramp) but not at ss_cold (127 against 113 s on a 10 us ramp, 115 against 114 s on a 1 ms ramp), and at ff_hot on a 1 ms ramp it took 245 against 120 s, with 30,570 Newton iterations for 2,545 accepted and 747 rejected points and twice the committed run's points from 100 to 200 us. The bench keeps Sparse.

Changing reltol inside a ``ready`` edge run has no effect
   A deck that ran the ramp at ``option reltol=1e-3`` and set 1e-4 again after a ``stop when time`` at the ramp's end kept the looser tolerance to the end: 254 accepted points across the release against 449, and 147 against 222 at the fall of ``por`` (tt, 10 us ramp). The tolerance in force when ``tran`` starts holds for the whole run, so the bench keeps 1e-4 throughout.

``ready`` edge copies through the ramp
   The 1 pF copies of the timer's nodes and of the measured nets cost a fifth of the ramp's iterations on a 10 us ramp (4,367 against 3,386 from 0 to 12 us at tt, 925 against 716 accepted points), where these nets only follow the supply. Each copy is now the node's voltage times a gate that is 0 through the ramp and rises to 1 over the microsecond after it. No measured net falls at power-up at any corner (``powerup_falls`` = 0), and a power-up fall stepped over would still fail the bench's check that no step crosses more than half of an edge.

``ready`` edge step cap
   The step was capped at 0.1 us plus 0.9 ns per microsecond of ramp, 1 us on a 1 ms ramp, which set about 1,000 of the 1,379 accepted points of that ramp at tt. ``ready`` rises after the ramp's end at every corner on a 1 ms ramp (1060 to 1095 us), where the pace holds the steps near 0.15 us whatever the cap. The cap is now the larger of that figure and 2 ns per microsecond of ramp: 0.109 us on a 10 us ramp as before, 2 us on a 1 ms ramp, where the supply moves 3.6 mV a step (1,938 accepted points in all at tt against 2,888). A cap of 0.25 us on a 10 us ramp was tried at every corner and dropped: it cut the accepted points from 2,264 to 1,952 at tt but raised the rejected ones from 626 to 822, for 8,377 Newton iterations against 8,590, and moved ``por_release_us`` from 94.763 to 94.745 at tt.

``ready_powerup_peak_pct`` is a sample of the release edge's foot
   The figure is ``ready``'s highest level against the supply from the floor to the start of its release. In every record looked at it is the last point before the release edge reaches 10% of the supply (tt, 10 us ramp, committed bench: 7.949% at 115.99224 us; 1 ms ramp: 7.568% at 1079.165 us), so it moves with the step pattern across the edge and says nothing about power-up. The committed bench gave 7.94, 7.95 and 7.92 in three identical runs at tt on a 10 us ramp, and 7.82 and 7.98 on a 1 ms ramp. It is printed only and no row judges it.

Committed ``ready`` edge bench differs between identical runs
   Three runs of the committed bench at tt on a 10 us ramp gave ``out_transition_ns`` of 0.05643, 0.05642 and 0.05643, and at ss_cold on a 10 us ramp ``reset_transition_ns`` of 0.9033 and 0.9006. The same deck gives the same figures only to three or four digits, so each change was judged against that spread.

Capture edges of the powerup bench
   The capture came from a pulse source through 1 k into the logic's 5 fF input load. As in the release bench, each corner of the pulse cut the step tenfold and the load held the steps small after each edge. The capture now comes from a square generator with the same 2 ns edges through the same 1 k. It idles at a negligible rate until a low part of the period before the first capture, so every capture rises at the same time as before, and the deck sets ``cload_capture`` to 0 with ``alter``. The deck checks that each capture rises through half the supply 1 ns after its period starts, within 10 ps, and prints no ``false_captures`` otherwise. Run alone side by side at tt on a 10 us ramp (``xtrtol=7`` in both), the run took 4,835 Newton iterations against 6,571, 1,317 accepted points against 1,730 and 74 against 93 s of analysis, with the same captures.

Powerup trials without signoff's ngspice settings
   A copy of a powerup deck run with ``ngspice -b`` without signoff's ``.spiceinit`` (no ``ng_nomodcheck``, no ``ngbehavior=hsa``) took 76 s to read the netlist against 5.7 s with it. Timings of a deck copied out of a signoff run folder need that file beside the deck.

Powerup step cap on slow ramps
   The powerup bench capped the step at a thousandth of the ramp, 1 us on a 1 ms ramp and 5 us on the 5 ms ramp, through the ramp where the logic is held clear or the supply moves slowly. The cap is now two thousandths (2 and 10 us, and 200 ns on a 10 us ramp as before). Every capture that a row judges is the same at tt, ss_cold and ff_hot, including the 5 ms ramp at each corner (table below).

Run-seconds of the ``ready`` edge and powerup benches
   Every figure below is from the schematic blocks and the kit cells extracted from the kit's layout, as the bench runs them. The committed tree (41c1a1a, with the uncommitted ``xtrtol=7`` of the powerup deck copied in) ran in a worktree at /tmp/edges_old with ``make all``, the new one in the project. Each ``ready_edge`` pair ran side by side, ``signoff sim signoff/gaspix.toml ready_edge --corner C --at ramp_us=R -j 1 --out build/edges/f_{old,new}_re_C_R`` under ``nice``, and the seconds are the wall time of that command on a loaded machine (other runs took 5 to 6 of the 8 cores).

   ======== ===== ============ ============ ======================= ======================= =================== ===========
   Corner   Ramp  Seconds      Wait (us)    ready rise (ns)         out_transition_ns       reset_transition_ns extra
   ======== ===== ============ ============ ======================= ======================= =================== ===========
   tt       10    108.1, 92.9  21.23, 21.23 0.2395, 0.2395          0.05643, 0.05642        0.5995, 0.5995      0, 0
   tt       1000  108.1, 78.3  21.23, 21.23 0.2396, 0.2390          0.05635, 0.05644        0.5995, 0.5995      0, 0
   ss_cold  10    96.9, 90.8   24.9, 24.9   0.3985, 0.3982          0.0843, 0.0843          0.9006, 0.9048      0, 0
   ss_cold  1000  111.7, 81.5  24.9, 24.9   0.3982, 0.3982          0.08431, 0.0843         0.9034, 0.8987      0, 0
   ff_hot   10    96.1, 85.0   17.05, 17.05 0.1904, 0.1904          0.04859, 0.0486         0.5216, 0.5216      0, 0
   ff_hot   1000  109.4, 81.8  17.05, 17.05 0.1904, 0.1904          0.0486, 0.04858         0.5202, 0.5212      0, 0
   ======== ===== ============ ============ ======================= ======================= =================== ===========

   Each cell gives the committed bench, then the new one. The six runs took 630 s against 510 s, 0.81 of the time. At tt on a 10 us ramp the new run took 8,590 Newton iterations for 2,264 accepted and 626 rejected points, against 10,342 for 2,830 and 745 in a run of the committed bench. The row figures differ by no more than two identical runs of the committed bench differ (0.9006 and 0.9033 ns at ss_cold).

   The powerup pairs ran one side at a time, because signoff runs two at-points of the bench at once (``signoff sim signoff/gaspix.toml powerup --corner C -j 1``, which at ss_cold and ff_hot also runs the 5 ms ramp with rst_n tied). Seconds are the wall time of the three runs of a corner: committed 298, 263 and 320 s at tt, ss_cold and ff_hot; square capture 253, 242 and 263 s; square capture and the new step cap 213, 195 and 254 s (``--out build/edges/h_new_pu_C``), 0.75 of the committed time. Run two at a time at tt, the 10 us, 1 ms and 5 ms runs took 71, 151 and 219 s committed and 49, 102 and 157 s new.

   ======== ======== ============== ============== ============ ===============
   Corner   Ramp     false, exact   first exact us end_miss     por_fall_us
   ======== ======== ============== ============== ============ ===============
   tt       10       0 8, 0 8       120, 120       0, 0         94.73, 94.776
   tt       1000     0 14, 0 14     1080, 1080     0, 0         1057.1, 1056.8
   tt       5000 *   0 29, 0 29     3700, 3700     0, 0         3656.9, 3655.2
   ss_cold  10       0 5, 0 5       135, 135       0, 0         107.45, 107.45
   ss_cold  1000     0 10, 0 11     1100, 1095     0, 0         1070.4, 1068.0
   ss_cold  5000 *   0 14, 0 15     4450, 4400     0, 0         4379, 4370.5
   ff_hot   10       0 12, 0 12     100, 100       0, 0         81.408, 81.481
   ff_hot   1000     0 17, 0 17     1065, 1065     0, 0         1043.1, 1043.0
   ff_hot   5000 *   0 43, 0 43     3000, 3000     0, 0         2955.4, 2959.8
   ======== ======== ============== ============== ============ ===============

   Rows marked * are the 5 ms ramp with rst_n tied and a capture every 50 us. Each cell gives the committed deck, then the new one. At ss_cold the capture at 1095 us (1 ms ramp) and the one at 4400 us (5 ms ramp) now read valid and exact, where the committed deck read them not valid. ``ready`` rises about 24.9 us after ``por`` falls at ss_cold, 1095.3 us in the committed run and 1092.9 us in the new one on a 1 ms ramp, so the capture that rises at 1095 us races the release in the committed run and follows it in the new one. The fall of ``por`` after the slow ramps moves by up to 9 us from run to run with the step pattern, because the bias settles slowly there. No false capture was read in any run, and the last capture was exact in every run.

Release rows at the trip bench's new codes
   The release rows took their trim code and trip current from the trip bench outside signoff's mode. In the mode, on the one-pixel fixture, the trim search gives the same codes at tt and ss_cold and code 11 instead of 10 at ff_hot, and the trip current at each corner's own supply and temperature is 1.059 nA at tt (unchanged), 0.9605 nA at ss_cold (was 0.951) and 1.203 nA at ff_hot (was 1.189). The rows now run at those. At the old points the new release deck read 0 wrong valid, 0 no_sun and 0 held-flag captures at every corner, with ``ready`` rising 21.19, 24.86 and 16.99 us after ``por`` fell and 21.25, 24.94 and 17.02 us after ``trim_test`` fell at tt, ss_cold and ff_hot (the first cut of the sequence above). At the new points the final deck read the same zeros, with waits of 24.88 and 24.94 us at ss_cold and 16.96 and 17.09 us at ff_hot (``signoff sim signoff/gaspix.toml release --corner C --at trim_code=N --at trip_na=X``). The tt figures are those of the CI run in the README.

Records made at earlier commits
   Each record page names the commit that it was made from. These describe an earlier design:

   .. list-table::
      :header-rows: 1

      * - Record
        - Named commit
        - What has changed since
      * - ``doc/trip_sweep.rst`` and the datasheet's trip against temperature
        - 2326dbb, made with local changes to the record generators and the sun-sweep testbench only
        - The release timer and ``ready`` came after it, which no DC solution of the old trip bench saw. The trip bench it ran, a DC sweep of the whole schematic macro outside signoff's mode, is now the one-pixel fixture in the mode.
      * - ``doc/trip_seeds.rst``
        - a1b81cf, with local changes to the ``por`` delay cap, tools, documents and the pending list
        - The same, and the record now runs on the 64-pixel array bench in the mode, about 12 CPU-hours, which has not been run.
      * - ``doc/frame_seeds.rst``
        - 9a50d03
        - The bias generator gained the release timer and ``ready``, which now holds the logic clear in place of ``por``.
      * - ``doc/integration_threshold.rst``, ``doc/powerup_slow.rst``
        - c54cab4 and 6d4d458
        - No circuit. The powerup deck, which ``doc/powerup_slow.rst`` runs, now keeps ngspice's default truncation tolerance for its analog nodes.

   They are made again once the whole macro is drawn, because that changes every whole-macro netlist again.

Sign-off inside its budget
   The CI run on a clean clone of e61585a, alone on 8 cores, took 799 s for ``make check`` and 87 CPU-minutes under ``/usr/bin/time``, against 2039 s and 171 CPU-minutes for f2c3e0c, and both configurations ended SIGNOFF PASS with every row met. A second CI run on a clean clone of c0e77dd, which changed only documents, took 990 s and 104 CPU-minutes (6107 s user, 147 s system) with the same verdicts, so the same work varies by a fifth between runs on this machine and the second run is 4% over the 100 CPU-minutes. The ``ci_time`` item stays in ``signoff/pending`` with both figures. Four parts stayed over the targets that the cut was planned with, although the whole came in under its aim: release took 1081 run-seconds against 800, powerup 587 against 450, step 440 against 400 and ready_edge 712 against 300. Under CI's load every run is slower than alone (ready_edge 119 s a run against 78 to 93 s side by side with one other run), and each of the four still spends most of its time where its rows look: the release and powerup runs in the macro's start-up before ``por`` falls, and the ready_edge runs in the supply ramp at ``reltol = 1e-4``, which the entries above tried to cut and kept.
