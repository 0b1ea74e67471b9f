v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p100 lab=lo}
C {ipin.sym} 40 130 0 0 {name=p101 lab=lob}
C {ipin.sym} 40 160 0 0 {name=p102 lab=mid}
C {ipin.sym} 40 190 0 0 {name=p103 lab=midb}
C {ipin.sym} 40 220 0 0 {name=p104 lab=hi}
C {ipin.sym} 40 250 0 0 {name=p105 lab=hib}
C {opin.sym} 40 280 0 0 {name=p106 lab=msb}
C {opin.sym} 40 310 0 0 {name=p107 lab=lsb}
C {iopin.sym} 40 340 0 0 {name=p108 lab=vdd}
C {iopin.sym} 40 370 0 0 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=midb}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=msb}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {msb = mid, buffers the slicer output} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=msb}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=midb}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=hi}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=lo}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {passes lo while hi is high} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=lo}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 0 {name=l17 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1260 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {passes lob while hi is low} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l21 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1520 230 0 0 {name=l23 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 1520 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 1780 230 0 0 {name=l27 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1780 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {restores the level and drives demux4 d} 1790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 170 0 0 {name=l29 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 2000 200 0 0 {name=l30 sig_type=std_logic lab=lsbb}
C {lab_pin.sym} 2040 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l33 sig_type=std_logic lab=msb}
C {lab_pin.sym} 200 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire to demux4} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l35 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 460 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire to demux4} 480 440 0 0 0.2 0.2 {}
