* threshold buffer

.subckt threshold_buffer in fb out ibias vdd vss

* bias diode
Xbias_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 nA from the generator

* tail
Xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 nA, copy of the diode

* input pair
* The wells sit on the tail, so the follower bootstraps both the gate-source
* and the gate-well capacitance that pd_ref would otherwise carry.
Xinput_fb mirror fb tail tail sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 100 um2 for 1 mV offset sigma
Xinput_in stage1 in tail tail sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 100 um2 for 1 mV offset sigma

* first-stage mirror
Xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 100 um2 for offset
Xmirror_out stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 100 um2 for offset

* second stage
* 400 nA puts the output pole above the Miller load of a fully lit array.
* Build it from repeated units, so the driver stays 8 times the mirror's W/L
* for 8 times its current in the binned models.
Xdriver_a out stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdriver_b out stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_a out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four diode copies
Xload_b out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_c out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_d out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation
* Rz is several times 1/gm2, which puts the zero near 250 kHz and buys
* the phase that the array's Miller load takes when every pixel is lit.
* Because the bias scales as T/R, gm2 tracks 1/R and the zero holds its
* place over the corners.
Xnull stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; 1.5 Mohm
Xcomp out zero sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, UGF near 120 kHz

.ends threshold_buffer
