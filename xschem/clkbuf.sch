v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p100 lab=in}
C {opin.sym} 40 130 0 0 {name=p101 lab=out}
C {opin.sym} 40 220 0 0 {name=p104 lab=sout}
C {iopin.sym} 40 160 0 0 {name=p102 lab=vdd}
C {iopin.sym} 40 190 0 0 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {first stage, fanout 3.5 to the final stage} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M3
l=0.13u
w=14u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {final stage, kept at the size it had with the slicers on out, so the demux4 and divider edges do not move} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4
l=0.13u
w=7u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1240 230 0 0 {name=l18 sig_type=std_logic lab=vss}
T {local wire} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clock wire to two demux4 and the divider} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M5
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=lM5d sig_type=std_logic lab=stack}
C {lab_pin.sym} 180 500 0 0 {name=lM5g sig_type=std_logic lab=in}
C {lab_pin.sym} 220 530 0 0 {name=lM5s sig_type=std_logic lab=smid}
C {lab_pin.sym} 220 500 0 0 {name=lM5b sig_type=std_logic lab=vdd}
T {stretched first stage, a NOR of in and late, so sout rises with in and falls only once late has fallen. 6u in series with M6 keeps the fall of sout short at ss_hot, where the slicers need the rest of the low time to precharge} 230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=M6
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=lM6d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 500 0 0 {name=lM6g sig_type=std_logic lab=late}
C {lab_pin.sym} 480 530 0 0 {name=lM6s sig_type=std_logic lab=stack}
C {lab_pin.sym} 480 500 0 0 {name=lM6b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=M7
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 470 0 0 {name=lM7d sig_type=std_logic lab=smid}
C {lab_pin.sym} 700 500 0 0 {name=lM7g sig_type=std_logic lab=in}
C {lab_pin.sym} 740 530 0 0 {name=lM7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=lM7b sig_type=std_logic lab=vss}
T {sets the rise of sout within 1 ps of the rise that out gave with the slicers on it, at every corner} 750 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 500 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=lM8d sig_type=std_logic lab=smid}
C {lab_pin.sym} 960 500 0 0 {name=lM8g sig_type=std_logic lab=late}
C {lab_pin.sym} 1000 530 0 0 {name=lM8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=lM8b sig_type=std_logic lab=vss}
T {holds smid low while late is high} 1010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=lM9d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=lM9g sig_type=std_logic lab=in}
C {lab_pin.sym} 220 830 0 0 {name=lM9s sig_type=std_logic lab=lateb}
C {lab_pin.sym} 220 800 0 0 {name=lM9b sig_type=std_logic lab=vdd}
T {delay of late, fast inverters so that R1 sets most of it} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 770 0 0 {name=lM10d sig_type=std_logic lab=lateb}
C {lab_pin.sym} 440 800 0 0 {name=lM10g sig_type=std_logic lab=in}
C {lab_pin.sym} 480 830 0 0 {name=lM10s sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=lM10b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 0 {name=lM11d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 800 0 0 {name=lM11g sig_type=std_logic lab=lateb}
C {lab_pin.sym} 740 830 0 0 {name=lM11s sig_type=std_logic lab=lated}
C {lab_pin.sym} 740 800 0 0 {name=lM11b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 770 0 0 {name=lM12d sig_type=std_logic lab=lated}
C {lab_pin.sym} 960 800 0 0 {name=lM12g sig_type=std_logic lab=lateb}
C {lab_pin.sym} 1000 830 0 0 {name=lM12s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 800 0 0 {name=lM12b sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1240 800 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 770 0 1 {name=lR1a sig_type=std_logic lab=lated}
C {lab_pin.sym} 1240 830 0 1 {name=lR1b sig_type=std_logic lab=late}
T {R1 into M6's gate holds the stretch to 94 ps at ff_cold, 118 ps at tt and 138 ps at ss_hot. A delay of inverters alone spreads 1.9 to 1 over the corners and cannot reach 85 ps at ff_cold without starving the precharge at ss_hot, while R1's share moved only 29 to 34 ps over the corners} 1270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M13
l=0.13u
w=8u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1070 0 0 {name=lM13d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=lM13g sig_type=std_logic lab=smid}
C {lab_pin.sym} 220 1130 0 0 {name=lM13s sig_type=std_logic lab=sout}
C {lab_pin.sym} 220 1100 0 0 {name=lM13b sig_type=std_logic lab=vdd}
T {stretched final stage, three slicers and their wire} 230 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1100 0 0 {name=M14
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1070 0 0 {name=lM14d sig_type=std_logic lab=sout}
C {lab_pin.sym} 440 1100 0 0 {name=lM14g sig_type=std_logic lab=smid}
C {lab_pin.sym} 480 1130 0 0 {name=lM14s sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=lM14b sig_type=std_logic lab=vss}
T {wide for a short fall of sout, which starts the precharge} 490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=lC3a sig_type=std_logic lab=smid}
C {lab_pin.sym} 720 1130 0 0 {name=lC3b sig_type=std_logic lab=vss}
T {local wire} 740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 1100 0 0 {name=C4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=lC4a sig_type=std_logic lab=sout}
C {lab_pin.sym} 980 1130 0 0 {name=lC4b sig_type=std_logic lab=vss}
T {clock wire to three slicers} 1000 1140 0 0 0.2 0.2 {}
