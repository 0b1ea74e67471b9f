Ovaleye divider and demultiplexer timing

* Supplies, one per block type
vvdd vdd 0 {vdd}
vvdd_clkbuf vdd_clkbuf 0 {vdd}
vvdd_demux vdd_demux 0 {vdd}
vvdd_div vdd_div 0 {vdd}
vvdd_gray vdd_gray 0 {vdd}
vvdd_slicer vdd_slicer 0 {vdd}
vvss vss 0 0

* Bench clocks, 50 ohm, 50 ps edges, phase 1 late by 25 ps
vclk0 clk0_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk0 clk0_src clk0 50
vclk180 clk180_src 0 pulse({vdd} 0 0.525n 50p 50p 450p 1n)
rclk180 clk180_src clk180 50

* Reset released between clk0 edges
vrst rst_src 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)
rrst rst_src rst 50

* Clock buffers and divider
xbuf0 clk0 pclk0 sclk0 vdd_clkbuf vss clkbuf
xbuf1 clk180 pclk1 sclk1 vdd_clkbuf vss clkbuf
xdiv pclk0 pclk1 rst clk250 load0 vdd_div vss clkdiv4

* Slicers as clock loads, inputs held apart so that they decide cleanly
* Each phase's three slicers see the same nets, so one instance with m=3 stands for them. The
* kit's PSP and MIM devices take the multiplier, but the slicer's own 2 fF wire loads (cparasitic,
* no m= on their lines) stay single, which moves shift_to_load_ps by about 0.02 ps.
vinp inp 0 1.02
vinn inn 0 0.98
vref ref 0 1.0
xslice0 inp inn ref ref sclk0 slice0 slice0_b vdd_slicer vss slicer m=3
xslice1 inp inn ref ref sclk1 slice1 slice1_b vdd_slicer vss slicer m=3

