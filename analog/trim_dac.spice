* trim current DAC

.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim_test por ibias_dac pd_ref iref_test vdd vss

* Every unit is one W=1 L=4 device, repeated rather than widened. The
* reference diode and all 63 units share ibias_dac as their gate bus, so no
* buffer offset enters the DAC's gain. The summed current is split by 16 to
* give the step, I = (20 nA / 63) / 16 x (32 + code).

* reference diode, 63 units
* The count sets the centre of the trim range over the passive crossings.
Xreference1 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference2 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference3 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference4 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference5 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference6 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference7 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference8 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference9 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference10 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference11 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference12 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference13 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference14 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference15 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference16 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference17 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference18 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference19 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference20 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference21 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference22 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference23 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference24 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference25 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference26 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference27 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference28 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference29 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference30 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference31 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference32 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference33 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference34 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference35 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference36 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference37 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference38 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference39 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference40 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference41 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference42 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference43 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference44 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference45 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference46 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference47 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference48 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference49 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference50 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference51 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference52 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference53 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference54 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference55 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference56 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference57 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference58 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference59 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference60 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference61 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference62 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference63 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed 32 units
Xfixed1 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed2 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed3 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed4 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed5 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed6 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed7 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed8 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed9 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed10 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed11 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed12 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed13 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed14 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed15 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed16 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed17 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed18 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed19 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed20 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed21 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed22 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed23 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed24 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed25 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed26 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed27 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed28 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed29 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed30 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed31 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed32 fixed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfixed_switch sum vss fixed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bulk at vdd, because the sum sits above a dumped cell

* bit 0, 1 unit
Xbit0_1 cell0 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit0_sum sum trim0_b cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_dump vss trim0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
Xbit1_1 cell1 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit1_2 cell1 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit1_sum sum trim1_b cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_dump vss trim1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
Xbit2_1 cell2 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit2_2 cell2 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit2_3 cell2 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit2_4 cell2 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit2_sum sum trim2_b cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_dump vss trim2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
Xbit3_1 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_2 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_3 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_4 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_5 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_6 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_7 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_8 cell3 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit3_sum sum trim3_b cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_dump vss trim3 cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
Xbit4_1 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_2 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_3 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_4 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_5 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_6 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_7 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_8 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_9 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_10 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_11 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_12 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_13 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_14 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_15 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_16 cell4 ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit4_sum sum trim4_b cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_dump vss trim4 cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert trim bits and trim_test
Xtrim0_inv_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim1_inv_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim2_inv_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim3_inv_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim3_inv_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim4_inv_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim4_inv_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtest_inv_p test_b trim_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtest_inv_n test_b trim_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* split the sum by 16, 4 of 64 devices to the output
* The gates sit at vss and the bulks at vdd, so the sum node sees no gate
* capacitance and settles on the full sum current. High-Vt devices keep the
* sum high enough that the output device stays saturated at 0.36 V on
* iref_test. Each carries about 0.25 nA. Four output devices, 240 um2,
* hold the split's mismatch near 1%, where one gave about 2%. With eight
* of 128 the sum sat low enough that dac_error reached 0.96 LSB at ff_hot.
Xsplit_out1 out vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_out2 out vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_out3 out vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_out4 out vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump1 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump2 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump3 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump4 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump5 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump6 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump7 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump8 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump9 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump10 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump11 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump12 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump13 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump14 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump15 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump16 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump17 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump18 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump19 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump20 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump21 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump22 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump23 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump24 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump25 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump26 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump27 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump28 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump29 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump30 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump31 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump32 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump33 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump34 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump35 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump36 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump37 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump38 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump39 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump40 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump41 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump42 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump43 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump44 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump45 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump46 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump47 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump48 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump49 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump50 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump51 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump52 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump53 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump54 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump55 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump56 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump57 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump58 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump59 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsplit_dump60 vss vss sum vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* steer output to pd_ref or iref_test
Xout_ref pd_ref trim_test out out sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_iref iref_test test_b out out sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable boost while por or trim_test is high
* A stack of long devices pulls boost_b up over about 2 us. Nothing on the
* gate bus switches, because a kick there recovers only on 10 nA.
Xboost_pull1 boost_stack1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=15, the ss models fail at L=20 for this width
Xboost_pull2 boost_stack2 vss boost_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_pull3 boost_stack3 vss boost_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_pull4 boost_b vss boost_stack3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_na boost_b por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_nb boost_b trim_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_slow boost_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive the dump at once from por and trim_test, so it takes the boost before
* the slow boost_b lets go of pd_ref and boost_source never jumps.
Xboost_nor_pa boost_nor por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_nor_pb boost_fast_b trim_test boost_nor vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_nor_na boost_fast_b por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_nor_nb boost_fast_b trim_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_inv_p boost boost_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_inv_n boost boost_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the dump turns on over tens of ns

* boost pd_ref to Voc(100 nA)
* The boost flows all the time and is steered, so its drains barely move.
Xboost1 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 13 copies give about 100 nA
Xboost2 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost3 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost4 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost5 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost6 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost7 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost8 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost9 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost10 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost11 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost12 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost13 boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost_switch pd_ref boost_b boost_source vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboost_dump boost_sink boost boost_source vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboost_sink boost_sink boost_sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds boost_source near its level on pd_ref

* replica of the pixel reset, held off
Xreset pd_ref vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pixel reset size, so the leakages cancel

.ends trim_dac
