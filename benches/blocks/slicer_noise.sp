* slicer input noise during integration

.param offset=2m

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bench clock from 50 ohm, rising through 50 % at 0.5 and 1.5 ns
vclock clock_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50

* phase clock buffer and its load
xbuffer clock_in plain_clk clk vdd vss clkbuf
xgray q0 qb0 q1 qb1 q2 qb2 msb lsb vdd vss therm2gray
xdemux0 msb plain_clk vss vss word0 word1 word2 word3 vdd vss demux4
xdemux1 lsb plain_clk vss vss word4 word5 word6 word7 vdd vss demux4

* input from the CTLE output resistance, half a DAC step above the threshold so that the decision has a sign
vdatap data_source_p 0 {vdd - 0.2 + offset / 2}
vdatan data_source_n 0 {vdd - 0.2 - offset / 2}
rdatap data_source_p datap 160
rdatan data_source_n datan 160
vreference reference 0 {vdd - 0.2}

* three slicers of one phase, the first one measured
xslicer0 datap datan reference reference clk q0 qb0 vdd vss slicer
xslicer1 datap datan reference reference clk q1 qb1 vdd vss slicer
xslicer2 datap datan reference reference clk q2 qb2 vdd vss slicer

.control
set num_threads=1
save clk vdd xslicer0.xa xslicer0.xb
+ @n.xslicer0.xm1.nsg13_lv_nmos[gm] @n.xslicer0.xm2.nsg13_lv_nmos[gm]
+ @n.xslicer0.xm1.nsg13_lv_nmos[ids] @n.xslicer0.xm4.nsg13_lv_nmos[ids]
+ @n.xslicer0.xm1.nsg13_lv_nmos[sid] @n.xslicer0.xm2.nsg13_lv_nmos[sid]
+ @n.xslicer0.xm3.nsg13_lv_nmos[sid] @n.xslicer0.xm4.nsg13_lv_nmos[sid]
+ @n.xslicer0.xm5.nsg13_lv_nmos[vgt]
tran 2p 1.75n

* Integrate from the second clock edge at the slicer until the cross-coupled NMOS pair turns on,
* which ends the integration and starts the regeneration
let half = v(vdd)[0] / 2
let overdrive = @n.xslicer0.xm5.nsg13_lv_nmos[vgt]
meas tran clock_time when v(clk)=half rise=2
meas tran trip_time when overdrive=0 rise=1 td=$&clock_time
meas tran gm_time_p integ @n.xslicer0.xm1.nsg13_lv_nmos[gm] from=$&clock_time to=$&trip_time
meas tran gm_time_n integ @n.xslicer0.xm2.nsg13_lv_nmos[gm] from=$&clock_time to=$&trip_time

* Collect the thermal noise of all four pair devices, which land on the two integrating nodes
let signal_noise = @n.xslicer0.xm1.nsg13_lv_nmos[sid] + @n.xslicer0.xm2.nsg13_lv_nmos[sid]
let noise_density = signal_noise + @n.xslicer0.xm3.nsg13_lv_nmos[sid] + @n.xslicer0.xm4.nsg13_lv_nmos[sid]
meas tran noise_time integ noise_density from=$&clock_time to=$&trip_time

* Take the node capacitance as charge over voltage. The precharge and cross-coupled devices carry
* under 0.2 % of the pair's charge in this window, so only the pair's drain current is counted.
let node_current = @n.xslicer0.xm1.nsg13_lv_nmos[ids] + @n.xslicer0.xm4.nsg13_lv_nmos[ids]
meas tran node_charge integ node_current from=$&clock_time to=$&trip_time
meas tran node_start find v(xslicer0.xa) at=$&clock_time
meas tran node_end find v(xslicer0.xa) at=$&trip_time

* Report, with gamma chosen so that 4kT*gamma*gm over the window gives the model's own drain noise.
* Do not name the temperature kelvin: ngspice's constant kelvin (-273.15) would stand in if the let failed.
let temperature_k = $temp + 273.15
let gm_time = (gm_time_p + gm_time_n) / 2
let excess = noise_time / (16 * 1.380649e-23 * temperature_k * gm_time)
let integration_ps = 1e12 * (trip_time - clock_time)
let node_ff = 1e15 * node_charge / (node_start - node_end)
let gm_ms = 1e3 * gm_time / (trip_time - clock_time)
let gm_time_ff = 1e15 * gm_time
echo "slicer_temperature_c = $temp"
echo "slicer_integration_ps = $&integration_ps"
echo "slicer_node_ff = $&node_ff"
echo "slicer_gm_ms = $&gm_ms"
echo "slicer_gm_time_ff = $&gm_time_ff"
echo "slicer_excess_factor = $&excess"
.endc
