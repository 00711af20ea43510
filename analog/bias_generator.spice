* bias generator
.subckt bias_generator vbp_pixel vbp_pullup ibias_buf ibias_dac por ready trim_test vdd vss

* Beta multiplier core
* Build every current mirrored from nbias out of the 10 nA unit, because the
* kit's binned models do not scale a wide device with its width. The wide
* device has its bulk at vss, which cancels the slope factor, so the core
* current is close to VT ln(K) / R.

* Matched pair
* Each side is 4 parallel strings of 3 series units, which draws the same
* pbias as a W=4 L=4 device within 1 mV at 100 nA with three times its
* area. A W=4 L=4 pair moved the core current by 5.3% (sigma). A larger
* pair slowed the start-up past 20 us.
xpd_1_1 pbias pbias pd_1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_1_2 pd_1_1 pbias pd_1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_1_3 pd_1_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_2_1 pbias pbias pd_2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_2_2 pd_2_1 pbias pd_2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_2_3 pd_2_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_3_1 pbias pbias pd_3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_3_2 pd_3_1 pbias pd_3_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_3_3 pd_3_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_4_1 pbias pbias pd_4_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_4_2 pd_4_1 pbias pd_4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_4_3 pd_4_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_1_1 nbias pbias pm_1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_1_2 pm_1_1 pbias pm_1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_1_3 pm_1_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_2_1 nbias pbias pm_2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_2_2 pm_2_1 pbias pm_2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_2_3 pm_2_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_3_1 nbias pbias pm_3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_3_2 pm_3_1 pbias pm_3_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_3_3 pm_3_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_4_1 nbias pbias pm_4_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_4_2 pm_4_1 pbias pm_4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm_4_3 pm_4_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core diode
xnd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 nA unit
xnd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd10 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wide core device
xnk pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; eight times the unit area

* Degeneration resistor
xr1 degen r1 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=105
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=105

* Start-up
* The leaker stays on for good, so only the core's own current through
* xkill holds the kick off. A core that stalls on a slow ramp or collapses
* after a hit is kicked again.
* Keep the leaker at L = 15 um, because the kit's ss models stop with a
* negative Pclm at L = 20 um for this width.
xstart pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkill kick nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; beats the leaker above a tenth of the core current
xleak1 leak1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 144 nA at tt, weak against xkill
xleak2 leak2 vss leak1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak3 leak3 vss leak2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak4 leak4 vss leak3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak5 kick vss leak4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold bias lines low during kick
* The diodes then pull them up quickly. A sink alone would slew them down
* from vdd for several microseconds.
xpixhold vbp_pixel kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullhold vbp_pullup kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufhold ibias_buf kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drains the DAC and buffer gate loads within the kick
xdachold ibias_dac kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer sink, 100 nA
xbuf1 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf4 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf5 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf6 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf7 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf8 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf9 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf10 ibias_buf nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC sink, 20 nA
* Eight strings of 4 series units, because the DAC's whole gain rests on
* this copy. One W=1 L=4 unit gave a 6.1% sigma.
xdac_1_1 ibias_dac nbias dac_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_1_2 dac_1_1 nbias dac_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_1_3 dac_1_2 nbias dac_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_1_4 dac_1_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_2_1 ibias_dac nbias dac_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_2_2 dac_2_1 nbias dac_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_2_3 dac_2_2 nbias dac_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_2_4 dac_2_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_3_1 ibias_dac nbias dac_3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_3_2 dac_3_1 nbias dac_3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_3_3 dac_3_2 nbias dac_3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_3_4 dac_3_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_4_1 ibias_dac nbias dac_4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_4_2 dac_4_1 nbias dac_4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_4_3 dac_4_2 nbias dac_4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_4_4 dac_4_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_5_1 ibias_dac nbias dac_5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_5_2 dac_5_1 nbias dac_5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_5_3 dac_5_2 nbias dac_5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_5_4 dac_5_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_6_1 ibias_dac nbias dac_6_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_6_2 dac_6_1 nbias dac_6_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_6_3 dac_6_2 nbias dac_6_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_6_4 dac_6_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_7_1 ibias_dac nbias dac_7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_7_2 dac_7_1 nbias dac_7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_7_3 dac_7_2 nbias dac_7_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_7_4 dac_7_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_8_1 ibias_dac nbias dac_8_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_8_2 dac_8_1 nbias dac_8_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_8_3 dac_8_2 nbias dac_8_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_8_4 dac_8_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pixel tail bias
* Five copies of the pixel tail device share 100 nA, so each carries 20 nA.
xpixsink1 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink2 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink3 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink4 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink5 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink6 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink7 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink8 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink9 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixsink10 vbp_pixel nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpix1 vbp_pixel vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpix2 vbp_pixel vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpix3 vbp_pixel vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpix4 vbp_pixel vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpix5 vbp_pixel vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpixdec vbp_pixel vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Pull-up bias
* One receiver pull-up unit carries the same 100 nA as this diode.
xpullsink1 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink2 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink3 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink4 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink5 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink6 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink7 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink8 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink9 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsink10 vbp_pullup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulld vbp_pullup vbp_pullup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldec vbp_pullup vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Supply slew detector
* The bias follows vdd until the ramp ends, so hold the delay while the
* supply still rises. The diode current decays slowly after a fast ramp,
* which stretches por to several tens of microseconds.
* Arm it only while por is high, so supply noise in operation never restarts
* the delay.
xslewcap vdd slew sky130_fd_pr__cap_mim_m3_1 w=25 l=25   ; a 1 ms ramp still holds at every corner
xslewd slew slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm1 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; eight units against the 10 nA pull-up
xslewm2 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm3 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm4 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm5 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm6 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm7 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewm8 slewsum slew vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslewarm kickb por slewsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Supply level detector
* Release near 1.3 V at typical and below 1.45 V at ss and 0 C. The level
* stays active after por falls, so a supply dip asserts por again.
xlvlp level level vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; one PMOS and one NMOS threshold
xlvlsink level nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvln lowsup level vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide for a low trip at ss
xlowp lowsup vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; one pixel tail, 20 nA

