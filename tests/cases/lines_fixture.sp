* hit line fixture for the readout tests
* Each case sets spot and the assert times row_at0..7 and col_at0..7 (0 means never).

.param vdd = 1.8
.param t_capture = 5u
.csparam supply_voltage = {vdd}
.csparam read_time = 6u
.csparam watch_start = 1u
.csparam watch_stop = 7u
.include spot_geometry.sp
.csparam spot_row = {spot_row}
.csparam spot_col = {spot_col}
.csparam spot_half = {spot_half}
.csparam row_expected = {row_expected}
.csparam col_expected = {col_expected}
.include centroid.sp

vreset pix_rst 0 pwl(0 1.8 0.995u 1.8 1u 0)
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u 1.8)
vready ready 0 1.8
vcapture capture 0 pwl(0 0 {t_capture} 0 {t_capture + 2n} 1.8 {t_capture + 0.5u} 1.8 {t_capture + 0.5u + 2n} 0)
vrow0 row_hit0 0 pwl(0 0 {row_at0 > 0 ? row_at0 : 1} 0 {row_at0 > 0 ? row_at0 + 10n : 1.1} {row_at0 > 0 ? 1.8 : 0})
vrow1 row_hit1 0 pwl(0 0 {row_at1 > 0 ? row_at1 : 1} 0 {row_at1 > 0 ? row_at1 + 10n : 1.1} {row_at1 > 0 ? 1.8 : 0})
vrow2 row_hit2 0 pwl(0 0 {row_at2 > 0 ? row_at2 : 1} 0 {row_at2 > 0 ? row_at2 + 10n : 1.1} {row_at2 > 0 ? 1.8 : 0})
vrow3 row_hit3 0 pwl(0 0 {row_at3 > 0 ? row_at3 : 1} 0 {row_at3 > 0 ? row_at3 + 10n : 1.1} {row_at3 > 0 ? 1.8 : 0})
vrow4 row_hit4 0 pwl(0 0 {row_at4 > 0 ? row_at4 : 1} 0 {row_at4 > 0 ? row_at4 + 10n : 1.1} {row_at4 > 0 ? 1.8 : 0})
vrow5 row_hit5 0 pwl(0 0 {row_at5 > 0 ? row_at5 : 1} 0 {row_at5 > 0 ? row_at5 + 10n : 1.1} {row_at5 > 0 ? 1.8 : 0})
vrow6 row_hit6 0 pwl(0 0 {row_at6 > 0 ? row_at6 : 1} 0 {row_at6 > 0 ? row_at6 + 10n : 1.1} {row_at6 > 0 ? 1.8 : 0})
vrow7 row_hit7 0 pwl(0 0 {row_at7 > 0 ? row_at7 : 1} 0 {row_at7 > 0 ? row_at7 + 10n : 1.1} {row_at7 > 0 ? 1.8 : 0})
vcol0 col_hit0 0 pwl(0 0 {col_at0 > 0 ? col_at0 : 1} 0 {col_at0 > 0 ? col_at0 + 10n : 1.1} {col_at0 > 0 ? 1.8 : 0})
vcol1 col_hit1 0 pwl(0 0 {col_at1 > 0 ? col_at1 : 1} 0 {col_at1 > 0 ? col_at1 + 10n : 1.1} {col_at1 > 0 ? 1.8 : 0})
vcol2 col_hit2 0 pwl(0 0 {col_at2 > 0 ? col_at2 : 1} 0 {col_at2 > 0 ? col_at2 + 10n : 1.1} {col_at2 > 0 ? 1.8 : 0})
vcol3 col_hit3 0 pwl(0 0 {col_at3 > 0 ? col_at3 : 1} 0 {col_at3 > 0 ? col_at3 + 10n : 1.1} {col_at3 > 0 ? 1.8 : 0})
vcol4 col_hit4 0 pwl(0 0 {col_at4 > 0 ? col_at4 : 1} 0 {col_at4 > 0 ? col_at4 + 10n : 1.1} {col_at4 > 0 ? 1.8 : 0})
vcol5 col_hit5 0 pwl(0 0 {col_at5 > 0 ? col_at5 : 1} 0 {col_at5 > 0 ? col_at5 + 10n : 1.1} {col_at5 > 0 ? 1.8 : 0})
vcol6 col_hit6 0 pwl(0 0 {col_at6 > 0 ? col_at6 : 1} 0 {col_at6 > 0 ? col_at6 + 10n : 1.1} {col_at6 > 0 ? 1.8 : 0})
vcol7 col_hit7 0 pwl(0 0 {col_at7 > 0 ? col_at7 : 1} 0 {col_at7 > 0 ? col_at7 + 10n : 1.1} {col_at7 > 0 ? 1.8 : 0})

.control
set num_threads=1
tran 10n 7u
.endc
.include readout.sp
.include background.sp
.include latency.sp
.end
