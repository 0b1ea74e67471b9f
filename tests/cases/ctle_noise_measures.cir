* Ovaleye CTLE noise measures on a stand-in of known noise
* benches/blocks/ctle_noise.sp follows this circuit, added by tests/test_noise_decks.py.
* Each output is an RC low pass driven by gain times its input, which sees the bench's own
* 50 ohm source, so the output noise is that of rout plus gain^2 times 50 ohm through the pole
* of rout with cout and the bench's 30 fF route estimate.

.temp 27
.param vdd=1.2
.param gain=2 rout=1k cout=53f

.subckt pad_esd pad core vdd vss
vwire pad core 0
.ends pad_esd

* Termination left open, so the source resistors set the input noise
.subckt rx_term inp inn vcm vss
.ends rx_term

.subckt ctle inp inn outp outn ibias cal calb vdd vss
edrive_p drive_p vss inp vss {gain}
edrive_n drive_n vss inn vss {gain}
rout_p drive_p outp {rout}
rout_n drive_n outn {rout}
cout_p outp vss {cout}
cout_n outn vss {cout}
rbias ibias vss 10k
.ends ctle

.subckt slicer inp inn refp refn clk q qb vdd vss
.ends slicer

* Wire load as a plain capacitor, so the bench's route estimate adds to cout
.subckt cparasitic plus minus params: c=0
cwire plus minus {c}
.ends cparasitic
