Ovaleye input return loss

* Supplies, bias and termination midpoint
vctle vddctle 0 {vdd}
vslicer vdd 0 {vdd}
vgnd vss 0 0
iref vddctle ibias 20u
vcal cal 0 0
vcalb calb 0 {vdd}
.param vcm=1.0
vcm vcm 0 {vcm}

* Slicer references and held clocks, one phase evaluating and one precharging
vref ref 0 1.0
vclk0 clk0src 0 {vdd}
vclk1 clk1src 0 0
rclk0 clk0src clk0 50
rclk1 clk1src clk1 50

* Differential port, 50 ohm per side at the input common mode
vportp srcp 0 dc {vcm} ac 0.5
vportn srcn 0 dc {vcm} ac 0.5 180
rportp srcp sensep 50
rportn srcn padn 50
vsense sensep padp 0

* Pads, termination, CTLE and its six slicers
xpadp padp corep vddctle vss pad_esd
xpadn padn coren vddctle vss pad_esd
xterm corep coren vcm vss rx_term
xctle corep coren outp outn ibias cal calb vddctle vss ctle
* Route from the CTLE to its six slicers, outside the drawn CTLE: estimated 30 fF a side
xroutep outp vss cparasitic C=30f
xrouten outn vss cparasitic C=30f
xslicer0 outp outn ref ref clk0 q0 qb0 vdd vss slicer
xslicer1 outp outn ref ref clk0 q1 qb1 vdd vss slicer
xslicer2 outp outn ref ref clk0 q2 qb2 vdd vss slicer
xslicer3 outp outn ref ref clk1 q3 qb3 vdd vss slicer
xslicer4 outp outn ref ref clk1 q4 qb4 vdd vss slicer
xslicer5 outp outn ref ref clk1 q5 qb5 vdd vss slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Differential input impedance at the pads
ac dec 40 1e6 1e10
let zdiff = (v(padp) - v(padn)) / i(vsense)
wrdata input_z.txt zdiff
.endc
.end
