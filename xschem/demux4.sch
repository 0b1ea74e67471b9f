v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p100 lab=d}
C {ipin.sym} 40 130 0 0 {name=p101 lab=clk}
C {ipin.sym} 40 160 0 0 {name=p102 lab=load}
C {ipin.sym} 40 190 0 0 {name=p103 lab=clk250}
C {opin.sym} 40 220 0 0 {name=p104 lab=q0}
C {opin.sym} 40 250 0 0 {name=p105 lab=q1}
C {opin.sym} 40 280 0 0 {name=p106 lab=q2}
C {opin.sym} 40 310 0 0 {name=p107 lab=q3}
C {iopin.sym} 40 340 0 0 {name=p108 lab=vdd}
C {iopin.sym} 40 370 0 0 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives four flip-flops} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=load}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives four flip-flops} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=load}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 1260 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {drives four flip-flops} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l21 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1520 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1760 230 0 0 {name=l26 sig_type=std_logic lab=vss}
T {local clock wire} 1780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l27 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2020 230 0 0 {name=l28 sig_type=std_logic lab=vss}
T {local clock wire} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l29 sig_type=std_logic lab=load}
C {lab_pin.sym} 200 430 0 0 {name=l30 sig_type=std_logic lab=vss}
T {local clock wire} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l31 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 460 430 0 0 {name=l32 sig_type=std_logic lab=vss}
T {local clock wire} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l33 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 720 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {local clock wire} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l35 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 980 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {local clock wire} 1000 440 0 0 0.2 0.2 {}
C {dff.sym} 1320 400 0 0 {name=x1}
C {lab_pin.sym} 1240 380 0 0 {name=l37 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 420 0 0 {name=l39 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1400 380 0 0 {name=l40 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1400 400 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 420 0 0 {name=l42 sig_type=std_logic lab=vss}
T {newest symbol} 1260 470 0 0 0.2 0.2 {}
C {dff.sym} 1580 400 0 0 {name=x2}
C {lab_pin.sym} 1500 380 0 0 {name=l43 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1500 400 0 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1500 420 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1660 380 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1660 400 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 420 0 0 {name=l48 sig_type=std_logic lab=vss}
C {dff.sym} 1840 400 0 0 {name=x3}
C {lab_pin.sym} 1760 380 0 0 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1760 400 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1760 420 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1920 380 0 0 {name=l52 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1920 400 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 420 0 0 {name=l54 sig_type=std_logic lab=vss}
C {dff.sym} 2100 400 0 0 {name=x4}
C {lab_pin.sym} 2020 380 0 0 {name=l55 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2020 400 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 420 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2180 380 0 0 {name=l58 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2180 400 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 420 0 0 {name=l60 sig_type=std_logic lab=vss}
T {oldest symbol} 2040 470 0 0 0.2 0.2 {}
C {dff.sym} 280 600 0 0 {name=x5}
C {lab_pin.sym} 200 580 0 0 {name=l61 sig_type=std_logic lab=s3}
C {lab_pin.sym} 200 600 0 0 {name=l62 sig_type=std_logic lab=load}
C {lab_pin.sym} 200 620 0 0 {name=l63 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 360 580 0 0 {name=l64 sig_type=std_logic lab=p0}
C {lab_pin.sym} 360 600 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 620 0 0 {name=l66 sig_type=std_logic lab=vss}
C {dff.sym} 540 600 0 0 {name=x6}
C {lab_pin.sym} 460 580 0 0 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 600 0 0 {name=l68 sig_type=std_logic lab=load}
C {lab_pin.sym} 460 620 0 0 {name=l69 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 620 580 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 600 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 620 0 0 {name=l72 sig_type=std_logic lab=vss}
C {dff.sym} 800 600 0 0 {name=x7}
C {lab_pin.sym} 720 580 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 600 0 0 {name=l74 sig_type=std_logic lab=load}
C {lab_pin.sym} 720 620 0 0 {name=l75 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 880 580 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 880 600 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 620 0 0 {name=l78 sig_type=std_logic lab=vss}
C {dff.sym} 1060 600 0 0 {name=x8}
C {lab_pin.sym} 980 580 0 0 {name=l79 sig_type=std_logic lab=s0}
C {lab_pin.sym} 980 600 0 0 {name=l80 sig_type=std_logic lab=load}
C {lab_pin.sym} 980 620 0 0 {name=l81 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 1140 580 0 0 {name=l82 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1140 600 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 620 0 0 {name=l84 sig_type=std_logic lab=vss}
C {dff.sym} 1320 600 0 0 {name=x9}
C {lab_pin.sym} 1240 580 0 0 {name=l85 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1240 600 0 0 {name=l86 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1240 620 0 0 {name=l87 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 1400 580 0 0 {name=l88 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1400 600 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 620 0 0 {name=l90 sig_type=std_logic lab=vss}
C {dff.sym} 1580 600 0 0 {name=x10}
C {lab_pin.sym} 1500 580 0 0 {name=l91 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1500 600 0 0 {name=l92 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1500 620 0 0 {name=l93 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 1660 580 0 0 {name=l94 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 600 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 620 0 0 {name=l96 sig_type=std_logic lab=vss}
C {dff.sym} 1840 600 0 0 {name=x11}
C {lab_pin.sym} 1760 580 0 0 {name=l97 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1760 600 0 0 {name=l98 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1760 620 0 0 {name=l99 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 1920 580 0 0 {name=l100 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1920 600 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 620 0 0 {name=l102 sig_type=std_logic lab=vss}
C {dff.sym} 2100 600 0 0 {name=x12}
C {lab_pin.sym} 2020 580 0 0 {name=l103 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2020 600 0 0 {name=l104 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 2020 620 0 0 {name=l105 sig_type=std_logic lab=clk250b}
C {lab_pin.sym} 2180 580 0 0 {name=l106 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2180 600 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 620 0 0 {name=l108 sig_type=std_logic lab=vss}
