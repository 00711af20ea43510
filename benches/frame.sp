GASPIX frame: reset release with the spot lit, codes after capture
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
.param lit = 10n
.param lit0 = {lit} lit1 = {lit} dark0 = 100p dark1 = 100p tstep = 1
.param t_release = 1u
.param t_capture = {t_release + 13.5u}
.param t_read = {t_release + 14.5u}
.csparam t_release = {t_release}
.csparam read_time = {t_read}
vsupply supply 0 {vdd}
.include macro.sp
.include centroid.sp

* pixel reset falls at t_release
vreset reset_source 0 pwl(0 {vdd} {t_release - 5n} {vdd} {t_release} 0)
rreset reset_source pix_rst 1k

* logic controls
vrst_n rst_n_source 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
rrst_n rst_n_source rst_n 1k
vcapture capture_source 0 pwl(0 0 {t_capture} 0 {t_capture + 2n} {vdd} {t_capture + 0.5u} {vdd} {t_capture + 0.5u + 2n} 0)
rcapture capture_source capture 1k

* KLU factors the macro's matrix about four times faster than Sparse
.options klu

.control
set num_threads=1
save pix_rst por vsupply#branch
+ row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
+ row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0 valid no_sun
* Where Newton, gmin and source stepping all fail, ngspice finds the
* operating point by a pseudo-transient from zero charge. Its default 10 us
* leaves the power-on delay cap (200 fF from vdd, drained by 10 nA, about
* 32 us) part charged, so por stays high through the frame. Run it 100 us
* instead, so the macro starts settled, as a part powered up long ago. At
* ss_cold, with the pseudo-transient forced, ready is then high and the
* frame reads as it does from Newton's operating point.
optran 1 1 1 1u 100u 0
let stop_time = read_time + 0.2u
tran 20n $&stop_time
.endc

.include readout.sp

.include latency.sp

.control
* supply power from reset release to the read
meas tran supply_current avg vsupply#branch from=$&t_release to=$&read_time
let power_uw = -supply_current * supply_voltage * 1e6
echo "power_uw = $&power_uw"
.endc
.end
