* trip array fixture: the whole macro in continuous mode, every pixel lit by ilight

.param spot = 5
.param lit0 = 0 lit1 = 0 dark0 = 0 dark1 = 0 tstep = 1
vsupply supply 0 {vdd}
.include macro.sp
.include light.sp
vreset reset_source 0 0
rreset reset_source pix_rst 1k
