v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p100 lab=clk0}
C {ipin.sym} 40 130 0 0 {name=p101 lab=clk180}
C {ipin.sym} 40 160 0 0 {name=p102 lab=rst}
C {opin.sym} 40 190 0 0 {name=p103 lab=clk250}
C {opin.sym} 40 220 0 0 {name=p104 lab=load0}
C {iopin.sym} 40 250 0 0 {name=p105 lab=vdd}
C {iopin.sym} 40 280 0 0 {name=p106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=clk0b}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives two flip-flops, fast for the counter clock-to-q} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=clk0b}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=clk180b}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives one flip-flop} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=clk180b}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {dffr.sym} 1320 200 0 0 {name=x1}
C {lab_pin.sym} 1240 170 0 0 {name=l17 sig_type=std_logic lab=count1b}
C {lab_pin.sym} 1240 190 0 0 {name=l18 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1240 210 0 0 {name=l19 sig_type=std_logic lab=clk0b}
C {lab_pin.sym} 1240 230 0 0 {name=l20 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1400 180 0 0 {name=l21 sig_type=std_logic lab=count0}
C {lab_pin.sym} 1400 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 220 0 0 {name=l23 sig_type=std_logic lab=vss}
C {dffr.sym} 1580 200 0 0 {name=x2}
C {lab_pin.sym} 1500 170 0 0 {name=l24 sig_type=std_logic lab=count0}
C {lab_pin.sym} 1500 190 0 0 {name=l25 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1500 210 0 0 {name=l26 sig_type=std_logic lab=clk0b}
C {lab_pin.sym} 1500 230 0 0 {name=l27 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1660 180 0 0 {name=l28 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1660 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 200 0 0 {name=l32 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1780 230 0 0 {name=l33 sig_type=std_logic lab=count1b}
C {lab_pin.sym} 1780 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {feedback and retiming only, kept light for the clk180 setup} 1790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 170 0 0 {name=l35 sig_type=std_logic lab=count1b}
C {lab_pin.sym} 2000 200 0 0 {name=l36 sig_type=std_logic lab=count1}
C {lab_pin.sym} 2040 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l40 sig_type=std_logic lab=count1}
C {lab_pin.sym} 220 430 0 0 {name=l41 sig_type=std_logic lab=drive}
C {lab_pin.sym} 220 400 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 370 0 0 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 440 400 0 0 {name=l44 sig_type=std_logic lab=count1}
C {lab_pin.sym} 480 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M9
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l48 sig_type=std_logic lab=drive}
C {lab_pin.sym} 740 430 0 0 {name=l49 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 740 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {about 100 fF of demux4 clock pins and wire} 750 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M10
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 370 0 0 {name=l51 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 960 400 0 0 {name=l52 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1000 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l54 sig_type=std_logic lab=vss}
C {dff.sym} 1320 400 0 0 {name=x3}
C {lab_pin.sym} 1240 380 0 0 {name=l55 sig_type=std_logic lab=count1b}
C {lab_pin.sym} 1240 400 0 0 {name=l56 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 1240 420 0 0 {name=l57 sig_type=std_logic lab=clk180b}
C {lab_pin.sym} 1400 380 0 0 {name=l58 sig_type=std_logic lab=retimedb}
C {lab_pin.sym} 1400 400 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 420 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=retimedb}
C {lab_pin.sym} 1520 430 0 0 {name=l63 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1520 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {two demux4 load pins and wire} 1530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 370 0 0 {name=l65 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1740 400 0 0 {name=l66 sig_type=std_logic lab=retimedb}
C {lab_pin.sym} 1780 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 2020 430 0 0 {name=l70 sig_type=std_logic lab=vss}
T {local wire} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l71 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 200 630 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire to four demux4} 220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 600 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l73 sig_type=std_logic lab=load0}
C {lab_pin.sym} 460 630 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire to phase 0 demux4} 480 640 0 0 0.2 0.2 {}
