* Ovaleye clock load measures on stand-ins of known load, delay and supply current
* benches/blocks/clock_load.sp follows this circuit, added by tests/test_clock_load.py.

.param vdd=1.2
.param out_delay=60p slicer_rise=70p slicer_fall=170p buffer_current=100u
.param demux_pin=10f divider_pin0=7f divider_pin180=3f slicer_pin=5f
.param stuck=0 dead=0

* Delay line between 50 ohm ends, as an ideal delay of a node
.subckt delay in out vss params: td=0
edrive drive vss in vss 2
rsource drive line 50
tline line vss far vss z0=50 td={td}
rload far vss 50
eout out vss far vss 1
.ends delay

* Clock buffer: out follows in after out_delay, sout rises slicer_rise after in and falls
* slicer_fall after it, and the supply draws buffer_current. With stuck set, sout stays high, and
* with dead set, out stays low.
.subckt clkbuf in out sout vdd vss
ibuffer vdd vss {buffer_current}
xout in delayed vss delay td={out_delay}
bout out vss V = {dead} > 0.5 ? 0 : v(delayed, vss)
xearly in early vss delay td={slicer_rise}
xlate in late vss delay td={slicer_fall}
bsout sout vss V = {stuck} > 0.5 ? v(vdd, vss) : max(v(early, vss), v(late, vss))
.ends clkbuf

.subckt clkdiv4 clk0 clk180 rst clk250 load0 vdd vss
cclk0 clk0 vss {divider_pin0}
cclk180 clk180 vss {divider_pin180}
rclk250 clk250 vss 1meg
rload0 load0 vss 1meg
.ends clkdiv4

.subckt demux4 d clk load clk250 q0 q1 q2 q3 vdd vss
cclk clk vss {demux_pin}
r0 q0 vss 1meg
r1 q1 vss 1meg
r2 q2 vss 1meg
r3 q3 vss 1meg
.ends demux4

.subckt slicer inp inn refp refn clk q qb vdd vss
cclk clk vss {slicer_pin}
rq q vss 1meg
rqb qb vss 1meg
.ends slicer
