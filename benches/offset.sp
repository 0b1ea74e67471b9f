Ovaleye slicer offset before and after trim

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* DAC bias as rx_lane makes it: 20 uA into the CTLE's reference finger, the CTLE's inputs at the
* termination's common mode and cal released
vsupply_ctle vdd_ctle 0 {vdd}
ireference vdd_ctle ibias 20u
vcommon vcm 0 1.0
vcal cal 0 0
vcalb calb 0 {vdd}
xctle vcm vcm eq_p eq_n ibias cal calb vdd_ctle vss ctle

* Bench clocks from 50 ohm, phase 1 lagging by half a period and 25 ps
vclk0 clk0_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
vclk180 clk180_source 0 pulse(0 {vdd} 1.0n 50p 50p 450p 1n)
rclk0 clk0_source clk0 50
rclk180 clk180_source clk180 50
xbuf0 clk0 pclk0 sclk0 vdd vss clkbuf
xbuf1 clk180 pclk1 sclk1 vdd vss clkbuf

* Bench inputs, 160 ohm per side at the CTLE output common mode, set by the search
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
vinp3 in3p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn3 in3n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin3p in3p_source in3p 160
rin3n in3n_source in3n 160
vinp4 in4p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn4 in4n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin4p in4p_source in4p 160
rin4n in4n_source in4n 160
vinp5 in5p_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
vinn5 in5n_source 0 pwl(0 {vdd - 0.2} 1 {vdd - 0.2})
rin5p in5p_source in5p 160
rin5n in5n_source in5n 160

* Code bits at CMOS levels, set by the search
vcode06 code0b6 0 {vdd}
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
vcode25 code2b5 0 0
vcode24 code2b4 0 0
vcode23 code2b3 0 0
vcode22 code2b2 0 0
vcode21 code2b1 0 0
vcode20 code2b0 0 0
vcode36 code3b6 0 {vdd}
vcode35 code3b5 0 0
vcode34 code3b4 0 0
vcode33 code3b3 0 0
vcode32 code3b2 0 0
vcode31 code3b1 0 0
vcode30 code3b0 0 0
vcode46 code4b6 0 {vdd}
vcode45 code4b5 0 0
vcode44 code4b4 0 0
vcode43 code4b3 0 0
vcode42 code4b2 0 0
vcode41 code4b1 0 0
vcode40 code4b0 0 0
vcode56 code5b6 0 {vdd}
vcode55 code5b5 0 0
vcode54 code5b4 0 0
vcode53 code5b3 0 0
vcode52 code5b2 0 0
vcode51 code5b1 0 0
vcode50 code5b0 0 0

* Phase 0: DACs and slicers as in rx_phase, loaded by the thermometer-to-Gray gates. The
* demultiplexers and divider on the phase clocks are left out, because they would triple
* the cost of the 18 transients.
xdac0 code0b6 code0b5 code0b4 code0b3 code0b2 code0b1 code0b0 ibias ref0p ref0n vdd vss thr_dac
xdac1 code1b6 code1b5 code1b4 code1b3 code1b2 code1b1 code1b0 ibias ref1p ref1n vdd vss thr_dac
xdac2 code2b6 code2b5 code2b4 code2b3 code2b2 code2b1 code2b0 ibias ref2p ref2n vdd vss thr_dac
xslice0 in0p in0n ref0p ref0n sclk0 q0 qb0 vdd vss slicer
xslice1 in1p in1n ref1p ref1n sclk0 q1 qb1 vdd vss slicer
xslice2 in2p in2n ref2p ref2n sclk0 q2 qb2 vdd vss slicer
xgray0 q0 qb0 q1 qb1 q2 qb2 msb0 lsb0 vdd vss therm2gray

* Phase 1: DACs and slicers as in rx_phase, loaded by the thermometer-to-Gray gates
xdac3 code3b6 code3b5 code3b4 code3b3 code3b2 code3b1 code3b0 ibias ref3p ref3n vdd vss thr_dac
xdac4 code4b6 code4b5 code4b4 code4b3 code4b2 code4b1 code4b0 ibias ref4p ref4n vdd vss thr_dac
xdac5 code5b6 code5b5 code5b4 code5b3 code5b2 code5b1 code5b0 ibias ref5p ref5n vdd vss thr_dac
xslice3 in3p in3n ref3p ref3n sclk1 q3 qb3 vdd vss slicer
xslice4 in4p in4n ref4p ref4n sclk1 q4 qb4 vdd vss slicer
xslice5 in5p in5n ref5p ref5n sclk1 q5 qb5 vdd vss slicer
xgray1 q3 qb3 q4 qb4 q5 qb5 msb1 lsb1 vdd vss therm2gray

