GASPIX sun-position macro
=========================

GASPIX finds the sun spot on an 8 by 8 array of photovoltaic pixels and reports its centre in half-pixel steps. It is a hard macro on SKY130 for one supply of 1.62 to 1.98 V and 0 to 70 C. Each pixel compares the open-circuit voltage of its photodiode with that of a shielded replica photodiode that carries a trimmed reference current of 1 nA. Because both diodes follow the same law, a pixel trips when its photocurrent exceeds the reference current, whatever the temperature. A lit pixel pulls its row and column lines low, and on a capture strobe the centroid logic reports the first plus the last active row and column.

Every figure names its source (the real-number model, the schematic or the extracted pixel array) and the run that made it. The sign-off figures come from the CI run of ``make check`` on a clean clone of commit 174de44 unless stated otherwise. Later commits changed no circuit and no bench other than the model bench: only a netlist comment, the model, tests, tools and documents. The sign-off labels every whole-macro row "met on the schematic", because those benches hold four blocks that are not drawn yet (bias generator, trim DAC, threshold buffer and line receivers). The pixel array in them is simulated from its extracted layout, which is what "extracted array" means below.

Block diagram
-------------

::

   pd0..pd63 --> pixel_array (64 pixels) --row_n0..7--> line_receiver x8 --row_hit0..7--+
                 reset NMOS, 5T OTA,     --col_n0..7--> line_receiver x8 --col_hit0..7--+
                 row and column pull-downs                                              |
                        ^ vth                                                           v
   pd_ref --> threshold_buffer (unity-gain Miller OTA)        capture, rst_n --> centroid --> row_code, col_code,
      ^                                                                ready -->    logic      valid, no_sun
      +-- trim_dac <-- trim0..4, trim_test --> iref_test
             ^ ibias_dac, por
   bias_generator (beta multiplier, start-up, por, release timer) --> vbp_pixel, vbp_pullup, ibias_buf, por, ready
             ^ trim_test

The bias generator also drives ``por``, which boosts pd_ref while the bias starts, and ``ready``, which holds the centroid logic clear until pd_ref has settled after a supply ramp or ``trim_test``. The photodiodes are not part of the macro. Every anode, the replica's included, is a pin.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - pd0 to pd63
     - analog
     - photodiode anodes, cathodes at vss. Pixel r,c (row r, column c) is pd(8r+c).
   * - pd_ref
     - analog
     - anode of the shielded replica photodiode
   * - pix_rst
     - input
     - high holds every anode at vss
   * - trim0 to trim4
     - input
     - threshold current code, trim0 is the LSB
   * - trim_test
     - input
     - high steers the trimmed current to iref_test
   * - iref_test
     - analog
     - trimmed current for production test, to be held near 0.36 V by the tester
   * - capture
     - input
     - rising edge samples the row and column lines, falling edge registers the codes and flags
   * - rst_n
     - input
     - low clears the logic
   * - row_code[3:0], col_code[3:0]
     - output
     - index of the first plus the last active line, in half pixels (0 to 14)
   * - valid
     - output
     - at least one row and one column were active at the last capture
   * - no_sun
     - output
     - no line was active at the last capture
   * - por
     - output
     - power-on reset, high until the bias has settled after a fast supply ramp, and on a slow ramp until the supply reaches 1.17 to 1.42 V
   * - ready
     - output
     - low while ``por`` or ``trim_test`` is high and for 17 to 25 us after both are low, and for 14.4 to 28.8 us over the crossing corners. It holds the centroid logic clear.

Inside the macro the analog top (``xschem/gaspix.sch``) drives row_hit0 to row_hit7 and col_hit0 to col_hit7 into the centroid logic (``rtl/centroid.sv``). Those lines are not pins.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Photodiode (every anode and pd_ref)
     - the bench model: IS = 2 fA at 27 C, N = 1.05, EG = 1.12 eV, XTI = 3, 100 fF
   * - Trim
     - at 27 C and 1.8 V, trip current nearest 1 nA
   * - Capture high time
     - at least 100 ns
   * - iref_test during trim
     - held near 0.36 V