* Thermometer patterns of both phases, 330 ps after each bench edge
* The msb alternates, so every shift stage toggles on every edge. The lsb repeats every
* 8 symbols with its second half inverted, so every parallel-register bit toggles on every load.
vlo0 lo0_src 0 pwl(0 {vdd} 0.830n {vdd} 0.880n 0 1.830n 0 1.880n {vdd} 2.830n {vdd} 2.880n {vdd} 3.830n {vdd} 3.880n {vdd} 4.830n {vdd} 4.880n {vdd} 5.830n {vdd} 5.880n {vdd} 6.830n {vdd} 6.880n 0 7.830n 0 7.880n {vdd} 8.830n {vdd} 8.880n 0 9.830n 0 9.880n {vdd} 10.830n {vdd} 10.880n {vdd} 11.830n {vdd} 11.880n {vdd} 12.830n {vdd} 12.880n {vdd} 13.830n {vdd} 13.880n {vdd} 14.830n {vdd} 14.880n 0 15.830n 0 15.880n {vdd} 16.830n {vdd} 16.880n 0 17.830n 0 17.880n {vdd} 18.830n {vdd} 18.880n {vdd} 19.830n {vdd} 19.880n {vdd} 20.830n {vdd} 20.880n {vdd} 21.830n {vdd} 21.880n {vdd} 22.830n {vdd} 22.880n 0 23.830n 0 23.880n {vdd} 24.830n {vdd} 24.880n 0 25.830n 0 25.880n {vdd} 26.830n {vdd} 26.880n {vdd})
rlo0 lo0_src lo0 50
vlob0 lob0_src 0 pwl(0 0 0.830n 0 0.880n {vdd} 1.830n {vdd} 1.880n 0 2.830n 0 2.880n 0 3.830n 0 3.880n 0 4.830n 0 4.880n 0 5.830n 0 5.880n 0 6.830n 0 6.880n {vdd} 7.830n {vdd} 7.880n 0 8.830n 0 8.880n {vdd} 9.830n {vdd} 9.880n 0 10.830n 0 10.880n 0 11.830n 0 11.880n 0 12.830n 0 12.880n 0 13.830n 0 13.880n 0 14.830n 0 14.880n {vdd} 15.830n {vdd} 15.880n 0 16.830n 0 16.880n {vdd} 17.830n {vdd} 17.880n 0 18.830n 0 18.880n 0 19.830n 0 19.880n 0 20.830n 0 20.880n 0 21.830n 0 21.880n 0 22.830n 0 22.880n {vdd} 23.830n {vdd} 23.880n 0 24.830n 0 24.880n {vdd} 25.830n {vdd} 25.880n 0 26.830n 0 26.880n 0)
rlob0 lob0_src lob0 50
vmid0 mid0_src 0 pwl(0 {vdd} 0.830n {vdd} 0.880n 0 1.830n 0 1.880n {vdd} 2.830n {vdd} 2.880n 0 3.830n 0 3.880n {vdd} 4.830n {vdd} 4.880n 0 5.830n 0 5.880n {vdd} 6.830n {vdd} 6.880n 0 7.830n 0 7.880n {vdd} 8.830n {vdd} 8.880n 0 9.830n 0 9.880n {vdd} 10.830n {vdd} 10.880n 0 11.830n 0 11.880n {vdd} 12.830n {vdd} 12.880n 0 13.830n 0 13.880n {vdd} 14.830n {vdd} 14.880n 0 15.830n 0 15.880n {vdd} 16.830n {vdd} 16.880n 0 17.830n 0 17.880n {vdd} 18.830n {vdd} 18.880n 0 19.830n 0 19.880n {vdd} 20.830n {vdd} 20.880n 0 21.830n 0 21.880n {vdd} 22.830n {vdd} 22.880n 0 23.830n 0 23.880n {vdd} 24.830n {vdd} 24.880n 0 25.830n 0 25.880n {vdd} 26.830n {vdd} 26.880n 0)
rmid0 mid0_src mid0 50
vmidb0 midb0_src 0 pwl(0 0 0.830n 0 0.880n {vdd} 1.830n {vdd} 1.880n 0 2.830n 0 2.880n {vdd} 3.830n {vdd} 3.880n 0 4.830n 0 4.880n {vdd} 5.830n {vdd} 5.880n 0 6.830n 0 6.880n {vdd} 7.830n {vdd} 7.880n 0 8.830n 0 8.880n {vdd} 9.830n {vdd} 9.880n 0 10.830n 0 10.880n {vdd} 11.830n {vdd} 11.880n 0 12.830n 0 12.880n {vdd} 13.830n {vdd} 13.880n 0 14.830n 0 14.880n {vdd} 15.830n {vdd} 15.880n 0 16.830n 0 16.880n {vdd} 17.830n {vdd} 17.880n 0 18.830n 0 18.880n {vdd} 19.830n {vdd} 19.880n 0 20.830n 0 20.880n {vdd} 21.830n {vdd} 21.880n 0 22.830n 0 22.880n {vdd} 23.830n {vdd} 23.880n 0 24.830n 0 24.880n {vdd} 25.830n {vdd} 25.880n 0 26.830n 0 26.880n {vdd})
rmidb0 midb0_src midb0 50
vhi0 hi0_src 0 pwl(0 0 0.830n 0 0.880n 0 1.830n 0 1.880n {vdd} 2.830n {vdd} 2.880n 0 3.830n 0 3.880n {vdd} 4.830n {vdd} 4.880n 0 5.830n 0 5.880n 0 6.830n 0 6.880n 0 7.830n 0 7.880n 0 8.830n 0 8.880n 0 9.830n 0 9.880n {vdd} 10.830n {vdd} 10.880n 0 11.830n 0 11.880n {vdd} 12.830n {vdd} 12.880n 0 13.830n 0 13.880n 0 14.830n 0 14.880n 0 15.830n 0 15.880n 0 16.830n 0 16.880n 0 17.830n 0 17.880n {vdd} 18.830n {vdd} 18.880n 0 19.830n 0 19.880n {vdd} 20.830n {vdd} 20.880n 0 21.830n 0 21.880n 0 22.830n 0 22.880n 0 23.830n 0 23.880n 0 24.830n 0 24.880n 0 25.830n 0 25.880n {vdd} 26.830n {vdd} 26.880n 0)
rhi0 hi0_src hi0 50
vhib0 hib0_src 0 pwl(0 {vdd} 0.830n {vdd} 0.880n {vdd} 1.830n {vdd} 1.880n 0 2.830n 0 2.880n {vdd} 3.830n {vdd} 3.880n 0 4.830n 0 4.880n {vdd} 5.830n {vdd} 5.880n {vdd} 6.830n {vdd} 6.880n {vdd} 7.830n {vdd} 7.880n {vdd} 8.830n {vdd} 8.880n {vdd} 9.830n {vdd} 9.880n 0 10.830n 0 10.880n {vdd} 11.830n {vdd} 11.880n 0 12.830n 0 12.880n {vdd} 13.830n {vdd} 13.880n {vdd} 14.830n {vdd} 14.880n {vdd} 15.830n {vdd} 15.880n {vdd} 16.830n {vdd} 16.880n {vdd} 17.830n {vdd} 17.880n 0 18.830n 0 18.880n {vdd} 19.830n {vdd} 19.880n 0 20.830n 0 20.880n {vdd} 21.830n {vdd} 21.880n {vdd} 22.830n {vdd} 22.880n {vdd} 23.830n {vdd} 23.880n {vdd} 24.830n {vdd} 24.880n {vdd} 25.830n {vdd} 25.880n 0 26.830n 0 26.880n {vdd})
rhib0 hib0_src hib0 50
vlo1 lo1_src 0 pwl(0 0 1.330n 0 1.380n {vdd} 2.330n {vdd} 2.380n {vdd} 3.330n {vdd} 3.380n {vdd} 4.330n {vdd} 4.380n {vdd} 5.330n {vdd} 5.380n {vdd} 6.330n {vdd} 6.380n 0 7.330n 0 7.380n {vdd} 8.330n {vdd} 8.380n 0 9.330n 0 9.380n {vdd} 10.330n {vdd} 10.380n {vdd} 11.330n {vdd} 11.380n {vdd} 12.330n {vdd} 12.380n {vdd} 13.330n {vdd} 13.380n {vdd} 14.330n {vdd} 14.380n 0 15.330n 0 15.380n {vdd} 16.330n {vdd} 16.380n 0 17.330n 0 17.380n {vdd} 18.330n {vdd} 18.380n {vdd} 19.330n {vdd} 19.380n {vdd} 20.330n {vdd} 20.380n {vdd} 21.330n {vdd} 21.380n {vdd} 22.330n {vdd} 22.380n 0 23.330n 0 23.380n {vdd} 24.330n {vdd} 24.380n 0 25.330n 0 25.380n {vdd} 26.330n {vdd} 26.380n {vdd} 27.330n {vdd} 27.380n {vdd})
rlo1 lo1_src lo1 50
vlob1 lob1_src 0 pwl(0 {vdd} 1.330n {vdd} 1.380n 0 2.330n 0 2.380n 0 3.330n 0 3.380n 0 4.330n 0 4.380n 0 5.330n 0 5.380n 0 6.330n 0 6.380n {vdd} 7.330n {vdd} 7.380n 0 8.330n 0 8.380n {vdd} 9.330n {vdd} 9.380n 0 10.330n 0 10.380n 0 11.330n 0 11.380n 0 12.330n 0 12.380n 0 13.330n 0 13.380n 0 14.330n 0 14.380n {vdd} 15.330n {vdd} 15.380n 0 16.330n 0 16.380n {vdd} 17.330n {vdd} 17.380n 0 18.330n 0 18.380n 0 19.330n 0 19.380n 0 20.330n 0 20.380n 0 21.330n 0 21.380n 0 22.330n 0 22.380n {vdd} 23.330n {vdd} 23.380n 0 24.330n 0 24.380n {vdd} 25.330n {vdd} 25.380n 0 26.330n 0 26.380n 0 27.330n 0 27.380n 0)
rlob1 lob1_src lob1 50
vmid1 mid1_src 0 pwl(0 0 1.330n 0 1.380n {vdd} 2.330n {vdd} 2.380n 0 3.330n 0 3.380n {vdd} 4.330n {vdd} 4.380n 0 5.330n 0 5.380n {vdd} 6.330n {vdd} 6.380n 0 7.330n 0 7.380n {vdd} 8.330n {vdd} 8.380n 0 9.330n 0 9.380n {vdd} 10.330n {vdd} 10.380n 0 11.330n 0 11.380n {vdd} 12.330n {vdd} 12.380n 0 13.330n 0 13.380n {vdd} 14.330n {vdd} 14.380n 0 15.330n 0 15.380n {vdd} 16.330n {vdd} 16.380n 0 17.330n 0 17.380n {vdd} 18.330n {vdd} 18.380n 0 19.330n 0 19.380n {vdd} 20.330n {vdd} 20.380n 0 21.330n 0 21.380n {vdd} 22.330n {vdd} 22.380n 0 23.330n 0 23.380n {vdd} 24.330n {vdd} 24.380n 0 25.330n 0 25.380n {vdd} 26.330n {vdd} 26.380n 0 27.330n 0 27.380n {vdd})
rmid1 mid1_src mid1 50
vmidb1 midb1_src 0 pwl(0 {vdd} 1.330n {vdd} 1.380n 0 2.330n 0 2.380n {vdd} 3.330n {vdd} 3.380n 0 4.330n 0 4.380n {vdd} 5.330n {vdd} 5.380n 0 6.330n 0 6.380n {vdd} 7.330n {vdd} 7.380n 0 8.330n 0 8.380n {vdd} 9.330n {vdd} 9.380n 0 10.330n 0 10.380n {vdd} 11.330n {vdd} 11.380n 0 12.330n 0 12.380n {vdd} 13.330n {vdd} 13.380n 0 14.330n 0 14.380n {vdd} 15.330n {vdd} 15.380n 0 16.330n 0 16.380n {vdd} 17.330n {vdd} 17.380n 0 18.330n 0 18.380n {vdd} 19.330n {vdd} 19.380n 0 20.330n 0 20.380n {vdd} 21.330n {vdd} 21.380n 0 22.330n 0 22.380n {vdd} 23.330n {vdd} 23.380n 0 24.330n 0 24.380n {vdd} 25.330n {vdd} 25.380n 0 26.330n 0 26.380n {vdd} 27.330n {vdd} 27.380n 0)
rmidb1 midb1_src midb1 50
vhi1 hi1_src 0 pwl(0 0 1.330n 0 1.380n {vdd} 2.330n {vdd} 2.380n 0 3.330n 0 3.380n 0 4.330n 0 4.380n 0 5.330n 0 5.380n 0 6.330n 0 6.380n 0 7.330n 0 7.380n {vdd} 8.330n {vdd} 8.380n 0 9.330n 0 9.380n {vdd} 10.330n {vdd} 10.380n 0 11.330n 0 11.380n 0 12.330n 0 12.380n 0 13.330n 0 13.380n 0 14.330n 0 14.380n 0 15.330n 0 15.380n {vdd} 16.330n {vdd} 16.380n 0 17.330n 0 17.380n {vdd} 18.330n {vdd} 18.380n 0 19.330n 0 19.380n 0 20.330n 0 20.380n 0 21.330n 0 21.380n 0 22.330n 0 22.380n 0 23.330n 0 23.380n {vdd} 24.330n {vdd} 24.380n 0 25.330n 0 25.380n {vdd} 26.330n {vdd} 26.380n 0 27.330n 0 27.380n 0)
rhi1 hi1_src hi1 50
vhib1 hib1_src 0 pwl(0 {vdd} 1.330n {vdd} 1.380n 0 2.330n 0 2.380n {vdd} 3.330n {vdd} 3.380n {vdd} 4.330n {vdd} 4.380n {vdd} 5.330n {vdd} 5.380n {vdd} 6.330n {vdd} 6.380n {vdd} 7.330n {vdd} 7.380n 0 8.330n 0 8.380n {vdd} 9.330n {vdd} 9.380n 0 10.330n 0 10.380n {vdd} 11.330n {vdd} 11.380n {vdd} 12.330n {vdd} 12.380n {vdd} 13.330n {vdd} 13.380n {vdd} 14.330n {vdd} 14.380n {vdd} 15.330n {vdd} 15.380n 0 16.330n 0 16.380n {vdd} 17.330n {vdd} 17.380n 0 18.330n 0 18.380n {vdd} 19.330n {vdd} 19.380n {vdd} 20.330n {vdd} 20.380n {vdd} 21.330n {vdd} 21.380n {vdd} 22.330n {vdd} 22.380n {vdd} 23.330n {vdd} 23.380n 0 24.330n 0 24.380n {vdd} 25.330n {vdd} 25.380n 0 26.330n 0 26.380n {vdd} 27.330n {vdd} 27.380n {vdd})
rhib1 hib1_src hib1 50

