v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -640 -380 -440 -380 {}
N -440 -380 -300 -380 {}
N -300 -380 -180 -380 {}
N -180 -380 180 -380 {}
N 180 -380 300 -380 {}
N 300 -380 440 -380 {}
N -440 -330 -440 -380 {}
N -300 -330 -300 -380 {}
N -180 -330 -180 -380 {}
N 180 -330 180 -380 {}
N 300 -330 300 -380 {}
N 440 -330 440 -380 {}
N -180 -270 -180 -230 {}
N -180 -230 -180 -210 {}
N -180 -210 -180 -190 {}
N 180 -270 180 -230 {}
N 180 -230 180 -210 {}
N 180 -210 180 -190 {}
N -300 -270 -300 -230 {}
N -300 -230 -240 -230 {}
N -240 -230 -180 -230 {}
N 300 -270 300 -230 {}
N 300 -230 240 -230 {}
N 240 -230 180 -230 {}
N -140 -300 -140 -250 {}
N -140 -250 -140 -160 {}
N 140 -300 140 -250 {}
N 140 -250 140 -160 {}
N -140 -250 180 -210 {}
N 140 -250 -180 -210 {}
N -180 -130 -180 0 {}
N 180 -130 180 0 {}
N -440 -270 -440 0 {}
N 440 -270 440 0 {}
N -500 0 -440 0 {}
N -440 0 -380 0 {}
N -380 0 -280 0 {}
N -280 0 -180 0 {}
N -180 0 -120 0 {}
N 120 0 180 0 {}
N 180 0 280 0 {}
N 280 0 380 0 {}
N 380 0 440 0 {}
N 440 0 500 0 {}
N -280 30 -280 0 {}
N -120 30 -120 0 {}
N 120 30 120 0 {}
N 280 30 280 0 {}
N -280 120 -120 120 {}
N -120 120 0 120 {}
N 0 120 120 120 {}
N 120 120 280 120 {}
N -280 90 -280 120 {}
N -120 90 -120 120 {}
N 120 90 120 120 {}
N 280 90 280 120 {}
N 0 120 0 230 {}
N -640 140 -340 140 {}
N -340 140 -340 60 {}
N -340 60 -320 60 {}
N 640 140 340 140 {}
N 340 140 340 60 {}
N 340 60 320 60 {}
N -80 60 -80 200 {}
N -80 200 -640 200 {}
N 80 60 80 200 {}
N 80 200 640 200 {}
N -640 260 -40 260 {}
N 880 -270 880 -240 {}
N 980 -270 980 -240 {}
N 880 -240 940 -240 {}
N 940 -240 980 -240 {}
N 980 -240 1400 -240 {}
N 940 -240 940 -190 {}
N 940 -130 940 -110 {}
N 940 -110 940 -90 {}
N 840 -300 800 -300 {}
N 800 -300 800 -60 {}
N 800 -60 900 -60 {}
N 1020 -300 1040 -300 {}
N 1040 -300 1040 -220 {}
N 1040 -220 1040 -160 {}
N 1040 -160 980 -160 {}
N 1460 -270 1460 -240 {}
N 1560 -270 1560 -240 {}
N 1460 -240 1500 -240 {}
N 1500 -240 1560 -240 {}
N 1500 -240 1500 -220 {}
N 1500 -220 1500 -190 {}
N 1500 -130 1500 -110 {}
N 1500 -110 1500 -90 {}
N 1600 -300 1640 -300 {}
N 1640 -300 1640 -60 {}
N 1640 -60 1540 -60 {}
N 1420 -300 1400 -300 {}
N 1400 -300 1400 -240 {}
N 1400 -240 1400 -160 {}
N 1400 -160 1460 -160 {}
N 1040 -220 1500 -220 {}
N 880 -330 880 -380 {}
N 980 -330 980 -380 {}
N 1460 -330 1460 -380 {}
N 1560 -330 1560 -380 {}
N 880 -380 980 -380 {}
N 980 -380 1460 -380 {}
N 1460 -380 1560 -380 {}
N 1080 130 1080 150 {}
N 1080 150 1080 170 {}
N 1340 130 1340 150 {}
N 1340 150 1340 170 {}
N 1040 100 1020 100 {}
N 1020 100 1020 200 {}
N 1020 200 1040 200 {}
N 1380 100 1400 100 {}
N 1400 100 1400 200 {}
N 1400 200 1380 200 {}
N 1340 150 1680 150 {}
N 1680 150 1720 150 {}
N 1080 150 1160 150 {}
N 1160 150 1160 260 {}
N 1160 260 1680 260 {}
N 1680 260 1720 260 {}
C {ipin.sym} -640 140 0 0 {name=p100 lab=inp}
C {ipin.sym} 640 140 2 0 {name=p101 lab=inn}
C {ipin.sym} 640 200 2 0 {name=p102 lab=refp}
C {ipin.sym} -640 200 0 0 {name=p103 lab=refn}
C {ipin.sym} -640 260 0 0 {name=p104 lab=clk}
C {opin.sym} 1720 150 0 0 {name=p105 lab=q}
C {opin.sym} 1720 260 0 0 {name=p106 lab=qb}
C {iopin.sym} -640 -380 0 0 {name=p107 lab=vdd}
C {iopin.sym} -640 320 0 0 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 1 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=M4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -160 0 1 {name=M5 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -160 0 0 {name=M6 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 1 {name=M7 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M8 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 1 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -380 30 0 0 {name=C1 model=cap_cmim w=2.03e-6 l=2.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 30 0 0 {name=C2 model=cap_cmim w=2.03e-6 l=2.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -240 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -160 0 1 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -60 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 1 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -160 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -60 0 1 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 1 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 1 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 100 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 180 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 290 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -500 30 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 30 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -440 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -300 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -300 0 1 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} -340 -300 0 1 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 -300 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} -180 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -160 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -230 0 1 {name=l22 sig_type=std_logic lab=oa}
C {lab_pin.sym} 300 -230 0 0 {name=l23 sig_type=std_logic lab=ob}
C {lab_pin.sym} -240 -170 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 60 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 60 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 60 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -60 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -300 0 1 {name=l40 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1460 -300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -160 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -60 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -300 0 0 {name=l45 sig_type=std_logic lab=ob}
C {lab_pin.sym} 880 -380 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 100 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 70 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 70 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l57 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1400 100 0 0 {name=l58 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 1680 210 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 320 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 0 0 1 {name=l61 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 0 0 0 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 120 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 -110 0 0 {name=l64 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1500 -110 0 1 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 880 -240 0 1 {name=l66 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1560 -240 0 0 {name=l67 sig_type=std_logic lab=qbl}
T {StrongARM slicer with a reference pair and an SR latch. Figures beside the devices come from transient runs of this schematic at 1 GHz with 2 mV at the input.} -640 -480 0 0 0.3 0.3 {}
T {1u precharges xa; at 0.5u xb is 200 mV short of vdd at ss_hot} -700 -440 0 0 0.2 0.2 {}
T {1u resets oa inside the stretched low phase} -420 -420 0 0 0.2 0.2 {}
T {as M5} -240 -350 0 0 0.2 0.2 {}
T {as M5} 200 -350 0 0 0.2 0.2 {}
T {as M9} 330 -350 0 0 0.2 0.2 {}
T {as M11} 470 -350 0 0 0.2 0.2 {}
T {1.5u ng=2 resolves 2 mV in 212 ps at tt and 270 ps at ss_hot on the 6.5 fF node, no slower than 2u on 13 fF} -620 -130 0 0 0.2 0.2 {}
T {as M5} 200 -130 0 0 0.2 0.2 {}
T {wire to the SR latch} -330 -160 0 0 0.2 0.2 {}
T {as C3} 250 -180 0 0 0.2 0.2 {}
T {4u ng=4 keeps gm/Id near 8 on the 2u tail} -620 20 0 0 0.2 0.2 {}
T {reference pair equal to the signal pair, so the threshold is refp - refn one to one} -60 150 0 0 0.2 0.2 {}
T {as M1} 330 20 0 0 0.2 0.2 {}
T {6.5 fF MIM, about 17 fF on the node with devices and wire, for 0.88 mV rms input noise at tt} -640 90 0 0 0.2 0.2 {}
T {as C1} 390 90 0 0 0.2 0.2 {}
T {wire from the pair to the MIM} -640 -30 0 0 0.2 0.2 {}
T {as C7} 510 -30 0 0 0.2 0.2 {}
T {2u tail: 60 ps of integration at tt and 90 ps at ss_hot} 20 290 0 0 0.2 0.2 {}
T {1u SR NAND keeps the load on oa and ob small} 700 -440 0 0 0.2 0.2 {}
T {feedback device on top of the stack} 990 -200 0 0 0.2 0.2 {}
T {oa at the bottom, so its load does not depend on the held state} 700 10 0 0 0.2 0.2 {}
T {M17 to M20 as M13 to M16} 1480 -440 0 0 0.2 0.2 {}
T {2u PMOS for even edges} 900 60 0 0 0.2 0.2 {}
T {drives the therm2gray gates and wire} 820 240 0 0 0.2 0.2 {}
T {M21, M22 as M23, M24} 1420 240 0 0 0.2 0.2 {}
T {output wire} 1690 170 0 0 0.2 0.2 {}
T {output wire} 1690 280 0 0 0.2 0.2 {}
