* bias mirror ratio testbench
.include ../analog/bias_generator.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include photodiode.sp

* The ramp only shapes the supply's transient, which this bench never runs
.param ramp_us = 10
.include bias_fixture.sp

* Guess the live state for the operating point
.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.8

.control
set num_threads=1

* Solve the live state at the final supply
op
print i(vpixel) i(vpullup) i(vbuf) i(vdac) > bias_op.txt
.endc

.end
