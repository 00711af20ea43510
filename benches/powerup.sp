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
.param max_step = {max(200n, ramp / 1000)}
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
vcapture capture_source 0 pulse(0 {vdd} {first_capture} 2n 2n {0.5u - 2n} {period})
rcapture capture_source capture 1k

* KLU factors the macro's matrix about four times faster than Sparse
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present, here the
* logic's bridges, and that held every analog node to a sevenfold tighter
* truncation error. Keep the default for the analog nodes.
.options klu xtrtol=7

.control
set num_threads=1
save por vdd pd_ref row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0 valid
* Cap the step at 200 ns on a fast ramp, and let it grow on a slow one
tran 50n $&stop 0 $&max_step

let half = supply_voltage / 2
let false_captures = 0
let exact_captures = 0
let first_exact_us = -1
let end_miss = 1
let unread = 0

* Read each capture 0.5 us after its falling edge
let read_time = first_capture + 1u
while read_time lt stop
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

if unread gt 0
  echo "powerup: $&unread logic outputs could not be read"
else
  echo "false_captures = $&false_captures"
end
echo "exact_captures = $&exact_captures"
echo "end_miss = $&end_miss"
echo "first_exact_us = $&first_exact_us"
echo "por_fall_us = $&por_fall_us"
.endc
.end
