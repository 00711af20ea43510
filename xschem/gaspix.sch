v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -1380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1400 -1360 0 0 {name=p3 lab=pd0}
C {devices/iopin.sym} -1400 -1340 0 0 {name=p4 lab=pd1}
C {devices/iopin.sym} -1400 -1320 0 0 {name=p5 lab=pd2}
C {devices/iopin.sym} -1400 -1300 0 0 {name=p6 lab=pd3}
C {devices/iopin.sym} -1400 -1280 0 0 {name=p7 lab=pd4}
C {devices/iopin.sym} -1400 -1260 0 0 {name=p8 lab=pd5}
C {devices/iopin.sym} -1400 -1240 0 0 {name=p9 lab=pd6}
C {devices/iopin.sym} -1400 -1220 0 0 {name=p10 lab=pd7}
C {devices/iopin.sym} -1400 -1200 0 0 {name=p11 lab=pd8}
C {devices/iopin.sym} -1400 -1180 0 0 {name=p12 lab=pd9}
C {devices/iopin.sym} -1400 -1160 0 0 {name=p13 lab=pd10}
C {devices/iopin.sym} -1400 -1140 0 0 {name=p14 lab=pd11}
C {devices/iopin.sym} -1400 -1120 0 0 {name=p15 lab=pd12}
C {devices/iopin.sym} -1400 -1100 0 0 {name=p16 lab=pd13}
C {devices/iopin.sym} -1400 -1080 0 0 {name=p17 lab=pd14}
C {devices/iopin.sym} -1400 -1060 0 0 {name=p18 lab=pd15}
C {devices/iopin.sym} -1400 -1040 0 0 {name=p19 lab=pd16}
C {devices/iopin.sym} -1400 -1020 0 0 {name=p20 lab=pd17}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p21 lab=pd18}
C {devices/iopin.sym} -1400 -980 0 0 {name=p22 lab=pd19}
C {devices/iopin.sym} -1400 -960 0 0 {name=p23 lab=pd20}
C {devices/iopin.sym} -1400 -940 0 0 {name=p24 lab=pd21}
C {devices/iopin.sym} -1400 -920 0 0 {name=p25 lab=pd22}
C {devices/iopin.sym} -1400 -900 0 0 {name=p26 lab=pd23}
C {devices/iopin.sym} -1400 -880 0 0 {name=p27 lab=pd24}
C {devices/iopin.sym} -1400 -860 0 0 {name=p28 lab=pd25}
C {devices/iopin.sym} -1400 -840 0 0 {name=p29 lab=pd26}
C {devices/iopin.sym} -1400 -820 0 0 {name=p30 lab=pd27}
C {devices/iopin.sym} -1400 -800 0 0 {name=p31 lab=pd28}
C {devices/iopin.sym} -1400 -780 0 0 {name=p32 lab=pd29}
C {devices/iopin.sym} -1400 -760 0 0 {name=p33 lab=pd30}
C {devices/iopin.sym} -1400 -740 0 0 {name=p34 lab=pd31}
C {devices/iopin.sym} -1400 -720 0 0 {name=p35 lab=pd32}
C {devices/iopin.sym} -1400 -700 0 0 {name=p36 lab=pd33}
C {devices/iopin.sym} -1400 -680 0 0 {name=p37 lab=pd34}
C {devices/iopin.sym} -1400 -660 0 0 {name=p38 lab=pd35}
C {devices/iopin.sym} -1400 -640 0 0 {name=p39 lab=pd36}
C {devices/iopin.sym} -1400 -620 0 0 {name=p40 lab=pd37}
C {devices/iopin.sym} -1400 -600 0 0 {name=p41 lab=pd38}
C {devices/iopin.sym} -1400 -580 0 0 {name=p42 lab=pd39}
C {devices/iopin.sym} -1400 -560 0 0 {name=p43 lab=pd40}
C {devices/iopin.sym} -1400 -540 0 0 {name=p44 lab=pd41}
C {devices/iopin.sym} -1400 -520 0 0 {name=p45 lab=pd42}
C {devices/iopin.sym} -1400 -500 0 0 {name=p46 lab=pd43}
C {devices/iopin.sym} -1400 -480 0 0 {name=p47 lab=pd44}
C {devices/iopin.sym} -1400 -460 0 0 {name=p48 lab=pd45}
C {devices/iopin.sym} -1400 -440 0 0 {name=p49 lab=pd46}
C {devices/iopin.sym} -1400 -420 0 0 {name=p50 lab=pd47}
C {devices/iopin.sym} -1400 -400 0 0 {name=p51 lab=pd48}
C {devices/iopin.sym} -1400 -380 0 0 {name=p52 lab=pd49}
C {devices/iopin.sym} -1400 -360 0 0 {name=p53 lab=pd50}
C {devices/iopin.sym} -1400 -340 0 0 {name=p54 lab=pd51}
C {devices/iopin.sym} -1400 -320 0 0 {name=p55 lab=pd52}
C {devices/iopin.sym} -1400 -300 0 0 {name=p56 lab=pd53}
C {devices/iopin.sym} -1400 -280 0 0 {name=p57 lab=pd54}
C {devices/iopin.sym} -1400 -260 0 0 {name=p58 lab=pd55}
C {devices/iopin.sym} -1400 -240 0 0 {name=p59 lab=pd56}
C {devices/iopin.sym} -1400 -220 0 0 {name=p60 lab=pd57}
C {devices/iopin.sym} -1400 -200 0 0 {name=p61 lab=pd58}
C {devices/iopin.sym} -1400 -180 0 0 {name=p62 lab=pd59}
C {devices/iopin.sym} -1400 -160 0 0 {name=p63 lab=pd60}
C {devices/iopin.sym} -1400 -140 0 0 {name=p64 lab=pd61}
C {devices/iopin.sym} -1400 -120 0 0 {name=p65 lab=pd62}
C {devices/iopin.sym} -1400 -100 0 0 {name=p66 lab=pd63}
C {devices/iopin.sym} -1400 -80 0 0 {name=p67 lab=pd_ref}
C {devices/iopin.sym} -1400 -60 0 0 {name=p68 lab=iref_test}
C {devices/ipin.sym} -1400 -40 0 0 {name=p69 lab=pix_rst}
C {devices/ipin.sym} -1400 -20 0 0 {name=p70 lab=trim0}
C {devices/ipin.sym} -1400 0 0 0 {name=p71 lab=trim1}
C {devices/ipin.sym} -1400 20 0 0 {name=p72 lab=trim2}
C {devices/ipin.sym} -1400 40 0 0 {name=p73 lab=trim3}
C {devices/ipin.sym} -1400 60 0 0 {name=p74 lab=trim4}
C {devices/ipin.sym} -1400 80 0 0 {name=p75 lab=trim_test}
C {devices/opin.sym} -1300 100 0 0 {name=p76 lab=row_hit0}
C {devices/opin.sym} -1300 120 0 0 {name=p77 lab=row_hit1}
C {devices/opin.sym} -1300 140 0 0 {name=p78 lab=row_hit2}
C {devices/opin.sym} -1300 160 0 0 {name=p79 lab=row_hit3}
C {devices/opin.sym} -1300 180 0 0 {name=p80 lab=row_hit4}
C {devices/opin.sym} -1300 200 0 0 {name=p81 lab=row_hit5}
C {devices/opin.sym} -1300 220 0 0 {name=p82 lab=row_hit6}
C {devices/opin.sym} -1300 240 0 0 {name=p83 lab=row_hit7}
C {devices/opin.sym} -1300 260 0 0 {name=p84 lab=col_hit0}
C {devices/opin.sym} -1300 280 0 0 {name=p85 lab=col_hit1}
C {devices/opin.sym} -1300 300 0 0 {name=p86 lab=col_hit2}
C {devices/opin.sym} -1300 320 0 0 {name=p87 lab=col_hit3}
C {devices/opin.sym} -1300 340 0 0 {name=p88 lab=col_hit4}
C {devices/opin.sym} -1300 360 0 0 {name=p89 lab=col_hit5}
C {devices/opin.sym} -1300 380 0 0 {name=p90 lab=col_hit6}
C {devices/opin.sym} -1300 400 0 0 {name=p91 lab=col_hit7}
C {devices/opin.sym} -1300 420 0 0 {name=p92 lab=por}
C {devices/opin.sym} -1300 440 0 0 {name=p93 lab=ready}
C {bias_generator.sym} -800 -1200 0 0 {name=xbias}
C {devices/lab_pin.sym} -660 -1250 0 1 {name=l94 sig_type=std_logic lab=vbp_pixel}
C {devices/lab_pin.sym} -660 -1230 0 1 {name=l95 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} -660 -1210 0 1 {name=l96 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} -660 -1190 0 1 {name=l97 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} -660 -1170 0 1 {name=l98 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} -660 -1150 0 1 {name=l99 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} -940 -1250 0 0 {name=l100 sig_type=std_logic lab=trim_test}
C {devices/lab_pin.sym} -800 -1290 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 -1110 0 0 {name=l102 sig_type=std_logic lab=vss}
C {trim_dac.sym} -800 -900 0 0 {name=xdac}
C {devices/lab_pin.sym} -940 -960 0 0 {name=l103 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -940 -940 0 0 {name=l104 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -940 -920 0 0 {name=l105 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -940 -900 0 0 {name=l106 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} -940 -880 0 0 {name=l107 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} -940 -860 0 0 {name=l108 sig_type=std_logic lab=trim_test}
C {devices/lab_pin.sym} -940 -840 0 0 {name=l109 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} -940 -820 0 0 {name=l110 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} -660 -980 0 1 {name=l111 sig_type=std_logic lab=pd_ref}
C {devices/lab_pin.sym} -660 -960 0 1 {name=l112 sig_type=std_logic lab=iref_test}
C {devices/lab_pin.sym} -800 -1020 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 -780 0 0 {name=l114 sig_type=std_logic lab=vss}
C {threshold_buffer.sym} -800 -600 0 0 {name=xbuffer}
C {devices/lab_pin.sym} -940 -620 0 0 {name=l115 sig_type=std_logic lab=pd_ref}
C {devices/lab_pin.sym} -940 -600 0 0 {name=l116 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} -660 -620 0 1 {name=l117 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} -940 -580 0 0 {name=l118 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} -800 -660 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 -540 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pixel_array.sym} -200 -200 0 0 {name=xarray}
C {devices/lab_pin.sym} -340 -860 0 0 {name=l121 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} -340 -840 0 0 {name=l122 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} -340 -820 0 0 {name=l123 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} -340 -800 0 0 {name=l124 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} -340 -780 0 0 {name=l125 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} -340 -760 0 0 {name=l126 sig_type=std_logic lab=pd5}
C {devices/lab_pin.sym} -340 -740 0 0 {name=l127 sig_type=std_logic lab=pd6}
C {devices/lab_pin.sym} -340 -720 0 0 {name=l128 sig_type=std_logic lab=pd7}
C {devices/lab_pin.sym} -340 -700 0 0 {name=l129 sig_type=std_logic lab=pd8}
C {devices/lab_pin.sym} -340 -680 0 0 {name=l130 sig_type=std_logic lab=pd9}
C {devices/lab_pin.sym} -340 -660 0 0 {name=l131 sig_type=std_logic lab=pd10}
C {devices/lab_pin.sym} -340 -640 0 0 {name=l132 sig_type=std_logic lab=pd11}
C {devices/lab_pin.sym} -340 -620 0 0 {name=l133 sig_type=std_logic lab=pd12}
C {devices/lab_pin.sym} -340 -600 0 0 {name=l134 sig_type=std_logic lab=pd13}
C {devices/lab_pin.sym} -340 -580 0 0 {name=l135 sig_type=std_logic lab=pd14}
C {devices/lab_pin.sym} -340 -560 0 0 {name=l136 sig_type=std_logic lab=pd15}
C {devices/lab_pin.sym} -340 -540 0 0 {name=l137 sig_type=std_logic lab=pd16}
C {devices/lab_pin.sym} -340 -520 0 0 {name=l138 sig_type=std_logic lab=pd17}
C {devices/lab_pin.sym} -340 -500 0 0 {name=l139 sig_type=std_logic lab=pd18}
C {devices/lab_pin.sym} -340 -480 0 0 {name=l140 sig_type=std_logic lab=pd19}
C {devices/lab_pin.sym} -340 -460 0 0 {name=l141 sig_type=std_logic lab=pd20}
C {devices/lab_pin.sym} -340 -440 0 0 {name=l142 sig_type=std_logic lab=pd21}
C {devices/lab_pin.sym} -340 -420 0 0 {name=l143 sig_type=std_logic lab=pd22}
C {devices/lab_pin.sym} -340 -400 0 0 {name=l144 sig_type=std_logic lab=pd23}
C {devices/lab_pin.sym} -340 -380 0 0 {name=l145 sig_type=std_logic lab=pd24}
C {devices/lab_pin.sym} -340 -360 0 0 {name=l146 sig_type=std_logic lab=pd25}
C {devices/lab_pin.sym} -340 -340 0 0 {name=l147 sig_type=std_logic lab=pd26}
C {devices/lab_pin.sym} -340 -320 0 0 {name=l148 sig_type=std_logic lab=pd27}
C {devices/lab_pin.sym} -340 -300 0 0 {name=l149 sig_type=std_logic lab=pd28}
C {devices/lab_pin.sym} -340 -280 0 0 {name=l150 sig_type=std_logic lab=pd29}
C {devices/lab_pin.sym} -340 -260 0 0 {name=l151 sig_type=std_logic lab=pd30}
C {devices/lab_pin.sym} -340 -240 0 0 {name=l152 sig_type=std_logic lab=pd31}
C {devices/lab_pin.sym} -340 -220 0 0 {name=l153 sig_type=std_logic lab=pd32}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l154 sig_type=std_logic lab=pd33}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l155 sig_type=std_logic lab=pd34}
C {devices/lab_pin.sym} -340 -160 0 0 {name=l156 sig_type=std_logic lab=pd35}
C {devices/lab_pin.sym} -340 -140 0 0 {name=l157 sig_type=std_logic lab=pd36}
C {devices/lab_pin.sym} -340 -120 0 0 {name=l158 sig_type=std_logic lab=pd37}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l159 sig_type=std_logic lab=pd38}
C {devices/lab_pin.sym} -340 -80 0 0 {name=l160 sig_type=std_logic lab=pd39}
C {devices/lab_pin.sym} -340 -60 0 0 {name=l161 sig_type=std_logic lab=pd40}
C {devices/lab_pin.sym} -340 -40 0 0 {name=l162 sig_type=std_logic lab=pd41}
C {devices/lab_pin.sym} -340 -20 0 0 {name=l163 sig_type=std_logic lab=pd42}
C {devices/lab_pin.sym} -340 0 0 0 {name=l164 sig_type=std_logic lab=pd43}
C {devices/lab_pin.sym} -340 20 0 0 {name=l165 sig_type=std_logic lab=pd44}
C {devices/lab_pin.sym} -340 40 0 0 {name=l166 sig_type=std_logic lab=pd45}
C {devices/lab_pin.sym} -340 60 0 0 {name=l167 sig_type=std_logic lab=pd46}
C {devices/lab_pin.sym} -340 80 0 0 {name=l168 sig_type=std_logic lab=pd47}
C {devices/lab_pin.sym} -340 100 0 0 {name=l169 sig_type=std_logic lab=pd48}
C {devices/lab_pin.sym} -340 120 0 0 {name=l170 sig_type=std_logic lab=pd49}
C {devices/lab_pin.sym} -340 140 0 0 {name=l171 sig_type=std_logic lab=pd50}
C {devices/lab_pin.sym} -340 160 0 0 {name=l172 sig_type=std_logic lab=pd51}
C {devices/lab_pin.sym} -340 180 0 0 {name=l173 sig_type=std_logic lab=pd52}
C {devices/lab_pin.sym} -340 200 0 0 {name=l174 sig_type=std_logic lab=pd53}
C {devices/lab_pin.sym} -340 220 0 0 {name=l175 sig_type=std_logic lab=pd54}
C {devices/lab_pin.sym} -340 240 0 0 {name=l176 sig_type=std_logic lab=pd55}
C {devices/lab_pin.sym} -340 260 0 0 {name=l177 sig_type=std_logic lab=pd56}
C {devices/lab_pin.sym} -340 280 0 0 {name=l178 sig_type=std_logic lab=pd57}
C {devices/lab_pin.sym} -340 300 0 0 {name=l179 sig_type=std_logic lab=pd58}
C {devices/lab_pin.sym} -340 320 0 0 {name=l180 sig_type=std_logic lab=pd59}
C {devices/lab_pin.sym} -340 340 0 0 {name=l181 sig_type=std_logic lab=pd60}
C {devices/lab_pin.sym} -340 360 0 0 {name=l182 sig_type=std_logic lab=pd61}
C {devices/lab_pin.sym} -340 380 0 0 {name=l183 sig_type=std_logic lab=pd62}
C {devices/lab_pin.sym} -340 400 0 0 {name=l184 sig_type=std_logic lab=pd63}
C {devices/lab_pin.sym} -340 420 0 0 {name=l185 sig_type=std_logic lab=pix_rst}
C {devices/lab_pin.sym} -340 440 0 0 {name=l186 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} -340 460 0 0 {name=l187 sig_type=std_logic lab=vbp_pixel}
C {devices/lab_pin.sym} -60 -860 0 1 {name=l188 sig_type=std_logic lab=row_n0}
C {devices/lab_pin.sym} -60 -840 0 1 {name=l189 sig_type=std_logic lab=row_n1}
C {devices/lab_pin.sym} -60 -820 0 1 {name=l190 sig_type=std_logic lab=row_n2}
C {devices/lab_pin.sym} -60 -800 0 1 {name=l191 sig_type=std_logic lab=row_n3}
C {devices/lab_pin.sym} -60 -780 0 1 {name=l192 sig_type=std_logic lab=row_n4}
C {devices/lab_pin.sym} -60 -760 0 1 {name=l193 sig_type=std_logic lab=row_n5}
C {devices/lab_pin.sym} -60 -740 0 1 {name=l194 sig_type=std_logic lab=row_n6}
C {devices/lab_pin.sym} -60 -720 0 1 {name=l195 sig_type=std_logic lab=row_n7}
C {devices/lab_pin.sym} -60 -700 0 1 {name=l196 sig_type=std_logic lab=col_n0}
C {devices/lab_pin.sym} -60 -680 0 1 {name=l197 sig_type=std_logic lab=col_n1}
C {devices/lab_pin.sym} -60 -660 0 1 {name=l198 sig_type=std_logic lab=col_n2}
C {devices/lab_pin.sym} -60 -640 0 1 {name=l199 sig_type=std_logic lab=col_n3}
C {devices/lab_pin.sym} -60 -620 0 1 {name=l200 sig_type=std_logic lab=col_n4}
C {devices/lab_pin.sym} -60 -600 0 1 {name=l201 sig_type=std_logic lab=col_n5}
C {devices/lab_pin.sym} -60 -580 0 1 {name=l202 sig_type=std_logic lab=col_n6}
C {devices/lab_pin.sym} -60 -560 0 1 {name=l203 sig_type=std_logic lab=col_n7}
C {devices/lab_pin.sym} -200 -900 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 500 0 0 {name=l205 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -1200 0 0 {name=xrow0}
C {devices/lab_pin.sym} 260 -1210 0 0 {name=l206 sig_type=std_logic lab=row_n0}
C {devices/lab_pin.sym} 540 -1210 0 1 {name=l207 sig_type=std_logic lab=row_hit0}
C {devices/lab_pin.sym} 260 -1190 0 0 {name=l208 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -1250 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -1150 0 0 {name=l210 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -1200 0 0 {name=xcol0}
C {devices/lab_pin.sym} 660 -1210 0 0 {name=l211 sig_type=std_logic lab=col_n0}
C {devices/lab_pin.sym} 940 -1210 0 1 {name=l212 sig_type=std_logic lab=col_hit0}
C {devices/lab_pin.sym} 660 -1190 0 0 {name=l213 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -1250 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -1150 0 0 {name=l215 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -1040 0 0 {name=xrow1}
C {devices/lab_pin.sym} 260 -1050 0 0 {name=l216 sig_type=std_logic lab=row_n1}
C {devices/lab_pin.sym} 540 -1050 0 1 {name=l217 sig_type=std_logic lab=row_hit1}
C {devices/lab_pin.sym} 260 -1030 0 0 {name=l218 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -1090 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -990 0 0 {name=l220 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -1040 0 0 {name=xcol1}
C {devices/lab_pin.sym} 660 -1050 0 0 {name=l221 sig_type=std_logic lab=col_n1}
C {devices/lab_pin.sym} 940 -1050 0 1 {name=l222 sig_type=std_logic lab=col_hit1}
C {devices/lab_pin.sym} 660 -1030 0 0 {name=l223 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -1090 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -990 0 0 {name=l225 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -880 0 0 {name=xrow2}
C {devices/lab_pin.sym} 260 -890 0 0 {name=l226 sig_type=std_logic lab=row_n2}
C {devices/lab_pin.sym} 540 -890 0 1 {name=l227 sig_type=std_logic lab=row_hit2}
C {devices/lab_pin.sym} 260 -870 0 0 {name=l228 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l230 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -880 0 0 {name=xcol2}
C {devices/lab_pin.sym} 660 -890 0 0 {name=l231 sig_type=std_logic lab=col_n2}
C {devices/lab_pin.sym} 940 -890 0 1 {name=l232 sig_type=std_logic lab=col_hit2}
C {devices/lab_pin.sym} 660 -870 0 0 {name=l233 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -720 0 0 {name=xrow3}
C {devices/lab_pin.sym} 260 -730 0 0 {name=l236 sig_type=std_logic lab=row_n3}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l237 sig_type=std_logic lab=row_hit3}
C {devices/lab_pin.sym} 260 -710 0 0 {name=l238 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -770 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l240 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -720 0 0 {name=xcol3}
C {devices/lab_pin.sym} 660 -730 0 0 {name=l241 sig_type=std_logic lab=col_n3}
C {devices/lab_pin.sym} 940 -730 0 1 {name=l242 sig_type=std_logic lab=col_hit3}
C {devices/lab_pin.sym} 660 -710 0 0 {name=l243 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -770 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l245 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -560 0 0 {name=xrow4}
C {devices/lab_pin.sym} 260 -570 0 0 {name=l246 sig_type=std_logic lab=row_n4}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l247 sig_type=std_logic lab=row_hit4}
C {devices/lab_pin.sym} 260 -550 0 0 {name=l248 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -610 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l250 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -560 0 0 {name=xcol4}
C {devices/lab_pin.sym} 660 -570 0 0 {name=l251 sig_type=std_logic lab=col_n4}
C {devices/lab_pin.sym} 940 -570 0 1 {name=l252 sig_type=std_logic lab=col_hit4}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l253 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -610 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -510 0 0 {name=l255 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -400 0 0 {name=xrow5}
C {devices/lab_pin.sym} 260 -410 0 0 {name=l256 sig_type=std_logic lab=row_n5}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l257 sig_type=std_logic lab=row_hit5}
C {devices/lab_pin.sym} 260 -390 0 0 {name=l258 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l260 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -400 0 0 {name=xcol5}
C {devices/lab_pin.sym} 660 -410 0 0 {name=l261 sig_type=std_logic lab=col_n5}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l262 sig_type=std_logic lab=col_hit5}
C {devices/lab_pin.sym} 660 -390 0 0 {name=l263 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -350 0 0 {name=l265 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -240 0 0 {name=xrow6}
C {devices/lab_pin.sym} 260 -250 0 0 {name=l266 sig_type=std_logic lab=row_n6}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l267 sig_type=std_logic lab=row_hit6}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l268 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l270 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -240 0 0 {name=xcol6}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l271 sig_type=std_logic lab=col_n6}
C {devices/lab_pin.sym} 940 -250 0 1 {name=l272 sig_type=std_logic lab=col_hit6}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l273 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l275 sig_type=std_logic lab=vss}
C {line_receiver.sym} 400 -80 0 0 {name=xrow7}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l276 sig_type=std_logic lab=row_n7}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l277 sig_type=std_logic lab=row_hit7}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l278 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l280 sig_type=std_logic lab=vss}
C {line_receiver.sym} 800 -80 0 0 {name=xcol7}
C {devices/lab_pin.sym} 660 -90 0 0 {name=l281 sig_type=std_logic lab=col_n7}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l282 sig_type=std_logic lab=col_hit7}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l283 sig_type=std_logic lab=vbp_pullup}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l285 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 -1300 0 0 {name=Cw286 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -1330 0 0 {name=l287 sig_type=std_logic lab=row_n0}
C {devices/lab_pin.sym} 1200 -1270 0 0 {name=l288 sig_type=std_logic lab=vss}
T {row_n0: about 80 um from the array's edge to its receiver} 1220 -1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -1200 0 0 {name=Cw289 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -1230 0 0 {name=l290 sig_type=std_logic lab=row_n1}
C {devices/lab_pin.sym} 1200 -1170 0 0 {name=l291 sig_type=std_logic lab=vss}
T {row_n1: about 80 um from the array's edge to its receiver} 1220 -1210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -1100 0 0 {name=Cw292 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -1130 0 0 {name=l293 sig_type=std_logic lab=row_n2}
C {devices/lab_pin.sym} 1200 -1070 0 0 {name=l294 sig_type=std_logic lab=vss}
T {row_n2: about 80 um from the array's edge to its receiver} 1220 -1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -1000 0 0 {name=Cw295 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l296 sig_type=std_logic lab=row_n3}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l297 sig_type=std_logic lab=vss}
T {row_n3: about 80 um from the array's edge to its receiver} 1220 -1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -900 0 0 {name=Cw298 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -930 0 0 {name=l299 sig_type=std_logic lab=row_n4}
C {devices/lab_pin.sym} 1200 -870 0 0 {name=l300 sig_type=std_logic lab=vss}
T {row_n4: about 80 um from the array's edge to its receiver} 1220 -910 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -800 0 0 {name=Cw301 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -830 0 0 {name=l302 sig_type=std_logic lab=row_n5}
C {devices/lab_pin.sym} 1200 -770 0 0 {name=l303 sig_type=std_logic lab=vss}
T {row_n5: about 80 um from the array's edge to its receiver} 1220 -810 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -700 0 0 {name=Cw304 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l305 sig_type=std_logic lab=row_n6}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l306 sig_type=std_logic lab=vss}
T {row_n6: about 80 um from the array's edge to its receiver} 1220 -710 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -600 0 0 {name=Cw307 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l308 sig_type=std_logic lab=row_n7}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l309 sig_type=std_logic lab=vss}
T {row_n7: about 80 um from the array's edge to its receiver} 1220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -500 0 0 {name=Cw310 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l311 sig_type=std_logic lab=col_n0}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l312 sig_type=std_logic lab=vss}
T {col_n0: about 80 um from the array's edge to its receiver} 1220 -510 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -400 0 0 {name=Cw313 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l314 sig_type=std_logic lab=col_n1}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l315 sig_type=std_logic lab=vss}
T {col_n1: about 80 um from the array's edge to its receiver} 1220 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -300 0 0 {name=Cw316 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l317 sig_type=std_logic lab=col_n2}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l318 sig_type=std_logic lab=vss}
T {col_n2: about 80 um from the array's edge to its receiver} 1220 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -200 0 0 {name=Cw319 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l320 sig_type=std_logic lab=col_n3}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l321 sig_type=std_logic lab=vss}
T {col_n3: about 80 um from the array's edge to its receiver} 1220 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=Cw322 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l323 sig_type=std_logic lab=col_n4}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l324 sig_type=std_logic lab=vss}
T {col_n4: about 80 um from the array's edge to its receiver} 1220 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw325 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l326 sig_type=std_logic lab=col_n5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l327 sig_type=std_logic lab=vss}
T {col_n5: about 80 um from the array's edge to its receiver} 1220 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 100 0 0 {name=Cw328 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l329 sig_type=std_logic lab=col_n6}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l330 sig_type=std_logic lab=vss}
T {col_n6: about 80 um from the array's edge to its receiver} 1220 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 200 0 0 {name=Cw331 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l332 sig_type=std_logic lab=col_n7}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l333 sig_type=std_logic lab=vss}
T {col_n7: about 80 um from the array's edge to its receiver} 1220 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -1300 0 0 {name=Cw334 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -1330 0 0 {name=l335 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} 1600 -1270 0 0 {name=l336 sig_type=std_logic lab=vss}
T {vth: about 150 um from the buffer to the array's edge} 1620 -1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -1200 0 0 {name=Cw337 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -1230 0 0 {name=l338 sig_type=std_logic lab=vbp_pixel}
C {devices/lab_pin.sym} 1600 -1170 0 0 {name=l339 sig_type=std_logic lab=vss}
T {vbp_pixel: about 150 um from the bias to the array's edge} 1620 -1210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -1100 0 0 {name=Cw340 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -1130 0 0 {name=l341 sig_type=std_logic lab=pix_rst}
C {devices/lab_pin.sym} 1600 -1070 0 0 {name=l342 sig_type=std_logic lab=vss}
T {pix_rst: about 150 um from its pin to the array's edge} 1620 -1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -1000 0 0 {name=Cw343 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l344 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l345 sig_type=std_logic lab=vss}
T {ready: about 150 um from the bias to the logic} 1620 -1010 0 0 0.2 0.2 {}
T {GASPIX analog top (generated by tools/xschem_top.tcl, edit the generator instead)} -1400 -1500 0 0 0.4 0.4 {}
