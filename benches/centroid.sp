* centroid logic in d_cosim

* The logic is the RTL, compiled by make for Icarus.
.model centroid_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/centroid.vvp"]
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* bridges in the vector order of the wrapper, most significant bit first
alogic_in [capture rst_n ready row_hit7 row_hit6 row_hit5 row_hit4 row_hit3 row_hit2 row_hit1 row_hit0
+ col_hit7 col_hit6 col_hit5 col_hit4 col_hit3 col_hit2 col_hit1 col_hit0]
+ [d_capture d_rst_n d_ready d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0] logic_in
acentroid [d_capture d_rst_n d_ready d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0]
+ [d_row_code3 d_row_code2 d_row_code1 d_row_code0 d_col_code3 d_col_code2 d_col_code1 d_col_code0
+ d_valid d_no_sun] centroid_logic
alogic_out [d_row_code3 d_row_code2 d_row_code1 d_row_code0 d_col_code3 d_col_code2 d_col_code1 d_col_code0
+ d_valid d_no_sun]
+ [row_code3 row_code2 row_code1 row_code0 col_code3 col_code2 col_code1 col_code0 valid no_sun] logic_out

* logic input loads: one standard-cell input and its wire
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
cload_capture capture 0 5f
cload_rst_n rst_n 0 5f
cload_ready ready 0 5f
