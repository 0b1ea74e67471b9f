* clock path delay to the slicer sampling instant

.param tstep=2.4n
.param swing=40m

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bench clock from 50 ohm, rising through 50 % at 0.5, 1.5 and 2.5 ns
vclock clock_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50

* phase 0 clock buffer and its load as rx_lane places it, clkdiv4 included
xbuffer clock_in clk slicer_clk vdd vss clkbuf
xdemux0 q0 clk load0 clk250 word0 word1 word2 word3 vdd vss demux4
xdemux1 qb0 clk load0 clk250 word4 word5 word6 word7 vdd vss demux4
xdivider clk clock180 reset clk250 load0 vdd vss clkdiv4

* phase 1 clock for the divider's retiming, and a reset released between clk edges
vclock180 clock180_source 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
rclock180 clock180_source clock180 50
vreset reset 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)

* Data step from the CTLE's output resistance, 50 % point at tstep. 330 ohm a side stands for the
* impedance-doubled CTLE, whose rppd loads are twice as long as the drawn CTLE's 165 ohm (4 by
* 4.6 um reads 316 ohm at tt).
vdatap data_source_p 0 pwl(0 {vdd - 0.2 - swing / 4} {tstep - 15p} {vdd - 0.2 - swing / 4} {tstep + 15p} {vdd - 0.2 + swing / 4})
vdatan data_source_n 0 pwl(0 {vdd - 0.2 + swing / 4} {tstep - 15p} {vdd - 0.2 + swing / 4} {tstep + 15p} {vdd - 0.2 - swing / 4})
rdatap data_source_p datap 330
rdatan data_source_n datan 330
vreference reference 0 {vdd - 0.2}

* three slicers of one phase, the first one measured
xslicer0 datap datan reference reference slicer_clk q0 qb0 vdd vss slicer
xslicer1 datap datan reference reference slicer_clk q1 qb1 vdd vss slicer
xslicer2 datap datan reference reference slicer_clk q2 qb2 vdd vss slicer

.control
set num_threads=1
set noinit
let bench_edge = 2.5e-9

* Step well ahead of the edge: the decision must be high, and this run gives clk to q.
* Every transient bounds its step at 25 ps, which leaves the bisected delay within 0.05 ps of a
* 10 ps bound at tt and takes a fifth off the run.
alterparam tstep = 2.3e-9
reset
tran 10p 3.5n 0 25p
meas tran decision find v(q0) at=3.45n
let q_time = -1
meas tran q_time when v(q0)=v(vdd)/2 rise=1 td=2.5n
let buffer_time = -1
meas tran buffer_time when v(slicer_clk)=v(vdd)/2 rise=3
let half = v(vdd)[0] / 2
let decided_high = decision gt half
let timed = (q_time gt 0) and (buffer_time gt 0)
let clk_to_q_ps = 1e12 * (q_time - bench_edge)
let buffer_delay_ps = 1e12 * (buffer_time - bench_edge)
if decided_high and timed
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "clock_buffer_delay_ps = $&buffer_delay_ps"
else
  echo "clock_delay: no high decision with the step 200 ps ahead of the edge, or q0 or slicer_clk did not rise after it"
end

* Bisect the step time between 100 ps ahead of and 400 ps after the edge.
* The instant is taken where the step crosses zero at the slicer pins.
set early = 2.4e-9
set late = 2.9e-9
set early_crossing = 0
set late_crossing = 0
repeat 8
  let trial = ($early + $late) / 2
  set trial_value = "$&trial"
  alterparam tstep = $trial_value
  reset
  tran 10p 3.5n 0 25p
  meas tran decision find v(q0) at=3.45n
  meas tran crossing when v(datap)=v(datan) td=2.3n
  let half = v(vdd)[0] / 2
  let decided_high = decision gt half
  if decided_high
    set early = $trial_value
    set early_crossing = "$&crossing"
  else
    set late = $trial_value
    set late_crossing = "$&crossing"
  end
end

* report only a flip found inside the window
let found = ($early_crossing gt 0) and ($late_crossing gt 0)
let clock_delay_ps = 1e12 * (($early_crossing + $late_crossing) / 2 - bench_edge)
let resolution_ps = 1e12 * ($late_crossing - $early_crossing)
if found
  echo "clock_delay_ps = $&clock_delay_ps"
  echo "clock_delay_resolution_ps = $&resolution_ps"
else
  echo "clock_delay: the decision did not flip between 100 ps ahead of and 400 ps after the edge"
end
.endc
