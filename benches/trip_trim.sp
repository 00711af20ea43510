* trim search fixture: the reference chain with the buffer's bias diode

.include trip_reference.sp

* buffer bias diode, the buffer's own W=4 L=4
xbuffer_diode ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
