GASPIX pixel map: each pixel lit alone over the background

.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include ../analog/bias_generator.spice
.include ../analog/pixel_array.spice
.include ../build/xschem/gaspix.spice
.include photodiode.sp

* Every pixel sits at the background, and the lit one gets the rest of 10 nA
.param spot = 5
.param trim_code = 14
.param trim_test_level = 0
.param background = 100p
.param lit = {10n - background}
.param lit0 = {background} lit1 = {background} dark0 = {background} dark1 = {background} tstep = 1
vsupply supply 0 {vdd}
.include macro.sp
.include select.sp
vselect select 0 0

* continuous mode
vreset reset_source 0 0
rreset reset_source pix_rst 1k

* Add 1 pS from every node to ground, the size of the default gmin. Without it
* every point of the sweep falls to gmin stepping in the HSPICE mode, about
* 8 s a point on the extracted array at tt. KLU factors the macro's matrix
* faster than Sparse.
.options rshunt=1e12 klu

* Keep one event-driven instance in the deck, on a node of its own
* In the HSPICE compatibility mode ngspice solves every point of a DC sweep of
* a purely analog circuit afresh, from the junction guess through gmin
* stepping, which cost about 6 s a point at ss_cold. With an event-driven
* instance present it starts each point from the last one and solves afresh
* only when that fails. The bridge's input loads nothing.
vsolver solver 0 0
asolver [solver] [solver_digital] solver_bridge
.model solver_bridge adc_bridge(in_low=0.5 in_high=1.0)

.control
set num_threads=1
save row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
dc vselect 0 63 1

* Write the receiver outputs for the map script
set wr_singlescale
set wr_vecnames
wrdata map_lines.txt row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
.endc
.end
