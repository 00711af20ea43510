GASPIX power-up in continuous mode, capture every 5 us
* The anodes sit at their Voc before the supply rises. A capture may miss the spot
* while pd_ref settles, but must never report valid with wrong codes.
* With rst_n_tied = 1 the host has no supply supervisor: rst_n follows the
* supply from t = 0, so only por and ready hold the logic clear, and on a slow
* ramp the logic runs while the supply and the threshold still rise.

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
.param lit0 = 10n lit1 = 10n dark0 = 100p dark1 = 100p tstep = 1
.param ramp_us = 10
.param ramp = {ramp_us*1u}
.param period = 5u
.param rst_n_tied = 0
.param first_capture = {rst_n_tied > 0.5 ? period : max(period, ramp - period)}
.param stop = {ramp + 150u}
.param max_step = {max(200n, ramp / 500)}
.csparam period = {period}
.csparam first_capture = {first_capture}
.csparam stop = {stop}
.csparam max_step = {max_step}
* supply ramps from 0
vsupply supply 0 pwl(0 0 {ramp} {vdd})
.include macro.sp
.include centroid.sp

* continuous mode
vreset reset_source 0 0
rreset reset_source pix_rst 1k

* Release the logic reset at the ramp end, as a supply supervisor would, or
* with rst_n_tied = 1 tie rst_n to the supply through 1 kohm from t = 0. The
* RTL's bridges switch at half the final supply, so they can't show logic below
* 1.62 V.
vrst_n rst_n_source 0 pwl(0 0 {ramp} 0 {ramp + 2n} {vdd})
rrst_n rst_n_source rst_n {rst_n_tied > 0.5 ? 1e12 : 1k}
rrst_n_tied supply rst_n {rst_n_tied > 0.5 ? 1k : 1e12}

* Capture high for 0.5 us every period
* The logic is held in reset until the ramp ends, so a slow ramp starts the
* captures one period before its end. With rst_n tied they start at the first
* period.
* The square generator marks its corners as temporary breakpoints, which ngspice
* steps onto without the tenfold step cut that follows each corner of a pulse
* source. It idles at a negligible rate until capture_start and rises after the
* low part of each period, so its first rise comes at first_capture.
.param capture_high = 0.5u
.param capture_start = {first_capture - period + capture_high}
vcapture_rate capture_rate 0 pwl(0 0 {capture_start - 1p} 0 {capture_start} 1)
acapture %v(capture_rate) %v(capture_source) capture_clock
.model capture_clock square(cntl_array=[0 1] freq_array=[1e-12 {1/period}]
+ out_low=0 out_high={vdd} duty_cycle={capture_high/period} rise_time=2n fall_time=2n)
rcapture capture_source capture 1k

* KLU factors the macro's matrix about four times faster than Sparse
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present, here the
* logic's bridges, and that held every analog node to a sevenfold tighter
* truncation error. Keep the default for the analog nodes.
.options klu xtrtol=7

.control
set num_threads=1
save por vdd pd_ref capture row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0 valid

* Drop the 5 fF logic input load on capture
* The current into that load through 1 k holds the steps short after each
* capture edge. The time constant is 5 ps and no block sees capture.
alter cload_capture 0

* Cap the step at 200 ns on a fast ramp, and at 2 us for each millisecond of a slow one
tran 50n $&stop 0 $&max_step

let half = supply_voltage / 2
let false_captures = 0
let exact_captures = 0
let first_exact_us = -1
let end_miss = 1
let unread = 0
let late_captures = 0
let capture_index = 1

* Read each capture 0.5 us after its falling edge
* Check first that the capture rose through half the supply 1 ns after the
* period started, because the edges come from the generator's own phase.
let read_time = first_capture + 1u
while read_time lt stop
  let capture_rise_s = -1
  meas tran capture_rise_s when v(capture)=$&half rise=$&capture_index
  let late_captures = late_captures + (abs(capture_rise_s - (read_time - 1u + 1n)) gt 10p)
  let capture_index = capture_index + 1
  let row_code = 0
  let col_code = 0
  let weight = 8
  foreach signal row_code3 row_code2 row_code1 row_code0
    let level = -1
    meas tran level find v($signal) at=$&read_time
    let unread = unread + (level lt -0.5)
    let row_code = row_code + weight * (level gt half)
    let weight = weight / 2
  end
  let weight = 8
  foreach signal col_code3 col_code2 col_code1 col_code0
    let level = -1
    meas tran level find v($signal) at=$&read_time
    let unread = unread + (level lt -0.5)
    let col_code = col_code + weight * (level gt half)
    let weight = weight / 2
  end
  let level = -1
  meas tran level find v(valid) at=$&read_time
  let unread = unread + (level lt -0.5)
  let exact = (row_code eq row_expected) * (col_code eq col_expected)
  let end_miss = 1 - exact * (level gt half)
  if level gt half
    if exact gt 0
      let exact_captures = exact_captures + 1
      if first_exact_us lt 0
        let first_exact_us = (read_time - 1u) * 1e6
      end
    else
      let false_captures = false_captures + 1
      echo "powerup: false capture at $&read_time s, codes $&row_code and $&col_code"
    end
  end
  let read_time = read_time + period
end

* por release and the supply there, for the datasheet
let por_fall_s = -1
meas tran por_fall_s when v(por)=$&half fall=last
let por_supply_v = -1
meas tran por_supply_v find v(vdd) at=$&por_fall_s
let por_fall_us = por_fall_s * 1e6

if late_captures gt 0
  echo "powerup: $&late_captures captures did not rise on time"
end
if unread gt 0
  echo "powerup: $&unread logic outputs could not be read"
end
if unread + late_captures eq 0
  echo "false_captures = $&false_captures"
end
echo "exact_captures = $&exact_captures"
echo "end_miss = $&end_miss"
echo "first_exact_us = $&first_exact_us"
echo "por_fall_us = $&por_fall_us"
.endc
.end
