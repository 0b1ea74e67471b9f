Ovaleye slicer offset before and after trim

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
* the cost of every transient.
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

* Go straight to gmin stepping at each operating point. Newton from the first guess failed
* on the SR latches in every step of CI's runs, and at tt the operating point moves by under
* 20 nV.
option noopiter

* Read the CTLE's output common mode, at which every slicer input then sits. A slicer's gain
* from its reference pair follows its input common mode, and the CTLE sits 26 mV below
* vdd - 0.2 at ss_hot.
let common = vector(1)
op
let common[0] = (v(eq_p) + v(eq_n)) / 2
destroy all
echo "ctle_common_v = $&common"
save q0 q1 q2 q3 q4 q5

* A slicer's threshold moves with its previous decision, so every step runs four clocked
* cycles from the operating point of its codes: a decision forced low, a test, a decision
* forced high and a second test. The two tests give the threshold after a low and after a
* high decision, and the offset is their mean. Each DAC has settled at the operating point, and
* the mismatch draw is kept. Steps are never run on in one transient: kickback raises the
* common mode of the DACs' reference capacitors by about 2 mV over 24 cycles, which moves the
* thresholds by more than their resolution.
*
* Each transient runs one step of every pair. A pair tests zero input at code 64, bisects both
* thresholds at code 64 in 64 mV to within 0.5 mV, tests zero input at the codes around the
* zero that those thresholds predict, until its binary search of the code can be replayed from
* tested codes, and bisects both thresholds at the zero code in 16 mV to within 0.25 mV,
* starting from that code's own test at zero input. The replay takes a code that decides high
* in both tests to hold for every code below it and one that decides low in both for every
* code above, so it keeps the code that the binary search keeps while the thresholds rise with
* the code. A threshold is found only where a test on each side of it decided.
*
* A threshold that stays on one side of every level of its bisection at code 64 lies outside the
* window. Its window is then widened, the outer edge doubling up to the reach, and bisected again
* from the last level that decided, until it is no wider than at the end of the first bisection.
* The pair's other threshold holds its window, and the other pairs go on with their own steps in
* the same transients.
let supply = @vsupply[dc]
let half = supply / 2
let force = 40e-3
let trim_window = 16e-3
let wide_window = 64e-3
let wide_resolution = wide_window / 64
let code_step = 4.2e-3
let check_limit = 12
let step_limit = 7 + check_limit + 5

* Widen no window past 320 mV. The DAC reaches at most 287 mV from code 64 at its outputs (ff with
* res and cap wcs, 125 C), and the slicer's gain from its reference pair adds up to 10 %.
let reach = 320e-3

* Run no step where the CTLE sits outside the input pairs' range, so that no offset is printed
let low_common = 0.6 * supply
if common lt low_common
  echo "offset: CTLE output common mode $&common V lies below $&low_common V"
  let step_limit = 0
end
if common gt supply
  echo "offset: CTLE output common mode $&common V lies above the supply"
  let step_limit = 0
end

* Code facts: the decisions at zero input after a low and after a high decision, or -1 where
* the code was not tested
let first_at = vector(768) * 0 - 1
let second_at = vector(768) * 0 - 1
let highest_high = vector(6) * 0 - 1
let lowest_low = vector(6) * 0 + 128
let lowest_not_high = vector(6) * 0 + 128
let highest_not_low = vector(6) * 0 - 1
let predicted_high = vector(6) * 0
let predicted_low = vector(6) * 0
let stride = vector(6) * 0 + 1
let expected = vector(6) * 0 - 1
let broken = vector(6) * 0
let checks = vector(6) * 0
let zero_code = vector(6) * 0
let zero_known = vector(6) * 0

