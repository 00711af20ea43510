GASPIX step: background settled, spot stepped to 10 nA, every line watched
* The trim code is the typical corner's production code at every corner.

.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include ../analog/bias_generator.spice
.include ../analog/pixel_array.spice
.include ../build/xschem/gaspix.spice
.include photodiode.sp

.param spot = 5
.param trim_code = 14
.param trim_test_level = 0
.param tstep = 1u
.param lit0 = 100p lit1 = 10n dark0 = 100p dark1 = 100p
.param t_capture = {tstep + 9.5u}
.csparam read_time = {tstep + 10.5u}
.csparam watch_start = {tstep}
.csparam watch_stop = {tstep + 20u}
vsupply supply 0 {vdd}
.include macro.sp
.include centroid.sp

* continuous mode
vreset reset_source 0 0
rreset reset_source pix_rst 1k

* logic controls
vrst_n rst_n_source 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
rrst_n rst_n_source rst_n 1k
vcapture capture_source 0 pwl(0 0 {t_capture} 0 {t_capture + 2n} {vdd} {t_capture + 0.5u} {vdd} {t_capture + 0.5u + 2n} 0)
rcapture capture_source capture 1k

* KLU factors the macro's matrix about four times faster than Sparse
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present, here the
* logic's bridges, and that held every analog node to a sevenfold tighter
* truncation error. Keep the default for the analog nodes.
.options klu xtrtol=7

* Start Newton near the bias core's live state
* From zero Newton missed the operating point in 500 iterations and fell back
* to gmin stepping. From here it converges in about 160 at tt; ss_cold still
* falls back.
.nodeset v(xtop.xbias.nbias)=0.48 v(xtop.xbias.pbias)=0.79

.control
set num_threads=1
save row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
+ row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0 valid no_sun
* Where Newton, gmin and source stepping all fail, ngspice finds the
* operating point by a pseudo-transient from zero charge. Its default 10 us
* leaves the power-on delay cap (200 fF from vdd, drained by 10 nA, about
* 32 us) part charged, so por stays high through the frame. Run it 100 us
* instead, so the macro starts settled, as a part powered up long ago.
optran 1 1 1 1u 100u 0
* Let the step grow to 100 ns between edges
tran 20n $&watch_stop 0 100n
.endc

.include readout.sp
.include background.sp
.end
