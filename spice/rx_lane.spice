* Ovaleye receiver lane

* Pads to word: d15 and d14 hold the oldest symbol of each word, which phase 1 sampled,
* because phase 1 loads on clk250 a whole phase-1 period before phase 0 loads on load0.
* The supplies are split by block type so that each can be measured on its own. They are
* joined on the chip's grid.
.subckt rx_lane inp inn vcm ibias clk0 clk180 rst cal calb
+ p0_lo6 p0_lo5 p0_lo4 p0_lo3 p0_lo2 p0_lo1 p0_lo0
+ p0_mid6 p0_mid5 p0_mid4 p0_mid3 p0_mid2 p0_mid1 p0_mid0
+ p0_hi6 p0_hi5 p0_hi4 p0_hi3 p0_hi2 p0_hi1 p0_hi0
+ p1_lo6 p1_lo5 p1_lo4 p1_lo3 p1_lo2 p1_lo1 p1_lo0
+ p1_mid6 p1_mid5 p1_mid4 p1_mid3 p1_mid2 p1_mid1 p1_mid0
+ p1_hi6 p1_hi5 p1_hi4 p1_hi3 p1_hi2 p1_hi1 p1_hi0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250
+ vdd_ctle vdd_dac vdd_slicer vdd_gray vdd_demux vdd_clkbuf vdd_divider vdd_esd vss

* Pads and termination
xpad_p inp core_p vdd_esd vss pad_esd
xpad_n inn core_n vdd_esd vss pad_esd
xterm core_p core_n vcm vss rx_term

* Equalizer
xctle core_p core_n eq_p eq_n ibias cal calb vdd_ctle vss ctle
* Route from the CTLE to the six slicers of both phases, outside the drawn CTLE: estimated 30 fF a side
xroute_p eq_p vss cparasitic C=30f
xroute_n eq_n vss cparasitic C=30f

* Phase 0 samples on clk0
xphase0 eq_p eq_n clk0 ibias
+ p0_lo6 p0_lo5 p0_lo4 p0_lo3 p0_lo2 p0_lo1 p0_lo0
+ p0_mid6 p0_mid5 p0_mid4 p0_mid3 p0_mid2 p0_mid1 p0_mid0
+ p0_hi6 p0_hi5 p0_hi4 p0_hi3 p0_hi2 p0_hi1 p0_hi0
+ load0 clk250 d13 d9 d5 d1 d12 d8 d4 d0 pclk0
+ vdd_dac vdd_slicer vdd_gray vdd_demux vdd_clkbuf vss rx_phase

* Phase 1 samples on clk180
xphase1 eq_p eq_n clk180 ibias
+ p1_lo6 p1_lo5 p1_lo4 p1_lo3 p1_lo2 p1_lo1 p1_lo0
+ p1_mid6 p1_mid5 p1_mid4 p1_mid3 p1_mid2 p1_mid1 p1_mid0
+ p1_hi6 p1_hi5 p1_hi4 p1_hi3 p1_hi2 p1_hi1 p1_hi0
+ clk250 clk250 d15 d11 d7 d3 d14 d10 d6 d2 pclk1
+ vdd_dac vdd_slicer vdd_gray vdd_demux vdd_clkbuf vss rx_phase

* Word clock
xdiv pclk0 pclk1 rst clk250 load0 vdd_divider vss clkdiv4
.ends rx_lane
