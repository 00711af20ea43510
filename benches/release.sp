GASPIX release: the logic is held clear until the threshold settles after por and after trim_test
* Continuous mode from vdd = 0 with a graded spot and a capture every 0.5 us through
* the whole run. After por falls and again after trim_test falls, pd_ref relaxes from
* the boost level and dips below its final value, so a pixel between 1 and about 2
* times the trip current stays dark and one just below it may read lit until it settles.
* ready must hold the logic clear until then. benches/release.tcl
* counts the captures from the record that this deck writes.

.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include ../analog/bias_generator.spice
.include ../analog/pixel_array.spice
.include ../build/xschem/gaspix.spice
.include photodiode.sp

* Production trim code and array-mean trip current of the corner, from each row's at.
* The defaults are tt's. The figures are the trip bench's in the CI run of commit
* 43303d5: the code that brings iref_test nearest 1 nA at 27 C and 1.8 V on the
* corner's process, and the array-mean trip current at the corner's own temperature
* and supply (tt 14 and 1.059 nA, ss_cold 16 and 0.951 nA, ff_hot 10 and 1.189 nA).
.param trim_code = 14
.param trip_na = 1.059
.param trim_test_level = 0

* Graded spot on rows 2 to 4 and columns 3 to 5 (codes 6 and 8), from graded_spot.sp.
* spots.sp keeps every photodiode's junction and capacitance with its own source at zero.
.param spot = 5
.param lit0 = 0 lit1 = 0 dark0 = 0 dark1 = 0 tstep = 1
.param graded_centre = 10n
.param graded_low = {1.25*trip_na*1n}
.param graded_high = {1.9*trip_na*1n}
.param graded_dark = 100p

* Ring of pixels around the spot below the trip current
* The threshold dips 12 to 21 mV below its final value 4 to 6 us after each
* fall, enough to trip a pixel at about half the trip current, so the ring at
* 0.7 times must read dark from each release on.
.param graded_ring = {0.7*trip_na*1n}

* Timing. por falls about 81, 95 and 108 us after t = 0 at ff_hot, tt and ss_cold,
* and ready rises about 17, 21 and 25 us later, so the latest first release is near
* 133 us. trim_test rises at 150 us at every corner, 15 us or more after that, stays
* high 10 us, and the run ends 20 us after the latest expected second release near
* 185 us. Captures rise 0.1 us into each 0.5 us period and fall 0.25 us later, and
* the script reads each 0.1 us after its fall, so trim_test rises between a read
* (149.95 us) and the next rising edge (150.1 us). The script measures every edge.
.param ramp = 10u
.param period = 0.5u
.param capture_delay = 0.1u
.param capture_high = 0.25u
.param test_rise = 150u
.param test_high = 10u
.param stop = 205u
.param max_step = 100n
.csparam stop = {stop}
.csparam max_step = {max_step}

* supply ramps from 0
vsupply supply 0 pwl(0 0 {ramp} {vdd})
.include macro.sp
.include centroid.sp
.include graded_spot.sp

* continuous mode
vreset reset_source 0 0
rreset reset_source pix_rst 1k

* rst_n tied to the supply, with no supervisor
rrst_n vdd rst_n 1k

* Capture high about 0.25 us every 0.5 us for the whole run
vcapture capture_source 0 pulse(0 {vdd} {capture_delay} 2n 2n {capture_high - 2n} {period})
rcapture capture_source capture 1k

* trim_test high for 10 us from test_rise, through 1 k with 2 ns edges
* macro.sp holds trim_test through its 1 k to vtrim_test at trim_test_level = 0, so a
* current of vdd / 1 k into the pin is the Norton form of a vdd pulse through that 1 k.
itrim_test 0 trim_test pulse(0 {vdd / 1k} {test_rise} 2n 2n {test_high - 2n} {2 * stop})

* KLU factors the macro's matrix about four times faster than Sparse
.options klu

.control
set num_threads=1
save vdd por ready trim_test capture valid no_sun
+ row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0
+ pd_ref xtop.vth row_hit2 row_hit4 col_hit3 col_hit5 pd19 pd20 pd27 pd28 pd29 pd36
tran 50n $&stop 0 $&max_step

* The logic record for benches/release.tcl
set wr_singlescale
set wr_vecnames
wrdata release_record.txt v(vdd) v(por) v(ready) v(trim_test) v(capture) v(valid) v(no_sun)
+ v(row_code3) v(row_code2) v(row_code1) v(row_code0) v(col_code3) v(col_code2) v(col_code1) v(col_code0)

* The threshold, the edge lines and the edge anodes, for finding the cause of a miss.
* row_hit2 and col_hit5 have a graded_high pixel, row_hit4 and col_hit3 only graded_low ones.
wrdata release_analog.txt v(pd_ref) v(xtop.vth) v(row_hit2) v(row_hit4) v(col_hit3) v(col_hit5)
+ v(pd19) v(pd20) v(pd27) v(pd28) v(pd29) v(pd36)
.endc
.end
