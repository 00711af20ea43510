* trip reference chain: bias generator, trim DAC and replica photodiode
* The deck sets trim_code and trim_test_level.

* supply through its bond wire and pad
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* bias
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready trim_test vdd vss bias_generator
cwire_pixel vbp_pixel vss 20f
cload_por por vss 5f
cload_ready ready vss 20f

* trim DAC into the replica photodiode, shielded
xdac trim0 trim1 trim2 trim3 trim4 trim_test por ibias_dac pd_ref iref_test vdd vss trim_dac
xpdref pd_ref vss photodiode iph0=0 iph1=0 tstep=1

* trim pins and tester
.include trim_pins.sp
vtrim_test trim_test_source 0 {trim_test_level}
rtrim_test trim_test_source trim_test 1k
vtester tester 0 0.36
rtester tester iref_test 10k
