v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p100 lab=in}
C {opin.sym} 40 130 0 0 {name=p101 lab=out}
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
T {final stage, about 100 fF of slicers, demux4, divider and wire} 750 240 0 0 0.2 0.2 {}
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
T {clock wire to three slicers and two demux4} 1520 240 0 0 0.2 0.2 {}
