* array fixture of the model bench: pixel array, bias generator and receivers
* The deck sets vth_level, reset_high and t_release, and adds the
* photodiodes, the anode ramps and the line wires.

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* bias
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready vss vdd vss bias_generator
cwire_pixel vbp_pixel vss 20f
cload_por por vss 5f
cload_ready ready vss 5f

* buffer and DAC reference diodes
* The DAC diode is its 63 W=1 L=4 reference units as one device.
xbuffer_diode ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_diode ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=4 ad=18.27 as=18.27 pd=126.58 ps=126.58

* vth at the buffer's level, through the offset bench's 4.7 k
vvth vth_source 0 {vth_level}
rvth vth_source vth 4.7k
cwire_vth vth vss 20f

* pixel reset falls from reset_high at t_release
vreset reset_source 0 pwl(0 {reset_high} {t_release - 5n} {reset_high} {t_release} 0)
rreset reset_source pix_rst 1k
cwire_reset pix_rst vss 20f

xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63
+ pix_rst vth vbp_pixel row_n0 row_n1 row_n2 row_n3 row_n4 row_n5 row_n6 row_n7
+ col_n0 col_n1 col_n2 col_n3 col_n4 col_n5 col_n6 col_n7 vdd vss pixel_array

* receivers, each loaded by a logic input
xrow0 row_n0 row_hit0 vbp_pullup vdd vss line_receiver
xrow1 row_n1 row_hit1 vbp_pullup vdd vss line_receiver
xrow2 row_n2 row_hit2 vbp_pullup vdd vss line_receiver
xrow3 row_n3 row_hit3 vbp_pullup vdd vss line_receiver
xrow4 row_n4 row_hit4 vbp_pullup vdd vss line_receiver
xrow5 row_n5 row_hit5 vbp_pullup vdd vss line_receiver
xrow6 row_n6 row_hit6 vbp_pullup vdd vss line_receiver
xrow7 row_n7 row_hit7 vbp_pullup vdd vss line_receiver
xcol0 col_n0 col_hit0 vbp_pullup vdd vss line_receiver
xcol1 col_n1 col_hit1 vbp_pullup vdd vss line_receiver
xcol2 col_n2 col_hit2 vbp_pullup vdd vss line_receiver
xcol3 col_n3 col_hit3 vbp_pullup vdd vss line_receiver
xcol4 col_n4 col_hit4 vbp_pullup vdd vss line_receiver
xcol5 col_n5 col_hit5 vbp_pullup vdd vss line_receiver
xcol6 col_n6 col_hit6 vbp_pullup vdd vss line_receiver
xcol7 col_n7 col_hit7 vbp_pullup vdd vss line_receiver
cload_row0 row_hit0 vss 5f
cload_row1 row_hit1 vss 5f
cload_row2 row_hit2 vss 5f
cload_row3 row_hit3 vss 5f
cload_row4 row_hit4 vss 5f
cload_row5 row_hit5 vss 5f
cload_row6 row_hit6 vss 5f
cload_row7 row_hit7 vss 5f
cload_col0 col_hit0 vss 5f
cload_col1 col_hit1 vss 5f
cload_col2 col_hit2 vss 5f
cload_col3 col_hit3 vss 5f
cload_col4 col_hit4 vss 5f
cload_col5 col_hit5 vss 5f
cload_col6 col_hit6 vss 5f
cload_col7 col_hit7 vss 5f
