* pixel_array cut from a two-pixel extraction, for the trip bench's tests
.subckt inverter a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends inverter
.subckt pixel_array pd0 pd1 rst vth vbp_pixel row_n0 col_n0 col_n1 vdd vss
X0 x_r0_c0_tail vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 x_r0_c1_tail vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X2 x_r0_c0_mirror pd0 x_r0_c0_tail x_r0_c0_tail sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=2
X3 vss x_r0_c0_out row_n0 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 vss x_r0_c0_out col_n0 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 vss rst pd0 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X6 vss rst pd1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.10875 pd=1.04 as=134.7 ps=1.3376k w=0.75 l=4
Cw0 col_n0 pd0 1.5e-17
Cw1 x_r0_c0_out x_r0_c1_out 2e-18
Cw2 vth x_r0_c0_tail 1.6e-15
Cw3 vth x_r0_c1_tail 2.5f
Cw4 vth vss 0.5e-15
Cw5 col_n1 pd1 1.5e-17
.ends pixel_array
