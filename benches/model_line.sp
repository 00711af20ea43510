* bias fixture of the model bench: bias generator, DAC, buffer and replica
* The reference run reads its operating point. The line run adds the lines,
* their receivers and the gate drive.

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready trim_test vdd vss bias_generator

* the bias generator's other loads, as in the macro
.include trim_pins.sp
vtrim_test trim_test_source 0 {trim_test_level}
rtrim_test trim_test_source trim_test 1k
vtester tester 0 0.36
rtester tester iref_test 10k
xdac trim0 trim1 trim2 trim3 trim4 trim_test por ibias_dac pd_ref iref_test vdd vss trim_dac
xbuffer pd_ref vth vth ibias_buf vdd vss threshold_buffer
xpdref pd_ref vss photodiode iph0=0 iph1=0 tstep=1
cwire_vth vth vss 20f
cwire_pixel vbp_pixel vss 20f
cload_por por vss 5f
cload_ready ready vss 5f
