* pixel comparator

.subckt pixel pd rst vth vbp_pixel row_n col_n vdd vss

* reset
* W=0.42 L=1 is copied by the replica reset on pd_ref, so their leakages cancel
xreset pd rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 20 nA
* W=1 L=4 is the device that vbp_pixel is defined on
xtail tail vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 6 um2 each, for an offset sigma near 4 mV with the mirror.
* The pair sits in its own n-well tied to tail. This removes the body effect,
* which keeps the tail saturated with vth at 0.55 V and vdd at 1.62 V, and it
* bootstraps the gate capacitance, so pd sees only a few fF.
xin_pd mirror pd tail tail sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_vth out vth tail tail sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load
* 6 um2 each, long for matching in weak inversion
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload_out out mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* line pull-downs
* Minimum length keeps the OTA output node small and fast. Seven idle
* pull-downs leak under 0.1 nA at ff and 70 C, against the 0.3 uA pull-up.
xpull_row row_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_col col_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pixel
