v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold DAC} -1400 -1160 0 0 0.5 0.5 {}
C {ipin.sym} -1400 -1000 0 0 {name=p100 lab=code6}
C {ipin.sym} -1400 -970 0 0 {name=p101 lab=code5}
C {ipin.sym} -1400 -940 0 0 {name=p102 lab=code4}
C {ipin.sym} -1400 -910 0 0 {name=p103 lab=code3}
C {ipin.sym} -1400 -880 0 0 {name=p104 lab=code2}
C {ipin.sym} -1400 -850 0 0 {name=p105 lab=code1}
C {ipin.sym} -1400 -820 0 0 {name=p106 lab=code0}
C {ipin.sym} -1400 -790 0 0 {name=p107 lab=ibias}
C {opin.sym} -1400 -760 0 0 {name=p108 lab=refp}
C {opin.sym} -1400 -730 0 0 {name=p109 lab=refn}
C {iopin.sym} -1400 -700 0 0 {name=p110 lab=vdd}
C {iopin.sym} -1400 -670 0 0 {name=p111 lab=vss}
C {sg13g2_pr/rppd.sym} -600 -760 0 0 {name=R1 w=1u l=13.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -790 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {3.5 kohm shared: the 20 uA total drops 70 mV here, which puts the outputs near 1.0 V} -560 -790 0 0 0.2 0.2 {}
N -600 -730 -600 -690 {lab=common}
C {lab_pin.sym} -600 -690 0 0 {name=l2 sig_type=std_logic lab=common}
N -750 -690 -600 -690 {lab=common}
N -600 -690 -450 -690 {lab=common}
N -750 -690 -750 -650 {lab=common}
N -450 -690 -450 -650 {lab=common}
C {sg13g2_pr/rppd.sym} -750 -620 0 0 {name=R2 w=0.5u l=25.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -450 -620 0 0 {name=R3 w=0.5u l=25.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {13 kohm: 2 x 154 nA x 13 kohm gives 4.0 mV a code at tt} -420 -640 0 0 0.2 0.2 {}
T {same as R3} -900 -640 0 0 0.2 0.2 {}
N -750 -590 -750 -400 {lab=refp}
N -450 -590 -450 -340 {lab=refn}
C {sg13g2_pr/cap_cmim.sym} -1000 -370 0 0 {name=C1 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -340 0 0 {name=l3 sig_type=std_logic lab=vss}
T {0.83 pF with 13 kohm settles full scale in 91 ns at ss_hot and holds the kickback} -1300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -310 0 0 {name=C2 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -280 0 0 {name=l4 sig_type=std_logic lab=vss}
T {same as C1} -280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MPfix l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 0 {name=l5 sig_type=std_logic lab=vss}
N 20 -230 20 -400 {lab=refp}
C {lab_pin.sym} -20 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=tailfix}
N 20 -140 120 -140 {lab=tailfix}
T {always on, matches the bit switches, so code 64 is the zero} -60 -280 0 0 0.2 0.2 {}
N 120 -140 120 -90 {lab=tailfix}
C {lab_pin.sym} 120 -140 0 0 {name=l7 sig_type=std_logic lab=tailfix}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MTfixa l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
N 80 -60 60 -60 {lab=ibias}
N 120 -30 120 -10 {}
N 60 -60 60 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MTfixb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 0 {name=l9 sig_type=std_logic lab=vss}
N 80 20 60 20 {lab=ibias}
N 120 50 120 70 {}
N 60 20 60 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MTfixc l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 0 {name=l10 sig_type=std_logic lab=vss}
N 80 100 60 100 {lab=ibias}
N 120 130 120 200 {lab=share}
N 60 100 60 160 {lab=ibias}
T {own top of one unit, at the density of every bit} 140 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
N 520 -230 520 -400 {lab=refp}
C {lab_pin.sym} 480 -200 0 1 {name=l12 sig_type=std_logic lab=code0_n}
N 520 -170 520 -140 {lab=tail0}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -200 0 0 {name=l13 sig_type=std_logic lab=vss}
N 720 -230 720 -340 {lab=refn}
C {lab_pin.sym} 680 -200 0 1 {name=l14 sig_type=std_logic lab=code0}
N 720 -170 720 -140 {lab=tail0}
N 520 -140 620 -140 {lab=tail0}
N 620 -140 720 -140 {lab=tail0}
N 620 -140 620 -90 {lab=tail0}
C {lab_pin.sym} 620 -140 0 0 {name=l15 sig_type=std_logic lab=tail0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MT0a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
N 580 -60 560 -60 {lab=ibias}
N 620 -30 620 -10 {}
N 560 -60 560 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MT0b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l17 sig_type=std_logic lab=vss}
N 580 20 560 20 {lab=ibias}
N 620 50 620 70 {}
N 560 20 560 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MT0c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 0 {name=l18 sig_type=std_logic lab=vss}
N 580 100 560 100 {lab=ibias}
N 620 130 620 200 {lab=share}
N 560 100 560 160 {lab=ibias}
T {switch pair and top at 2^b units, so every tail sits at the same voltage and the split is exact} 640 -280 0 0 0.2 0.2 {}
T {3 of 2u/2u in series of its own: 12 um2 a unit keeps the mismatch spread below the former 9.6 um2 unit's} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
N 1020 -230 1020 -400 {lab=refp}
C {lab_pin.sym} 980 -200 0 1 {name=l20 sig_type=std_logic lab=code1_n}
N 1020 -170 1020 -140 {lab=tail1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1220 -230 1220 -340 {lab=refn}
C {lab_pin.sym} 1180 -200 0 1 {name=l22 sig_type=std_logic lab=code1}
N 1220 -170 1220 -140 {lab=tail1}
N 1020 -140 1120 -140 {lab=tail1}
N 1120 -140 1220 -140 {lab=tail1}
N 1120 -140 1120 -90 {lab=tail1}
C {lab_pin.sym} 1120 -140 0 0 {name=l23 sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MT1a l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1080 -60 1060 -60 {lab=ibias}
N 1120 -30 1120 -10 {}
N 1060 -60 1060 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MT1b l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=l25 sig_type=std_logic lab=vss}
N 1080 20 1060 20 {lab=ibias}
N 1120 50 1120 70 {}
N 1060 20 1060 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MT1c l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1080 100 1060 100 {lab=ibias}
N 1120 130 1120 200 {lab=share}
N 1060 100 1060 160 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1520 -230 1520 -400 {lab=refp}
C {lab_pin.sym} 1480 -200 0 1 {name=l28 sig_type=std_logic lab=code2_n}
N 1520 -170 1520 -140 {lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1720 -230 1720 -340 {lab=refn}
C {lab_pin.sym} 1680 -200 0 1 {name=l30 sig_type=std_logic lab=code2}
N 1720 -170 1720 -140 {lab=tail2}
N 1520 -140 1620 -140 {lab=tail2}
N 1620 -140 1720 -140 {lab=tail2}
N 1620 -140 1620 -90 {lab=tail2}
C {lab_pin.sym} 1620 -140 0 0 {name=l31 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=MT2a l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
N 1580 -60 1560 -60 {lab=ibias}
N 1620 -30 1620 -10 {}
N 1560 -60 1560 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MT2b l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1580 20 1560 20 {lab=ibias}
N 1620 50 1620 70 {}
N 1560 20 1560 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MT2c l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 100 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1580 100 1560 100 {lab=ibias}
N 1620 130 1620 200 {lab=share}
N 1560 100 1560 160 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
N 2020 -230 2020 -400 {lab=refp}
C {lab_pin.sym} 1980 -200 0 1 {name=l36 sig_type=std_logic lab=code3_n}
N 2020 -170 2020 -140 {lab=tail3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
N 2220 -230 2220 -340 {lab=refn}
C {lab_pin.sym} 2180 -200 0 1 {name=l38 sig_type=std_logic lab=code3}
N 2220 -170 2220 -140 {lab=tail3}
N 2020 -140 2120 -140 {lab=tail3}
N 2120 -140 2220 -140 {lab=tail3}
N 2120 -140 2120 -90 {lab=tail3}
C {lab_pin.sym} 2120 -140 0 0 {name=l39 sig_type=std_logic lab=tail3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -60 0 0 {name=MT3a l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -60 0 0 {name=l40 sig_type=std_logic lab=vss}
N 2080 -60 2060 -60 {lab=ibias}
N 2120 -30 2120 -10 {}
N 2060 -60 2060 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 20 0 0 {name=MT3b l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 20 0 0 {name=l41 sig_type=std_logic lab=vss}
N 2080 20 2060 20 {lab=ibias}
N 2120 50 2120 70 {}
N 2060 20 2060 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MT3c l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 100 0 0 {name=l42 sig_type=std_logic lab=vss}
N 2080 100 2060 100 {lab=ibias}
N 2120 130 2120 200 {lab=share}
N 2060 100 2060 160 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -200 0 0 {name=l43 sig_type=std_logic lab=vss}
N 2520 -230 2520 -400 {lab=refp}
C {lab_pin.sym} 2480 -200 0 1 {name=l44 sig_type=std_logic lab=code4_n}
N 2520 -170 2520 -140 {lab=tail4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -200 0 0 {name=l45 sig_type=std_logic lab=vss}
N 2720 -230 2720 -340 {lab=refn}
C {lab_pin.sym} 2680 -200 0 1 {name=l46 sig_type=std_logic lab=code4}
N 2720 -170 2720 -140 {lab=tail4}
N 2520 -140 2620 -140 {lab=tail4}
N 2620 -140 2720 -140 {lab=tail4}
N 2620 -140 2620 -90 {lab=tail4}
C {lab_pin.sym} 2620 -140 0 0 {name=l47 sig_type=std_logic lab=tail4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 0 {name=MT4a l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 0 {name=l48 sig_type=std_logic lab=vss}
N 2580 -60 2560 -60 {lab=ibias}
N 2620 -30 2620 -10 {}
N 2560 -60 2560 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20 0 0 {name=MT4b l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 0 {name=l49 sig_type=std_logic lab=vss}
N 2580 20 2560 20 {lab=ibias}
N 2620 50 2620 70 {}
N 2560 20 2560 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MT4c l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 100 0 0 {name=l50 sig_type=std_logic lab=vss}
N 2580 100 2560 100 {lab=ibias}
N 2620 130 2620 200 {lab=share}
N 2560 100 2560 160 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -200 0 0 {name=l51 sig_type=std_logic lab=vss}
N 3020 -230 3020 -400 {lab=refp}
C {lab_pin.sym} 2980 -200 0 1 {name=l52 sig_type=std_logic lab=code5_n}
N 3020 -170 3020 -140 {lab=tail5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -200 0 0 {name=l53 sig_type=std_logic lab=vss}
N 3220 -230 3220 -340 {lab=refn}
C {lab_pin.sym} 3180 -200 0 1 {name=l54 sig_type=std_logic lab=code5}
N 3220 -170 3220 -140 {lab=tail5}
N 3020 -140 3120 -140 {lab=tail5}
N 3120 -140 3220 -140 {lab=tail5}
N 3120 -140 3120 -90 {lab=tail5}
C {lab_pin.sym} 3120 -140 0 0 {name=l55 sig_type=std_logic lab=tail5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -60 0 0 {name=MT5a l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -60 0 0 {name=l56 sig_type=std_logic lab=vss}
N 3080 -60 3060 -60 {lab=ibias}
N 3120 -30 3120 -10 {}
N 3060 -60 3060 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 20 0 0 {name=MT5b l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 20 0 0 {name=l57 sig_type=std_logic lab=vss}
N 3080 20 3060 20 {lab=ibias}
N 3120 50 3120 70 {}
N 3060 20 3060 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MT5c l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 100 0 0 {name=l58 sig_type=std_logic lab=vss}
N 3080 100 3060 100 {lab=ibias}
N 3120 130 3120 200 {lab=share}
N 3060 100 3060 160 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -200 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -200 0 0 {name=l59 sig_type=std_logic lab=vss}
N 3520 -230 3520 -400 {lab=refp}
C {lab_pin.sym} 3480 -200 0 1 {name=l60 sig_type=std_logic lab=code6_n}
N 3520 -170 3520 -140 {lab=tail6}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -200 0 0 {name=l61 sig_type=std_logic lab=vss}
N 3720 -230 3720 -340 {lab=refn}
C {lab_pin.sym} 3680 -200 0 1 {name=l62 sig_type=std_logic lab=code6}
N 3720 -170 3720 -140 {lab=tail6}
N 3520 -140 3620 -140 {lab=tail6}
N 3620 -140 3720 -140 {lab=tail6}
N 3620 -140 3620 -90 {lab=tail6}
C {lab_pin.sym} 3620 -140 0 0 {name=l63 sig_type=std_logic lab=tail6}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=MT6a l=2u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -60 0 0 {name=l64 sig_type=std_logic lab=vss}
N 3580 -60 3560 -60 {lab=ibias}
N 3620 -30 3620 -10 {}
N 3560 -60 3560 20 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 20 0 0 {name=MT6b l=2u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 20 0 0 {name=l65 sig_type=std_logic lab=vss}
N 3580 20 3560 20 {lab=ibias}
N 3620 50 3620 70 {}
N 3560 20 3560 100 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MT6c l=2u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 100 0 0 {name=l66 sig_type=std_logic lab=vss}
N 3580 100 3560 100 {lab=ibias}
N 3620 130 3620 200 {lab=share}
N 3560 100 3560 160 {lab=ibias}
T {bit high steers its units to refn, so refp - refn rises with the code} 600 -460 0 0 0.2 0.2 {}
N -280 200 -280 270 {lab=share}
C {lab_pin.sym} -280 200 0 1 {name=l67 sig_type=std_logic lab=share}
N -380 160 -380 300 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MS1 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 300 0 0 {name=l68 sig_type=std_logic lab=vss}
N -320 300 -380 300 {lab=ibias}
N -380 300 -380 380 {lab=ibias}
N -280 330 -280 350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 380 0 0 {name=MS2 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 380 0 0 {name=l69 sig_type=std_logic lab=vss}
N -320 380 -380 380 {lab=ibias}
N -380 380 -380 460 {lab=ibias}
N -280 410 -280 430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 460 0 0 {name=MS3 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 0 {name=l70 sig_type=std_logic lab=vss}
N -320 460 -380 460 {lab=ibias}
N -380 460 -380 540 {lab=ibias}
N -280 490 -280 510 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 540 0 0 {name=MS4 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 540 0 0 {name=l71 sig_type=std_logic lab=vss}
N -320 540 -380 540 {lab=ibias}
N -380 540 -380 620 {lab=ibias}
N -280 570 -280 590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MS5 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 620 0 0 {name=l72 sig_type=std_logic lab=vss}
N -320 620 -380 620 {lab=ibias}
N -380 620 -380 700 {lab=ibias}
N -280 650 -280 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MS6 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 700 0 0 {name=l73 sig_type=std_logic lab=vss}
N -320 700 -380 700 {lab=ibias}
N -380 700 -380 780 {lab=ibias}
N -280 730 -280 750 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 780 0 0 {name=MS7 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 780 0 0 {name=l74 sig_type=std_logic lab=vss}
N -320 780 -380 780 {lab=ibias}
N -380 780 -380 860 {lab=ibias}
N -280 810 -280 830 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 860 0 0 {name=MS8 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 860 0 0 {name=l75 sig_type=std_logic lab=vss}
N -320 860 -380 860 {lab=ibias}
N -380 860 -380 940 {lab=ibias}
N -280 890 -280 910 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 940 0 0 {name=MS9 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 940 0 0 {name=l76 sig_type=std_logic lab=vss}
N -320 940 -380 940 {lab=ibias}
N -380 940 -380 1020 {lab=ibias}
N -280 970 -280 990 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=MS10 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1020 0 0 {name=l77 sig_type=std_logic lab=vss}
N -320 1020 -380 1020 {lab=ibias}
N -380 1020 -380 1100 {lab=ibias}
N -280 1050 -280 1070 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=MS11 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1100 0 0 {name=l78 sig_type=std_logic lab=vss}
N -320 1100 -380 1100 {lab=ibias}
N -380 1100 -380 1180 {lab=ibias}
N -280 1130 -280 1150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1180 0 0 {name=MS12 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1180 0 0 {name=l79 sig_type=std_logic lab=vss}
N -320 1180 -380 1180 {lab=ibias}
N -380 1180 -380 1260 {lab=ibias}
N -280 1210 -280 1230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1260 0 0 {name=MS13 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1260 0 0 {name=l80 sig_type=std_logic lab=vss}
N -320 1260 -380 1260 {lab=ibias}
N -380 1260 -380 1340 {lab=ibias}
N -280 1290 -280 1310 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1340 0 0 {name=MS14 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1340 0 0 {name=l81 sig_type=std_logic lab=vss}
N -320 1340 -380 1340 {lab=ibias}
N -380 1340 -380 1420 {lab=ibias}
N -280 1370 -280 1390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1420 0 0 {name=MS15 l=2u w=2u ng=1 m=129 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1420 0 0 {name=l82 sig_type=std_logic lab=vss}
N -320 1420 -380 1420 {lab=ibias}
C {lab_pin.sym} -280 1450 0 0 {name=l83 sig_type=std_logic lab=vss}
T {15 of 2u/2u in series, m=129, shared by every top: with its own 3 each unit is 18 of them in series, 153 nA at tt, about 1/65 of a 10 uA reference finger} -240 280 0 0 0.2 0.2 {}
T {2u/2u is the shape whose ratio to the 4u/1u reference finger holds within 2 % over process, supply and -40 to 125 C} -240 310 0 0 0.2 0.2 {}
N -1000 -400 -750 -400 {lab=refp}
N -750 -400 20 -400 {lab=refp}
N 20 -400 520 -400 {lab=refp}
N 520 -400 1020 -400 {lab=refp}
N 1020 -400 1520 -400 {lab=refp}
N 1520 -400 2020 -400 {lab=refp}
N 2020 -400 2520 -400 {lab=refp}
N 2520 -400 3020 -400 {lab=refp}
N 3020 -400 3520 -400 {lab=refp}
N -450 -340 -300 -340 {lab=refn}
N -300 -340 720 -340 {lab=refn}
N 720 -340 1220 -340 {lab=refn}
N 1220 -340 1720 -340 {lab=refn}
N 1720 -340 2220 -340 {lab=refn}
N 2220 -340 2720 -340 {lab=refn}
N 2720 -340 3220 -340 {lab=refn}
N 3220 -340 3720 -340 {lab=refn}
N -280 200 120 200 {lab=share}
N 120 200 620 200 {lab=share}
N 620 200 1120 200 {lab=share}
N 1120 200 1620 200 {lab=share}
N 1620 200 2120 200 {lab=share}
N 2120 200 2620 200 {lab=share}
N 2620 200 3120 200 {lab=share}
N 3120 200 3620 200 {lab=share}
N -380 160 60 160 {lab=ibias}
N 60 160 560 160 {lab=ibias}
N 560 160 1060 160 {lab=ibias}
N 1060 160 1560 160 {lab=ibias}
N 1560 160 2060 160 {lab=ibias}
N 2060 160 2560 160 {lab=ibias}
N 2560 160 3060 160 {lab=ibias}
N 3060 160 3560 160 {lab=ibias}
N -1100 160 -380 160 {lab=ibias}
C {lab_pin.sym} -1100 160 0 1 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1000 -400 0 1 {name=l85 sig_type=std_logic lab=refp}
N -550 -340 -450 -340 {lab=refn}
C {lab_pin.sym} -550 -340 0 1 {name=l86 sig_type=std_logic lab=refn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2040 0 0 {name=l88 sig_type=std_logic lab=vdd}
N -20 2040 -20 2160 {lab=code0}
N -60 2100 -20 2100 {lab=code0}
C {lab_pin.sym} -60 2100 0 1 {name=l89 sig_type=std_logic lab=code0}
N 20 2070 20 2130 {lab=code0_n}
N 20 2100 80 2100 {lab=code0_n}
C {lab_pin.sym} 80 2100 0 0 {name=l90 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 20 2010 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2190 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=MI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2160 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2040 0 0 {name=MJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2040 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 380 2040 380 2160 {lab=code1}
N 340 2100 380 2100 {lab=code1}
C {lab_pin.sym} 340 2100 0 1 {name=l95 sig_type=std_logic lab=code1}
N 420 2070 420 2130 {lab=code1_n}
N 420 2100 480 2100 {lab=code1_n}
C {lab_pin.sym} 480 2100 0 0 {name=l96 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 420 2010 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2190 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2160 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2160 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2040 0 0 {name=MJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2040 0 0 {name=l100 sig_type=std_logic lab=vdd}
N 780 2040 780 2160 {lab=code2}
N 740 2100 780 2100 {lab=code2}
C {lab_pin.sym} 740 2100 0 1 {name=l101 sig_type=std_logic lab=code2}
N 820 2070 820 2130 {lab=code2_n}
N 820 2100 880 2100 {lab=code2_n}
C {lab_pin.sym} 880 2100 0 0 {name=l102 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 820 2010 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2190 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=MI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2160 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2040 0 0 {name=MJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2040 0 0 {name=l106 sig_type=std_logic lab=vdd}
N 1180 2040 1180 2160 {lab=code3}
N 1140 2100 1180 2100 {lab=code3}
C {lab_pin.sym} 1140 2100 0 1 {name=l107 sig_type=std_logic lab=code3}
N 1220 2070 1220 2130 {lab=code3_n}
N 1220 2100 1280 2100 {lab=code3_n}
C {lab_pin.sym} 1280 2100 0 0 {name=l108 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1220 2010 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2190 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2160 0 0 {name=MI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2160 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2040 0 0 {name=MJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2040 0 0 {name=l112 sig_type=std_logic lab=vdd}
N 1580 2040 1580 2160 {lab=code4}
N 1540 2100 1580 2100 {lab=code4}
C {lab_pin.sym} 1540 2100 0 1 {name=l113 sig_type=std_logic lab=code4}
N 1620 2070 1620 2130 {lab=code4_n}
N 1620 2100 1680 2100 {lab=code4_n}
C {lab_pin.sym} 1680 2100 0 0 {name=l114 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1620 2010 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2190 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2160 0 0 {name=MI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2160 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2040 0 0 {name=MJ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2040 0 0 {name=l118 sig_type=std_logic lab=vdd}
N 1980 2040 1980 2160 {lab=code5}
N 1940 2100 1980 2100 {lab=code5}
C {lab_pin.sym} 1940 2100 0 1 {name=l119 sig_type=std_logic lab=code5}
N 2020 2070 2020 2130 {lab=code5_n}
N 2020 2100 2080 2100 {lab=code5_n}
C {lab_pin.sym} 2080 2100 0 0 {name=l120 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 2020 2010 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2190 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2160 0 0 {name=MI6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2160 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2040 0 0 {name=MJ6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2040 0 0 {name=l124 sig_type=std_logic lab=vdd}
N 2380 2040 2380 2160 {lab=code6}
N 2340 2100 2380 2100 {lab=code6}
C {lab_pin.sym} 2340 2100 0 1 {name=l125 sig_type=std_logic lab=code6}
N 2420 2070 2420 2130 {lab=code6_n}
N 2420 2100 2480 2100 {lab=code6_n}
C {lab_pin.sym} 2480 2100 0 0 {name=l126 sig_type=std_logic lab=code6_n}
C {lab_pin.sym} 2420 2010 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2190 0 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum inverters make the complements, the code moves only in training} 0 1960 0 0 0.2 0.2 {}