* Data path of both phases
xgray0 lo0 lob0 mid0 midb0 hi0 hib0 msb0 lsb0 vdd_gray vss therm2gray
xmsb0 msb0 pclk0 load0 clk250 p0_msb0 p0_msb1 p0_msb2 p0_msb3 vdd_demux vss demux4
xlsb0 lsb0 pclk0 load0 clk250 p0_lsb0 p0_lsb1 p0_lsb2 p0_lsb3 vdd_demux vss demux4
xgray1 lo1 lob1 mid1 midb1 hi1 hib1 msb1 lsb1 vdd_gray vss therm2gray
xmsb1 msb1 pclk1 clk250 clk250 p1_msb0 p1_msb1 p1_msb2 p1_msb3 vdd_demux vss demux4
xlsb1 lsb1 pclk1 clk250 clk250 p1_lsb0 p1_lsb1 p1_lsb2 p1_lsb3 vdd_demux vss demux4

* Logic inputs and wire
xwire_p0_msb0 p0_msb0 vss cparasitic C=10f
xwire_p0_msb1 p0_msb1 vss cparasitic C=10f
xwire_p0_msb2 p0_msb2 vss cparasitic C=10f
xwire_p0_msb3 p0_msb3 vss cparasitic C=10f
xwire_p0_lsb0 p0_lsb0 vss cparasitic C=10f
xwire_p0_lsb1 p0_lsb1 vss cparasitic C=10f
xwire_p0_lsb2 p0_lsb2 vss cparasitic C=10f
xwire_p0_lsb3 p0_lsb3 vss cparasitic C=10f
xwire_p1_msb0 p1_msb0 vss cparasitic C=10f
xwire_p1_msb1 p1_msb1 vss cparasitic C=10f
xwire_p1_msb2 p1_msb2 vss cparasitic C=10f
xwire_p1_msb3 p1_msb3 vss cparasitic C=10f
xwire_p1_lsb0 p1_lsb0 vss cparasitic C=10f
xwire_p1_lsb1 p1_lsb1 vss cparasitic C=10f
xwire_p1_lsb2 p1_lsb2 vss cparasitic C=10f
xwire_p1_lsb3 p1_lsb3 vss cparasitic C=10f

