v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Figures beside the devices come from operating points of this schematic with a 20 uA reference} -300 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p100 lab=code6}
C {ipin.sym} -300 30 0 0 {name=p101 lab=code5}
C {ipin.sym} -300 60 0 0 {name=p102 lab=code4}
C {ipin.sym} -300 90 0 0 {name=p103 lab=code3}
C {ipin.sym} -300 120 0 0 {name=p104 lab=code2}
C {ipin.sym} -300 150 0 0 {name=p105 lab=code1}
C {ipin.sym} -300 180 0 0 {name=p106 lab=code0}
C {ipin.sym} -300 210 0 0 {name=p107 lab=ibias}
C {opin.sym} -300 240 0 0 {name=p108 lab=refp}
C {opin.sym} -300 270 0 0 {name=p109 lab=refn}
C {iopin.sym} -300 300 0 0 {name=p110 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p111 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=6.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=common}
T {1.7 kohm shared load drops 70 mV more and sets the output common mode near 1.0 V at no extra current} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=common}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=refp}
T {6.1 kohm with the 0.33 uA unit gives 3.9 mV per code at tt} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=common}
C {lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=refn}
T {same as R2} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1800 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.27 pF holds the slicer kickback, with a settling time constant of 7.8 ns at tt and 9.5 ns at ss_hot} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C2 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l9 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2400 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {same as C1} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M5 l=16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l11 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 2980 0 0 1 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {unit: one 0.6u/16u mirror of about 0.33 uA at tt, wide enough to hold the narrow-width spread near 10 %, long for the small current} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l43 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2980 260 0 1 {name=l44 sig_type=std_logic lab=code0}
C {lab_pin.sym} 3020 290 0 0 {name=l45 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 3020 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bit high steers its current to refn, so refp - refn rises with the code} 2940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 0 {name=l47 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3580 260 0 1 {name=l48 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 3620 290 0 0 {name=l49 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 3620 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {switch pair sized for a small gate load, m grows with the bit current from bit 4} 3540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l51 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 4180 260 0 1 {name=l52 sig_type=std_logic lab=code0}
C {lab_pin.sym} 4220 290 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 260 0 0 {name=l54 sig_type=std_logic lab=vss}
T {minimum inverter makes the complement} 4140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l55 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} -20 520 0 1 {name=l56 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M17 l=16u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l59 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 580 520 0 1 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 550 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {m=2 copies of the unit} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l91 sig_type=std_logic lab=refn}
C {lab_pin.sym} 580 780 0 1 {name=l92 sig_type=std_logic lab=code1}
C {lab_pin.sym} 620 810 0 0 {name=l93 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 620 780 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l95 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1180 780 0 1 {name=l96 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 810 0 0 {name=l97 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1220 780 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l99 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1780 780 0 1 {name=l100 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1820 810 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 0 {name=l103 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 2380 780 0 1 {name=l104 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2420 750 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 780 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 780 0 0 {name=M29 l=16u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 750 0 0 {name=l107 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2980 780 0 1 {name=l108 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 810 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {m=4 copies of the unit} 2940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1040 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1010 0 0 {name=l139 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2980 1040 0 1 {name=l140 sig_type=std_logic lab=code2}
C {lab_pin.sym} 3020 1070 0 0 {name=l141 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3020 1040 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1040 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1010 0 0 {name=l143 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3580 1040 0 1 {name=l144 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 3620 1070 0 0 {name=l145 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3620 1040 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1040 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1010 0 0 {name=l147 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 4180 1040 0 1 {name=l148 sig_type=std_logic lab=code2}
C {lab_pin.sym} 4220 1070 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1040 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l151 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} -20 1300 0 1 {name=l152 sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 1270 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M41 l=16u w=0.6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l155 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 580 1300 0 1 {name=l156 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1330 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l158 sig_type=std_logic lab=vss}
T {m=8 copies of the unit} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l187 sig_type=std_logic lab=refn}
C {lab_pin.sym} 580 1560 0 1 {name=l188 sig_type=std_logic lab=code3}
C {lab_pin.sym} 620 1590 0 0 {name=l189 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 620 1560 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l191 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1180 1560 0 1 {name=l192 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1220 1590 0 0 {name=l193 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1220 1560 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l195 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1780 1560 0 1 {name=l196 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 1590 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1560 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1590 0 0 {name=l199 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2380 1560 0 1 {name=l200 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2420 1530 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1560 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1560 0 0 {name=M53 l=16u w=0.6u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1530 0 0 {name=l203 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2980 1560 0 1 {name=l204 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 1590 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1560 0 0 {name=l206 sig_type=std_logic lab=vss}
T {m=16 copies of the unit} 2940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1820 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1790 0 0 {name=l235 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2980 1820 0 1 {name=l236 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3020 1850 0 0 {name=l237 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 3020 1820 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1820 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1790 0 0 {name=l239 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3580 1820 0 1 {name=l240 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 3620 1850 0 0 {name=l241 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 3620 1820 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1820 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1790 0 0 {name=l243 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 4180 1820 0 1 {name=l244 sig_type=std_logic lab=code4}
C {lab_pin.sym} 4220 1850 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1820 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l247 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} -20 2080 0 1 {name=l248 sig_type=std_logic lab=code4}
C {lab_pin.sym} 20 2050 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=M65 l=16u w=0.6u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l251 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 580 2080 0 1 {name=l252 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 2110 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=l254 sig_type=std_logic lab=vss}
T {m=32 copies of the unit} 540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 0 {name=l283 sig_type=std_logic lab=refn}
C {lab_pin.sym} 580 2340 0 1 {name=l284 sig_type=std_logic lab=code5}
C {lab_pin.sym} 620 2370 0 0 {name=l285 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 620 2340 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l287 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1180 2340 0 1 {name=l288 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1220 2370 0 0 {name=l289 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 1220 2340 0 0 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l291 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1780 2340 0 1 {name=l292 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1820 2370 0 0 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2340 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2340 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l295 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 2380 2340 0 1 {name=l296 sig_type=std_logic lab=code5}
C {lab_pin.sym} 2420 2310 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2340 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2340 0 0 {name=M77 l=16u w=0.6u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2310 0 0 {name=l299 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 2980 2340 0 1 {name=l300 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 2370 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2340 0 0 {name=l302 sig_type=std_logic lab=vss}
T {m=64 copies of the unit} 2940 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2600 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 0 {name=l331 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2980 2600 0 1 {name=l332 sig_type=std_logic lab=code6}
C {lab_pin.sym} 3020 2630 0 0 {name=l333 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 3020 2600 0 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2600 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2570 0 0 {name=l335 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3580 2600 0 1 {name=l336 sig_type=std_logic lab=code6_n}
C {lab_pin.sym} 3620 2630 0 0 {name=l337 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 3620 2600 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2600 0 0 {name=M87 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2570 0 0 {name=l339 sig_type=std_logic lab=code6_n}
C {lab_pin.sym} 4180 2600 0 1 {name=l340 sig_type=std_logic lab=code6}
C {lab_pin.sym} 4220 2630 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 2600 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l343 sig_type=std_logic lab=code6_n}
C {lab_pin.sym} -20 2860 0 1 {name=l344 sig_type=std_logic lab=code6}
C {lab_pin.sym} 20 2830 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=M89 l=16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l347 sig_type=std_logic lab=tailfix}
C {lab_pin.sym} 580 2860 0 1 {name=l348 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 2890 0 0 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2860 0 0 {name=l350 sig_type=std_logic lab=vss}
T {fixed unit on refp makes code 64 the zero} 540 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3120 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l379 sig_type=std_logic lab=refp}
C {lab_pin.sym} 580 3120 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3150 0 0 {name=l381 sig_type=std_logic lab=tailfix}
C {lab_pin.sym} 620 3120 0 0 {name=l382 sig_type=std_logic lab=vss}
T {always on, matches the bit switches} 540 3170 0 0 0.2 0.2 {}
