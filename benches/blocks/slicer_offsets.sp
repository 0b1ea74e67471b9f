* slicer offsets in place

* supplies, CTLE bias and cal released
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 20u
vcal cal 0 0
vcalb calb 0 {vdd}

* ramp centre and half span of the differential input, and the code of every DAC
.param centre=0 span=0.048 code=64

* differential input about 1.0 V through 50 ohm per side, ramped over centre +- span
vinp inp_source 0 pulse({1 + centre / 2 - span / 2} {1 + centre / 2 + span / 2} 1n 32n 1n 1n 100n)
vinn inn_source 0 pulse({1 - centre / 2 + span / 2} {1 - centre / 2 - span / 2} 1n 32n 1n 1n 100n)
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
vreset reset_source 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rreset reset_source rst 50

* code bits at CMOS levels
vbit6 bit6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vbit5 bit5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vbit4 bit4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vbit3 bit3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vbit2 bit2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit1 bit1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit0 bit0 0 {vdd * (code - 2 * floor(code / 2))}

* both phases and the word clock divider as in rx_lane
xphase0 eq_p eq_n clk0 ibias
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 bit6 bit5 bit4 bit3 bit2 bit1 bit0 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ load0 clk250 p0_msb0 p0_msb1 p0_msb2 p0_msb3 p0_lsb0 p0_lsb1 p0_lsb2 p0_lsb3 pclk0
+ vdd vdd vdd vdd vdd vss rx_phase
xphase1 eq_p eq_n clk180 ibias
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 bit6 bit5 bit4 bit3 bit2 bit1 bit0 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ clk250 clk250 p1_msb0 p1_msb1 p1_msb2 p1_msb3 p1_lsb0 p1_lsb1 p1_lsb2 p1_lsb3 pclk1
+ vdd vdd vdd vdd vdd vss rx_phase
xdiv pclk0 pclk1 rst clk250 load0 vdd vss clkdiv4

.control
set num_threads=1
set noinit
* slicer shifts
save eq_p eq_n
save xphase0.q_lo xphase0.q_mid xphase0.q_hi xphase1.q_lo xphase1.q_mid xphase1.q_hi
let supply = @vsupply[dc]

* A slow ramp of the shared input crosses every flip at code 64, and each decision is
* paired with the slicer-pin voltage averaged over the clock period around its sample, so
* kickback steps average out. A slicer's threshold moves with its previous decision, so
* its decisions alternate over a small band of the ramp: the lowest input decided high and
* the highest decided low bound that band, and the offset is its middle.
tran 25p 34n
linearize
let pins = v(eq_p) - v(eq_n)
let decided = vector(6) * 0
let highest_low = vector(6) * 0 - 1
let lowest_high = vector(6) * 0 + 1
let ends = vector(4) * 0

* bound each band, phase 0 sampling 0.5 ns after each whole nanosecond on the 25 ps grid
let sample = 0
while sample lt 32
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
    let high = decided[slicer]
    let highest_low[slicer] = (1 - high) * max(highest_low[slicer], level) + high * highest_low[slicer]
    let lowest_high[slicer] = high * min(lowest_high[slicer], level) + (1 - high) * lowest_high[slicer]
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
  if (lowest_high[slicer] gt first) and (highest_low[slicer] lt last)
    echo "offset_{$name}_mv = $&offset_mv"
    echo "memory_{$name}_mv = $&memory_mv"
  else
    echo "slicer_offsets: $name did not flip inside the ramp"
  end
  let slicer = slicer + 1
end
.endc
