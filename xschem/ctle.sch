v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -210 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=calb}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
T {M1: bias reference of the lane, 20 uA in two 4 um by 1 um fingers, so every tail finger
carries 10 uA. Every ibias mirror copies this gate} -420 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=M2 l=1u w=124u ng=31 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 1 {name=M3 l=1u w=124u ng=31 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {M2, M3: tails of 62 fingers at half a reference finger's current, about 0.64 mA each at tt,
so the stage with its reference draws 1.57 mW. Two halves of 31, drawn as a cross-quad around M1} 720 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=M4 l=0.13u w=25u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 1 {name=M5 l=0.13u w=25u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {M4, M5: input pair, 50 um a side at about 13 uA/um for gm/Id near 12, which leaves the
tails above 0.2 V. Two halves of four 6.25 um fingers, drawn ABBA} 720 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=R1 w=4e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -560 0 0 {name=R2 w=4e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1, R2: loads of about 316 ohm, 4.6 um long at 4 um wide so that each head has eleven
contacts. 0.2 V at 0.64 mA puts the output common mode near 1.0 V} 720 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -200 0 0 {name=R3 w=4e-6 l=8.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R3: Rs of about 570 ohm sets the DC gain near -3 dB. 4 um wide for the eleven contacts a
head that the degeneration current needs} 720 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=2 spiceprefix=X}
T {C1: Cs of about 1.23 pF in two 20 um MIM units puts the zero near 225 MHz. More Cs
over-equalizes the channel and adds to h2. Top plate on tailp} 720 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -450 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -450 0 0 {name=l7 sig_type=std_logic lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -450 0 1 {name=M7 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -450 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -450 0 1 {name=l9 sig_type=std_logic lab=calb}
T {M6, M7: cal gate across the outputs, about 140 ohm, mostly the PMOS half, against the
630 ohm of the two loads. The NMOS half is nearly off at 1.0 V. One and five fingers, so
each half lies on the axis} 720 -470 0 0 0.2 0.2 {}
N 200 -590 200 -620 {lab=vdd}
N 200 -620 400 -620 {lab=vdd}
N 600 -590 600 -620 {lab=vdd}
N 600 -620 400 -620 {lab=vdd}
N 400 -620 400 -650 {lab=vdd}
C {lab_pin.sym} 400 -650 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 200 -530 200 -500 {lab=outn}
N 200 -500 200 -480 {lab=outn}
N 200 -480 200 -330 {lab=outn}
N 200 -480 400 -480 {lab=outn}
N 400 -480 500 -480 {lab=outn}
N 200 -500 120 -500 {lab=outn}
C {lab_pin.sym} 120 -500 0 0 {name=l11 sig_type=std_logic lab=outn}
N 600 -530 600 -500 {lab=outp}
N 600 -500 600 -420 {lab=outp}
N 600 -420 600 -330 {lab=outp}
N 500 -420 600 -420 {lab=outp}
N 400 -420 500 -420 {lab=outp}
N 600 -500 680 -500 {lab=outp}
C {lab_pin.sym} 680 -500 0 1 {name=l12 sig_type=std_logic lab=outp}
N 200 -270 200 -230 {lab=tailp}
N 200 -230 200 -130 {lab=tailp}
N 200 -230 350 -230 {lab=tailp}
N 350 -230 450 -230 {lab=tailp}
N 450 -230 500 -230 {lab=tailp}
C {lab_pin.sym} 500 -230 0 1 {name=l13 sig_type=std_logic lab=tailp}
N 600 -270 600 -170 {lab=tailn}
N 600 -170 600 -130 {lab=tailn}
N 450 -170 600 -170 {lab=tailn}
N 350 -170 450 -170 {lab=tailn}
N 350 -170 300 -170 {lab=tailn}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=tailn}
N 0 -70 0 -40 {lab=vss}
N 0 -40 200 -40 {lab=vss}
N 200 -70 200 -40 {lab=vss}
N 200 -40 400 -40 {lab=vss}
N 600 -70 600 -40 {lab=vss}
N 600 -40 400 -40 {lab=vss}
N 400 -40 400 -10 {lab=vss}
C {lab_pin.sym} 400 -10 0 1 {name=l15 sig_type=std_logic lab=vss}
N 0 -130 0 -160 {lab=ibias}
N 0 -160 -60 -160 {lab=ibias}
N -60 -160 -60 -100 {lab=ibias}
N -60 -100 -40 -100 {lab=ibias}
N -60 -160 -120 -160 {lab=ibias}
C {lab_pin.sym} -120 -160 0 0 {name=l16 sig_type=std_logic lab=ibias}
N 0 -160 140 -160 {lab=ibias}
N 140 -160 140 -100 {lab=ibias}
N 140 -100 160 -100 {lab=ibias}
N -60 -100 -60 20 {lab=ibias}
N -60 20 660 20 {lab=ibias}
N 660 20 660 -100 {lab=ibias}
N 660 -100 640 -100 {lab=ibias}
N 160 -300 120 -300 {lab=inp}
C {lab_pin.sym} 120 -300 0 0 {name=l17 sig_type=std_logic lab=inp}
N 640 -300 680 -300 {lab=inn}
C {lab_pin.sym} 680 -300 0 1 {name=l18 sig_type=std_logic lab=inn}
