* Ovaleye offset measures on stand-in slicers and DACs
* benches/offset.sp and benches/blocks/slicer_offsets.sp follow this circuit, added by
* tests/test_offset_decks.py. A slicer samples v(inp,inn) - v(refp,refn) on the rising edge of
* its clock and decides high above offset + memory / 2 after a high decision, or above
* offset - memory / 2 after a low one. Its q holds until the next rising edge, as the SR latch
* does. The DAC's threshold is step * (code - 64) + zero, with no settling, raised by kink_up
* at kink_code and lowered by kink_down at the code above it, and the slicer weighs it by
* reference_gain. The slicer's offset moves by common_slope times its input common mode's
* distance from common_reference. The CTLE's output is gain times its input plus ctle_offset
* about a common mode of ctle_common.

.param vdd=1.2
.param step=4m zero=0.3m buffer_delay=150p gain=0.7 ctle_offset=0 reference_gain=1 ctle_common=1.0
.param kink_code=200 kink_up=0 kink_down=0 common_slope=0 common_reference=1.0

* Clock buffer as a delay line of 10 LC sections, whose edges cross mid-swing about 5 ps after
* buffer_delay. ngspice's lossless line reads past its delay table on every transient after
* the first and now and then crashes, and the offset bench runs up to 24 transients.
.subckt clkbuf in out sout vdd vss
edrive drive vss in vss 2
rsource drive line0 50
lsection0 line0 line1 {50 * buffer_delay / 10}
csection0 line1 vss {buffer_delay / 10 / 50}
lsection1 line1 line2 {50 * buffer_delay / 10}
csection1 line2 vss {buffer_delay / 10 / 50}
lsection2 line2 line3 {50 * buffer_delay / 10}
csection2 line3 vss {buffer_delay / 10 / 50}
lsection3 line3 line4 {50 * buffer_delay / 10}
csection3 line4 vss {buffer_delay / 10 / 50}
lsection4 line4 line5 {50 * buffer_delay / 10}
csection4 line5 vss {buffer_delay / 10 / 50}
lsection5 line5 line6 {50 * buffer_delay / 10}
csection5 line6 vss {buffer_delay / 10 / 50}
lsection6 line6 line7 {50 * buffer_delay / 10}
csection6 line7 vss {buffer_delay / 10 / 50}
lsection7 line7 line8 {50 * buffer_delay / 10}
csection7 line8 vss {buffer_delay / 10 / 50}
lsection8 line8 line9 {50 * buffer_delay / 10}
csection8 line9 vss {buffer_delay / 10 / 50}
lsection9 line9 line10 {50 * buffer_delay / 10}
csection9 line10 vss {buffer_delay / 10 / 50}
rload line10 vss 50
eout out vss line10 vss 1
esout sout vss line10 vss 1
.ends clkbuf

.subckt thr_dac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss
bcode code vss V = 64 * (v(code6, vss) > {vdd / 2}) + 32 * (v(code5, vss) > {vdd / 2}) + 16 * (v(code4, vss) > {vdd / 2})
+ + 8 * (v(code3, vss) > {vdd / 2}) + 4 * (v(code2, vss) > {vdd / 2}) + 2 * (v(code1, vss) > {vdd / 2}) + (v(code0, vss) > {vdd / 2})
bkink kink vss V = {kink_up} * (abs(v(code, vss) - {kink_code}) < 0.5) - {kink_down} * (abs(v(code, vss) - {kink_code} - 1) < 0.5)
brefp refp vss V = 1.0 + ({step} * (v(code, vss) - 64) + {zero} + v(kink, vss)) / 2
brefn refn vss V = 1.0 - ({step} * (v(code, vss) - 64) + {zero} + v(kink, vss)) / 2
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
+ - {common_slope} * ((v(inp, vss) + v(inn, vss)) / 2 - {common_reference})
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


* Transistor as an open circuit, for the deck's stand-in reference finger
.subckt sg13_lv_nmos d g s b params: w=1u l=1u ng=1
roff d s 1e12
.ends sg13_lv_nmos

* CTLE as a buffer of known gain, bias current into a resistor
.subckt ctle inp inn outp outn ibias cal calb vdd vss
rbias ibias vss 20k
boutp outp vss V = {ctle_common} + ({gain} * v(inp, inn) + {ctle_offset}) / 2
boutn outn vss V = {ctle_common} - ({gain} * v(inp, inn) + {ctle_offset}) / 2
.ends ctle