.control
set num_threads=1
* A 20 ps step bound moved shift_to_load_ps by 0.4 ps and clk_rise_ps by 2 ps
tran 10p 27.5n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Each crossing and sample starts at -1, so one that is not found is counted. ngspice keeps a
* failed measure's old value, and a figure made from it would look valid.
let missed = 0

* Power of each block, averaged over four word periods
meas tran i_clkbuf avg i(vvdd_clkbuf) from=9n to=25n
let clkbuf_uw = -i_clkbuf * supply / 2 * 1e6
print clkbuf_uw
meas tran i_demux avg i(vvdd_demux) from=9n to=25n
let demux4_uw = -i_demux * supply / 4 * 1e6
print demux4_uw
meas tran i_div avg i(vvdd_div) from=9n to=25n
let clkdiv4_uw = -i_div * supply * 1e6
print clkdiv4_uw
meas tran i_gray avg i(vvdd_gray) from=9n to=25n
let therm2gray_uw = -i_gray * supply / 2 * 1e6
print therm2gray_uw

* Clock edge at the slicers
let low = 0.2 * supply
let high = 0.8 * supply
let t_low = -1
meas tran t_low when v(pclk0)=$&low rise=1 td=9n
let missed = missed + (t_low eq -1)
let t_high = -1
meas tran t_high when v(pclk0)=$&high rise=1 td=9n
let missed = missed + (t_high eq -1)
let clk_rise_ps = (t_high - t_low) * 1e12
if missed eq 0
  print clk_rise_ps
