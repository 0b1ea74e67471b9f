v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 40 320 40 {}
N 320 40 520 40 {}
N 60 260 320 260 {}
N 320 260 400 260 {}
N 400 260 520 260 {}
N 520 260 650 260 {}
N 320 70 320 40 {}
N 320 230 320 260 {}
N 320 130 320 150 {}
N 320 150 320 170 {}
N 280 100 260 100 {}
N 260 100 260 150 {}
N 260 150 260 200 {}
N 260 200 280 200 {}
N 520 70 520 40 {}
N 520 230 520 260 {}
N 520 130 520 150 {}
N 520 150 520 170 {}
N 480 100 460 100 {}
N 460 100 460 150 {}
N 460 150 460 200 {}
N 460 200 480 200 {}
N 60 150 160 150 {}
N 160 150 260 150 {}
N 320 150 400 150 {}
N 400 150 460 150 {}
N 400 150 400 170 {}
N 400 230 400 260 {}
N 520 150 650 150 {}
N 650 150 780 150 {}
N 650 150 650 170 {}
N 650 230 650 260 {}
N 160 150 160 550 {}
N 160 550 160 980 {}
N 260 440 320 440 {}
N 320 440 520 440 {}
N 260 660 320 660 {}
N 320 660 520 660 {}
N 320 470 320 440 {}
N 320 630 320 660 {}
N 320 530 320 550 {}
N 320 550 320 570 {}
N 280 500 260 500 {}
N 260 500 260 550 {}
N 260 550 260 600 {}
N 260 600 280 600 {}
N 520 470 520 440 {}
N 520 630 520 660 {}
N 520 530 520 550 {}
N 520 550 520 570 {}
N 480 500 460 500 {}
N 460 500 460 550 {}
N 460 550 460 600 {}
N 460 600 480 600 {}
N 160 550 260 550 {}
N 320 550 460 550 {}
N 520 550 700 550 {}
N 700 550 700 570 {}
N 480 780 520 780 {}
N 520 780 1020 780 {}
N 480 1100 520 1100 {}
N 520 1100 720 1100 {}
N 720 1100 880 1100 {}
N 880 1100 1020 1100 {}
N 1020 1100 1150 1100 {}
N 520 810 520 780 {}
N 520 960 520 980 {}
N 520 980 520 1000 {}
N 520 1060 520 1100 {}
N 720 1060 720 1100 {}
N 520 980 720 980 {}
N 720 980 720 1000 {}
N 480 930 460 930 {}
N 460 930 460 980 {}
N 460 980 460 1030 {}
N 460 1030 480 1030 {}
N 160 980 460 980 {}
N 700 630 700 750 {}
N 440 750 700 750 {}
N 700 750 800 750 {}
N 440 750 440 840 {}
N 440 840 480 840 {}
N 800 750 800 1030 {}
N 800 1030 760 1030 {}
N 1020 900 1020 780 {}
N 1020 1060 1020 1100 {}
N 1020 960 1020 980 {}
N 1020 980 1020 1000 {}
N 980 930 960 930 {}
N 960 930 960 980 {}
N 960 980 960 1030 {}
N 960 1030 980 1030 {}
N 720 980 880 980 {}
N 880 980 960 980 {}
N 880 980 880 1000 {}
N 880 1060 880 1100 {}
N 1020 980 1150 980 {}
N 1150 980 1260 980 {}
N 1150 980 1150 1000 {}
N 1150 1060 1150 1100 {}
N 520 870 520 885 {}
N 520 885 520 900 {}
C {ipin.sym} 60 150 0 0 {name=p1 lab=in}
C {iopin.sym} 60 40 0 1 {name=p2 lab=vdd}
C {iopin.sym} 60 260 0 1 {name=p3 lab=vss}
C {opin.sym} 780 150 0 0 {name=p4 lab=out}
C {opin.sym} 1260 980 0 0 {name=p5 lab=sout}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M3
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M4
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 650 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 440 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 660 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 500 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 500 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 600 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 700 600 0 0 {name=R1 w=0.5e-6 l=2.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 780 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=M6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 840 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 930 0 0 {name=M5
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 930 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1030 0 0 {name=M7
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1030 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1030 0 1 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1030 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 930 0 0 {name=M13
l=0.13u
w=6.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1030 0 0 {name=M14
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1030 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1030 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1150 1030 0 0 {name=C4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 400 150 0 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 550 0 1 {name=l20 sig_type=std_logic lab=lateb}
C {lab_pin.sym} 700 550 0 1 {name=l21 sig_type=std_logic lab=lated}
C {lab_pin.sym} 700 750 0 1 {name=l22 sig_type=std_logic lab=late}
C {lab_pin.sym} 520 885 0 1 {name=l23 sig_type=std_logic lab=stack}
C {lab_pin.sym} 880 980 0 1 {name=l24 sig_type=std_logic lab=smid}
T {first stage, 3u/1.2u. The wide PMOS and M4 make out fall early: clkdiv4 counts at rst's release unless out is already low, and at ss_hot out falls 115 ps after in} 160 280 0 0 0.2 0.2 {}
T {final stage, 3.5u/3u. The pins of two demux4 and clkdiv4 (37 fF) and C2 are most of its charge, so more width only adds its own drains and the first stage's load} 460 330 0 0 0.2 0.2 {}
T {fast inverters, so that R1 sets most of the delay of late} 260 680 0 0 0.2 0.2 {}
T {R1 into M6's gate sets most of the stretch, so that it spreads about 1.5 to 1 between ss_hot and ff_cold where inverters alone spread 1.9 to 1. 2.1 um puts the fall of sout where the larger buffer had it} 740 560 0 0 0.2 0.2 {}
T {NOR pull-up: M5 6u keeps the fall of sout short at ss_hot, where the slicers need the rest of the low time to precharge, and M6 4u is what late drives} 180 700 0 0 0.2 0.2 {}
T {M7 1.6u sets the rise of sout within 1 ps of the rise the larger buffer gave, at every corner. M8 holds smid low while late is high} 180 1120 0 0 0.2 0.2 {}
T {stretched final stage, 6.5u/4u: three slicers (32 fF of pins) and C4. M13 sets the slicers' clock rise and with it their integration time, and M14 the fall that starts the precharge} 1060 880 0 0 0.2 0.2 {}
