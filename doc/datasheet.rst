GASPIX sun-position macro
=========================

GASPIX finds the sun spot on an 8 by 8 array of photovoltaic pixels and reports its centre in half-pixel steps. It is a hard macro on SKY130 for one supply of 1.62 to 1.98 V and 0 to 70 C. Each pixel compares the open-circuit voltage of its photodiode with that of a shielded replica photodiode that carries a trimmed reference current of 1 nA. Because both diodes follow the same law, a pixel trips when its photocurrent exceeds the reference current, whatever the temperature. A lit pixel pulls its row and column lines low, and on a capture strobe the centroid logic reports the first plus the last active row and column.

Every figure names its source (the real-number model, the schematic or the extracted pixel array) and the run that made it. The sign-off figures come from the CI run of ``make check`` on a clean clone of commit 5119102 unless stated otherwise.

Block diagram
-------------

::

   pd0..pd63 --> pixel_array (64 pixels) --row_n0..7--> line_receiver x8 --row_hit0..7--+
                 reset NMOS, 5T OTA,     --col_n0..7--> line_receiver x8 --col_hit0..7--+
                 row and column pull-downs                                              |
                        ^ vth                                                           v
   pd_ref --> threshold_buffer (unity-gain Miller OTA)        capture, rst_n --> centroid --> row_code, col_code,
      ^                                                                  por -->    logic      valid, no_sun
      +-- trim_dac <-- trim0..4, trim_test --> iref_test
             ^ ibias_dac, por
   bias_generator (beta multiplier, start-up, por) --> vbp_pixel, vbp_pullup, ibias_buf

The bias generator also drives ``por``, which boosts pd_ref and holds the centroid logic clear until the bias has settled. The photodiodes are not part of the macro. Every anode, the replica's included, is a pin.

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
     - power-on reset, high until the bias has settled. It also holds the centroid logic clear.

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

Latency runs from ``pix_rst`` falling through vdd/2 to the last of the spot's row and column lines rising through vdd/2. At tt, spot 5 and 10 nA the model bench's transistor frame (extracted array) gives 5.244 us and the model 5.42 us, 3.357% apart (model bench in the CI run of 5119102, which gives 3.39% at ss_cold and 4.22% at ff_hot). A dimmer spot takes longer. The figure below comes from the model at its typical fit, with the lit pixels swept from 1 to 100 nA (``make latency-sweep`` at commit 900eca1). At 27 C the lines take 12.4 us at 4 nA and 15.5 us at 3.2 nA, so a capture at 13.5 us finds the spot from about 4 nA.

.. image:: latency_sweep.png

The page "Latency against photocurrent" has every point. Note that only the photodiode law follows the temperature in the model, while its comparator and line timing stay at the typical fit.

In continuous mode you keep ``pix_rst`` low. Every anode then sits at its own open-circuit voltage, the lines follow the light, and any capture reports the spot.

Power-up
--------

``por`` is high from the supply's rise until the bias has settled, and for at least 2 us after that. While it is high the DAC boosts pd_ref above vth, so no pixel fires, and the centroid logic is held clear, so a capture reports neither ``valid`` nor ``no_sun``. A supply slew detector holds ``por`` for as long as vdd is still rising.

.. list-table:: Supply ramps
   :header-rows: 1

   * - Quantity
     - 10 us ramp
     - 1 ms ramp
   * - Bias settled, after the ramp starts
     - 15.76 to 18.29 us
     - 923.6 to 928.3 us
   * - por falls, after the ramp starts
     - 81.4 to 107.2 us
     - 1043 to 1069 us
   * - por falls, after the bias has settled
     - 65.64 to 88.92 us
     - 119.2 to 141.2 us
   * - False captures (valid with wrong codes)
     - 0
     - 0
   * - Capture 145 us after the ramp ends
     - valid, exact codes
     - valid, exact codes

