v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Figures beside the devices come from transient runs of this schematic at 1 GHz with 4 mV inputs} -300 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p100 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p101 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p102 lab=refp}
C {ipin.sym} -300 90 0 0 {name=p103 lab=refn}
C {ipin.sym} -300 120 0 0 {name=p104 lab=clk}
C {opin.sym} -300 150 0 0 {name=p105 lab=q}
C {opin.sym} -300 180 0 0 {name=p106 lab=qb}
C {iopin.sym} -300 210 0 0 {name=p107 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4u ng=4 keeps gm/Id near 8 on the 2u tail, input 3.6 fF in reset and 6.7 fF in evaluation} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=xb}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same as M1} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {reference pair equal to the signal pair} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2080 0 0 1 {name=l14 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {so the threshold is refp - refn one to one} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 260 0 1 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2u tail sets the integration time (60 ps at tt) and 0.15 mW at 1 GHz} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M5 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 680 260 0 1 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 720 290 0 0 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 720 260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2u ng=2 resolves 4 mV in 0.41 ns at tt and 0.58 ns at ss_hot} 640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M6 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1380 260 0 1 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 290 0 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same as M5} 1340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M7 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l29 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2080 260 0 1 {name=l30 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2120 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {restores the winning side to vdd} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 520 0 1 {name=l34 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 490 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {same as M7} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l37 sig_type=std_logic lab=oa}
C {lab_pin.sym} 680 520 0 1 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 490 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1u resets every node well inside the 0.5 ns low phase} 640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l41 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1380 520 0 1 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 490 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {same as M9} 1340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2080 520 0 1 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 490 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {precharges the integrating node} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 780 0 1 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 750 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {same as M11} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 780 0 0 {name=C1 model=cap_cmim w=2.03e-6 l=2.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 750 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 700 810 0 0 {name=l54 sig_type=std_logic lab=vss}
T {13 fF of MIM sets about 24 fF on the integrating node with the devices and wire, for near 1 mV rms input noise} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 780 0 0 {name=C2 model=cap_cmim w=2.03e-6 l=2.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 750 0 0 {name=l55 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1400 810 0 0 {name=l56 sig_type=std_logic lab=vss}
T {same as C1} 1340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l57 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2100 810 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire to the SR latch} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l59 sig_type=std_logic lab=ob}
C {lab_pin.sym} 0 1070 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire to the SR latch} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l61 sig_type=std_logic lab=ql}
C {lab_pin.sym} 680 1040 0 1 {name=l62 sig_type=std_logic lab=oa}
C {lab_pin.sym} 720 1010 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1040 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {1u SR NAND keeps the load on oa and ob small} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l65 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1380 1040 0 1 {name=l66 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 1420 1010 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1040 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l69 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2080 1040 0 1 {name=l70 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 2120 1070 0 0 {name=l71 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2120 1040 0 0 {name=l72 sig_type=std_logic lab=vss}
T {feedback device on top of the stack} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l73 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 1300 0 1 {name=l74 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 1330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {oa at the bottom so its load does not depend on the held state} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l77 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 680 1300 0 1 {name=l78 sig_type=std_logic lab=ob}
C {lab_pin.sym} 720 1270 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1300 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {same as M13 to M16} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l81 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 1380 1300 0 1 {name=l82 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1420 1270 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l85 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 2080 1300 0 1 {name=l86 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2120 1330 0 0 {name=l87 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 1300 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l89 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1560 0 1 {name=l90 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 1590 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 1560 0 1 {name=l94 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 720 1590 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1560 0 0 {name=l96 sig_type=std_logic lab=vss}
T {drives the therm2gray gates and wire} 640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1560 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 1560 0 1 {name=l98 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 1420 1530 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1560 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {2u PMOS for even edges} 1340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 1560 0 1 {name=l102 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2120 1590 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 0 {name=l104 sig_type=std_logic lab=vss}
T {same as M21} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1820 0 1 {name=l106 sig_type=std_logic lab=ql}
C {lab_pin.sym} 20 1790 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {same as M22} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1820 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 1790 0 0 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 1850 0 0 {name=l110 sig_type=std_logic lab=vss}
T {output wire} 640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1820 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1790 0 0 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 1850 0 0 {name=l112 sig_type=std_logic lab=vss}
T {output wire} 1340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2080 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 2050 0 0 {name=l190 sig_type=std_logic lab=xa}
C {lab_pin.sym} 700 2110 0 0 {name=l191 sig_type=std_logic lab=vss}
T {wire from the pair to the MIM} 640 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2080 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2050 0 0 {name=l192 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1400 2110 0 0 {name=l193 sig_type=std_logic lab=vss}
T {same as C7} 1340 2130 0 0 0.2 0.2 {}
