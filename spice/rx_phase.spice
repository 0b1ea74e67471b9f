* Ovaleye receiver phase

* One half-rate phase: clock buffer, three threshold DACs and slicers, thermometer-to-Gray
* logic and two 1:4 demultiplexers. msb0 and lsb0 are the oldest symbol of the word.
.subckt rx_phase inp inn clk ibias
+ lo6 lo5 lo4 lo3 lo2 lo1 lo0 mid6 mid5 mid4 mid3 mid2 mid1 mid0 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ load clk250 msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 pclk
+ vdd_dac vdd_slicer vdd_gray vdd_demux vdd_clkbuf vss

* Phase clocks, the slicers' one stretched
xbuf clk pclk slicer_clk vdd_clkbuf vss clkbuf

* Thresholds
xdac_lo lo6 lo5 lo4 lo3 lo2 lo1 lo0 ibias ref_lo_p ref_lo_n vdd_dac vss thr_dac
xdac_mid mid6 mid5 mid4 mid3 mid2 mid1 mid0 ibias ref_mid_p ref_mid_n vdd_dac vss thr_dac
xdac_hi hi6 hi5 hi4 hi3 hi2 hi1 hi0 ibias ref_hi_p ref_hi_n vdd_dac vss thr_dac

* Slicers
xslice_lo inp inn ref_lo_p ref_lo_n slicer_clk q_lo qb_lo vdd_slicer vss slicer
xslice_mid inp inn ref_mid_p ref_mid_n slicer_clk q_mid qb_mid vdd_slicer vss slicer
xslice_hi inp inn ref_hi_p ref_hi_n slicer_clk q_hi qb_hi vdd_slicer vss slicer

* Thermometer to Gray
xgray q_lo qb_lo q_mid qb_mid q_hi qb_hi gray_msb gray_lsb vdd_gray vss therm2gray

* Demultiplexers
xdemux_msb gray_msb pclk load clk250 msb0 msb1 msb2 msb3 vdd_demux vss demux4
xdemux_lsb gray_lsb pclk load clk250 lsb0 lsb1 lsb2 lsb3 vdd_demux vss demux4
.ends rx_phase
