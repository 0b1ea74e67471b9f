* Ovaleye clock delay measures on stand-ins of known delay
* benches/blocks/clock_delay.sp follows this circuit, added by tests/test_deck_measures.py.
* The clock reaches the slicer buffer_delay after the bench edge, the slicer samples aperture
* after that, and q follows output_delay after the sampling instant.

.param vdd=1.2
.param buffer_delay=60p aperture=40p output_delay=30p
.param offset=0 decides=1

* Clock buffer as an ideal delay
.subckt clkbuf in out sout vdd vss
edrive drive vss in vss 2
rsource drive line 50
tdelay line vss delayed vss z0=50 td={buffer_delay}
rload delayed vss 50
eout out vss delayed vss 1
esout sout vss delayed vss 1
.ends clkbuf

.subckt clkdiv4 clk0 clk180 rst clk250 load0 vdd vss
rclk250 clk250 vss 1meg
rload0 load0 vss 1meg
.ends clkdiv4

.subckt demux4 d clk load clk250 q0 q1 q2 q3 vdd vss
r0 q0 vss 1meg
r1 q1 vss 1meg
r2 q2 vss 1meg
r3 q3 vss 1meg
.ends demux4

* Master and slave sample the input aperture after the clock rises
.subckt slicer inp inn refp refn clk q qb vdd vss
edrive drive vss clk vss 2
rsource drive line 50
tdelay line vss sample vss z0=50 td={aperture}
rload sample vss 50
bdifference difference vss V = v(inp,inn) - v(refp,refn) + {offset}
smaster difference master vss sample track
cmaster master vss 10f
ebuffer buffered vss master vss 1
sslave buffered slave sample vss hold
cslave slave vss 10f
bdecision decision vss V = {decides * vdd} * (0.5 + 0.5 * tanh(1000 * v(slave,vss)))
eoutput output vss decision vss 2
routput output qline 50
tq qline vss qdelayed vss z0=50 td={output_delay}
rq qdelayed vss 50
eq q vss qdelayed vss 1
bqb qb vss V = {vdd} - v(q,vss)
.model track sw(vt={-vdd / 2} ron=1 roff=1e12)
.model hold sw(vt={vdd / 2} ron=1 roff=1e12)
.ends slicer

* Time steps of 2 ps from 2.45 ns, so the switches open within a picosecond of the clock
vfine fine 0 pulse(0 1 2.45n 2p 2p 2p 8p)
rfine fine 0 1k
