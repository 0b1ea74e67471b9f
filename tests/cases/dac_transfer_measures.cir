* Ovaleye DAC transfer measures on a stand-in DAC
* benches/blocks/dac_transfer.sp follows this circuit, added by tests/test_noise_decks.py.
* refp - refn settles first-order on step * (code - 64) + zero, with tau_up towards a higher
* threshold and tau_down towards a lower one.

.param vdd=1.2
.param step=4m zero=0.3m common=1.0 tau_up=5n tau_down=3n dac_current=40u slicer_current=100u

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
btarget target vss V = {step} * (v(code, vss) - 64) + {zero}
bsettle vss settled I = (v(target, vss) - v(settled, vss)) * 1p / (v(target, vss) > v(settled, vss) ? {tau_up} : {tau_down})
csettle settled vss 1p
brefp refp vss V = {common} + v(settled, vss) / 2
brefn refn vss V = {common} - v(settled, vss) / 2
idac vdd vss {dac_current}
.ends thr_dac

* Slicer on its own supply
.subckt slicer inp inn refp refn clk q qb vdd vss
islicer vdd vss {slicer_current}
rq q vss 1meg
rqb qb vss 1meg
.ends slicer