* Add hysteresis once por falls
* Switch the extra pull-downs at their source, away from nbias, because a
* switched drain on an nbias mirror kicks every bias output at por release.
xlvlhys1 lowsup level hyssource vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; triple width lowers the trip once por falls
xlvlhys2 lowsup level hyssource vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhysarm hyssource porb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Combine hold requests
* kickb is low while the core is kicked, the supply rises or the supply is
* low.
xkickp1 kickup vbp_pixel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two pixel tails in series, near 10 nA
xkickp2 kickb vbp_pixel kickup vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowhold kickb lowsup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Branch imbalance detector
* A charge drawn from pbias surges the PMOS branch, which the kick never
* sees. Three stacked PMOS copies give about 22 nA against four nbias units,
* so surge stays low unless the PMOS branch runs near 1.6 times the NMOS
* branch. The units see nbias through an RC of about 0.1 us, because nbias
* follows a surge within 50 ns and hid a 0.3 pC hit at ss with low-resistance
* poly.
xsurgep1 surgep1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgep2 surgep2 pbias surgep1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgep3 surge pbias surgep2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurger1 nbias surger1 vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurger2 surger1 surger2 vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurger3 surger2 surger3 vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurger4 surger3 surger4 vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurger5 surger4 surger5 vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurger6 surger5 surgegate vss sky130_fd_pr__res_high_po w=0.35 l=105
xsurgecap surgegate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsurgen1 surge surgegate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgen2 surge surgegate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgen3 surge surgegate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgen4 surge surgegate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsurgehold kickb surge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-on delay
* The cap hangs from vdd, so delay follows the supply up. It is held at vdd
* while kickb is low and then drained by one 10 nA unit.
xclear delay kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrain delay nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelaycap vdd delay sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF, about 20 us at 10 nA, outlasts a hit's recovery at ff, 70 C, 1.62 V

* Schmitt trigger
xsp1 sp delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long to limit crossover current
xsp2 porb delay sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 vss porb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 porb delay sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 vdd porb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output driver
* Long devices slow por's edges to about 70 ns. A fast edge couples through
* the DAC into ibias_dac and kicked the 10 nA sink 4% at each release.
xbp por porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn por porb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Release timer
* pd_ref relaxes from the boost with C n VT / I_ref, about 3 us at ss_cold,
* so hold ready low while por or trim_test is high and for 17 to 25 us, six
* to eight of those, after both fall. The drain is the same 10 nA unit that sets I_ref
* through the DAC, so the wait tracks the threshold's time constant.
xtestp testb trim_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtestn testb trim_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdpor settle porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdtest settle testb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettledrain settle nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettlecap vdd settle sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   ; about 145 fF, 1.5 times the 1 mV settling of pd_ref at ff, 70 C

* Release Schmitt trigger
xrp1 rp settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 settled settle rp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp3 vss settled rp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 rn settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2 settled settle rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn3 vdd settled rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready driver
* Minimum-length stages give the logic's clear an edge well inside the cell
* library's 1.5 ns limit. ready feeds only the logic, so its edge reaches no
* bias line.
xreadybp readyb settled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreadybn readyb settled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadyp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadyn ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_generator