.control
set num_threads=1
set noinit
save q0 q1 q2 q3 q4 q5

* A slicer's threshold moves with its previous decision, so every step runs four clocked
* cycles from the operating point of its codes: a decision forced low, a test, a decision
* forced high and a second test. The two tests give the threshold after a low and after a
* high decision, and the offset is their mean. Steps 0 to 6 search the code of each zero at
* zero input, steps 7 to 11 bisect both thresholds at the trimmed code and steps 12 to 17
* at code 64. Each DAC has settled at the operating point, and the mismatch draw is kept.
*
* Neither bisection repeats its first test at zero input. The search step that kept the last
* code bit ran exactly that test at the trimmed code, and step 0 ran it at code 64, so their
* decisions start the windows. The trimmed thresholds lie within one DAC step and the memory
* band of zero, so a window of 16 mV in 5 steps leaves each within 0.25 mV, the residual
* within 0.25 mV and the memory band within 0.5 mV. At code 64 a window of 64 mV in 6 steps
* leaves each threshold and the offset within 0.5 mV. A threshold is found only where a test
* on each side of it decided, or at zero where the search did.
let supply = @vsupply[dc]
let common = supply - 0.2
let trim_window = 16e-3
let wide_window = 64e-3
let force = 40e-3
let code = vector(6) * 0
let frozen = vector(6) * 0
let tested = vector(6) * 0
let trial = vector(6) * 0
let after_low = vector(6) * 0
let after_high = vector(6) * 0
let low_lower = vector(6) * 0
let low_upper = vector(6) * 0
let high_lower = vector(6) * 0
let high_upper = vector(6) * 0
let low_below = vector(6) * 0
let low_above = vector(6) * 0
let high_below = vector(6) * 0
let high_above = vector(6) * 0
let first = vector(6) * 0
let second = vector(6) * 0
let origin_first = vector(6) * 0
let origin_second = vector(6) * 0
let zero_first = vector(6) * 0 + 1
let zero_second = vector(6) * 0 + 1
let trimmed = vector(6) * 0
let memory = vector(6) * 0
let trimmed_found = vector(6) * 0
let step = 0

