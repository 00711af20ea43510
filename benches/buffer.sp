* threshold buffer loop gain

.include ../analog/threshold_buffer.spice
.include ../analog/bias_generator.spice
.include ../analog/pixel.spice
.include ../analog/line_receiver.spice
.include ../analog/pixel_array.spice
.include photodiode.sp

.param iph_pixel=1n

* supply
vsupply vdd 0 {vdd}

* bias, with a copy of the DAC reference diode on ibias_dac
xbias vbp_pixel vbp_pullup ibias_buf ibias_dac por ready 0 vdd 0 bias_generator
xdac_reference1 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference2 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference3 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference4 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference5 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference6 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference7 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_reference8 ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica at 1 nA from the bench
xreplica pd_ref 0 photodiode iph0=1n iph1=1n

* device under test, loop broken at fb
xbuffer pd_ref fb vth ibias_buf vdd 0 threshold_buffer
lbreak vth fb 1g
cbreak fb probe 1
vprobe probe 0 dc 0 ac 1

* load: the array, its vth wiring and the line receivers
cvth_wire vth 0 250f
vreset reset_source 0 0
rreset reset_source rst 1k
xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31 pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47 pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63
+ rst vth vbp_pixel row_n0 row_n1 row_n2 row_n3 row_n4 row_n5 row_n6 row_n7 col_n0 col_n1 col_n2 col_n3 col_n4 col_n5 col_n6 col_n7 vdd 0 pixel_array
xrow0 row_n0 row_hit0 vbp_pullup vdd 0 line_receiver
xrow1 row_n1 row_hit1 vbp_pullup vdd 0 line_receiver
xrow2 row_n2 row_hit2 vbp_pullup vdd 0 line_receiver
xrow3 row_n3 row_hit3 vbp_pullup vdd 0 line_receiver
xrow4 row_n4 row_hit4 vbp_pullup vdd 0 line_receiver
xrow5 row_n5 row_hit5 vbp_pullup vdd 0 line_receiver
xrow6 row_n6 row_hit6 vbp_pullup vdd 0 line_receiver
xrow7 row_n7 row_hit7 vbp_pullup vdd 0 line_receiver
xcol0 col_n0 col_hit0 vbp_pullup vdd 0 line_receiver
xcol1 col_n1 col_hit1 vbp_pullup vdd 0 line_receiver
xcol2 col_n2 col_hit2 vbp_pullup vdd 0 line_receiver
xcol3 col_n3 col_hit3 vbp_pullup vdd 0 line_receiver
xcol4 col_n4 col_hit4 vbp_pullup vdd 0 line_receiver
xcol5 col_n5 col_hit5 vbp_pullup vdd 0 line_receiver
xcol6 col_n6 col_hit6 vbp_pullup vdd 0 line_receiver
xcol7 col_n7 col_hit7 vbp_pullup vdd 0 line_receiver

* pixel photodiodes at the threshold current, so every comparator sits
* near its trip point
xpd0 pd0 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd1 pd1 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd2 pd2 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd3 pd3 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd4 pd4 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd5 pd5 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd6 pd6 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd7 pd7 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd8 pd8 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd9 pd9 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd10 pd10 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd11 pd11 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd12 pd12 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd13 pd13 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd14 pd14 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd15 pd15 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd16 pd16 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd17 pd17 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd18 pd18 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd19 pd19 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd20 pd20 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd21 pd21 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd22 pd22 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd23 pd23 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd24 pd24 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd25 pd25 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd26 pd26 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd27 pd27 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd28 pd28 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd29 pd29 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd30 pd30 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd31 pd31 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd32 pd32 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd33 pd33 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd34 pd34 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd35 pd35 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd36 pd36 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd37 pd37 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd38 pd38 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd39 pd39 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd40 pd40 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd41 pd41 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd42 pd42 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd43 pd43 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd44 pd44 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd45 pd45 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd46 pd46 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd47 pd47 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd48 pd48 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd49 pd49 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd50 pd50 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd51 pd51 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd52 pd52 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd53 pd53 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd54 pd54 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd55 pd55 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd56 pd56 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd57 pd57 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd58 pd58 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd59 pd59 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd60 pd60 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd61 pd61 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd62 pd62 0 photodiode iph0={iph_pixel} iph1={iph_pixel}
xpd63 pd63 0 photodiode iph0={iph_pixel} iph1={iph_pixel}

.control
set num_threads=1
save vth fb

* Run the array at threshold, then lit, where the switching comparators load vth hardest
foreach iph 1n 10n
alterparam iph_pixel = $iph
reset
ac dec 20 0.1 1g

* loop gain and its phase, referred to the first point
let loop = -v(vth)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_phase = loop_phase - 360*floor((loop_phase[0]+180)/360)

* first downward 0 dB crossing, interpolated in log frequency
let points = length(loop_db)
let found = 0
let k = 0
let ugf_khz = 0
let phase_margin_deg = 0
while k < points - 1
  if found = 0
    if loop_db[k] >= 0
      if loop_db[k+1] < 0
        let share = loop_db[k] / (loop_db[k] - loop_db[k+1])
        let f_low = real(frequency[k])
        let f_high = real(frequency[k+1])
        let ugf_khz = exp(ln(f_low) + share*(ln(f_high) - ln(f_low))) / 1000
        let phase_margin_deg = 180 + loop_phase[k] + share*(loop_phase[k+1] - loop_phase[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
let dc_gain_db = loop_db[0]
echo "array photocurrent $iph"
print ugf_khz phase_margin_deg dc_gain_db
end
.endc
.end
