* thr_dac transfer into a slicer reference pair

* supplies, the slicer and CTLE on their own sources so that the DAC current reads alone
vdd vdd 0 {vdd}
vddslicer vddslicer 0 {vdd}
vddctle vdd_ctle 0 {vdd}
vss vss 0 0

* bias as rx_lane makes it: 20 uA into the CTLE's reference, inputs at the termination's
* common mode and cal released
ireference vdd_ctle ibias 20u
vcommon vcm 0 1.0
vcal cal 0 0
vcalb calb 0 {vdd}
xctle vcm vcm eq_p eq_n ibias cal calb vdd_ctle vss ctle

* code bits at CMOS levels from one swept code value
* Step the code in 1 ps, as the logic's registers do. A 50 ps ramp passed through every code
* between, and the transient stopped on ibias at ff 125 C with a step too small.
vcode code 0 dc 0 pwl(0 64 2n 64 2.001n 127 102n 127 102.001n 64)
bcode6 code6 0 v = {vdd} * (floor(v(code) / 64 + 0.002) - 2 * floor(v(code) / 128 + 0.002))
bcode5 code5 0 v = {vdd} * (floor(v(code) / 32 + 0.002) - 2 * floor(v(code) / 64 + 0.002))
bcode4 code4 0 v = {vdd} * (floor(v(code) / 16 + 0.002) - 2 * floor(v(code) / 32 + 0.002))
bcode3 code3 0 v = {vdd} * (floor(v(code) / 8 + 0.002) - 2 * floor(v(code) / 16 + 0.002))
bcode2 code2 0 v = {vdd} * (floor(v(code) / 4 + 0.002) - 2 * floor(v(code) / 8 + 0.002))
bcode1 code1 0 v = {vdd} * (floor(v(code) / 2 + 0.002) - 2 * floor(v(code) / 4 + 0.002))
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.002) - 2 * floor(v(code) / 2 + 0.002))

xdac code6 code5 code4 code3 code2 code1 code0 ibias refp refn vdd vss thr_dac

* slicer load in precharge
vclk clk 0 0
vinp inp 0 1.0
vinn inn 0 1.0
xslicer inp inn refp refn clk q qb vddslicer vss slicer

.control
set num_threads=1

* Read every code from its own operating point. A DC sweep over the codes left one code
* unconverged, 40 to 65 mV off its neighbours and with no message, at two crossings where two
* bits turn at once, with 50 and with 200 iterations allowed.
let codes = vector(128)
let threshold = vector(128)
let common_mode = 0
let dac_power_uw = 0
let index = 0
while index lt 128
  alter vcode dc = $&index
  op
  let value = v(refp) - v(refn)
  let common_value = (v(refp) + v(refn)) / 2
  let power_value = 1e6 * v(vdd) * -i(vdd)
  set source = $curplot
  setplot const
  let threshold[index] = {$source}.value
  if index eq 64
    let common_mode = {$source}.common_value
    let dac_power_uw = {$source}.power_value
  end
  destroy all
  let index = index + 1
end
setscale codes
wrdata dac_transfer.txt threshold

* summarize
let lsb_mv = 1000 * (threshold[127] - threshold[0]) / 127
let zero_mv = 1000 * threshold[64]
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_zero_mv = $&zero_mv"
echo "dac_common_mode_v = $&common_mode"
echo "dac_power_uw = $&dac_power_uw"

* Step the code from 64 to 127 and back, and time each 63 % point from the middle of the code edge
let rise_mark = threshold[64] + (1 - exp(-1)) * (threshold[127] - threshold[64])
let fall_mark = threshold[127] - (1 - exp(-1)) * (threshold[127] - threshold[64])
set rise_value = "$&rise_mark"
set fall_value = "$&fall_mark"
tran 200p 202n
let step = v(refp) - v(refn)
let rise_time = 0
let fall_time = 0
meas tran rise_time when step=$rise_value rise=1 td=2n
meas tran fall_time when step=$fall_value fall=1 td=102n

* Report only a rise while the code is high and a fall after it. A missed mark would time the
* other step from a threshold that had not settled.
let rose = (rise_time gt 2.0005e-9) and (rise_time lt 102.0005e-9)
let fell = fall_time gt 102.0005e-9
if rose and fell
  let tau_up_ps = 1e12 * (rise_time - 2.0005e-9)
  let tau_down_ps = 1e12 * (fall_time - 102.0005e-9)
  let tau_ps = max(tau_up_ps, tau_down_ps)
  echo "dac_tau_up_ps = $&tau_up_ps"
  echo "dac_tau_down_ps = $&tau_down_ps"
  echo "dac_tau_ps = $&tau_ps"
else
  echo "dac_transfer: the threshold did not pass 63 % of the code step both up and down"
end
.endc
