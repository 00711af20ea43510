* trim current DAC

.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim_test por ibias_dac pd_ref iref_test vdd vss

* Every unit is the W=2 L=10 reference device, repeated rather than widened,
* and runs at the reference density of 1.25 nA. The units' gate bus then
* settles in microseconds, and the summed current is divided by 62 after
* steering to give the 22 pA step.

* reference diode, 8 units at 1.25 nA
Xreference1 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference2 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference3 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference4 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference5 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference6 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference7 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference8 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Follow the reference onto the unit gate bus. The follower's offset, a few
* mV, is global and the production trim takes it out.
Xbuffer_tail buffer_tail ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 160 nA, short to keep ibias_dac light
Xbuffer_in buffer_mirror ibias_dac buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low Vt leaves the tail saturated, 20 um2 for matching
Xbuffer_out unit_gate unit_gate buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbuffer_diode buffer_mirror buffer_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, to cut the offset set by unequal drains
Xbuffer_load unit_gate buffer_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* invert por
* Pull por_b up with a small current into a capacitor, so it rises over
* about 3 us. The feed switch then lets its drain climb slowly. A fast edge
* couples a 1 mV step through the feed's gate overlap onto ibias_dac and
* kicks the bias generator's sink at por release.
* The pull-up's gate is on unit_gate rather than ibias_dac, and no node of
* this inverter swings fast.
Xpor_pull por_b unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 30 nA
Xpor_inv_n por_b por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow, to keep por's feedthrough small
Xpor_slow por_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF swamps the feedthrough

* Steer every cell with PMOS switches whose well is the cell node. The on
* switch has its gate at vss and runs saturated, so it cascodes the cell.
* A dumped bit flows to vss.

* fixed 32 units
Xfixed1 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed2 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed3 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed4 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed5 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed6 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed7 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed8 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed9 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed10 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed11 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed12 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed13 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed14 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed15 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed16 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed17 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed18 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed19 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed20 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed21 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed22 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed23 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed24 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed25 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed26 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed27 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed28 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed29 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed30 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed31 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed32 fixed unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed_switch sum vss fixed fixed sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the bit switches

* bit 0, 1 unit
Xbit0_1 cell0 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit0_sum sum trim0_b cell0 cell0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_dump vss trim0 cell0 cell0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
Xbit1_1 cell1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit1_2 cell1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit1_sum sum trim1_b cell1 cell1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_dump vss trim1 cell1 cell1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
Xbit2_1 cell2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit2_2 cell2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit2_3 cell2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit2_4 cell2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit2_sum sum trim2_b cell2 cell2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_dump vss trim2 cell2 cell2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
Xbit3_1 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_2 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_3 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_4 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_5 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_6 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_7 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_8 cell3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3_sum sum trim3_b cell3 cell3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_dump vss trim3 cell3 cell3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
Xbit4_1 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_2 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_3 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_4 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_5 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_6 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_7 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_8 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_9 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_10 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_11 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_12 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_13 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_14 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_15 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_16 cell4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit4_sum sum trim4_b cell4 cell4 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_dump vss trim4 cell4 cell4 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* divide the sum by 62
* Cascode both sides, because the copy would otherwise see a drain voltage
* 0.7 V above its diodes and bend the code line by most of an LSB.
Xsum1 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 um2 keeps the sum node light
Xsum2 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum3 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum4 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum5 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum6 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum7 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum8 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum9 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum10 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum11 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum12 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum13 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum14 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum15 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum16 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum17 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum18 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum19 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum20 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum21 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum22 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum23 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum24 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum25 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum26 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum27 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum28 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum29 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum30 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum31 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum32 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum33 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum34 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum35 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum36 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum37 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum38 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum39 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum40 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum41 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum42 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum43 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum44 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum45 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum46 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum47 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum48 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum49 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum50 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum51 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum52 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum53 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum54 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum55 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum56 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum57 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum58 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum59 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum60 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum61 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum62 sum_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsum_cascode sum sum sum_low vss sky130_fd_pr__nfet_01v8 w=31 l=1 ad=8.99 as=8.99 pd=62.58 ps=62.58 ; 62 times the copy cascode
Xdivide divide_low sum_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdivide_cascode mirror sum divide_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Feed the divider while por is high. The divider and the mirror start far
* from their operating points and would otherwise slew on the DAC current
* for tens of microseconds.
Xsum_feed sum_feed ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 nA
Xsum_feed_switch sum por_b sum_feed sum_feed sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror to the output
Xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so the 1 nA node settles fast
Xmirror_out out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer output to pd_ref or iref_test
Xout_ref pd_ref trim_test out out sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_iref iref_test test_b out out sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable boost while por or trim_test is high
* Ramp boost_b the same way as por_b.
Xboost_pull boost_b unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 30 nA
Xboost_na boost_b por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_nb boost_b trim_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost_slow boost_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* boost pd_ref to Voc(100 nA)
Xboost boost_source ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 nA, short to keep ibias_dac light
Xboost_switch pd_ref boost_b boost_source boost_source sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the pixel reset, held off
Xreset pd_ref vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pixel reset size, so the leakages cancel

.ends trim_dac
