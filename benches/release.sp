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

* Production trim code and trip current of the corner, from each row's at.
* The defaults are tt's. The figures are the trip bench's, on its one-pixel fixture in
* signoff's simulator mode: the code that brings iref_test nearest 1 nA at 27 C and
* 1.8 V on the corner's process, and the trip current at the corner's own
* temperature and supply (tt 14 and 1.059 nA, ss_cold 16 and 0.9605 nA, ff_hot 11
* and 1.203 nA).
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

* Captures rise 0.25 us into each 0.5 us period and fall at its end
.param ramp = 10u
.param period = 0.5u
.param capture_high = 0.25u
.param capture_edge = 2n
.param test_high = 10u
.param max_step = 100n

* Sequence timing, counted in the run from the measured edges of por, ready and trim_test
* trim_test rises once the logic has run released for released_hold and no sooner than
* settle_cover after por falls, so that a release at por's fall is read through the
* threshold's dip. The run ends by the same rule after trim_test falls.
* trim_test rises no sooner than test_floor and the run ends no sooner than stop_floor,
* so the logic is read released for 17 to 52 us after the first release and 20 to
* 28 us after the second at the three corners.
.param released_hold = 12u
.param settle_cover = 30u
.param test_floor = 150u
.param stop_floor = 205u
.param ready_limit = 60u
.param por_rise_limit = 50u
.param run_limit = 400u
.csparam period = {period}
.csparam capture_lead = {period - capture_high}
.csparam test_high = {test_high}
.csparam released_hold = {released_hold}
.csparam settle_cover = {settle_cover}
.csparam test_floor = {test_floor}
.csparam stop_floor = {stop_floor}
.csparam ready_limit = {ready_limit}
.csparam por_rise_limit = {por_rise_limit}
.csparam run_limit = {run_limit}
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

* capture through 1 k with 2 ns edges
* The square generator marks its corners as temporary breakpoints, which ngspice
* steps onto without the tenfold step cut that follows each corner of a pulse source.
vcapture_rate capture_rate 0 0
acapture %v(capture_rate) %v(capture_source) capture_clock
.model capture_clock square(cntl_array=[0 1] freq_array=[{1/period} {1/period}]
+ out_low=0 out_high={vdd} duty_cycle={capture_high/period}
+ rise_time={capture_edge} fall_time={capture_edge})
rcapture capture_source capture 1k

* trim_test, placed by the control block once ready has risen after por
* macro.sp holds trim_test through its 1 k to vtrim_test at trim_test_level = 0, so a
* current of vdd / 1 k into the pin is the Norton form of a vdd pulse through that 1 k.
itrim_test 0 trim_test pwl(0 0 1 0)

* KLU factors the macro's matrix about four times faster than Sparse
* Keep the tight truncation tolerance that ngspice sets for XSPICE devices. With
* xtrtol=7 a step across the altered trim_test edge was rejected after the logic
* had moved on, and the co-simulation stopped on a time reversal.
.options klu

.control
set num_threads=1
save vdd por ready trim_test capture valid no_sun
+ row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0
+ pd_ref xtop.vth row_hit2 row_hit4 col_hit3 col_hit5 pd19 pd20 pd27 pd28 pd29 pd36

* Drop the 5 fF logic input load on capture
* With it, the current into that load through 1 k held the step under 1 ns for about
* 15 steps after every capture edge. The time constant is 5 ps and no block sees capture.
alter cload_capture 0

let half = supply_voltage / 2

* Run until por has risen
stop when v(por) > $&half
stop when time = $&por_rise_limit
tran 50n $&run_limit 0 $&max_step
delete all

* Run until por falls
stop when v(por) < $&half
resume
let por_fall = time[length(time) - 1]
delete all

* Run until ready rises, or for ready_limit
stop when v(ready) > $&half
let limit = por_fall + ready_limit
stop when time = $&limit
resume
let ready_rise = time[length(time) - 1]
delete all

* Place trim_test between a read and the next rising capture edge
let earliest = ready_rise + released_hold
if earliest lt por_fall + settle_cover
  let earliest = por_fall + settle_cover
end
if earliest lt test_floor
  let earliest = test_floor
end
let test_rise = capture_lead / 2 + period * ceil((earliest - capture_lead / 2) / period)
let test_top = test_rise + 2n
let test_fall = test_rise + test_high
let test_bottom = test_fall + 2n
let test_current = supply_voltage / 1k
alter @itrim_test[pwl] = [ 0 0 $&test_rise 0 $&test_top $&test_current $&test_fall $&test_current $&test_bottom 0 ]

* Set a breakpoint on every corner of trim_test, because ngspice sets none for a source altered in a run
stop when time = $&test_rise
stop when time = $&test_top
stop when time = $&test_fall
delete all
stop when time = $&test_bottom
resume
delete all

* Run until ready rises again, or for ready_limit
stop when v(ready) > $&half
let limit = test_bottom + ready_limit
stop when time = $&limit
resume
let second_rise = time[length(time) - 1]
delete all

* Run on by the same rule as before trim_test
let run_end = second_rise + released_hold
if run_end lt test_bottom + settle_cover
  let run_end = test_bottom + settle_cover
end
if run_end lt stop_floor
  let run_end = stop_floor
end
stop when time = $&run_end
resume
let points = length(time)
echo release: por falls near $&por_fall, ready rises near $&ready_rise, trim_test rises at $&test_rise
echo release: ready rises again near $&second_rise, the run ends at $&run_end after $&points points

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
