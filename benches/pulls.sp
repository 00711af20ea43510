GASPIX line pulls: eight pixels lit at once, one in every row and column

.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include ../analog/bias_generator.spice
.include ../analog/pixel_array.spice
.include ../build/xschem/gaspix.spice
.include photodiode.sp

* Every pixel sits at the background, and each lit one gets the rest of 10 nA
.param spot = 5
.param trim_code = 14
.param trim_test_level = 0
.param background = 100p
.param lit = {10n - background}
.param lit0 = {background} lit1 = {background} dark0 = {background} dark1 = {background} tstep = 1
vsupply supply 0 {vdd}
.include macro.sp
vstep step 0 0

* Light pixel r,c at step (c - r) mod 8
* Each step lights one pixel in every row and every column, so every line is
* pulled by exactly one pixel, and over the eight steps every pixel pulls both
* its lines once. Step 8 lights none.
bstep0 0 pd0 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep1 0 pd1 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep2 0 pd2 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep3 0 pd3 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep4 0 pd4 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep5 0 pd5 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep6 0 pd6 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep7 0 pd7 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep8 0 pd8 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep9 0 pd9 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep10 0 pd10 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep11 0 pd11 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep12 0 pd12 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep13 0 pd13 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep14 0 pd14 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep15 0 pd15 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep16 0 pd16 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep17 0 pd17 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep18 0 pd18 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep19 0 pd19 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep20 0 pd20 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep21 0 pd21 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep22 0 pd22 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep23 0 pd23 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep24 0 pd24 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep25 0 pd25 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep26 0 pd26 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep27 0 pd27 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep28 0 pd28 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep29 0 pd29 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep30 0 pd30 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep31 0 pd31 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep32 0 pd32 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep33 0 pd33 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep34 0 pd34 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep35 0 pd35 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep36 0 pd36 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep37 0 pd37 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep38 0 pd38 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep39 0 pd39 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep40 0 pd40 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep41 0 pd41 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep42 0 pd42 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep43 0 pd43 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep44 0 pd44 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep45 0 pd45 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep46 0 pd46 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep47 0 pd47 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep48 0 pd48 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep49 0 pd49 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep50 0 pd50 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep51 0 pd51 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep52 0 pd52 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep53 0 pd53 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep54 0 pd54 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))
bstep55 0 pd55 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep56 0 pd56 i = {lit} * exp(-pow((v(step) - 1) / 0.2, 2))
bstep57 0 pd57 i = {lit} * exp(-pow((v(step) - 2) / 0.2, 2))
bstep58 0 pd58 i = {lit} * exp(-pow((v(step) - 3) / 0.2, 2))
bstep59 0 pd59 i = {lit} * exp(-pow((v(step) - 4) / 0.2, 2))
bstep60 0 pd60 i = {lit} * exp(-pow((v(step) - 5) / 0.2, 2))
bstep61 0 pd61 i = {lit} * exp(-pow((v(step) - 6) / 0.2, 2))
bstep62 0 pd62 i = {lit} * exp(-pow((v(step) - 7) / 0.2, 2))
bstep63 0 pd63 i = {lit} * exp(-pow((v(step) - 0) / 0.2, 2))

* continuous mode
vreset reset_source 0 0
rreset reset_source pix_rst 1k

* Add 1 pS from every node to ground and factor with KLU, as in the map bench
.options rshunt=1e12 klu

* Start each step from the last one, as in the map bench
vsolver solver 0 0
asolver [solver] [solver_digital] solver_bridge
.model solver_bridge adc_bridge(in_low=0.5 in_high=1.0)

.control
set num_threads=1
save row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
dc vstep 0 8 1

* Write the receiver outputs for the pulls script
set wr_singlescale
set wr_vecnames
wrdata pulls_lines.txt row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7
.endc
.end
