* bias generator in its startup fixture

* Ramp the supply
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 1
vbias vdd vdd_bias 0

* Measure the bias generator's own current
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready 0 vdd_bias 0 bias_generator

* Load vbp_pixel with 64 pixel tails
cpixwire vbp_pixel 0 250f
xtail1 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail10 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail11 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail12 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail13 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail14 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail15 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail16 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail17 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail18 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail19 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail20 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail21 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail22 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail23 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail24 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail25 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail26 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail27 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail28 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail29 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail30 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail31 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail32 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail33 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail34 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail35 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail36 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail37 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail38 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail39 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail40 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail41 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail42 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail43 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail44 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail45 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail46 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail47 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail48 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail49 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail50 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail51 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail52 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail53 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail54 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail55 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail56 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail57 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail58 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail59 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail60 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail61 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail62 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail63 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail64 tails vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpixel tails pair 0

* Sink the tails into the input pairs
* One wide device stands for the 128 input devices, with its gate at vth.
xpair 0 vth_ref pair pair sky130_fd_pr__pfet_01v8 w=256 l=2 nf=128 ad=74.24 as=74.24 pd=512.58 ps=512.58
vvth vth_source 0 0.36
rvth vth_source vth_ref 4.7k

* Load vbp_pullup with 16 receivers
* Every line is held low, the case where the pull-ups draw current.
cpullwire vbp_pullup 0 100f
xrx1 lines hit1 vbp_pullup vdd 0 line_receiver
xrx2 lines hit2 vbp_pullup vdd 0 line_receiver
xrx3 lines hit3 vbp_pullup vdd 0 line_receiver
xrx4 lines hit4 vbp_pullup vdd 0 line_receiver
xrx5 lines hit5 vbp_pullup vdd 0 line_receiver
xrx6 lines hit6 vbp_pullup vdd 0 line_receiver
xrx7 lines hit7 vbp_pullup vdd 0 line_receiver
xrx8 lines hit8 vbp_pullup vdd 0 line_receiver
xrx9 lines hit9 vbp_pullup vdd 0 line_receiver
xrx10 lines hit10 vbp_pullup vdd 0 line_receiver
xrx11 lines hit11 vbp_pullup vdd 0 line_receiver
xrx12 lines hit12 vbp_pullup vdd 0 line_receiver
xrx13 lines hit13 vbp_pullup vdd 0 line_receiver
xrx14 lines hit14 vbp_pullup vdd 0 line_receiver
xrx15 lines hit15 vbp_pullup vdd 0 line_receiver
xrx16 lines hit16 vbp_pullup vdd 0 line_receiver
vpullup lines 0 0

* Load ibias_buf with the threshold buffer and its vth wire and pixel gates
xbuffer pd_ref vth vth bufload vdd 0 threshold_buffer
vbuf bufload ibias_buf 0
cbufwire ibias_buf 0 20f
cvthload vth 0 1p

* Load ibias_dac with the trim DAC at code 13, its replica and the tester
xdac vdd 0 vdd vdd 0 0 por dacload pd_ref iref_test vdd 0 trim_dac
vdac dacload ibias_dac 0
cdacwire ibias_dac 0 20f
xpdref pd_ref 0 photodiode iph0=0 iph1=0 tstep=1
vtester tester 0 0.36
rtester tester iref_test 10k

* Load por with its wire
cporwire por 0 20f

* Load ready with its wire and the logic input
creadywire ready 0 20f
