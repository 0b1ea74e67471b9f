Ovaleye DAC reach at its end codes

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* DAC bias as rx_lane makes it: 20 uA into the CTLE's reference, the CTLE's inputs at the
* termination's common mode and cal released
vsupply_ctle vdd_ctle 0 {vdd}
ireference vdd_ctle ibias 20u
vcommon vcm 0 1.0
vcal cal 0 0
vcalb calb 0 {vdd}
xctle vcm vcm eq_p eq_n ibias cal calb vdd_ctle vss ctle

* Bench clock from 50 ohm, as phase 0 of the offset bench
vclk0 clk0_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclk0 clk0_source clk0 50
xbuf0 clk0 pclk0 sclk0 vdd vss clkbuf

* Bench inputs, 160 ohm per side, set by the search about the CTLE's own output common mode
vinp0 in0p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn0 in0n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin0p in0p_source in0p 160
rin0n in0n_source in0n 160
vinp1 in1p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn1 in1n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin1p in1p_source in1p 160
rin1n in1n_source in1n 160
vinp2 in2p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn2 in2n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin2p in2p_source in2p 160
rin2n in2n_source in2n 160

* Codes 0, 64 and 127 at CMOS levels
vcode06 code0b6 0 0
vcode05 code0b5 0 0
vcode04 code0b4 0 0
vcode03 code0b3 0 0
vcode02 code0b2 0 0
vcode01 code0b1 0 0
vcode00 code0b0 0 0
vcode16 code1b6 0 {vdd}
vcode15 code1b5 0 0
vcode14 code1b4 0 0
vcode13 code1b3 0 0
vcode12 code1b2 0 0
vcode11 code1b1 0 0
vcode10 code1b0 0 0
vcode26 code2b6 0 {vdd}
vcode25 code2b5 0 {vdd}
vcode24 code2b4 0 {vdd}
vcode23 code2b3 0 {vdd}
vcode22 code2b2 0 {vdd}
vcode21 code2b1 0 {vdd}
vcode20 code2b0 0 {vdd}

* DACs and slicers as in rx_phase, loaded by the thermometer-to-Gray gates
xdac0 code0b6 code0b5 code0b4 code0b3 code0b2 code0b1 code0b0 ibias ref0p ref0n vdd vss thr_dac
xdac1 code1b6 code1b5 code1b4 code1b3 code1b2 code1b1 code1b0 ibias ref1p ref1n vdd vss thr_dac
xdac2 code2b6 code2b5 code2b4 code2b3 code2b2 code2b1 code2b0 ibias ref2p ref2n vdd vss thr_dac
xslice0 in0p in0n ref0p ref0n sclk0 q0 qb0 vdd vss slicer
xslice1 in1p in1n ref1p ref1n sclk0 q1 qb1 vdd vss slicer
xslice2 in2p in2n ref2p ref2n sclk0 q2 qb2 vdd vss slicer
xgray0 q0 qb0 q1 qb1 q2 qb2 msb0 lsb0 vdd vss therm2gray

.control
set num_threads=1
set noinit

* read each DAC's output at its code, and the common mode at which the CTLE drives the slicers
let dac = vector(3)
let ctle_common = vector(2)
op
let ctle_common[0] = (v(eq_p) + v(eq_n)) / 2
let dac[0] = v(ref0p) - v(ref0n)
let dac[1] = v(ref1p) - v(ref1n)
let dac[2] = v(ref2p) - v(ref2n)
destroy all
save q0 q1 q2

* A slicer's threshold moves with its previous decision, so every step runs four clocked cycles,
* as the offset bench does: a decision forced low, a test, a decision forced high and a second
* test. Both thresholds are bisected in a window about 1.1 times the DAC's output that holds a
* slicer gain of 0.85 to 1.35 with 16 mV to spare, and 9 steps leave each within 0.2 mV at
* the end codes and 0.03 mV at code 64. A threshold is found only where a test on each side of
* it decided.
*
* The inputs sit at the CTLE's output common mode and not at vdd - 0.2 as in the offset bench,
* because a slicer's gain from its reference pair follows its input common mode: at ss_hot the
* CTLE sits 26 mV lower, and the gain rises from 1.07 to 1.22.
let supply = @vsupply[dc]
let common = ctle_common[0]
echo "ctle_common_v = $&common"
let force = 40e-3
let centre = 1.1 * dac
let half = 0.25 * abs(dac) + 16e-3
let low_lower = centre - half
let low_upper = centre + half
let high_lower = centre - half
let high_upper = centre + half
let low_below = vector(3) * 0
let low_above = vector(3) * 0
let high_below = vector(3) * 0
let high_above = vector(3) * 0
let first = vector(3) * 0
let second = vector(3) * 0
let step = 0

