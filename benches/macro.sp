* GASPIX macro in its test fixture

* supply through its bond wire and pad, from the deck's vsupply
rsupply supply vdd 1
vground vss 0 0

* replica photodiode, shielded
xpdref pd_ref vss photodiode iph0=0 iph1=0 tstep=1

* trim pins and tester
.include trim_pins.sp
vtrim_test trim_test_source 0 {trim_test_level}
rtrim_test trim_test_source trim_test 1k
vtester tester 0 0.36
rtester tester iref_test 10k

xtop vdd vss
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63
+ pd_ref iref_test pix_rst trim0 trim1 trim2 trim3 trim4 trim_test
+ row_hit0 row_hit1 row_hit2 row_hit3 row_hit4 row_hit5 row_hit6 row_hit7
+ col_hit0 col_hit1 col_hit2 col_hit3 col_hit4 col_hit5 col_hit6 col_hit7 por ready gaspix

.include spot_geometry.sp
.include spots.sp
.csparam supply_voltage = {vdd}
.csparam spot_row = {spot_row}
.csparam spot_col = {spot_col}
.csparam spot_half = {spot_half}
.csparam row_expected = {row_expected}
.csparam col_expected = {col_expected}
