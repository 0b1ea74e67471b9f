* Ovaleye offset measures on stand-in slicers and DACs
* benches/offset.sp and benches/blocks/slicer_offsets.sp follow this circuit, added by
* tests/test_offset_decks.py. A slicer samples v(inp,inn) - v(refp,refn) on the rising edge of
* its clock and decides high above offset + memory / 2 after a high decision, or above
* offset - memory / 2 after a low one. Its q holds until the next rising edge, as the SR latch
* does. The DAC's threshold is step * (code - 64) + zero, with no settling, and the slicer
* weighs it by reference_gain. The CTLE's output is gain times its input plus ctle_offset about
* a common mode of ctle_common.

.param vdd=1.2
.param step=4m zero=0.3m buffer_delay=150p gain=0.7 ctle_offset=0 reference_gain=1 ctle_common=1.0

* Clock buffer as an ideal delay
.subckt clkbuf in out sout vdd vss
edrive drive vss in vss 2
rsource drive line 50
tdelay line vss delayed vss z0=50 td={buffer_delay}
rload delayed vss 50
eout out vss delayed vss 1
esout sout vss delayed vss 1
.ends clkbuf

.subckt thr_dac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss
bcode code vss V = 64 * (v(code6, vss) > {vdd / 2}) + 32 * (v(code5, vss) > {vdd / 2}) + 16 * (v(code4, vss) > {vdd / 2})
+ + 8 * (v(code3, vss) > {vdd / 2}) + 4 * (v(code2, vss) > {vdd / 2}) + 2 * (v(code1, vss) > {vdd / 2}) + (v(code0, vss) > {vdd / 2})
brefp refp vss V = 1.0 + ({step} * (v(code, vss) - 64) + {zero}) / 2
brefn refn vss V = 1.0 - ({step} * (v(code, vss) - 64) + {zero}) / 2
.ends thr_dac

* Offset and memory are the dc values of voffset and vmemory, which a deck may alter
* Wire load as a plain capacitor
.subckt cparasitic plus minus params: c=0
cwire plus minus {c}
.ends cparasitic

.subckt slicer inp inn refp refn clk q qb vdd vss params: offset=0 memory=0
voffset shift vss {offset}
vmemory band vss {memory}
bdifference difference vss V = v(inp, inn) - {reference_gain} * v(refp, refn) - v(shift, vss) - v(band, vss) * (v(q, vss) / {vdd} - 0.5)
smaster difference master vss clk track
cmaster master vss 10f
bdecision decision vss V = {vdd} * (0.5 + 0.5 * tanh(1e6 * v(master, vss)))
sslave decision slave clk vss hold
cslave slave vss 10f
eq q vss slave vss 1
bqb qb vss V = {vdd} - v(q, vss)
.model track sw(vt={-vdd / 2} ron=1 roff=1e12)
.model hold sw(vt={vdd / 2} ron=1 roff=1e12)
.ends slicer

.subckt therm2gray lo lob mid midb hi hib msb lsb vdd vss
rmsb msb vss 1meg
rlsb lsb vss 1meg
.ends therm2gray

.subckt demux4 d clk load clk250 q0 q1 q2 q3 vdd vss
r0 q0 vss 1meg
r1 q1 vss 1meg
r2 q2 vss 1meg
r3 q3 vss 1meg
.ends demux4

.subckt clkdiv4 clk0 clk180 rst clk250 load vdd vss
rclk250 clk250 vss 1meg
rload load vss 1meg
.ends clkdiv4

* CTLE as a buffer of known gain, bias current into a resistor
.subckt ctle inp inn outp outn ibias cal calb vdd vss
rbias ibias vss 20k
boutp outp vss V = {ctle_common} + ({gain} * v(inp, inn) + {ctle_offset}) / 2
boutn outn vss V = {ctle_common} - ({gain} * v(inp, inn) + {ctle_offset}) / 2
.ends ctle
