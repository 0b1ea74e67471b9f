* Ovaleye DAC settling measures on a stand-in DAC of known settling
* benches/dac_settling.sp follows this circuit, added by tests/test_deck_measures.py.
* refp - refn settles first-order on step * (code - 64) + zero, with tau_up towards a higher
* threshold and tau_down towards a lower one. The slicer kicks refp by about 20 mV for a tenth
* of a nanosecond twice a clock period, between the bench's samples.

.param vdd=1.2
.param step=4m zero=0.3m common=1.0 tau_up=8n tau_down=5n kick=1 stuck=0


* Transistor as an open circuit, for the deck's stand-in reference finger
.subckt sg13_lv_nmos d g s b params: w=1u l=1u ng=1
roff d s 1e12
.ends sg13_lv_nmos

* CTLE as its bias reference alone, a resistor from ibias
.subckt ctle inp inn outp outn ibias cal calb vdd vss
rbias ibias vss 20k
routp outp vss 1meg
routn outn vss 1meg
.ends ctle

.subckt thr_dac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss
bcode code vss V = 64 * (v(code6, vss) > {vdd / 2}) + 32 * (v(code5, vss) > {vdd / 2}) + 16 * (v(code4, vss) > {vdd / 2})
+ + 8 * (v(code3, vss) > {vdd / 2}) + 4 * (v(code2, vss) > {vdd / 2}) + 2 * (v(code1, vss) > {vdd / 2}) + (v(code0, vss) > {vdd / 2})
btarget target vss V = {stuck} ? {zero} : {step} * (v(code, vss) - 64) + {zero}
bsettle vss settled I = (v(target, vss) - v(settled, vss)) * 1p / (v(target, vss) > v(settled, vss) ? {tau_up} : {tau_down})
csettle settled vss 1p
brefp drivep vss V = {common} + v(settled, vss) / 2
brefn refn vss V = {common} - v(settled, vss) / 2
routp drivep refp 100
coutp refp vss 1p
.ends thr_dac

.subckt clkbuf in out sout vdd vss
eout out vss in vss 1
esout sout vss in vss 1
.ends clkbuf

.subckt slicer inp inn refp refn clk q qb vdd vss
vkick kicks vss pulse(0 {kick} 0.9n 10p 10p 100p 1n)
ckick kicks refp 20f
rq q vss 1meg
rqb qb vss 1meg
.ends slicer
