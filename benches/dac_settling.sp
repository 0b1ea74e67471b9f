* Ovaleye DAC full-scale settling

* hold time of each code and the steady slicer input
.param hold=160n input=0.12
.csparam hold={hold}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias as rx_lane makes it: 20 uA into the CTLE's reference, the CTLE's inputs at the
* termination's common mode and cal released
vsupply_ctle vdd_ctle 0 {vdd}
ireference vdd_ctle ibias 20u
vcommon vcm 0 1.0
vcal cal 0 0
vcalb calb 0 {vdd}
xctle vcm vcm eq_p eq_n ibias cal calb vdd_ctle vss ctle

* code bits from 50 ohm with 50 ps edges: 127, then 0 at 2 ns, 127 at 2 ns + hold, 64 at 2 ns + 2 hold
vcode6 code6_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd})
vcode5 code5_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
vcode4 code4_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
vcode3 code3_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
vcode2 code2_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
vcode1 code1_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
vcode0 code0_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 {hold + 1.975n} 0 {hold + 2.025n} {vdd} {2 * hold + 1.975n} {vdd} {2 * hold + 2.025n} 0)
rcode6 code6_source code6 50
rcode5 code5_source code5 50
rcode4 code4_source code4 50
rcode3 code3_source code3 50
rcode2 code2_source code2 50
rcode1 code1_source code1 50
rcode0 code0_source code0 50

* The DAC alone on the bias. Five more DACs stepping with it on the same ibias moved the
* worst settling time by 0.1 ns at ss_hot and cost five times the run time.
xdac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss thr_dac

* bench clock from 50 ohm, rising through 50 % at 0.5 ns and every nanosecond after
vclock clock_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50
xbuffer clock_in plain_clk clk vdd vss clkbuf

* Slicer input from the CTLE output resistance, held off every final threshold so that each
* decision and its kickback repeat once the DAC has settled
vdatap data_source_p 0 {vdd - 0.2 + input / 2}
vdatan data_source_n 0 {vdd - 0.2 - input / 2}
rdatap data_source_p datap 160
rdatan data_source_n datan 160
xslicer datap datan refp refn clk q qb vdd vss slicer

.control
set num_threads=1
save refp refn
let first_edge = 2e-9
let period = 1e-9
let grid = 50e-12
let tolerance = 1e-3
let drift_limit = 0.1e-3

let stop_time = first_edge + 3 * hold
tran $&grid $&stop_time
linearize
let step = v(refp) - v(refn)

* Sample the output once a period, as each bench clock edge starts a decision, so that the
* kickback inside the period does not read as a settling error.
let per_period = period / grid
let count = floor((length(step) - 1 - 0.5e-9 / grid) / per_period) + 1
let samples = vector(count)
let times = vector(count)
let index = 0
while index lt count
  let point = 0.5e-9 / grid + index * per_period
  let samples[index] = step[point]
  let times[index] = 0.5e-9 + index * period
  let index = index + 1
end

* time each step from the middle of its code edge to its last sample outside 1 mV of the
* value it ends on
let settle = vector(3) * 0 - 1
let change = vector(3)
let window = 0
while window lt 3
  let edge = first_edge + window * hold
  let start = ceil((edge - 0.5e-9) / period)
  let stop = floor((edge + hold - 0.5e-9) / period) - 1
  let final = samples[stop]
  let before = samples[start - 1]
  let change[window] = final - before
  let drift = abs(final - samples[stop - 20])
  let outside = -1
  let sample = start
  while sample le stop
    if abs(samples[sample] - final) gt tolerance
      let outside = sample
    end
    let sample = sample + 1
  end
  if (drift lt drift_limit) and (outside ge start) and (outside lt stop - 20)
    let above = abs(samples[outside] - final)
    let below = abs(samples[outside + 1] - final)
    let crossing = times[outside] + period * (above - tolerance) / (above - below)
    let settle[window] = crossing - edge
  end
  let window = window + 1
end

* report each step, and the worst only when all three settled
let up_ns = 1e9 * settle[1]
let down_ns = 1e9 * settle[0]
let centre_ns = 1e9 * settle[2]
let up_mv = 1e3 * change[1]
let down_mv = 1e3 * change[0]
let centre_mv = 1e3 * change[2]
echo "settle_down_step_mv = $&down_mv"
echo "settle_up_step_mv = $&up_mv"
echo "settle_centre_step_mv = $&centre_mv"
let settled = 1
if settle[0] gt 0
  echo "settle_down_ns = $&down_ns"
else
  let settled = 0
  echo "dac_settling: the step from 127 to 0 did not settle to 1 mV inside its window"
end
if settle[1] gt 0
  echo "settle_up_ns = $&up_ns"
else
  let settled = 0
  echo "dac_settling: the step from 0 to 127 did not settle to 1 mV inside its window"
end
if settle[2] gt 0
  echo "settle_centre_ns = $&centre_ns"
else
  let settled = 0
  echo "dac_settling: the step from 127 to 64 did not settle to 1 mV inside its window"
end
if settled
  let worst_ns = 1e9 * vecmax(settle)
  echo "settle_ns = $&worst_ns"
end
.endc
