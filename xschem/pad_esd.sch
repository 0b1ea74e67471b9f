v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=core}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=C1 model=cparasitic C=145f spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {Bond pad metal, 145 fF. The two diodes add about 53 fF at 1.0 V, which makes about 200 fF at tt} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R1 w=8e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=core}
T {Pad to core route, about 2 ohm. It is in series with the termination and is kept small} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 400 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l6 sig_type=std_logic lab=core}
C {lab_pin.sym} -30 400 0 0 {name=l7 sig_type=std_logic lab=vss}
T {Kit ESD diode from core to vdd} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 600 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} -30 600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 570 0 1 {name=l9 sig_type=std_logic lab=core}
C {lab_pin.sym} 0 630 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Kit ESD diode from core to vss} 60 580 0 0 0.2 0.2 {}
