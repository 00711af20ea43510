* macro fixture of the model bench's block runs
* The deck sets lit, dark, reset_high, t_release and any stepped anode's source.

.param spot = 5
.param trim_code = 14
.param trim_test_level = 0
.param lit0 = {lit} lit1 = {lit} dark0 = {dark} dark1 = {dark} tstep = 1
vsupply supply 0 {vdd}
.include macro.sp

* pixel reset falls from reset_high at t_release
vreset reset_source 0 pwl(0 {reset_high} {t_release - 5n} {reset_high} {t_release} 0)
rreset reset_source pix_rst 1k

* logic inputs as loads, as in the frame
cload_row0 row_hit0 0 5f
cload_row1 row_hit1 0 5f
cload_row2 row_hit2 0 5f
cload_row3 row_hit3 0 5f
cload_row4 row_hit4 0 5f
cload_row5 row_hit5 0 5f
cload_row6 row_hit6 0 5f
cload_row7 row_hit7 0 5f
cload_col0 col_hit0 0 5f
cload_col1 col_hit1 0 5f
cload_col2 col_hit2 0 5f
cload_col3 col_hit3 0 5f
cload_col4 col_hit4 0 5f
cload_col5 col_hit5 0 5f
cload_col6 col_hit6 0 5f
cload_col7 col_hit7 0 5f
cload_por por 0 5f
