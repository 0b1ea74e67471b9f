* Ovaleye demux measures on ideal waveforms
* The measures are the .control section of benches/demux.sp, which tests/test_deck_measures.py
* adds behind this circuit. Every time below is a 50 % crossing.

.param vdd=1.2
.param clock_edge=20p

* Shift changes after each clock edge, one delay a node
.param shift0_0=100p shift0_1=120p shift0_2=140p shift0_3=160p
.param shift1_0=60p shift1_1=70p shift1_2=80p shift1_3=90p

* First rises of load0 and clk250, then rises 2 and 5 moved
.param load_at=1.9n load_move2=0 load_move5=0
.param clk250_at=1.4n clk250_move2=0 clk250_move5=0

* Parallel register after its load, divider after clk0
.param word0_delay=250p word1_delay=300p count_delay=150p

* Faults: node 2 of the phase 1 shift register held low, the divider held low,
* output bits wrong in every word or in one
.param stuck_shift=0 stuck_count=0 wrong_msb=0 wrong_lsb=0 dropout=0

.subckt shift_register vss params: first=0.5n delay0=0 delay1=0 delay2=0 delay3=0 stuck=-1
vs0 s0 vss pulse(0 {stuck == 0 ? 0 : vdd} {first + delay0 - 10p} 20p 20p 980p 2n)
vs1 s1 vss pulse(0 {stuck == 1 ? 0 : vdd} {first + delay1 - 10p} 20p 20p 980p 2n)
vs2 s2 vss pulse(0 {stuck == 2 ? 0 : vdd} {first + delay2 - 10p} 20p 20p 980p 2n)
vs3 s3 vss pulse(0 {stuck == 3 ? 0 : vdd} {first + delay3 - 10p} 20p 20p 980p 2n)
.ends shift_register

.subckt parallel_register load vss params: delay=0
edrive drive vss load vss 2
rsource drive line 50
tdelay line vss delayed vss z0=50 td={delay}
rload delayed vss 50
ep0 p0 vss delayed vss 1
.ends parallel_register

.subckt word_clock out vss params: first=0 move2=0 move5=0
vclock out vss pwl(0 0
+ {first - 10p} 0 {first + 10p} {vdd} {first + 1.99n} {vdd} {first + 2.01n} 0
+ {first + 4n + move2 - 10p} 0 {first + 4n + move2 + 10p} {vdd} {first + 5.99n} {vdd} {first + 6.01n} 0
+ {first + 8n - 10p} 0 {first + 8n + 10p} {vdd} {first + 9.99n} {vdd} {first + 10.01n} 0
+ {first + 12n - 10p} 0 {first + 12n + 10p} {vdd} {first + 13.99n} {vdd} {first + 14.01n} 0
+ {first + 16n + move5 - 10p} 0 {first + 16n + move5 + 10p} {vdd} {first + 17.99n} {vdd} {first + 18.01n} 0
+ {first + 20n - 10p} 0 {first + 20n + 10p} {vdd} {first + 21.99n} {vdd} {first + 22.01n} 0
+ {first + 24n - 10p} 0 {first + 24n + 10p} {vdd} {first + 25.99n} {vdd} {first + 26.01n} 0)
.ends word_clock

* Supplies loaded for 60, 90, 36 and 120 uW a block
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdd_clkbuf vdd_clkbuf 0 {vdd}
rclkbuf vdd_clkbuf 0 12k
vvdd_demux vdd_demux 0 {vdd}
rdemux vdd_demux 0 4k
vvdd_div vdd_div 0 {vdd}
rdiv vdd_div 0 40k
vvdd_gray vdd_gray 0 {vdd}
rgray vdd_gray 0 6k

* Phase clocks, pclk1 half a period after pclk0
vpclk0 pclk0 0 pulse(0 {vdd} {0.5n - clock_edge / 2} {clock_edge} {clock_edge} {0.5n - clock_edge} 1n)
vpclk1 pclk1 0 pulse(0 {vdd} {1n - clock_edge / 2} {clock_edge} {clock_edge} {0.5n - clock_edge} 1n)

* Word clocks and registers
xload0 load0 vss word_clock first={load_at} move2={load_move2} move5={load_move5}
xclk250 clk250 vss word_clock first={clk250_at} move2={clk250_move2} move5={clk250_move5}
xmsb0 vss shift_register first=0.5n delay0={shift0_0} delay1={shift0_1} delay2={shift0_2} delay3={shift0_3}
xmsb1 vss shift_register first=1n delay0={shift1_0} delay1={shift1_1} delay2={shift1_2} delay3={shift1_3}
+ stuck={stuck_shift ? 2 : -1}
xlsb0 load0 vss parallel_register delay={word0_delay}
xlsb1 clk250 vss parallel_register delay={word1_delay}

* Divider count, toggling every 2 ns
.subckt divider vss params: delay=0 stuck=0
vcount count1b vss pulse(0 {stuck ? 0 : vdd} {0.5n + delay - 10p} 20p 20p 1980p 4n)
.ends divider
xdiv vss divider delay={count_delay} stuck={stuck_count}

* Words as benches/demux.sp expects them: msb 0 1 0 1, lsb alternating word by word
.param flip={clk250_at + 8n}
vp0_msb0 p0_msb0 0 0
vp0_msb1 p0_msb1 0 pwl(0 {vdd} {clk250_at + 13.3n} {vdd} {clk250_at + 13.32n} {dropout ? 0 : vdd}
+ {clk250_at + 15.48n} {dropout ? 0 : vdd} {clk250_at + 15.5n} {vdd})
vp0_msb2 p0_msb2 0 {wrong_msb ? vdd : 0}
vp0_msb3 p0_msb3 0 {vdd}
vp0_lsb0 p0_lsb0 0 pulse(0 {vdd} {flip} 20p 20p 3.98n 8n)
vp0_lsb1 p0_lsb1 0 pulse(0 {vdd} {flip} 20p 20p 3.98n 8n)
vp0_lsb2 p0_lsb2 0 pulse({vdd} 0 {flip} 20p 20p 3.98n 8n)
vp0_lsb3 p0_lsb3 0 pulse(0 {vdd} {flip} 20p 20p 3.98n 8n)
vp1_msb0 p1_msb0 0 0
vp1_msb1 p1_msb1 0 {vdd}
vp1_msb2 p1_msb2 0 0
vp1_msb3 p1_msb3 0 {vdd}
vp1_lsb0 p1_lsb0 0 pulse(0 {vdd} {flip} 20p 20p 3.98n 8n)
vp1_lsb1 p1_lsb1 0 pulse(0 {vdd} {flip} 20p 20p 3.98n 8n)
vp1_lsb2 p1_lsb2 0 pulse({vdd} 0 {flip} 20p 20p 3.98n 8n)
vp1_lsb3 p1_lsb3 0 pulse({wrong_lsb ? 0 : vdd} {wrong_lsb ? vdd : 0} {flip} 20p 20p 3.98n 8n)
