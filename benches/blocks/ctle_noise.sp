* CTLE output noise into its six slicers

* KLU returns no noise result, so select Sparse 1.3
.options sparse

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcommon vcm 0 1.0
ireference vdd ibias 20u
vcal cal 0 0
vcalb calb 0 {vdd}

* matched 50 ohm source per side at the input common mode, its thermal noise included
vinp source_p 0 dc 1.0 ac 1
vinn source_n 0 dc 1.0
rsource_p source_p pad_p 50
rsource_n source_n pad_n 50

* pads, termination and CTLE
xpad_p pad_p core_p vdd vss pad_esd
xpad_n pad_n core_n vdd vss pad_esd
xterm core_p core_n vcm vss rx_term
xctle core_p core_n outp outn ibias cal calb vdd vss ctle
* route to the six slicers, outside the drawn CTLE, as rx_lane carries it
xroute_p outp vss cparasitic C=30f
xroute_n outn vss cparasitic C=30f

* six slicers in precharge, references at the output common mode
vreference reference 0 {vdd - 0.2}
vclock slicer_clock 0 0
xload0 outp outn reference reference slicer_clock q0 qb0 vdd vss slicer
xload1 outp outn reference reference slicer_clock q1 qb1 vdd vss slicer
xload2 outp outn reference reference slicer_clock q2 qb2 vdd vss slicer
xload3 outp outn reference reference slicer_clock q3 qb3 vdd vss slicer
xload4 outp outn reference reference slicer_clock q4 qb4 vdd vss slicer
xload5 outp outn reference reference slicer_clock q5 qb5 vdd vss slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The slicer averages its input over its integration window T, whose noise bandwidth is
* 1/(2 T). T is 49 ps at ff_cold, 74 ps at tt and 114 ps at ss_hot (slicer_noise deck), so
* 10 GHz holds the widest band at every corner. Noise below 1 MHz is left out.
set band = 10e9

* Sweep the output noise to 20 GHz
noise v(outp,outn) vinp dec 20 1e6 20e9
setplot noise1
let density = onoise_spectrum
wrdata ctle_noise.txt density
setplot noise2
let sweep_uv = 1e6 * onoise_total
echo "ctle_noise_20ghz_uv_rms = $&sweep_uv"

* Integrate again over the slicer's band
noise v(outp,outn) vinp dec 20 1e6 $band
let band_uv = 1e6 * onoise_total
echo "ctle_noise_uv_rms = $&band_uv"

* Read the density at 1 GHz
noise v(outp,outn) vinp lin 1 1e9 1e9
let density_nv = 1e9 * onoise_spectrum
echo "ctle_noise_1ghz_nv = $&density_nv"
.endc