* Bisection windows at code 64 and at the zero code, and the sides seen
let wide_steps = vector(6) * 0
let wide_limit = vector(6) * 0 + 6
let wide_edge = vector(6) * 0 + wide_window
let wide_low_open = vector(6) * 0 + 1
let wide_high_open = vector(6) * 0 + 1
let wide_low_lower = vector(6) * 0
let wide_low_upper = vector(6) * 0
let wide_high_lower = vector(6) * 0
let wide_high_upper = vector(6) * 0
let wide_low_below = vector(6) * 0
let wide_low_above = vector(6) * 0
let wide_high_below = vector(6) * 0
let wide_high_above = vector(6) * 0
let trim_steps = vector(6) * 0
let trim_low_lower = vector(6) * 0
let trim_low_upper = vector(6) * 0
let trim_high_lower = vector(6) * 0
let trim_high_upper = vector(6) * 0
let trim_low_below = vector(6) * 0
let trim_low_above = vector(6) * 0
let trim_high_below = vector(6) * 0
let trim_high_above = vector(6) * 0

let first = vector(6) * 0
let second = vector(6) * 0
let index = 0
let result = 0
let lower = 0
let upper = 0

let step = 0
while step lt step_limit
  * choose each pair's step: 1 a test at zero input, 2 a bisection at code 64, 3 a bisection
  * at the zero code
  let action = vector(6) * 0
  let code = vector(6) * 0 + 64
  let after_low = vector(6) * 0
  let after_high = vector(6) * 0
  let pair = 0
  while pair lt 6
    if step eq 0
      let action[pair] = 1
    else
      if wide_steps[pair] lt wide_limit[pair]
        let action[pair] = 2
        let after_low[pair] = (wide_low_lower[pair] + wide_low_upper[pair]) / 2
        let after_high[pair] = (wide_high_lower[pair] + wide_high_upper[pair]) / 2
      else
        * replay the binary search from the facts, up to the first trial not known
        let base = 128 * pair
        let replayed = 0
        let bit = 0
        let known = 1
        let trial = 0
        while bit lt 7
          let trial = replayed + 2 ^ (6 - bit)
          let index = base + trial
          let result = first_at[index] + second_at[index]
          if first_at[index] lt 0
            let result = -1
          end
          if trial le highest_high[pair]
            let result = 2
          end
          if trial ge lowest_low[pair]
            let result = 0
          end
          let bit = bit + 1
          if result lt 0
            let known = 0
            let bit = 7
          end
          if result gt 0
            let replayed = trial
          end
          if result eq 1
            let bit = 7
          end
        end

        if broken[pair] eq 0
          if known
            * bisect at the zero code, from its own test at zero input. Code 0 is never a
            * trial, so there a high decision is assumed and has to be seen again to count.
            if zero_known[pair] eq 0
              let zero_code[pair] = replayed
              let zero_known[pair] = 1
              let index = base + replayed
              let zero_first = 1
              let zero_second = 1
              let tested = 0
              if replayed gt 0
                let zero_first = first_at[index]
                let zero_second = second_at[index]
                let tested = 1
              end
              let trim_low_upper[pair] = (1 - zero_first) * trim_window
              let trim_low_lower[pair] = 0 - zero_first * trim_window
              let trim_high_upper[pair] = (1 - zero_second) * trim_window
              let trim_high_lower[pair] = 0 - zero_second * trim_window
              let trim_low_above[pair] = zero_first * tested
              let trim_low_below[pair] = 1 - zero_first
              let trim_high_above[pair] = zero_second * tested
              let trim_high_below[pair] = 1 - zero_second
            end
            if trim_steps[pair] lt 5
              let action[pair] = 3
              let code[pair] = zero_code[pair]
              let after_low[pair] = (trim_low_lower[pair] + trim_low_upper[pair]) / 2
              let after_high[pair] = (trim_high_lower[pair] + trim_high_upper[pair]) / 2
            end
          else
            * test the predicted edge of the codes that decide high in both tests, or of
            * those that decide low in both, where the trial lies beyond it, or else the trial
            if checks[pair] lt check_limit
              let action[pair] = 1
              let code[pair] = trial
              let expected[pair] = -1
              if trial le predicted_high[pair]
                let code[pair] = predicted_high[pair]
                let expected[pair] = 2
              end
              if trial ge predicted_low[pair]
                let code[pair] = predicted_low[pair]
                let expected[pair] = 0
              end
              let checks[pair] = checks[pair] + 1
            end
          end
        end
      end
    end
    let pair = pair + 1
  end
  if vecmax(action) gt 0

    * drive the codes and inputs, switching each input while its slicer precharges
    let pair = 0
    while pair lt 6
      let bit = 6
      while bit ge 0
        let level = supply * (floor((code[pair] + 0.5) / 2 ^ bit) - 2 * floor((code[pair] + 0.5) / 2 ^ (bit + 1)))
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
    echo step $&step at codes $&code
    tran 25p 5n
    linearize

    * read each SR latch output just before the next clock edge, on the 25 ps grid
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
    destroy all

    let pair = 0
    while pair lt 6
      * record a test at zero input, and start the bisection at code 64 from it
      if action[pair] eq 1
        let index = 128 * pair + code[pair]
        let first_at[index] = first[pair]
        let second_at[index] = second[pair]
        let result = first[pair] + second[pair]
        if result eq 2
          let highest_high[pair] = max(highest_high[pair], code[pair])
        else
          let lowest_not_high[pair] = min(lowest_not_high[pair], code[pair])
        end
        if result eq 0
          let lowest_low[pair] = min(lowest_low[pair], code[pair])
        else
          let highest_not_low[pair] = max(highest_not_low[pair], code[pair])
        end
        if step eq 0
          let wide_low_upper[pair] = (1 - first[pair]) * wide_window
          let wide_low_lower[pair] = 0 - first[pair] * wide_window
          let wide_high_upper[pair] = (1 - second[pair]) * wide_window
          let wide_high_lower[pair] = 0 - second[pair] * wide_window
          let wide_low_above[pair] = first[pair]
          let wide_low_below[pair] = 1 - first[pair]
          let wide_high_above[pair] = second[pair]
          let wide_high_below[pair] = 1 - second[pair]
        end

        * move a predicted edge out past a code that missed it, twice as far each time
        if expected[pair] eq 2
          if result lt 2
            let predicted_high[pair] = code[pair] - stride[pair]
            let stride[pair] = 2 * stride[pair]
          end
        end
        if expected[pair] eq 0
          if result gt 0
            let predicted_low[pair] = code[pair] + stride[pair]
            let stride[pair] = 2 * stride[pair]
          end
        end
      end

      * narrow the open windows of a bisection step
      if action[pair] eq 2
        if wide_low_open[pair]
          let wide_low_upper[pair] = first[pair] * after_low[pair] + (1 - first[pair]) * wide_low_upper[pair]
          let wide_low_lower[pair] = (1 - first[pair]) * after_low[pair] + first[pair] * wide_low_lower[pair]
          let wide_low_above[pair] = (wide_low_above[pair] + first[pair]) gt 0
          let wide_low_below[pair] = (wide_low_below[pair] + 1 - first[pair]) gt 0
        end
        if wide_high_open[pair]
          let wide_high_upper[pair] = second[pair] * after_high[pair] + (1 - second[pair]) * wide_high_upper[pair]
          let wide_high_lower[pair] = (1 - second[pair]) * after_high[pair] + second[pair] * wide_high_lower[pair]
          let wide_high_above[pair] = (wide_high_above[pair] + second[pair]) gt 0
          let wide_high_below[pair] = (wide_high_below[pair] + 1 - second[pair]) gt 0
        end
        let wide_steps[pair] = wide_steps[pair] + 1

        * widen the window of a threshold that stayed on one side, while the reach allows
        if wide_steps[pair] eq wide_limit[pair]
          let wide_low_open[pair] = 1 - wide_low_above[pair] * wide_low_below[pair]
          let wide_high_open[pair] = 1 - wide_high_above[pair] * wide_high_below[pair]
          let unfound = wide_low_open[pair] + wide_high_open[pair]
          if unfound gt 0
            if wide_edge[pair] lt reach
              let edge = min(2 * wide_edge[pair], reach)
              if wide_low_below[pair] eq 0
                let wide_low_lower[pair] = 0 - edge
              end
              if wide_low_above[pair] eq 0
                let wide_low_upper[pair] = edge
              end
              if wide_high_below[pair] eq 0
                let wide_high_lower[pair] = 0 - edge
              end
              if wide_high_above[pair] eq 0
                let wide_high_upper[pair] = edge
              end

              * bisect until the widest open window is no wider than the first bisection left it
              let width = max(wide_low_open[pair] * (wide_low_upper[pair] - wide_low_lower[pair]), wide_high_open[pair] * (wide_high_upper[pair] - wide_high_lower[pair]))
              let added = 0
              while width gt wide_resolution
                let width = width / 2
                let added = added + 1
              end
              let wide_edge[pair] = edge
              let wide_limit[pair] = wide_limit[pair] + added
              let step_limit = step_limit + added
            end
          end
        end

        * predict both edges from the thresholds at code 64 once they are found
        if wide_steps[pair] eq wide_limit[pair]
          let lower = min(wide_low_lower[pair] + wide_low_upper[pair], wide_high_lower[pair] + wide_high_upper[pair]) / 2
          let upper = max(wide_low_lower[pair] + wide_low_upper[pair], wide_high_lower[pair] + wide_high_upper[pair]) / 2
          let predicted_low[pair] = ceil(64 - lower / code_step)
          let predicted_high[pair] = ceil(64 - upper / code_step) - 1
        end
      end
      if action[pair] eq 3
        let trim_low_upper[pair] = first[pair] * after_low[pair] + (1 - first[pair]) * trim_low_upper[pair]
        let trim_low_lower[pair] = (1 - first[pair]) * after_low[pair] + first[pair] * trim_low_lower[pair]
        let trim_high_upper[pair] = second[pair] * after_high[pair] + (1 - second[pair]) * trim_high_upper[pair]
        let trim_high_lower[pair] = (1 - second[pair]) * after_high[pair] + second[pair] * trim_high_lower[pair]
        let trim_low_above[pair] = (trim_low_above[pair] + first[pair]) gt 0
        let trim_low_below[pair] = (trim_low_below[pair] + 1 - first[pair]) gt 0
        let trim_high_above[pair] = (trim_high_above[pair] + second[pair]) gt 0
        let trim_high_below[pair] = (trim_high_below[pair] + 1 - second[pair]) gt 0
        let trim_steps[pair] = trim_steps[pair] + 1
      end

      * keep both predicted edges inside the tested codes and the code range
      let predicted_high[pair] = max(predicted_high[pair], highest_high[pair])
      let predicted_high[pair] = min(predicted_high[pair], lowest_not_high[pair] - 1)
      let predicted_low[pair] = min(predicted_low[pair], lowest_low[pair])
      let predicted_low[pair] = max(predicted_low[pair], highest_not_low[pair] + 1)
      let predicted_high[pair] = min(max(predicted_high[pair], -1), 127)
      let predicted_low[pair] = min(max(predicted_low[pair], 0), 128)

      * a code that decides high in both tests above one that decides low in either breaks
      * the monotonic code search
      if highest_high[pair] ge lowest_not_high[pair]
        let broken[pair] = 1
      end
      if highest_not_low[pair] ge lowest_low[pair]
        let broken[pair] = 1
      end
      let pair = pair + 1
    end
  end
  let step = step + 1 + step_limit * (vecmax(action) eq 0)
