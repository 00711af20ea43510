* trim DAC at codes 0 and 31, and from a cold supply

.include ../analog/trim_dac.spice
.include ../analog/bias_generator.spice
.include photodiode.sp

.param trim_code=0
.param test_level=0
.param ramp=0
.options method=gear

* supply, flat or ramped from 0 over 10 us
vsupply vdd 0 pwl(0 {vdd * (1 - ramp)} 10u {vdd})

* bias, with the buffer diode and gate wiring as loads
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready trim_test vdd 0 bias_generator
xbuffer_diode ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpixel_wire vbp_pixel 0 250f
cpullup_wire vbp_pullup 0 100f
cpor_wire por 0 20f
cready_wire ready 0 20f

* trim pins and trim_test through 1 k
.include trim_pins.sp
vtest test_source 0 {vdd * test_level}
rtest test_source trim_test 1k

* device under test
xdac trim0 trim1 trim2 trim3 trim4 trim_test por ibias_dac dac_out iref_test vdd 0 trim_dac

* replica photodiode behind an ammeter
vpd_meter dac_out pd_ref 0
xreplica pd_ref 0 photodiode
cpd_wire pd_ref 0 20f

* tester on iref_test, 0.36 V through 10 k
vtester tester 0 0.36
viref_meter iref_test tester_side 0
rtester tester_side tester 10k

.control
set num_threads=1
save vpd_meter#branch viref_meter#branch por vdd

* Start the static runs from the operating point

* code 0
tran 100n 60u 50u
linearize
let current = mean(vpd_meter#branch)
set code0 = "$&current"

* code 31
alterparam trim_code = 31
reset
tran 100n 60u 50u
linearize
let current = mean(vpd_meter#branch)
set code31 = "$&current"

* test mode, code 31
alterparam test_level = 1
reset
tran 100n 60u 50u
linearize
let current = mean(viref_meter#branch)
set test31 = "$&current"
let current = mean(vpd_meter#branch)
set boost = "$&current"

* test mode, code 0
alterparam trim_code = 0
reset
tran 100n 60u 50u
linearize
let current = mean(viref_meter#branch)
set test0 = "$&current"

* static figures
let unit = ($code31 - $code0) / 31
let dac_error_lsb = abs($code0 / unit - 32)
let i_unit_pa = unit * 1e12
let i_code0_na = $code0 * 1e9
let i_code31_na = $code31 * 1e9
let iref_test_code0_na = $test0 * 1e9
let iref_test_code31_na = $test31 * 1e9
let boost_na = $boost * 1e9
print dac_error_lsb i_unit_pa i_code0_na i_code31_na
print iref_test_code0_na iref_test_code31_na boost_na

* power-up at code 31, for the settling script
echo "i_code31 $code31" > dac_static.txt
alterparam trim_code = 31
alterparam test_level = 0
alterparam ramp = 1
reset
tran 20n 130u
let last = length(time) - 1
let i_powerup_end_na = vpd_meter#branch[last] * 1e9
print i_powerup_end_na
let i(vpd_meter) = vpd_meter#branch
set wr_singlescale
set wr_vecnames
wrdata dac_powerup.txt i(vpd_meter) v(por) v(vdd)
.endc
.end
