* slicer offsets in place

* supplies, CTLE bias and cal released
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 20u
vcal cal 0 0
vcalb calb 0 {vdd}

* ramp centre and half span of the differential input, the code of every DAC and the number of
* samples, one a nanosecond in each phase
.param centre=0 span=0.048 code=64
.param samples=32
.csparam samples={samples}
* each slicer's own code, the shared one unless set
.param code_p0_lo={code} code_p0_mid={code} code_p0_hi={code} code_p1_lo={code} code_p1_mid={code} code_p1_hi={code}

* differential input about 1.0 V through 50 ohm per side, ramped over centre +- span
vinp inp_source 0 pulse({1 + centre / 2 - span / 2} {1 + centre / 2 + span / 2} 1n {samples * 1n} 1n 1u 2u)
vinn inn_source 0 pulse({1 - centre / 2 + span / 2} {1 - centre / 2 - span / 2} 1n {samples * 1n} 1n 1u 2u)
rinp inp_source inp 50
rinn inn_source inn 50
xctle inp inn eq_p eq_n ibias cal calb vdd vss ctle
* route to the six slicers, outside the drawn CTLE, as rx_lane carries it
xroute_p eq_p vss cparasitic C=30f
xroute_n eq_n vss cparasitic C=30f

* bench clocks from 50 ohm, phase 1 lagging by half a period and 25 ps, each held low when set to 0
.param clock0=1 clock180=1
vclk0 clk0_source 0 pulse(0 {vdd * clock0} 0.475n 50p 50p 450p 1n)
vclk180 clk180_source 0 pulse(0 {vdd * clock180} 1.0n 50p 50p 450p 1n)
rclk0 clk0_source clk0 50
rclk180 clk180_source clk180 50

* code bits at CMOS levels
.subckt code_bits bit6 bit5 bit4 bit3 bit2 bit1 bit0 params: code=64
vbit6 bit6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vbit5 bit5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vbit4 bit4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vbit3 bit3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vbit2 bit2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit1 bit1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit0 bit0 0 {vdd * (code - 2 * floor(code / 2))}
.ends code_bits

* Each phase as rx_phase places its clock buffer, DACs, slicers and thermometer-to-Gray logic.
* The demultiplexers and the word clock divider are left out, because they only register
* decisions that are read here at the slicers and would hold most of the deck's devices.
* Their clock pins stay as a capacitor on the plain phase clock, the charge that two demux4 and
* clkdiv4 draw per edge at tt (36.6 fF on phase 0, which also clocks the divider's counter, and
* 26.7 fF on phase 1, make clock-load). The slicers run on clkbuf's stretched output, which this
* load does not reach: its edges move by under 0.01 ps between 26 and 46 fF at every corner, so
* the tt value serves them all.
.subckt phase_slicers inp inn clk ibias vdd vss params: clock_load=0 code_lo=64 code_mid=64 code_hi=64
xbuf clk pclk slicer_clk vdd vss clkbuf
cclock_load pclk vss {clock_load}
xbits_lo lo6 lo5 lo4 lo3 lo2 lo1 lo0 code_bits code={code_lo}
xbits_mid mid6 mid5 mid4 mid3 mid2 mid1 mid0 code_bits code={code_mid}
xbits_hi hi6 hi5 hi4 hi3 hi2 hi1 hi0 code_bits code={code_hi}
xdac_lo lo6 lo5 lo4 lo3 lo2 lo1 lo0 ibias ref_lo_p ref_lo_n vdd vss thr_dac
xdac_mid mid6 mid5 mid4 mid3 mid2 mid1 mid0 ibias ref_mid_p ref_mid_n vdd vss thr_dac
xdac_hi hi6 hi5 hi4 hi3 hi2 hi1 hi0 ibias ref_hi_p ref_hi_n vdd vss thr_dac
xslice_lo inp inn ref_lo_p ref_lo_n slicer_clk q_lo qb_lo vdd vss slicer
xslice_mid inp inn ref_mid_p ref_mid_n slicer_clk q_mid qb_mid vdd vss slicer
xslice_hi inp inn ref_hi_p ref_hi_n slicer_clk q_hi qb_hi vdd vss slicer
xgray q_lo qb_lo q_mid qb_mid q_hi qb_hi gray_msb gray_lsb vdd vss therm2gray
.ends phase_slicers

