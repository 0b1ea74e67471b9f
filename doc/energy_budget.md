# Energy budget

The receiver is held to 0.8 pJ/bit at tt, which at 4 Gb/s is 3.2 mW for the whole lane with its
clock buffers and bias. The lane drew 5.02 mW (1.26 pJ/bit) at tt in the CI run of commit 0c7d74f,
read per supply by the lane bench on the transistor lane with the CTLE extracted. The table gives
each block's share of the 3.2 mW, what sets its current, and what it can give before a row moves.

| Block | At 0c7d74f | Set by | Change | Share | Rows at risk |
|---|---|---|---|---|---|
| CTLE with its 20 uA reference | 3.02 mW | output pole into a fixed 51 fF of route and six slicer gates, plus its own drains and cal gate | impedance doubled: 0.62 mA a tail, pair at half its width and the same gm/Id, loads and Rs twice as long, Cs 1.23 pF, cal gate halved | 1.50 mW | peaking at ff 125 C, noise, kickback |
| six thr_dac | 0.282 mW | R C settling to 1 mV within 116 ns at ss_hot | half the unit current, R doubled, C about 0.6 times | 0.15 mW | dac_settling, reference ripple |
| six slicers | 0.710 mW | the 13 fF MIM on each integrating node, about 29 % of a decision's energy | MIM 6.5 fF | 0.60 mW | noise, memory band at code 64 |
| two clkbuf | 0.657 mW | switched self-load of the last stages and the stretch path | smaller last stages | 0.52 mW | clock delay, aperture, demux_crossing |
| demux4, clkdiv4, therm2gray | 0.351 mW | transmission-gate flip-flops at 1 GHz | none | 0.351 mW | none |
| Lane | 5.02 mW | | | 3.12 mW, 0.78 pJ/bit | |

## CTLE

The CTLE's tails carried 1.24 mA each so that its output pole, 165 ohm into about 100 fF, sat well
above the 1 GHz Nyquist frequency. The load it drives is mostly fixed (six slicer input pairs and
the route), so doubling the impedance at the same gain halves the current and lowers the pole. The
peaking falls with it, and the plan expects about 6.45 dB at ff 125 C on the extracted layout with
every cut at its maximum resistance, against the 6 dB row. The output noise rises about 25 %, and
the slicers' kickback into the outputs about doubles.

Both tails keep their 62 fingers and their cross-quad. The reference becomes two fingers at the same
20 uA, so that each finger carries half its current. The tails then sit at a lower saturation
voltage, which moves the bottom of the input common-mode range down. Every mirror that copies the
ibias gate carries less with it, the DAC units included.

## Threshold DAC

A DAC's current sets its step through its loads, and its capacitors hold the slicers' kickback.
Halving the unit current needs the loads doubled to keep the step. Settling to 1 mV takes about 6.2
time constants. With the capacitors kept, the time constant doubles and settling takes about 117 ns
at ss_hot, past the 116 ns row, so the capacitors shrink to about 0.6 times, which leaves the
reference ripple from kickback about 1.7 times larger.

## Slicers

The 13 fF MIM on each integrating node holds the slicer's input noise near 0.73 mV rms. At 6.5 fF a
decision costs about 108 fJ, the noise rises to about 0.86 mV and the integration window shortens.
The smaller capacitor lets a slicer at code 64 alternate over one fine step of its in-place
transfer, so the memory band is measured again on the model bench.

## Clock buffers

Each clock buffer drives two outputs, one for the demultiplexers and divider and one stretched for
its three slicers. Most of the switched charge is the last stages' own drains and gates, not the
pins they drive. Smaller last stages lengthen the clock path delay, which the lane takes out, and
shorten the margin of the 1 GHz to 250 MHz crossings.

## Result

The sign-off run of commit a2d43ec (`signoff run signoff/ovaleye.toml`, transistor lane with the
CTLE extracted) reads the lane at 3.157 mW at tt, 0.789 pJ/bit, within the 3.2 mW budget.

| Block | Share | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| CTLE with its 20 uA reference | 1.50 mW | 1.570 mW | 1.478 mW | 1.686 mW |
| six thr_dac | 0.15 mW | 0.142 mW | 0.135 mW | 0.151 mW |
| six slicers | 0.60 mW | 0.576 mW | 0.518 mW | 0.641 mW |
| two clkbuf | 0.52 mW | 0.517 mW | 0.469 mW | 0.572 mW |
| demux4, clkdiv4, therm2gray | 0.351 mW | 0.352 mW | 0.316 mW | 0.392 mW |
| Lane | 3.12 mW | 3.157 mW | 2.916 mW | 3.442 mW |
| Energy per bit | 0.78 pJ | 0.789 pJ | 0.729 pJ | 0.861 pJ |

The CI run of commit 1fe2ace, with the slicer's reference pair 10 % wider, reads 3.166 mW at tt
(0.792 pJ/bit), which the results tables and `doc/power.png` carry. The CTLE draws 70 uW over its share. Its two 62-finger tails mirror a two-finger reference, but
the tails' drains sit at about 0.42 V, above the reference's gate at 0.35 V, so each tail
carries 0.64 mA rather than 0.62 mA. The other blocks' savings cover it. The plot gives the power by
block at the three corners from the CI run (`python3 doc/plots.py --power build/signoff`).

![Power by block](power.png)

## Margins traded

In the same run the lane carries PRBS7 with no error at the three corners, with its smallest
trained margin 53.0, 47.9 and 52.7 mV at tt, ss_hot and ff_cold against the 30 mV row, and the
peak-distortion eye with noise keeps 21.8 mV at ss_hot against 15 mV. These margins cannot buy
more current off the CTLE, because its peaking binds first: with every cut and wire at its
125 C maximum it keeps 6.61 dB at ff 125 C against the 6 dB row (`make via-resistance`), and a
lower current lowers the output pole and the peaking with it. The slicers' noise sets the rest of
the trained margin's use, and a smaller MIM than 6.5 fF widens the memory band at ff_cold, which
is already 6.6 to 9.7 mV on the model bench.