The replica on pd_ref must be the same photodiode as the pixels and must be shielded from light, because the threshold is the replica's voltage at the trimmed current.

Frame timing
------------

In integration mode you hold ``pix_rst`` high to reset every anode to vss, and then release it with the spot lit. A lit anode charges towards its open-circuit voltage, and once it passes vth its comparator pulls the pixel's row and column lines. The rising edge of ``capture`` samples the lines into a first rank, and its high time resolves metastability. The falling edge registers the codes and flags, which are valid 20 ns after that edge and hold until the next falling edge. A capture strobe of 200 ns with 100 ns high is timed in the logic flow.

.. list-table:: Frame as the sign-off runs it
   :header-rows: 1

   * - Event
     - Time after pix_rst falls
   * - Spot lines valid, spot 5 at 10 nA
     - 3.886 to 6.171 us over the corners, the longest at ss_cold
   * - capture high
     - 13.5 to 14.0 us
   * - Codes read
     - 14.5 us

Latency runs from ``pix_rst`` falling through vdd/2 to the last of the spot's row and column lines rising through vdd/2. A dimmer spot takes longer. The figure below comes from the model at its typical fit, with the lit pixels swept from 1 to 100 nA (``make latency-sweep`` at commit 4374921). At 27 C the lines take 11.9 us at 4.0 nA and 15.0 us at 3.2 nA, so a capture at 13.5 us finds the spot from about 4 nA.

.. image:: latency_sweep.png

The page "Latency against photocurrent" has every point. Note that only the photodiode law follows the temperature in the model, while its comparator and line timing stay at the typical fit.

The model's parameters are fitted at each corner on runs of the blocks that set them, and the model is then compared with the transistor frame (extracted array) at spot 5, at 10 nA and at 5 and 4 nA, which no fit uses. The two latencies agree within 3.5% everywhere (model bench in the CI run of dd5269b, which gives the same latencies as the single runs on a clean clone of b0a2d73).

.. list-table:: Model against the transistor frame, spot 5
   :header-rows: 1

   * - Light
     - tt, frame and model (us)
     - ss_cold, frame and model (us)
     - ff_hot, frame and model (us)
   * - 10 nA
     - 5.244, 5.10
     - 6.171, 5.96
     - 3.886, 3.79
   * - 5 nA
     - 9.70, 9.60
     - 11.37, 11.17
     - 7.18, 7.12
   * - 4 nA
     - 11.95, 11.88
     - 13.98, 13.81
     - 8.87, 8.86

At ss_cold and 4 nA the lines rise after the capture at 13.5 us, so both read the frame as missed.

In continuous mode you keep ``pix_rst`` low. Every anode then sits at its own open-circuit voltage, the lines follow the light, and any capture reports the spot.

Power-up
--------

``por`` rises with the supply and stays high until the bias has started. While it is high the DAC boosts pd_ref above vth, so no pixel fires. ``ready`` is low while ``por`` is high and for a fixed wait after ``por`` falls, in which pd_ref relaxes from the boost level to its final voltage. While ``ready`` is low the centroid logic is held clear, so a capture reports neither ``valid`` nor ``no_sun``. The first capture after ``ready`` rises reports the spot.

How ``por`` is released depends on how fast the supply rises. On a ramp faster than about 1 V/ms a slew detector holds ``por`` while vdd still rises, and a delay releases it after the bias has settled at the final supply.

