# Behavioural blocks

`blocks.spice` holds a behavioural stand-in for every leaf block of the lane, with the leaf's own name and port order, so you can run `spice/rx_phase.spice` and `spice/rx_lane.spice` before the transistor blocks are drawn. The file uses only ngspice built-ins (R, C, controlled and B sources, XSPICE bridges, gates and flip-flops) and loads no PDK models. The deck must define `.param vdd`. These blocks are a debugging aid and must never be used in a sign-off bench.

## What each block models

| block | behaviour |
|---|---|
| pad_esd | 200 fF from pad to vss, 1 ohm from pad to core |
| rx_term | 50 ohm from each input to vcm, 10 pF from vcm to vss |
| ctle | linear, DC gain -4.4 dB, zero at 350 MHz, poles at 1.4 GHz and 6 GHz (7.7 dB above DC at 1 GHz), outputs at 1.0 V ± v/2 behind 100 ohm, shorted while cal is above vdd/2 |
| slicer | q = 1 when (inp - inn) > (refp - refn) at a rising clk edge, held until the next one, 100 ps clock to q |
| thr_dac | refp - refn = (code - 64) x 4 mV around 1.0 V, first-order settling with 10 ns |
| therm2gray | msb = mid, lsb = lo xor hi, 33 ps |
| demux4 | shift, parallel and output registers on clk, load and clk250, 53 ps clock to q |
| clkbuf | out non-inverting, 100 ps; sout the same with its fall 120 ps later |
| clkdiv4 | Johnson counter on clk0 held low by rst, clk250 100 ps after clk0, load0 100 ps after clk180 |

The ctle ibias pin is loaded with 25 kohm, so the 20 uA reference sits near 0.5 V as it does on the diode-connected NMOS. The thr_dac ibias pin has only 1 Gohm to vss. The ctle calb pin is not used.

## Limits

- Every logic threshold is vdd/2 measured from ground, so vss must be the ground node.
- No block draws supply current, so energy figures from these blocks are meaningless.
- The slicer has no metastability, offset, noise or kickback, and its input draws no current.
- The thr_dac outputs are ideal sources behind the settling filter and do not move with vdd or corner.
- XSPICE bridges detect a clock edge at the first time step past vdd/2, so each sampling instant has up to one time step of jitter.

## Symbol order

A 150 ns run of `rx_lane` with these blocks (PRBS7 PAM4 driven from 50 ohm per side straight into the pads, thresholds of -100, 0 and +100 mV on both phases, 4.3 s of CPU time) showed that phase 1 holds the oldest symbol of each word, because it loads on clk250 shortly after a phase 0 shift edge and half a period before its own next shift. `spice/rx_lane.spice` therefore wires phase 1's oldest symbol to d15 and d14, so that the symbols of a word read oldest first as (d15, d14), (d13, d12) and so on down to (d1, d0).