end

* Shift changes around each load edge of both phases
let before = 1
let after = 1
let r = 2
while r <= 5
  let t_load = -1
  meas tran t_load when v(load0)=$&half rise=$&r
  let missed = missed + (t_load eq -1)
  let t_from = t_load - 1.5n
  let t_to = t_load + 1.5n
  foreach node xmsb0.s0 xmsb0.s1 xmsb0.s2 xmsb0.s3
    let t_shift = -1
    meas tran t_shift when v($node)=$&half cross=last from=$&t_from to=$&t_load
    let missed = missed + (t_shift eq -1)
    let candidate = t_load - t_shift
    if candidate lt before
      let before = candidate
    end
    let t_shift = -1
    meas tran t_shift when v($node)=$&half cross=1 from=$&t_load to=$&t_to
    let missed = missed + (t_shift eq -1)
    let candidate = t_shift - t_load
    if candidate lt after
      let after = candidate
    end
  end
  let r = r + 1
end
let r = 2
while r <= 5
  let t_load = -1
  meas tran t_load when v(clk250)=$&half rise=$&r
  let missed = missed + (t_load eq -1)
  let t_from = t_load - 1.5n
  let t_to = t_load + 1.5n
  foreach node xmsb1.s0 xmsb1.s1 xmsb1.s2 xmsb1.s3
    let t_shift = -1
    meas tran t_shift when v($node)=$&half cross=last from=$&t_from to=$&t_load
    let missed = missed + (t_shift eq -1)
    let candidate = t_load - t_shift
    if candidate lt before
      let before = candidate
    end
    let t_shift = -1
    meas tran t_shift when v($node)=$&half cross=1 from=$&t_load to=$&t_to
    let missed = missed + (t_shift eq -1)
    let candidate = t_shift - t_load
    if candidate lt after
      let after = candidate
    end
  end
  let r = r + 1