.. list-table:: Fast supply ramps
   :header-rows: 1

   * - Quantity
     - 10 us ramp
     - 1 ms ramp
   * - Bias settled, after the ramp starts
     - 15.79 to 18.30 us
     - 923.6 to 928.3 us
   * - ``por`` falls, after the ramp starts
     - 81.4 to 107.4 us
     - 1043 to 1070 us
   * - ``por`` falls, after the bias has settled
     - 65.6 to 89.1 us
     - 119.2 to 141.4 us
   * - ``ready`` rises, after ``por`` falls
     - 17.05 to 24.9 us
     - 17.05 to 24.9 us
   * - False captures (valid with wrong codes)
     - 0
     - 0
   * - Capture 145 us after the ramp ends
     - valid, exact codes
     - valid, exact codes

The ranges run over tt, ss_cold and ff_hot. The shortest times are at ff_hot and the longest at ss_cold. They come from the startup, ready_edge and powerup rows of the CI run of commit 174de44 (schematic blocks with the extracted array in powerup). After a fast ramp ``ready`` therefore rises at most about 133 us after the ramp starts, and after a 1 ms ramp at most about 95 us after the supply has reached its final value.

On a slower ramp the slew detector lets go, and a level detector releases ``por`` while the supply is still rising. At that supply the bias is live, within 0.2% of its operating point there, but its currents are still 2 to 7% (DAC reference), 4 to 14% (buffer bias and line pull-ups) and 5 to 27% (pixel tails) below their final values (the startup bench's operating points at that supply and at the final supply). The pixel tails are furthest below at ff_hot, where they lack headroom under about 1.23 V. The bias and the threshold then follow the supply up to its final value, and the trip current rises by the same 2 to 7% as the DAC reference.

.. list-table:: Slow supply ramps, supply when ``por`` falls
   :header-rows: 1

   * - Corner
     - 5 ms ramp
     - 10 ms ramp
   * - tt
     - 1.315 V
     - 1.310 V
   * - ss_cold
     - 1.419 V
     - 1.411 V
   * - ff_hot
     - 1.171 V
     - 1.168 V

The figures come from the startup bench at ``ramp_us`` = 5000 and 10000 in the CI run of commit 174de44. On a slow ramp ``por`` therefore marks neither the end of the ramp nor a settled threshold, and the logic runs below the 1.62 V that its Liberty corners cover. If you need the trimmed threshold from the first capture, hold ``rst_n`` low from a supply supervisor until vdd is within 1.62 to 1.98 V. With ``rst_n`` tied to the supply and a capture every 50 us through a 5 ms ramp, no capture reports ``valid`` with wrong codes at tt, ss_cold or ff_hot, and the first exact capture comes 40 to 71 us after ``por`` falls (page "Power-up on a slow supply ramp", from ``make powerup-slow``).

At the release ``ready`` rises in 0.19 ns (ff_hot) to 0.40 ns (ss_cold), 10 to 90%, at the logic's input with its real loads. The input cell passes one clean transition for each edge, and the flip-flops' reset pins rise in at most 0.91 ns (ready_edge rows of the CI run of commit 174de44, schematic blocks with the kit cells extracted from the kit's layout and the routed wire loads). The flow's constraints bound the edge at 0.6 ns, inside the cells' 1.5 ns limit. At power-up ``ready`` stays below 10% of the supply from the moment the supply reaches 0.5 V, so the logic is held clear from the start, and the whole clear path is low once the supply reaches 0.50 to 0.79 V. ``por`` itself falls in 6 to 12 ns, because long output devices keep its edge from kicking the DAC, and it drives no logic.

Release of the logic
--------------------

After ``por`` falls at the end of a supply ramp, or after ``trim_test`` falls, pd_ref drops from the boost level, dips 12 to 21 mV below its final voltage 4 to 6 us later and returns to within 1 mV of it after 12 to 14 us. In that time a pixel just above the trip current can stay dark, and one at about half the trip current can read lit. ``ready`` waits out the whole of it. The wait comes from a 145 fF timer drained by the bias generator's 10 nA unit, which also sets the reference current through the DAC, so the wait follows the threshold's time constant across corners. After a ``por`` that an upset or a collapse of the bias core raises at full supply, ``ready`` can rise before pd_ref is back within 1 mV of its final voltage at the fast corners, so the first captures after it can misread a pixel near the trip current.

.. list-table:: Release with a graded spot, a capture every 0.5 us
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, trip current
     - 14, 1.059 nA
     - 16, 0.9605 nA
     - 11, 1.203 nA
   * - ``ready`` rises, after ``por`` falls
     - 21.2 us
     - 24.9 us
     - 17.0 us
   * - ``ready`` rises, after ``trim_test`` falls
     - 21.3 us
     - 24.9 us
     - 17.1 us
   * - First exact capture, after ``por`` falls
     - 21.5 us
     - 25.2 us
     - 17.3 us
   * - First exact capture, after ``trim_test`` falls
     - 21.6 us
     - 25.1 us
     - 17.1 us
   * - Captures from each release that are not exact
     - 0
     - 0
     - 0
   * - Captures with a flag while ``ready`` is low
     - 0
     - 0
     - 0

The spot is 3 by 3 with a 10 nA centre. Each code has one edge of pixels at 1.25 times the corner's trip current and one with a pixel at 1.9 times, and a ring of pixels at 0.7 times surrounds it, which must read dark. The macro runs in continuous mode at the corner's own production code from a 10 us supply ramp, with ``rst_n`` tied to the supply, and ``trim_test`` is high for 10 us from 150 us, or later if ``ready`` rises late. The figures are the release rows of the CI run of commit e61585a (schematic blocks with the extracted array). At the six crossing corners of ``make crossings``, which put each process against the other end of supply, temperature or passives, ``ready`` rises 14.44 us (ff_hot_low_supply) to 28.74 us (ss_cold_high_supply) after the fall, and every release row holds there as well (page "Crossing corners", made on a clean clone of a304336). Allow 30 us from the fall of ``por`` or ``trim_test`` to the first capture.

Trim
----

The trip current is I = I_unit x (32 + code), with I_unit about 21.8 pA at tt (18.6 pA at ss_cold, 27.1 pA at ff_hot, from the DAC's operating point in single runs of ``signoff sim signoff/gaspix.toml model`` on a clean clone of b0a2d73, schematic), so one step is 2.2% of the current at code 14 and 3.1% at code 0. To trim a part, hold it at 27 C and 1.8 V, set ``trim_test`` high, hold ``iref_test`` near 0.36 V and step trim4 to trim0 through codes 0 to 31. Keep the code whose ``iref_test`` current is nearest 1 nA and drive it on trim4 to trim0 from then on. While ``trim_test`` is high the DAC boosts pd_ref, so no pixel fires, and ``ready`` is low, so the logic is held clear. When ``trim_test`` falls, pd_ref relaxes from the boost level as it does after ``por``, and ``ready`` rises 17.1 us (ff_hot), 21.3 us (tt) and 24.9 us (ss_cold) later. The first capture after that reads the spot exactly (section "Release of the logic").

The trim search of the trip bench finds code 14 at tt, 16 at ss_cold and 11 at ff_hot in signoff's simulator mode (CI run of e61585a), against the project's limit of 2 to 29. At the crossing corners it finds 4 to 26 (page "Crossing corners"). Over 30 mismatch seeds the search finds codes 14 to 20 at ss_cold and 8 to 13 at ff_hot, and 2 to 6 and 22 to 29 at the two crossings of the passives against the transistors (page "Trip photocurrent over mismatch seeds", ``make trip-seeds`` at commit a1b81cf with a local change to the ``por`` delay cap, before the release timer, extracted array, outside signoff's simulator mode).

Thresholds
----------

In continuous mode the threshold is the trimmed current. The trip point, as the mean over the array after the trim at 27 C and 1.8 V on each process corner, lies between 0.9605 nA (ss_cold process, 0 C, 1.62 V) and 1.203 nA (ff_hot process, 70 C, 1.98 V) in the CI run of e61585a. CI finds it on one drawn pixel cut from the extracted array, which agrees with the mean of the 64 extracted pixels within 0.04% at each of these points (page "Trip fixture against the pixel array"). The figure below holds the typical part's code and sweeps temperature at both supplies.

.. image:: trip_sweep.png

With code 14 held at the typical process, the trip point rises from 0.9575 nA at 0 C to 1.148 nA at 70 C at 1.62 V, and from 1.008 to 1.197 nA at 1.98 V (schematic, ``make trip-sweep`` at commit 2326dbb with local changes, which were the record generators and no circuit or bench that the sweep runs, and before the release timer). That is about 0.27% a degree, because the trimmed current follows the beta multiplier's reference current, which goes as T/R, and the trim at 27 C leaves that slope in place. The high supply adds about 5%. At the four ends of the range a trip run at tt on the extracted array gives 0.9613, 1.012, 1.147 and 1.196 nA, within 0.4% of the schematic (single run of ``signoff sim signoff/gaspix.toml trip --corner tt``).

Over 30 mismatch seeds the array-mean trip point lies between 0.889 and 1.333 nA, and the mean plus and minus 3 sigma between 0.829 and 1.376 nA (the same page and run).

In integration mode a pixel fires only if its anode reaches vth before the capture, so its threshold is about C x vth / t. With the capture at 13.5 us the frame bench finds a spot at 5 nA at every corner, at 4 nA at tt and ff_hot, and at 3 nA only at ff_hot (page "Integration-mode threshold", ``make integration`` on a clean clone of c54cab4, extracted array). The model gives an exact frame from 5.0 nA at 0 C, 4.0 nA at 27 C and 3.2 nA at 70 C (sweep points of ``make latency-sweep`` at commit 4374921). To detect dimmer spots you can capture later, at the cost of latency.

Sun angle
---------

With a square aperture 200 um above the array's centre, a 50 um spot and 10 nA in a fully lit pixel, the codes cover about -26 to +26 degrees on each axis, with a code change every 4.5 degrees in the median (model, page "Code against sun angle", ``make sun-sweep`` at commit 4374921).

.. image:: sun_sweep.png

Layout
------

The pixel array is drawn at a 20 um pitch. The photodiode is not drawn, and its anode is a labelled pin in each pixel.

.. image:: pixel_array.png

Specification results
---------------------

The table gives the worst figure of each row at each of the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). Rows with an ``at`` condition, such as the supply or the ramp, take the worst over those conditions. The sign-off prints the whole-macro rows as met on the schematic although they simulate the extracted array, so the source column here says which netlist was run. Stretch rows gate nothing.

.. include:: results_by_corner.inc

The power row does not include the centroid logic, which the whole-macro benches simulate as RTL. OpenROAD's power report after routing, with a capture every 200 ns and its default switching activity, gives 10.1 uW at the slow corner and 13.8 uW at the fast corner (``make flow`` at commit 2326dbb), of which 1.0 uW and 0.19 uW are leakage. With one capture for each 15 us frame the switching part falls about 75 times, so the logic adds roughly 1 uW at the slow corner and well under 1 uW elsewhere. That is an estimate from the report, not a simulation.

Growth to 32 by 32
------------------

A 32 by 32 array keeps the pixel and its 20 um pitch. It has 32 row and 32 column lines, each with its own receiver, and the codes grow to 6 bits (0 to 62). The vth load grows 16 times, so the threshold buffer must be compensated again. The 1024 comparator tails carry 20.5 uA (36.9 uW at 1.8 V) against 1.28 uA today, so the 7.2 uW measured at tt with spot 5 grows to about 42 uW. That is inside the 50 uW row but over the 30 uW stretch, which an enable input that idles the tails between frames would recover. Each line is four times longer and carries 32 pull-downs, and the line receivers have not been simulated with that load. The specification also calls for an intensity-ordered readout at that size. Resetting the anodes to a second replica one decade below vth instead of to vss would make integration mode trip near the trimmed current, and has not been simulated.
