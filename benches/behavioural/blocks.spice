* Ovaleye behavioural blocks

* Logic bridges and gates
* Every XSPICE delay is set here because the primitives default to 1 ns.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sign_logic adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model to_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model buffer_80p d_buffer(rise_delay=80p fall_delay=80p)
.model stretch_80p d_buffer(rise_delay=80p fall_delay=200p)
.model buffer_10p d_buffer(rise_delay=10p fall_delay=10p)
.model xor_10p d_xor(rise_delay=10p fall_delay=10p)
.model flop_80p d_dff(clk_delay=79p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model flop_30p d_dff(clk_delay=29p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)

.subckt pad_esd pad core vdd vss
cpad pad vss 200f
rlink pad core 1
.ends pad_esd

.subckt rx_term inp inn vcm vss
rp inp vcm 50
rn inn vcm 50
cvcm vcm vss 10p
.ends rx_term

* Zero at 350 MHz and poles at 1.4 GHz and 6 GHz, DC gain -4.4 dB
.subckt ctle inp inn outp outn ibias cal calb vdd vss
* Load ibias like the diode-connected reference (0.5 V at 20 uA) so the bench current has a DC path.
rbias ibias vss 25k

* Lead-lag section
ediff lead vss inp inn 1
rseries lead zero 3k
cseries lead zero 151.6f
rshunt zero vss 1k

* Second pole
ebuffer drive vss zero vss 1
rpole drive pole 1k
cpole pole vss 26.53f

* Outputs around 1.0 V
bp sourcep vss V = 1.0 + 1.2053*v(pole,vss)
bn sourcen vss V = 1.0 - 1.2053*v(pole,vss)
routp sourcep outp 100
routn sourcen outn 100

* Calibration short
bshort outp outn I = v(outp,outn) / (1 + exp(-50*(v(cal,vss) - {vdd/2})))
.ends ctle

.subckt slicer inp inn refp refn clk q qb vdd vss
bdecision decision vss V = v(inp,inn) - v(refp,refn)
adecision [decision] [decision_logic] sign_logic
aclock [clk] [clock_logic] to_logic
alatch decision_logic clock_logic NULL NULL q_logic qb_logic flop_80p
aout [q_logic qb_logic] [q qb] to_cmos
.ends slicer

.subckt thr_dac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss
rbias ibias vss 1g

* Code to target difference, 4 mV a step
btarget target vss V = 4m*(64*u(v(code6,vss) - {vdd/2}) + 32*u(v(code5,vss) - {vdd/2})
+ + 16*u(v(code4,vss) - {vdd/2}) + 8*u(v(code3,vss) - {vdd/2}) + 4*u(v(code2,vss) - {vdd/2})
+ + 2*u(v(code1,vss) - {vdd/2}) + u(v(code0,vss) - {vdd/2}) - 64)

* Settle with 10 ns
rsettle target level 10k
csettle level vss 1p

* Outputs around 1.0 V
bp refp vss V = 1.0 + v(level,vss)/2
bn refn vss V = 1.0 - v(level,vss)/2
.ends thr_dac

.subckt therm2gray lo lob mid midb hi hib msb lsb vdd vss
ain [lo mid hi] [lo_logic mid_logic hi_logic] to_logic
amsb mid_logic msb_logic buffer_10p
alsb [lo_logic hi_logic] lsb_logic xor_10p
aout [msb_logic lsb_logic] [msb lsb] to_cmos
.ends therm2gray

.subckt demux4 d clk load clk250 q0 q1 q2 q3 vdd vss
ain [d clk load clk250] [d_logic clock_logic load_logic word_logic] to_logic

* Shift on clk, newest in shift0
ashift0 d_logic clock_logic NULL NULL shift0 NULL flop_30p
ashift1 shift0 clock_logic NULL NULL shift1 NULL flop_30p
ashift2 shift1 clock_logic NULL NULL shift2 NULL flop_30p
ashift3 shift2 clock_logic NULL NULL shift3 NULL flop_30p

* Parallel register on load
aparallel0 shift3 load_logic NULL NULL parallel0 NULL flop_30p
aparallel1 shift2 load_logic NULL NULL parallel1 NULL flop_30p
aparallel2 shift1 load_logic NULL NULL parallel2 NULL flop_30p
aparallel3 shift0 load_logic NULL NULL parallel3 NULL flop_30p

* Output register on clk250
aword0 parallel0 word_logic NULL NULL word0 NULL flop_30p
aword1 parallel1 word_logic NULL NULL word1 NULL flop_30p
aword2 parallel2 word_logic NULL NULL word2 NULL flop_30p
aword3 parallel3 word_logic NULL NULL word3 NULL flop_30p
aout [word0 word1 word2 word3] [q0 q1 q2 q3] to_cmos
.ends demux4

.subckt clkbuf in out sout vdd vss
ain [in] [in_logic] to_logic
abuffer in_logic out_logic buffer_80p
astretch in_logic sout_logic stretch_80p
aout [out_logic sout_logic] [out sout] to_cmos
.ends clkbuf

.subckt clkdiv4 clk0 clk180 rst clk250 load0 vdd vss
ain [clk0 clk180 rst] [clk0_logic clk180_logic rst_logic] to_logic

* Johnson counter, cleared by rst
afirst second_bar clk0_logic NULL rst_logic first NULL flop_80p
asecond first clk0_logic NULL rst_logic second second_bar flop_80p

* Retime for phase 0 load
aretime first clk180_logic NULL rst_logic retimed NULL flop_80p
aout [first retimed] [clk250 load0] to_cmos
.ends clkdiv4