The first three rows come from ``signoff sim signoff/gaspix.toml startup --corner tt,ss_cold,ff_hot --at ramp_us=10,1000`` at commit 2326dbb with local changes that leave the analog blocks as they are (schematic). The ranges run over tt, ss_cold and ff_hot, and the shortest ``por`` is at ff_hot and the longest at ss_cold. The same run repeats the CI figures of the startup and por_margin rows. The last two rows are the powerup rows of the CI run. After a slow ramp ``por`` therefore falls at most 69 us after the supply has reached its final value, and after a fast ramp at most 107.2 us after it started.

At the release, ``por`` falls in 6 to 12 ns with its real loads, and the input buffer that the logic flow places on it gives one clean transition for each edge, with the flip-flops' reset pins rising in at most 0.87 ns (``signoff sim signoff/gaspix.toml por_edge`` at each corner, schematic blocks with the kit cells extracted from the kit's layout and the routed wire loads). At power-up ``por`` rises with the supply and asserts the clear once the supply reaches 0.6 to 1.0 V.

Trim
----

The trip current is I = I_unit x (32 + code), with I_unit about 21.8 pA at tt (18.6 pA at ss_cold, 27.1 pA at ff_hot, model bench), so one step is 2.2% of the current at code 14 and 3.1% at code 0. To trim a part, hold it at 27 C and 1.8 V, set ``trim_test`` high, hold ``iref_test`` near 0.36 V and step trim4 to trim0 through codes 0 to 31. Keep the code whose ``iref_test`` current is nearest 1 nA and drive it on trim4 to trim0 from then on. While ``trim_test`` is high the DAC boosts pd_ref, so no pixel fires. When ``trim_test`` falls, pd_ref relaxes from the boost level down to vth as it does after ``por``. That case has not been simulated on its own.

The trim search of the trip bench finds code 14 at tt, 16 at ss_cold and 10 at ff_hot (design notes). The CI run of 5119102 gives the same range, 10 to 16, against the project's limit of 2 to 29. Over 30 mismatch seeds the search finds codes 14 to 20 at ss_cold and 8 to 13 at ff_hot, and 2 to 6 and 22 to 29 at the two crossings of the passives against the transistors (page "Trip photocurrent over mismatch seeds", commit a1b81cf, extracted array).

Thresholds
----------

In continuous mode the threshold is the trimmed current. The trip point, as the mean over the array after the trim at 27 C and 1.8 V on each process corner, lies between 0.9507 nA (ff_hot process, 0 C, 1.62 V) and 1.196 nA (CI run of 5119102, extracted array). The figure below holds the typical part's code and sweeps temperature at both supplies.

.. image:: trip_sweep.png

With code 14 held at the typical process, the trip point rises from 0.9575 nA at 0 C to 1.148 nA at 70 C at 1.62 V, and from 1.008 to 1.197 nA at 1.98 V (schematic, ``make trip-sweep`` at commit 2326dbb with local changes). That is about 0.27% a degree, because the trimmed current follows the beta multiplier's reference current, which goes as T/R, and the trim at 27 C leaves that slope in place. The high supply adds about 5%. At the four ends of the range a trip run at tt on the extracted array gives 0.9613, 1.012, 1.147 and 1.196 nA, within 0.4% of the schematic (single run of ``signoff sim signoff/gaspix.toml trip --corner tt``).

Over 30 mismatch seeds the array-mean trip point lies between 0.889 and 1.333 nA, and the mean plus and minus 3 sigma between 0.829 and 1.376 nA (page "Trip photocurrent over mismatch seeds").

In integration mode a pixel fires only if its anode reaches vth before the capture, so its threshold is about C x vth / t. With the capture at 13.5 us the frame bench finds a spot at 5 nA at every corner and at 3 nA only at ff_hot (page "Integration-mode threshold", commit 7b7d292, schematic with estimated wire loads). The model gives an exact frame from 5.0 nA at 0 C, 4.0 nA at 27 C and 3.2 nA at 70 C (sweep points of ``make latency-sweep``). To detect dimmer spots you can capture later, at the cost of latency.

Sun angle
---------

With a square aperture 200 um above the array's centre, a 50 um spot and 10 nA in a fully lit pixel, the codes cover about -26 to +26 degrees on each axis, with a code change every 4.5 degrees in the median (model, page "Code against sun angle").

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
