* pixel comparator offset

.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/bias_generator.spice
.include photodiode.sp

* supply
vsupply vdd 0 {vdd}

* bias
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready 0 vdd 0 bias_generator

* tails of the other 63 pixels, as one wide device
xtail_load vdd vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=4 ad=18.27 as=18.27 pd=126.58 ps=126.58

* buffer and DAC reference diodes
* The DAC diode is its 63 W=1 L=4 reference units as one device.
xbuffer_diode ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_diode ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=4 ad=18.27 as=18.27 pd=126.58 ps=126.58
cpor por 0 5f
cready ready 0 5f

* vth at Voc of the photodiode model for 1 nA and the run temperature
.param is_ref=2f n_ref=1.05 eg_ref=1.12 xti_ref=3 iref=1n
bvth vth_source 0 v = 'n_ref*8.617333e-5*(temper+273.15)*ln(iref/(is_ref*pow((temper+273.15)/300.15, xti_ref/n_ref)*exp(eg_ref/(n_ref*8.617333e-5*(temper+273.15))*((temper+273.15)/300.15-1))) + 1)'
rvth vth_source vth 4.7k
* vth wire and the other 63 comparator inputs
cvth vth 0 200f

* pd sweep source
vsweep pd_source 0 0
rsweep pd_source pd 10k

* dark photodiode
xphotodiode pd 0 photodiode iph0=0 iph1=0 tstep=1u

* reset released
vreset rst_source 0 0
rreset rst_source rst 1k

* pixel under test
xdut pd rst vth vbp_pixel row_n col_n vdd 0 pixel

* pull-down drains of the seven other pixels and wire, each line
xrow_others row_n 0 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
crow_wire row_n 0 40f
xcol_others col_n 0 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
ccol_wire col_n 0 40f

* receivers, loaded by a logic input and wire
xrow_receiver row_n row_hit vbp_pullup vdd 0 line_receiver
xcol_receiver col_n col_hit vbp_pullup vdd 0 line_receiver
xrow_gate_n row_gate row_hit 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrow_gate_p row_gate row_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crow_hit row_hit 0 5f
xcol_gate_n col_gate col_hit 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcol_gate_p col_gate col_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ccol_hit col_hit 0 5f

* the other 14 receivers, each line with the drains of its eight pixel pull-downs
* Without the drains each pull-up sits at exactly zero drain-source voltage,
* where Newton stalls at every sweep point.
xidle_receiver1 idle_n1 idle_hit1 vbp_pullup vdd 0 line_receiver
xidle_receiver2 idle_n2 idle_hit2 vbp_pullup vdd 0 line_receiver
xidle_receiver3 idle_n3 idle_hit3 vbp_pullup vdd 0 line_receiver
xidle_receiver4 idle_n4 idle_hit4 vbp_pullup vdd 0 line_receiver
xidle_receiver5 idle_n5 idle_hit5 vbp_pullup vdd 0 line_receiver
xidle_receiver6 idle_n6 idle_hit6 vbp_pullup vdd 0 line_receiver
xidle_receiver7 idle_n7 idle_hit7 vbp_pullup vdd 0 line_receiver
xidle_receiver8 idle_n8 idle_hit8 vbp_pullup vdd 0 line_receiver
xidle_receiver9 idle_n9 idle_hit9 vbp_pullup vdd 0 line_receiver
xidle_receiver10 idle_n10 idle_hit10 vbp_pullup vdd 0 line_receiver
xidle_receiver11 idle_n11 idle_hit11 vbp_pullup vdd 0 line_receiver
xidle_receiver12 idle_n12 idle_hit12 vbp_pullup vdd 0 line_receiver
xidle_receiver13 idle_n13 idle_hit13 vbp_pullup vdd 0 line_receiver
xidle_receiver14 idle_n14 idle_hit14 vbp_pullup vdd 0 line_receiver
xidle_pulldowns1 idle_n1 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns2 idle_n2 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns3 idle_n3 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns4 idle_n4 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns5 idle_n5 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns6 idle_n6 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns7 idle_n7 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns8 idle_n8 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns9 idle_n9 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns10 idle_n10 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns11 idle_n11 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns12 idle_n12 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns13 idle_n13 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xidle_pulldowns14 idle_n14 0 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Add 1 pS from every node to ground, the size of the default gmin, and factor
* with KLU. Without both, the beta multiplier's loop sends nearly every sweep
* point of some samples to gmin stepping in the HSPICE mode.
.options rshunt=1e12 klu

* Keep one event-driven instance in the deck, on a node of its own
* In the HSPICE compatibility mode ngspice solves every point of a DC sweep of
* a purely analog circuit afresh, from the junction guess. With an
* event-driven instance present it starts each point from the last one. The
* bridge's input loads nothing.
vsolver solver 0 0
asolver [solver] [solver_digital] solver_bridge
.model solver_bridge adc_bridge(in_low=0.5 in_high=1.0)

.control
set num_threads=1
save v(pd) v(vth) v(row_n) v(vdd)

* find vth at this corner
op
let vth_op = v(vth)
let vhalf = v(vdd)/2
set vhalf = $&vhalf

* sweep pd upwards, coarse then fine, trip where row_n falls through vdd/2
* A sweep point can cost a whole operating point in the HSPICE mode (about
* 400 Newton iterations), so keep the sweeps short.
* The trip is taken on row_n, because the OTA output rises only to vth plus one
* Vsg, barely above vdd/2 at ff and 70 C.
let start = vth_op - 0.06
let stop = vth_op + 0.06
dc vsweep $&start $&stop 4m
meas dc coarse_trip_v when v(row_n)=$vhalf fall=1
let start = coarse_trip_v - 2.5m
let stop = coarse_trip_v + 2.5m
dc vsweep $&start $&stop 0.125m
meas dc pd_trip_v find v(pd) when v(row_n)=$vhalf fall=1
meas dc vth_v find v(vth) when v(row_n)=$vhalf fall=1
let offset_mv = (pd_trip_v - vth_v)*1000
print offset_mv
.endc
.end
