Ovaleye CTLE peaking and PAM4 staircase

* Supplies and bias
vctle vddctle 0 {vdd}
vslicer vdd 0 {vdd}
vgnd vss 0 0
iref vddctle ibias 20u
.param calon=0
vcal cal 0 {calon * vdd}
vcalb calb 0 {(1 - calon) * vdd}

* Slicer references and held clocks, one phase evaluating and one precharging
vref ref 0 1.0
vclk0 clk0src 0 {vdd}
vclk1 clk1src 0 0
rclk0 clk0src clk0 50
rclk1 clk1src clk1 50

* Input common mode, and the saturation margins of the input pair and tails when headroom is 1
.param vcm=1.0 headroom=0
.csparam headroom={headroom}

* Data through 50 ohm per side at the input common mode: AC drive, then a slow +-400 mV PAM4 staircase
vdatap srcp 0 dc {vcm} ac 0.5 pwl(0 {vcm} 1n {vcm} 1.06n {vcm-0.2} 6n {vcm-0.2} 6.06n {vcm-0.06667}
+ 11n {vcm-0.06667} 11.06n {vcm+0.06667} 16n {vcm+0.06667} 16.06n {vcm+0.2} 21n {vcm+0.2} 21.06n {vcm-0.2}
+ 26n {vcm-0.2})
vdatan srcn 0 dc {vcm} ac 0.5 180 pwl(0 {vcm} 1n {vcm} 1.06n {vcm+0.2} 6n {vcm+0.2} 6.06n {vcm+0.06667}
+ 11n {vcm+0.06667} 11.06n {vcm-0.06667} 16n {vcm-0.06667} 16.06n {vcm-0.2} 21n {vcm-0.2} 21.06n {vcm+0.2}
+ 26n {vcm+0.2})
rdatap srcp inp 50
rdatan srcn inn 50

* CTLE and its six slicers
xctle inp inn outp outn ibias cal calb vddctle vss ctle
* Route from the CTLE to its six slicers, outside the drawn CTLE: estimated 30 fF a side
xroutep outp vss cparasitic C=30f
xrouten outn vss cparasitic C=30f
xslicer0 outp outn ref ref clk0 q0 qb0 vdd vss slicer
xslicer1 outp outn ref ref clk0 q1 qb1 vdd vss slicer
xslicer2 outp outn ref ref clk0 q2 qb2 vdd vss slicer
xslicer3 outp outn ref ref clk1 q3 qb3 vdd vss slicer
xslicer4 outp outn ref ref clk1 q4 qb4 vdd vss slicer
xslicer5 outp outn ref ref clk1 q5 qb5 vdd vss slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Working point
op
let ctle_power_mw = 1e3 * (-i(vctle) * v(vddctle) + 20e-6 * v(vddctle))
let out_cm_v = (v(outp) + v(outn)) / 2
let tail_v = v(xctle.tailp)
print ctle_power_mw out_cm_v tail_v

* Differential gain into the slicers
ac dec 40 1e5 1e10
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata ctle_ac.txt gain

* Save vds - vdsat of the input pair and tails (PSP's vsat)
* The probes name the devices of the merged extraction (make layout), which only
* signoff/ovaleye.toml simulates, so leave headroom at 0 under any other netlist.
if headroom > 0
  save all @n.xctle.xm_inp_outn_tailp.nsg13_lv_nmos[vsat] @n.xctle.xm_inn_outp_tailn.nsg13_lv_nmos[vsat]
  save @n.xctle.xm_ibias_vss_tailp.nsg13_lv_nmos[vsat] @n.xctle.xm_ibias_vss_tailn.nsg13_lv_nmos[vsat]
end

* Staircase, source EMF as the level reference
* A 10 ps step bound leaves the levels within 1 uV. The tail minima read up to 1 mV high because
* the step misses the bottom of each dip (tail_min_v 0.2 mV at tt, and 0.9 mV at 20 ps).
tran 10p 26n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let tailp = v(xctle.tailp)
let tailn = v(xctle.tailn)
wrdata ctle_step.txt vin vout tailp tailn

* Write the margins beside the staircase
if headroom > 0
  let pairp_margin = @n.xctle.xm_inp_outn_tailp.nsg13_lv_nmos[vsat]
  let pairn_margin = @n.xctle.xm_inn_outp_tailn.nsg13_lv_nmos[vsat]
  let tailp_margin = @n.xctle.xm_ibias_vss_tailp.nsg13_lv_nmos[vsat]
  let tailn_margin = @n.xctle.xm_ibias_vss_tailn.nsg13_lv_nmos[vsat]
  wrdata ctle_headroom.txt vin pairp_margin pairn_margin tailp_margin tailn_margin
end

* Differential gain again with cal asserted
alterparam calon = 1
reset
ac dec 40 1e5 1e10
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata ctle_cal.txt gain
.endc
.end