while step lt 18
  * choose the trial codes and test inputs
  let bit = 2 ^ (6 - step)
  if step lt 7
    let trial = code + bit * (1 - frozen)
    let after_low = vector(6) * 0
    let after_high = vector(6) * 0
  else
    let after_low = (low_lower + low_upper) / 2
    let after_high = (high_lower + high_upper) / 2
    if step lt 12
      let trial = code
    else
      let trial = vector(6) * 0 + 64
    end
  end

  * drive them, switching each input while its slicer precharges
  let pair = 0
  while pair lt 6
    let bit = 6
    while bit ge 0
      let level = supply * (floor((trial[pair] + 0.5) / 2 ^ bit) - 2 * floor((trial[pair] + 0.5) / 2 ^ (bit + 1)))
      alter vcode$&pair$&bit dc = $&level
      let bit = bit - 1
    end
    let switch1 = 1.2e-9 + 0.525e-9 * floor(pair / 3)
    let switch2 = switch1 + 1e-9
    let switch3 = switch1 + 2e-9
    let settled1 = switch1 + 50e-12
    let settled2 = switch2 + 50e-12
    let settled3 = switch3 + 50e-12
    let level1 = after_low[pair] - force
    let level2 = after_low[pair]
    let level3 = after_high[pair] + force
    let level4 = after_high[pair]
    let side1 = common + level1 / 2
    let side2 = common + level2 / 2
    let side3 = common + level3 / 2
    let side4 = common + level4 / 2
    set source = "vinp$&pair"
    alter @{$source}[pwl] = [ 0 $&side1 $&switch1 $&side1 $&settled1 $&side2 $&switch2 $&side2 $&settled2 $&side3 $&switch3 $&side3 $&settled3 $&side4 6e-9 $&side4 ]
    let side1 = common - level1 / 2
    let side2 = common - level2 / 2
    let side3 = common - level3 / 2
    let side4 = common - level4 / 2
    set source = "vinn$&pair"
    alter @{$source}[pwl] = [ 0 $&side1 $&switch1 $&side1 $&settled1 $&side2 $&switch2 $&side2 $&settled2 $&side3 $&switch3 $&side3 $&settled3 $&side4 6e-9 $&side4 ]
    let pair = pair + 1
  end
  tran 25p 5n
  linearize

  * read each SR latch output just before the next clock edge, on the 25 ps grid
  let half = supply / 2
  let first[0] = v(q0)[98] gt half
  let first[1] = v(q1)[98] gt half
  let first[2] = v(q2)[98] gt half
  let second[0] = v(q0)[178] gt half
  let second[1] = v(q1)[178] gt half
  let second[2] = v(q2)[178] gt half
  let first[3] = v(q3)[119] gt half
  let first[4] = v(q4)[119] gt half
  let first[5] = v(q5)[119] gt half
  let second[3] = v(q3)[199] gt half
  let second[4] = v(q4)[199] gt half
  let second[5] = v(q5)[199] gt half

  * keep the decisions at code 64 for its bisection
  if step eq 0
    let origin_first = first
    let origin_second = second
  end

  * keep a code bit while either test is above the threshold, and hold a code that splits them
  if step lt 7
    let bit = 2 ^ (6 - step)
    let kept = ((first + second) gt 0) * (1 - frozen)
    let code = code + bit * kept
    let zero_first = kept * first + (1 - kept) * zero_first
    let zero_second = kept * second + (1 - kept) * zero_second
    let tested = (tested + kept) gt 0
    let frozen = (frozen + (first ne second)) gt 0
  else
    let low_upper = first * after_low + (1 - first) * low_upper
    let low_lower = (1 - first) * after_low + first * low_lower
    let high_upper = second * after_high + (1 - second) * high_upper
    let high_lower = (1 - second) * after_high + second * high_lower
    let low_above = (low_above + first) gt 0
    let low_below = (low_below + (1 - first)) gt 0
    let high_above = (high_above + second) gt 0
    let high_below = (high_below + (1 - second)) gt 0
  end

  * start both windows at the trimmed code from its test at zero input. Code 0 is never a
  * trial, so there a high decision is assumed and has to be seen again to count.
  if step eq 6
    let low_upper = (1 - zero_first) * trim_window
    let low_lower = 0 - zero_first * trim_window
    let high_upper = (1 - zero_second) * trim_window
    let high_lower = 0 - zero_second * trim_window
    let low_above = zero_first * tested
    let low_below = 1 - zero_first
    let high_above = zero_second * tested
    let high_below = 1 - zero_second
  end

  * store the residual and start both windows at code 64 from step 0
  if step eq 11
    let trimmed = (low_lower + low_upper + high_lower + high_upper) / 4
    let memory = (high_lower + high_upper - low_lower - low_upper) / 2
    let trimmed_found = low_above * low_below * high_above * high_below
    let low_upper = (1 - origin_first) * wide_window
    let low_lower = 0 - origin_first * wide_window
    let high_upper = (1 - origin_second) * wide_window
    let high_lower = 0 - origin_second * wide_window
    let low_above = origin_first
    let low_below = 1 - origin_first
    let high_above = origin_second
    let high_below = 1 - origin_second
  end
  destroy all
  let step = step + 1
end
let untrimmed = (low_lower + low_upper + high_lower + high_upper) / 4
let untrimmed_found = low_above * low_below * high_above * high_below

* report each pair that flipped inside the window, then the worst of six
let pair = 0
let trimmed_mv = 0
let untrimmed_mv = 0
let trimmed_all = 1
let untrimmed_all = 1
foreach name p0_lo p0_mid p0_hi p1_lo p1_mid p1_hi
  let after = 1e3 * trimmed[pair]
  let before = 1e3 * untrimmed[pair]
  let band = 1e3 * memory[pair]
  let zero = code[pair]
  if trimmed_found[pair]
    echo "{$name}_trimmed_mv = $&after"
    echo "{$name}_memory_mv = $&band"
    echo "{$name}_zero_code = $&zero"
  else
    echo "offset: $name did not flip inside the +-16 mV window at code $&zero"
  end
  if untrimmed_found[pair]
    echo "{$name}_untrimmed_mv = $&before"
  else
    echo "offset: $name did not flip inside the +-64 mV window at code 64"
  end
  let trimmed_mv = max(trimmed_mv, abs(after))
  let untrimmed_mv = max(untrimmed_mv, abs(before))
  let trimmed_all = trimmed_all * trimmed_found[pair]
  let untrimmed_all = untrimmed_all * untrimmed_found[pair]
  let pair = pair + 1
end
if trimmed_all
  echo "trimmed_mv = $&trimmed_mv"
end
if untrimmed_all
  echo "untrimmed_mv = $&untrimmed_mv"
end
.endc