* both phases under the lane's instance names, which the slicer shifts address
xphase0 eq_p eq_n clk0 ibias vdd vss phase_slicers clock_load=36.6f
+ code_lo={code_p0_lo} code_mid={code_p0_mid} code_hi={code_p0_hi}
xphase1 eq_p eq_n clk180 ibias vdd vss phase_slicers clock_load=26.7f
+ code_lo={code_p1_lo} code_mid={code_p1_mid} code_hi={code_p1_hi}

.control
set num_threads=1
set noinit
option klu
* slicer shifts
save eq_p eq_n
save xphase0.q_lo xphase0.q_mid xphase0.q_hi xphase1.q_lo xphase1.q_mid xphase1.q_hi
let supply = @vsupply[dc]

* A slow ramp of the shared input crosses every flip at its code, and each decision is
* paired with the slicer-pin voltage averaged over the clock period around its sample, so
* kickback steps average out. A slicer's threshold moves with its previous decision, so
* its decisions alternate over a small band of the ramp: the lowest input decided high and
* the highest decided low bound that band, and the offset is its middle. The samples that
* bound it are printed too, so that a ramp which dwells about some flips can be checked.
let stop = (samples + 2) * 1e-9
tran 25p $&stop
linearize
let pins = v(eq_p) - v(eq_n)
let decided = vector(6) * 0
let highest_low = vector(6) * 0 - 1
let lowest_high = vector(6) * 0 + 1
let low_sample = vector(6) * 0 - 1
let high_sample = vector(6) * 0 - 1
let ends = vector(4) * 0

* bound each band, phase 0 sampling 0.5 ns after each whole nanosecond on the 25 ps grid
let sample = 0
while sample lt samples
  let edge = 60 + 40 * sample
  let level0 = mean(pins[edge - 14, edge + 26])
  let decided[0] = v(xphase0.q_lo)[edge + 38] gt supply / 2
  let decided[1] = v(xphase0.q_mid)[edge + 38] gt supply / 2
  let decided[2] = v(xphase0.q_hi)[edge + 38] gt supply / 2
  let edge = 81 + 40 * sample
  let level1 = mean(pins[edge - 14, edge + 26])
  let decided[3] = v(xphase1.q_lo)[edge + 38] gt supply / 2
  let decided[4] = v(xphase1.q_mid)[edge + 38] gt supply / 2
  let decided[5] = v(xphase1.q_hi)[edge + 38] gt supply / 2
  if sample eq 0
    let ends[0] = level0
    let ends[2] = level1
  end
  let ends[1] = level0
  let ends[3] = level1
  let slicer = 0
  while slicer lt 6
    let level = level0
    if slicer ge 3
      let level = level1
    end
    if decided[slicer] gt 0.5
      if level lt lowest_high[slicer]
        let lowest_high[slicer] = level
        let high_sample[slicer] = sample
      end
    else
      if level gt highest_low[slicer]
        let highest_low[slicer] = level
        let low_sample[slicer] = sample
      end
    end
    let slicer = slicer + 1
  end
  let sample = sample + 1
end

* report each flip that lies inside the ramp
let slicer = 0
foreach name p0_lo p0_mid p0_hi p1_lo p1_mid p1_hi
  let first = ends[2 * floor(slicer / 3)]
  let last = ends[2 * floor(slicer / 3) + 1]
  let offset_mv = 1e3 * (highest_low[slicer] + lowest_high[slicer]) / 2
  let memory_mv = 1e3 * (highest_low[slicer] - lowest_high[slicer])
  let low = low_sample[slicer]
  let high = high_sample[slicer]
  if (lowest_high[slicer] gt first) and (highest_low[slicer] lt last)
    echo "offset_{$name}_mv = $&offset_mv"
    echo "memory_{$name}_mv = $&memory_mv"
    echo "low_sample_{$name} = $&low"
    echo "high_sample_{$name} = $&high"
  else
    echo "slicer_offsets: $name did not flip inside the ramp"
  end
  let slicer = slicer + 1
end

* print each phase's pin voltage at the first and last sample
let end = 0
foreach name first_p0 last_p0 first_p1 last_p1
  let end_mv = 1e3 * ends[end]
  echo "pins_{$name}_mv = $&end_mv"
  let end = end + 1
end
.endc
