* phase clock loads and clock buffer power

* supplies, each clock buffer on its own
vsupply vdd 0 {vdd}
vground vss 0 0
vsupply_buffer0 vdd_buffer0 0 {vdd}
vsupply_buffer1 vdd_buffer1 0 {vdd}

* bench clocks from 50 ohm, phase 1 late by 25 ps, and reset released between clk0 edges
vclock0 clock0_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclock0 clock0_source clk0 50
vclock180 clock180_source 0 pulse({vdd} 0 0.525n 50p 50p 450p 1n)
rclock180 clock180_source clk180 50
vreset reset_source 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)
rreset reset_source reset 50

* Clock buffers. A 0 V source in each output carries the charge that its load draws.
xbuffer0 clk0 pclk0_drive slicer_clk0_drive vdd_buffer0 vss clkbuf
xbuffer1 clk180 pclk1_drive slicer_clk1_drive vdd_buffer1 vss clkbuf
vpins0 pclk0_drive pclk0 0
vpins1 pclk1_drive pclk1 0
vslicer_pins0 slicer_clk0_drive slicer_clk0 0
vslicer_pins1 slicer_clk1_drive slicer_clk1 0

* divider and demultiplexers as rx_lane connects them
xdivider pclk0 pclk1 reset clk250 load0 vdd vss clkdiv4
xdemux_msb0 msb0 pclk0 load0 clk250 p0_msb0 p0_msb1 p0_msb2 p0_msb3 vdd vss demux4
xdemux_lsb0 lsb0 pclk0 load0 clk250 p0_lsb0 p0_lsb1 p0_lsb2 p0_lsb3 vdd vss demux4
xdemux_msb1 msb1 pclk1 clk250 clk250 p1_msb0 p1_msb1 p1_msb2 p1_msb3 vdd vss demux4
xdemux_lsb1 lsb1 pclk1 clk250 clk250 p1_lsb0 p1_lsb1 p1_lsb2 p1_lsb3 vdd vss demux4

* Demultiplexer data toggling every symbol, the lsb at half the rate
vmsb0 msb0 0 pulse(0 {vdd} 0.85n 50p 50p 950p 2n)
vlsb0 lsb0 0 pulse(0 {vdd} 0.85n 50p 50p 1.95n 4n)
vmsb1 msb1 0 pulse(0 {vdd} 1.35n 50p 50p 950p 2n)
vlsb1 lsb1 0 pulse(0 {vdd} 1.35n 50p 50p 1.95n 4n)

* three slicers on each stretched clock, inputs held apart so that they decide cleanly
vinp inp 0 1.02
vinn inn 0 0.98
vreference reference 0 1.0
xslicer_lo0 inp inn reference reference slicer_clk0 q_lo0 qb_lo0 vdd vss slicer
xslicer_mid0 inp inn reference reference slicer_clk0 q_mid0 qb_mid0 vdd vss slicer
xslicer_hi0 inp inn reference reference slicer_clk0 q_hi0 qb_hi0 vdd vss slicer
xslicer_lo1 inp inn reference reference slicer_clk1 q_lo1 qb_lo1 vdd vss slicer
xslicer_mid1 inp inn reference reference slicer_clk1 q_mid1 qb_mid1 vdd vss slicer
xslicer_hi1 inp inn reference reference slicer_clk1 q_hi1 qb_hi1 vdd vss slicer

.control
set num_threads=1
tran 5p 12.5n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Each measure starts at -1, so one that is not found is counted rather than left at an old value
let missed = 0

* Power of each buffer over one clk250 period
let from = 8.5e-9
let to = 12.5e-9
let current0 = 1
meas tran current0 avg i(vsupply_buffer0) from=$&from to=$&to
let current1 = 1
meas tran current1 avg i(vsupply_buffer1) from=$&from to=$&to
let missed = missed + (current0 gt 0) + (current1 gt 0)
let clkbuf0_uw = -current0 * supply * 1e6
let clkbuf1_uw = -current1 * supply * 1e6

* Charge into each output's pins over its rise and over its fall, as a capacitance at the supply.
* Phase 0's bench clock rises through half the supply at 8.525 ns and phase 1's 525 ps later. The
* rise window opens 100 ps ahead of that, after the slowest stretched fall has ended, and the fall
* window closes 100 ps ahead of the next one.
foreach phase 0 1
  let rise_from = 8.425e-9 + 0.525e-9 * $phase
  let fall_from = rise_from + 0.5e-9
  let fall_to = rise_from + 1e-9
  foreach output pins slicer_pins
    let rise_charge = -1
    meas tran rise_charge integ i(v{$output}{$phase}) from=$&rise_from to=$&fall_from
    let fall_charge = 1
    meas tran fall_charge integ i(v{$output}{$phase}) from=$&fall_from to=$&fall_to
    let missed = missed + (rise_charge le 0) + (fall_charge ge 0)
    let {$output}_p{$phase}_ff = (rise_charge - fall_charge) / 2 / supply * 1e15
  end
end

* Edges of phase 0's outputs after the bench edge, at half the supply
let edge = -1
meas tran edge when v(clk0)=$&half rise=9
let edge_fall = -1
meas tran edge_fall when v(clk0)=$&half fall=9
let out_rise = -1
meas tran out_rise when v(pclk0)=$&half rise=1 from=$&edge
let out_fall = -1
meas tran out_fall when v(pclk0)=$&half fall=1 from=$&edge_fall
let slicer_rise = -1
meas tran slicer_rise when v(slicer_clk0)=$&half rise=1 from=$&edge
let slicer_fall = -1
meas tran slicer_fall when v(slicer_clk0)=$&half fall=1 from=$&edge_fall
let missed = missed + (edge lt 0) + (edge_fall lt 0) + (out_rise lt 0) + (out_fall lt 0)
let missed = missed + (slicer_rise lt 0) + (slicer_fall lt 0)
let out_rise_ps = (out_rise - edge) * 1e12
let out_fall_ps = (out_fall - edge_fall) * 1e12
let slicer_rise_ps = (slicer_rise - edge) * 1e12
let slicer_fall_ps = (slicer_fall - edge_fall) * 1e12
let stretch_ps = (slicer_fall - out_fall) * 1e12
let slicer_high_ps = (slicer_fall - slicer_rise) * 1e12

if missed eq 0
  print clkbuf0_uw clkbuf1_uw pins_p0_ff pins_p1_ff slicer_pins_p0_ff slicer_pins_p1_ff
  print out_rise_ps out_fall_ps slicer_rise_ps slicer_fall_ps stretch_ps slicer_high_ps
else
  echo "clock_load: $&missed measures not found or of the wrong sign, so no figure is printed"
end
.endc
