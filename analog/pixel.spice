* pixel comparator

.subckt pixel pd rst vth vbp_pixel row_n col_n vdd vss

* reset
* W=0.42 L=1 is copied by the replica reset on pd_ref, so their leakages cancel
xreset pd rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 20 nA
* W=1 L=4 is the device that vbp_pixel is defined on
xtail tail vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 4 um2 each for about 4 mV of the offset sigma.
* The pair sits in its own n-well tied to tail. This removes the body effect,
* which keeps the tail saturated with vth at 0.55 V and vdd at 1.62 V, and it
* bootstraps the gate capacitance, so pd sees only a few fF.
xin_pd mirror pd tail tail sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_vth out vth tail tail sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
* 4 um2 each, long for matching in weak inversion
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line pull-downs
* L=0.5 keeps seven idle pull-downs far under the 0.3 uA pull-up at ff and 70 C,
* and the OTA high level (vth plus one Vsg) still sinks microamps
xpull_row row_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_col col_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pixel