end
let shift_to_load = before
if after lt shift_to_load
  let shift_to_load = after
end
let shift_to_load_ps = shift_to_load * 1e12
if missed eq 0
  print shift_to_load_ps
end

* Parallel register to the clk250 output register
let word_setup = 1
let word_hold = 1
let same_edge_hold = 1
let r = 2
while r <= 5
  let t_load = -1
  meas tran t_load when v(load0)=$&half rise=$&r
  let missed = missed + (t_load eq -1)
  let t_to = t_load + 1n
  let t_word = -1
  meas tran t_word when v(xlsb0.p0)=$&half cross=1 from=$&t_load to=$&t_to
  let missed = missed + (t_word eq -1)
  let t_next = -1
  meas tran t_next when v(clk250)=$&half rise=1 from=$&t_word
  let missed = missed + (t_next eq -1)
  let candidate = t_next - t_word
  if candidate lt word_setup
    let word_setup = candidate
  end
  let t_from = t_word - 3.5n
  let t_last = -1
  meas tran t_last when v(clk250)=$&half rise=last from=$&t_from to=$&t_word
  let missed = missed + (t_last eq -1)
  let candidate = t_word - t_last
  if candidate lt word_hold
    let word_hold = candidate
  end
  let r = r + 1
end
let r = 2
while r <= 5
  let t_load = -1
  meas tran t_load when v(clk250)=$&half rise=$&r
  let missed = missed + (t_load eq -1)
  let t_to = t_load + 1n
  let t_word = -1
  meas tran t_word when v(xlsb1.p0)=$&half cross=1 from=$&t_load to=$&t_to
  let missed = missed + (t_word eq -1)
  let t_next = -1
  meas tran t_next when v(clk250)=$&half rise=1 from=$&t_word
  let missed = missed + (t_next eq -1)
  let candidate = t_next - t_word
  if candidate lt word_setup
    let word_setup = candidate
  end
  let candidate = t_word - t_load
  if candidate lt same_edge_hold
    let same_edge_hold = candidate
  end
  let r = r + 1
