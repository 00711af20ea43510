* trip fixture: the reference chain, the threshold buffer and one lit pixel
* The bench adds the pixel xdut on pd, the capacitance of the rest of the
* vth wire (cwire_vth) and the light ilight into pd, and sets trim_code and
* trim_test_level.

.include trip_reference.sp

* threshold buffer
xbuffer pd_ref vth vth ibias_buf vdd vss threshold_buffer

* the other 63 pixels as their tails into the vth half of their pairs
* Their pd halves are left out, so the whole tail current flows through the
* vth inputs, whose wells sit on the tails as in the pixel.
xtail_others tails_others vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=4 ad=18.27 as=18.27 pd=126.58 ps=126.58
xinput_others mirror_others vth tails_others tails_others sky130_fd_pr__pfet_01v8 w=189 l=2 ad=54.81 as=54.81 pd=379.58 ps=379.58
xmirror_others mirror_others mirror_others vss vss sky130_fd_pr__nfet_01v8 w=94.5 l=4 ad=27.405 as=27.405 pd=189.58 ps=189.58

* the pixel's photodiode, dark but for ilight
xphotodiode pd vss photodiode iph0=0 iph1=0 tstep=1

* pixel reset released
vreset reset_source 0 0
rreset reset_source pix_rst 1k
cwire_reset pix_rst vss 20f

* row and column line with their receivers
.include trip_lines.sp
