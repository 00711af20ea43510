* row and column line of one pixel with their receivers
* The pixel's pull-downs drive row_n and col_n. The other 14 lines only
* load vbp_pullup's gate, so they are left out.

* pull-down drains of the seven other pixels and wire, each line
xrow_others row_n vss vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
crow_wire row_n vss 40f
xcol_others col_n vss vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
ccol_wire col_n vss 40f

* receivers, loaded by a logic input and wire
xrow_receiver row_n row_hit vbp_pullup vdd vss line_receiver
xcol_receiver col_n col_hit vbp_pullup vdd vss line_receiver
xrow_gate_n row_gate row_hit vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrow_gate_p row_gate row_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crow_hit row_hit vss 5f
xcol_gate_n col_gate col_hit vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcol_gate_p col_gate col_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ccol_hit col_hit vss 5f