end

* Divider output retimed on clk180
let retime_setup = 1
let retime_hold = 1
let c = 3
while c <= 10
  let t_count = -1
  meas tran t_count when v(xdiv.count1b)=$&half cross=$&c
  let missed = missed + (t_count eq -1)
  let t_edge = -1
  meas tran t_edge when v(pclk1)=$&half rise=1 from=$&t_count
  let missed = missed + (t_edge eq -1)
  let candidate = t_edge - t_count
  if candidate lt retime_setup
    let retime_setup = candidate
  end
  let t_from = t_count - 1n
  let t_edge = -1
  meas tran t_edge when v(pclk1)=$&half rise=last from=$&t_from to=$&t_count
  let missed = missed + (t_edge eq -1)
  let candidate = t_count - t_edge
  if candidate lt retime_hold
    let retime_hold = candidate
  end
  let c = c + 1
end
let setup = before
let hold = after
if word_setup lt setup
  let setup = word_setup
end
if word_hold lt hold
  let hold = word_hold
end
if retime_setup lt setup
  let setup = retime_setup
end
if retime_hold lt hold
  let hold = retime_hold
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let same_edge_hold_ps = same_edge_hold * 1e12
if missed eq 0
  print setup_ps hold_ps same_edge_hold_ps
end

* Words after clk250, against the pattern
* The word shown after clk250 rise e was loaded at rise e - 2. Phase 1 loads on clk250, before
* its next shift edge, so its word starts one symbol earlier than phase 0's.
compose want_p0_msb0 values 0 0 0 0 0
compose want_p0_msb1 values 1 1 1 1 1
compose want_p0_msb2 values 0 0 0 0 0
compose want_p0_msb3 values 1 1 1 1 1
compose want_p0_lsb0 values 0 1 0 1 0
compose want_p0_lsb1 values 0 1 0 1 0
compose want_p0_lsb2 values 1 0 1 0 1
compose want_p0_lsb3 values 0 1 0 1 0
compose want_p1_msb0 values 0 0 0 0 0
compose want_p1_msb1 values 1 1 1 1 1
compose want_p1_msb2 values 0 0 0 0 0
compose want_p1_msb3 values 1 1 1 1 1
compose want_p1_lsb0 values 0 1 0 1 0
compose want_p1_lsb1 values 0 1 0 1 0
compose want_p1_lsb2 values 1 0 1 0 1
compose want_p1_lsb3 values 1 0 1 0 1
let word_errors = 0
let word_bits = 0
let e = 2
while e <= 6
  let t_word = -1
  meas tran t_word when v(clk250)=$&half rise=$&e
  let missed = missed + (t_word eq -1)
  let t_sample = t_word + 2n
  let w = e - 2
  foreach node p0_msb0 p0_msb1 p0_msb2 p0_msb3 p0_lsb0 p0_lsb1 p0_lsb2 p0_lsb3 p1_msb0 p1_msb1 p1_msb2 p1_msb3 p1_lsb0 p1_lsb1 p1_lsb2 p1_lsb3
    let bit = -1
    meas tran bit find v($node) at=$&t_sample
    let missed = missed + (bit eq -1)
    let got = bit gt half
    let wanted = want_$node
    let word_errors = word_errors + abs(got - wanted[w])
    let word_bits = word_bits + 1
  end
  let e = e + 1
end
if missed eq 0
  print word_bits word_errors
else
  echo "demux: $&missed crossings or samples not found, so no figure after the first of them is printed"
end
.endc

.end