while step lt 9
  * test the middle of each window, switching each input while its slicer precharges
  let after_low = (low_lower + low_upper) / 2
  let after_high = (high_lower + high_upper) / 2
  let pair = 0
  while pair lt 3
    let level1 = after_low[pair] - force
    let level2 = after_low[pair]
    let level3 = after_high[pair] + force
    let level4 = after_high[pair]
    let side1 = common + level1 / 2
    let side2 = common + level2 / 2
    let side3 = common + level3 / 2
    let side4 = common + level4 / 2
    set source = "vinp$&pair"
    alter @{$source}[pwl] = [ 0 $&side1 1.2e-9 $&side1 1.25e-9 $&side2 2.2e-9 $&side2 2.25e-9 $&side3 3.2e-9 $&side3 3.25e-9 $&side4 6e-9 $&side4 ]
    let side1 = common - level1 / 2
    let side2 = common - level2 / 2
    let side3 = common - level3 / 2
    let side4 = common - level4 / 2
    set source = "vinn$&pair"
    alter @{$source}[pwl] = [ 0 $&side1 1.2e-9 $&side1 1.25e-9 $&side2 2.2e-9 $&side2 2.25e-9 $&side3 3.2e-9 $&side3 3.25e-9 $&side4 6e-9 $&side4 ]
    let pair = pair + 1
  end
  tran 25p 5n
  linearize

  * read each SR latch output just before the next clock edge, on the 25 ps grid
  let first[0] = v(q0)[98] gt supply / 2
  let first[1] = v(q1)[98] gt supply / 2
  let first[2] = v(q2)[98] gt supply / 2
  let second[0] = v(q0)[178] gt supply / 2
  let second[1] = v(q1)[178] gt supply / 2
  let second[2] = v(q2)[178] gt supply / 2

  * keep the half of each window that holds the threshold
  let low_upper = first * after_low + (1 - first) * low_upper
  let low_lower = (1 - first) * after_low + first * low_lower
  let high_upper = second * after_high + (1 - second) * high_upper
  let high_lower = (1 - second) * after_high + second * high_lower
  let low_above = (low_above + first) gt 0
  let low_below = (low_below + (1 - first)) gt 0
  let high_above = (high_above + second) gt 0
  let high_below = (high_below + (1 - second)) gt 0
  destroy all
  let step = step + 1
end
let flip = (low_lower + low_upper + high_lower + high_upper) / 4
let found = low_above * low_below * high_above * high_below

* report the DAC's output and the slicer's flip each side of code 64
let dac_low_mv = 1e3 * (dac[1] - dac[0])
let dac_high_mv = 1e3 * (dac[2] - dac[1])
echo "dac_low_mv = $&dac_low_mv"
echo "dac_high_mv = $&dac_high_mv"
let pair = 0
foreach name code0 code64 code127
  let flip_mv = 1e3 * flip[pair]
  if found[pair]
    echo "flip_{$name}_mv = $&flip_mv"
  else
    echo "dac_range: the slicer at $name did not flip inside its window"
  end
  let pair = pair + 1
end
if found[0] * found[1]
  let reach_low_mv = 1e3 * (flip[1] - flip[0])
  let gain_low = reach_low_mv / dac_low_mv
  echo "reach_low_mv = $&reach_low_mv"
  echo "gain_low = $&gain_low"
end
if found[1] * found[2]
  let reach_high_mv = 1e3 * (flip[2] - flip[1])
  let gain_high = reach_high_mv / dac_high_mv
  echo "reach_high_mv = $&reach_high_mv"
  echo "gain_high = $&gain_high"
end
.endc
