* Ovaleye slicer noise measures on a stand-in slicer
* benches/blocks/slicer_noise.sp follows this circuit, added by tests/test_noise_decks.py, which
* compiles tests/cases/slicer_pair_device.va for the pair devices. While the clock is high the tail
* is low, xm1 and xm4 discharge xa (node_cap) at constant current, and xm5 turns on once xa has
* fallen by trip, so the integration lasts node_cap * trip / (ids1 + ids4).

.param vdd=1.2
.param buffer_delay=40p node_cap=25f trip=0.5 vth=0.85 gamma=0.8 stuck_clock=0
.param gm1=0.6m gm2=0.8m gm3=0.7m gm4=0.5m

* Clock buffer as an ideal delay
.subckt clkbuf in out sout vdd vss
edrive drive vss in vss 2
rsource drive line 50
tdelay line vss delayed vss z0=50 td={buffer_delay}
rload delayed vss 50
eout out vss delayed vss {stuck_clock ? 0 : 1}
esout sout vss delayed vss {stuck_clock ? 0 : 1}
.ends clkbuf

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

* Pair device under the kit's instance name
.subckt pair_nmos d g s b params: gm=1m threshold=0.5
nsg13_lv_nmos d g s b pair_model gm0={gm} vth={threshold}
.model pair_model pair_device gamma={gamma}
.ends pair_nmos

.subckt slicer inp inn refp refn clk q qb vdd vss
btail tail vss V = {vdd} * (0.5 - 0.5 * tanh(2000 * (v(clk, vss) - {vdd} / 2)))
xm1 xa inp tail vss pair_nmos gm={gm1} threshold={vth}
xm2 xb inn tail vss pair_nmos gm={gm2} threshold={vth}
xm3 xb refp tail vss pair_nmos gm={gm3} threshold={vth}
xm4 xa refn tail vss pair_nmos gm={gm4} threshold={vth}
xm5 oa vdd xa vss pair_nmos gm=1m threshold={trip}
xm6 ob vdd xb vss pair_nmos gm=1m threshold={trip}
ca xa vss {node_cap}
cb xb vss {node_cap}
sprecharge_a vdd xa vss clk precharge
sprecharge_b vdd xb vss clk precharge
roa vdd oa 1k
rob vdd ob 1k
rq q vss 1meg
rqb qb vss 1meg
.model precharge sw(vt={-vdd / 2} ron=100 roff=1e12)
.ends slicer

* Time points at the second clock crossing at the slicer, where the pair turns on
vmark mark 0 pulse(0 1 {1.5n + buffer_delay} 0.1p 0.1p 1p 1n)
rmark mark 0 1k
