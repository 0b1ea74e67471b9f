* Flat CTLE extraction in the form Magic writes: input fingers, two tail widths, a shorted dummy, a cal finger

.subckt ctle_flat
X0 a_1_2# inp outn vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X1 outn inp a_1_2# vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X2 a_1_2# inp outn vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X3 outp inn a_3_4# vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 vss ibias a_1_2# vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u
X5 vss ibias a_1_2# vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=8u l=1u
X6 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.13u
X7 outp calb outn vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X10 outn cal outp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X8 a_1_2# a_3_4# cap_cmim l=20u w=20u
X9 vdd outp vss rppd l=2.3u w=4u
C0 outn a_1_2# 31.7676f
C1 a_1_2# outn 1.5f
C2 a_9_9# outp 0.31503f
C3 calb a_9_9# 0
C4 outp outp 2f
.ends