end
let untrimmed = (wide_low_lower + wide_low_upper + wide_high_lower + wide_high_upper) / 4
let untrimmed_found = wide_low_above * wide_low_below * wide_high_above * wide_high_below * (wide_steps eq wide_limit)
let trimmed = (trim_low_lower + trim_low_upper + trim_high_lower + trim_high_upper) / 4
let memory = (trim_high_lower + trim_high_upper - trim_low_lower - trim_low_upper) / 2
let trimmed_found = trim_low_above * trim_low_below * trim_high_above * trim_high_below * (trim_steps eq 5)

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
  let zero = zero_code[pair]
  let edge = 1e3 * wide_edge[pair]
  let tries = checks[pair]
  let trimmed_found[pair] = trimmed_found[pair] * zero_known[pair]
  if zero_known[pair]
    if trimmed_found[pair]
      echo "{$name}_trimmed_mv = $&after"
      echo "{$name}_memory_mv = $&band"
      echo "{$name}_zero_code = $&zero"
    else
      echo "offset: $name did not flip inside the +-16 mV window at code $&zero"
    end
  else
    echo "offset: $name found no zero code in $&tries tests of other codes"
  end
  if untrimmed_found[pair]
    echo "{$name}_untrimmed_mv = $&before"
  else
    echo "offset: $name did not flip inside the +-$&edge mV window at code 64"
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
