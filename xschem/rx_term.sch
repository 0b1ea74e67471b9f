v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=6e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vcm}
T {50 ohm at tt, 6 um wide for matching and the 4 mA peak signal current} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=6e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=vcm}
T {50 ohm at tt, as R1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 430 0 1 {name=l6 sig_type=std_logic lab=vss}
T {2.4 pF, holds the termination midpoint under 70 ohm to vss from 1 GHz up} 60 380 0 0 0.2 0.2 {}
