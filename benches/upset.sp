* bias upset testbench
.include ../analog/bias_generator.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include photodiode.sp

.param ramp_us = 10
.include bias_fixture.sp

* Strike nbias or pbias well after por falls
* Each hit is a trapezoid with 10 ns edges and 100 ns at half height, so its
* charge is the amplitude times 100 ns. The 10 Gohm and 5 fF stand for the
* struck junction.
.param hit_us = 150
.param nbias_pc = 0
.param pbias_pc = 0
ihitn xbias.nbias 0 pwl(0 0 {hit_us*1u} 0 {hit_us*1u+10n} {nbias_pc*10u} {hit_us*1u+100n} {nbias_pc*10u} {hit_us*1u+110n} 0)
rhitn xbias.nbias 0 10g
chitn xbias.nbias 0 5f
ihitp xbias.pbias 0 pwl(0 0 {hit_us*1u} 0 {hit_us*1u+10n} {pbias_pc*10u} {hit_us*1u+100n} {pbias_pc*10u} {hit_us*1u+110n} 0)
rhitp xbias.pbias vdd 10g
chitp xbias.pbias vdd 5f

.option method=gear
.tran 10n {(hit_us+60)*1u} 0 0.2u

.control
set num_threads=1
save i(vpixel) i(vpullup) i(vbuf) i(vdac) v(por) v(vdd) @ihitn[current] @ihitp[current]
run

* Write the record for the upset script
let hit = @ihitn[current] + @ihitp[current]
set wr_singlescale
set wr_vecnames
wrdata upset_record.txt i(vpixel) i(vpullup) i(vbuf) i(vdac) v(por) v(vdd) hit
.endc

.end
