v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=calb}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Bias reference of the lane at 20 uA: one 4 um finger of 1 um, the unit of both tails. Every ibias mirror copies this gate} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2 l=1u w=124u ng=31 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l5 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 730 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 770 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Tail of 62 reference fingers, 1.24 mA, which gives 3.0 mW for the stage. Two halves of 31 fingers, drawn as a cross-quad with M3 around M1} 810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=1u w=124u ng=31 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Tail, as M2} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=M4 l=0.13u w=50u ng=10 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 730 -300 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 770 -270 0 1 {name=l15 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 770 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Input pair at 12.4 uA/um for gm/Id near 12, which leaves the tails above 0.2 V. Two halves of 10 fingers of 5 um, drawn ABBA with M5} 810 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M5 l=0.13u w=50u ng=10 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 -300 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 -270 0 1 {name=l19 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1520 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Input, as M4} 1560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=R1 w=4e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -470 0 1 {name=l22 sig_type=std_logic lab=outn}
T {Load of about 165 ohm. 0.2 V drop at 1.24 mA puts the output common mode near 1.0 V} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -500 0 0 {name=R2 w=4e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 -530 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 -470 0 1 {name=l24 sig_type=std_logic lab=outp}
T {Load, as R1} 1610 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 -200 0 0 {name=R3 w=4e-6 l=4.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -230 0 1 {name=l25 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 2250 -170 0 1 {name=l26 sig_type=std_logic lab=tailn}
T {Rs of about 295 ohm sets the DC gain near -3.1 dB at tt. It is 4 um wide so that each head has the eleven contacts that the degeneration current needs, and 4.27 um long for the same resistance} 2310 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2750 -200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2750 -230 0 1 {name=l27 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 2750 -170 0 1 {name=l28 sig_type=std_logic lab=tailn}
T {Cs of about 2.46 pF, four 20 um MIM units (the kit's generator stops at 30 um), puts the zero near 225 MHz for 7.8 dB of peaking at 1 GHz at tt. More Cs over-equalizes the channel and adds to h2. Top plate on tailp} 2810 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -600 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -630 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2230 -600 0 0 {name=l30 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2270 -570 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2270 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Calibration short, NMOS half. It is nearly off at the 1.0 V output common mode and kept small} 2310 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2980 -600 0 0 {name=l34 sig_type=std_logic lab=calb}
C {lab_pin.sym} 3020 -630 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3020 -600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {Calibration short, PMOS half, about 70 ohm against the 330 ohm of the two loads. Wider would load the outputs} 3060 -620 0 0 0.2 0.2 {}
