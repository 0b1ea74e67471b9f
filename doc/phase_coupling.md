# Coupling between the phases at far codes

The two half-rate phases share the CTLE outputs eq_p and eq_n. Each phase's clkbuf has two
outputs: `out`, the plain phase clock that drives its two demux4 and clkdiv4, and `sout`, which rises with `out` but falls 94 to 138 ps later and drives only the
phase's three slicers. The late fall keeps each slicer's reset out of the other phase's
decision. Without it, one phase's slicers moved the other phase's outer thresholds by up to
17 mV at tt.

## Mechanism

A StrongARM slicer resets when its clock falls. Its PMOS precharge lifts xa and xb to vdd, and
the tail follows them through the input pair to about 0.65 V. The input devices' gate
capacitance carries that step onto eq_p and eq_n as a common-mode kick of about +15 mV, which
the CTLE's loads discharge with a time constant of about 90 ps. With clocks of 50 % duty, a
phase's falling edge is the other phase's rising edge, so the kick falls inside the other
phase's decision.

A slicer weighs its signal pair against its reference pair. A common-mode step on the signal
pair alone changes that pair's share of the tail current and so scales the flip input. The
threshold therefore moves in proportion to its distance from code 64: with the plain clock the
kickback row read 0.02 mV at code 64 at tt, and the far codes (18 and 110) read 15 to 17 mV.
The move depends on the measured slicer's own code only, because every slicer lifts its tail at
reset whatever it decided.

## Decisive experiment

Copies of `benches/blocks/slicer_offsets.sp` were run at tt with every DAC at code 18, each
cutting one path, and phase 1's flips were read on a coarse ramp (2.1 mV a step at the slicer
pins) with phase 0 clocked and stopped. The copies were not kept.

| Copy of the deck | Move of p1 lo, mid, hi |
|---|---|
| as drawn | 14.5, 16.3, 14.6 mV |
| phase 1's DACs on their own 20 uA reference and diode | 14.5, 16.3, 14.6 mV |
| phase 1 on its own copy of the CTLE | -2.1, 0.0, 0.0 mV |
| ideal clamp of the fast common mode on eq_p and eq_n | 4.2, 4.1, 2.1 mV |
| phase 0's DACs at code 64, phase 1's at code 18 | 14.6, 16.4, 16.8 mV |
| ideal phase clocks held high 100 ps longer | 0.0, 0.0, 0.0 mV |

The shared bias line carries nothing, and the CTLE outputs carry all of it. Moving the reset
100 ps after the other phase's edge removes the whole move, and 50 ps leaves about 6 mV at tt.

## First stretch and why it failed

The first fix made clkbuf's only output a NOR of its input and a copy delayed by two small
inverters, so the slicers, demux4 and clkdiv4 all got the stretched clock. It stretched the
fall by 98 ps at tt, 135 ps at ss_hot and 71 ps at ff_cold, and it left far-code moves of
0.94 mV at tt, 0.49 mV at ss_hot and 2.34 mV at ff_cold, where 71 ps was too short. It failed
the demux bench at ss_hot (demux_words 59 of 80 at both temperatures). The bench releases rst
at 3.25 ns, which with the stretch fell while pclk0 was still high, so clkdiv4 stepped at the
release instead of at the next rising edge and every word shifted by one pclk0 period. A longer
version (146 ps at tt, 204 ps at ss_hot) left the slicers' precharge incomplete at ss_hot.

## Split clock

The plain path of clkbuf (M1 to M4, C1, C2) is unchanged, so demux4 and clkdiv4 see the clock
edges they had before, and the reset retiming of clkdiv4 needs no change. The stretched path is
a separate first and final stage:

| Devices | Function | Size |
|---|---|---|
| M5, M6 | NOR pull-up, in and late in series | 6 um each |
| M7, M8 | NOR pull-down by in and by late | 1.7 um, 0.3 um |
| M9 to M12 | two inverters from in to lated | 1 um and 0.5 um, 1 um and 1 um |
| R1 | rhigh from lated to late, into M6's gate | 0.5 um by 2 um |
| M13, M14 | final stage to sout | 8 um (5 fingers), 6 um (3 fingers) |
| C4 | clock wire to the three slicers | 12 fF |

clkbuf was resized later to save power. The sizes above are those of this design step, and the
datasheet's Clock path section gives today's sizes and edges.

An inverter delay alone spreads by about 1.9 to 1 between ss_hot and ff_cold, so it cannot
reach 85 ps at ff_cold without starving the precharge at ss_hot. R1 carries much of the delay,
and its share moved only 29 to 34 ps over the corners in the sizing runs, so the spread falls to
about 1.46 to 1. M7 sets the rise of sout within 1 ps of the rise that the plain buffer of commit
31b951c gave with its full load, and the wide M14 keeps the fall short, because that fall starts the
precharge.

The edges and the cost below come from a deck of one new clkbuf with three slicers on sout and
35.5 fF on out, beside one clkbuf of commit 31b951c with the same slicers and load, at each
corner's temperature (tt 27 C, ss_hot 125 C, ff_cold -40 C). The deck was not kept.

| Corner | Fall of sout after the plain fall | Rise of sout against the plain rise | Added power per clkbuf |
|---|---|---|---|
| tt | 118 ps | +0.3 ps | 112 uW |
| ss_hot | 138 ps | +0.2 ps | 92 uW |
| ff_cold | 94 ps | +0.3 ps | 126 uW |

The second final stage and its wire cost more than the first fix's 26 uW a buffer. The demux
bench, whose clkbuf_uw is the average of the two buffers with three slicers on each, reads
192.6 to 193.1 uW at ss_hot and 240.0 to 243.2 uW at ff_cold before, and 293.9 to 295.0 uW and
365.9 to 376.5 uW after. At tt the deck's 112 uW a buffer is 224 uW for the lane, about
4.7 % of its 4.80 mW or 56 fJ a bit.

## Results

Every figure below is from the schematic blocks with the extracted CTLE. Before is the plain
clkbuf (the CI run of commit f293bc5 for the rows it holds, commit 6bb3ca4 for the far-code
moves, and commit 31b951c for the demux power). After is the split clock at commit 4f11c07,
whose model bench was run as `signoff sim -j 3 signoff/ovaleye.toml model --corner
tt,ss_hot,ff_cold`, and commit 91f278d for the demux, DAC settling and calibration benches.
The model bench reads every slicer at code 64 and at the codes nearest 170 mV of DAC either
side (18 and 110 at tt, 19 and 108 at ss_hot, 16 and 112 at ff_cold), on fine ramps of about
0.5 mV a step, with both phases clocked and with the other phase's clock held low.

| Row | Corner | Before | After |
|---|---|---|---|
| kickback (code 64 only before, code 64 and both far codes after) | tt | 0.020 mV | 1.246 mV (p0 hi, code 110) |
| kickback | ss_hot | 0.009 mV | 2.533 mV (p0 hi, code 19), over the 2 mV row |
| kickback | ff_cold | 0.518 mV | 0.740 mV (p0 lo, code 112) |
| largest move at code 64 | tt, ss_hot, ff_cold | 0.020, 0.009, 0.518 mV | 0.42, 0.39, 0.57 mV |
| largest move at the far codes | tt | 17.05 mV | 1.25 mV |
| slicer memory and kickback in the budget | tt, ss_hot, ff_cold | | 6.00, 5.58, 6.03 mV |
| demux_crossing | ss_hot, ff_cold | 229.59 to 367.72 ps | 229.53 to 368.26 ps |
| demux_words | ss_hot, ff_cold | 0 | 0 |
| dac_settling | ss_hot | 58.634 ns | 58.647 ns |
| calibration (time-out flag) | tt | 0 | 0 |

The clock-delay deck of the model bench reads 151.5 ps at tt, 200.2 ps at ss_hot and 112.6 ps
at ff_cold from the bench edge to the decision. With the plain clock phase 1 read gains 1.14 to
1.19 and phase 0 1.19 to 1.26 at tt (model bench at commit a39fffe). With the split clock the six gains lie within 1.23 to 1.31
at tt on both sides of code 64, so the two phases no longer differ through the coupling.

## Slicer at 6.5 fF

The slicer's MIM was cut from 13 to 6.5 fF a node and its cross-coupled pairs from 2 to 1.5 um
(`doc/datasheet.md`, Slicer), which shortens the integration window from 72.9 to 59.8 ps at tt.
The model bench was run at each corner on the new schematic, `signoff sim signoff/ovaleye.toml
model --corner tt` on commit d1f54f9 and `--corner ss_hot` and `--corner ff_cold` on commit
e1c4968 (the same slicer netlist). Before is commit 4f11c07 for the kickback, the moves, the
memory bands and the budget, as in the table above, the CI run of commit 0c7d74f for
pda_eye_stretch, per_phase_gain and training, and that of commit 2589e28 for the clock delay.
Every figure is from the schematic blocks with the extracted CTLE.

| Row | Corner | 13 fF | 6.5 fF |
|---|---|---|---|
| kickback | tt | 1.246 mV (p0 hi, code 110) | 1.865 mV (p1 mid, code 18) |
| kickback | ss_hot | 2.533 mV (p0 hi, code 19) | 1.886 mV (p0 hi, code 19) |
| kickback | ff_cold | 0.740 mV (p0 lo, code 112) | 2.150 mV (p0 hi, code 16), over the 2 mV row |
| largest move at code 64 | tt, ss_hot, ff_cold | 0.42, 0.39, 0.57 mV | 0.27, 0.56, 0.34 mV |
| memory band, six slicers | tt | 3.5 to 4.5 mV | 4.5 to 5.5 mV |
| memory band, six slicers | ss_hot | 0.5 mV | 0.5 mV |
| memory band, six slicers | ff_cold | 4.5 to 5.6 mV | 6.6 to 9.7 mV |
| slicer memory and kickback in the budget | tt, ss_hot, ff_cold | 6.00, 5.58, 6.03 mV | 9.73, 5.78, 12.38 mV |
| pda_eye_stretch | tt, ss_hot, ff_cold | 28.50, 20.64, 32.66 mV | 26.58, 19.02, 30.80 mV |
| per_phase_gain | tt, ss_hot, ff_cold | 0, 0, 0 mV | 0, -1.76, 0 mV |
| training (time-out flags) | tt, ss_hot, ff_cold | 0 | 0 |
| clock delay | tt, ss_hot, ff_cold | 151.5, 200.2, 112.6 ps | 143.7, 196.2, 106.7 ps |

The memory bands are the widest fine read plus two fine steps, as in
`doc/per_phase_thresholds.md`. At code 64 the fine reads give 2.5 to 3.5 mV at tt, more than
the in-place deck's coarse step of 2.1 mV. At ss_hot, where phase 0 decides slowest, the
largest move fell from 2.53 to 1.89 mV, as a shorter window would suggest, but the moves at the
far codes grew at tt and ff_cold, and the row is missed at ff_cold.

A 0.7 um precharge of xa and xb (commit 896d032, reverted in 89235dd) gave the 6.5 fF node the
reset time constant that 1 um gave 13 fF, to spread the tail's rise. It made the far-code moves
larger on all six slicers: 2.694 mV at ff_cold (p0 hi, code 16), with the memory band
7.6 mV and the slicer noise 859 uV rms (`signoff sim -j 2 signoff/ovaleye.toml model --corner
ff_cold`). It also left xa and xb 39 and 57 mV below vdd at ss_hot when clk rose. tt and ss_hot
were not run with it.

## What is left

With the 6.5 fF slicer the row `kickback` is met at tt and ss_hot (1.865 and 1.886 mV) and
missed at ff_cold (2.150 mV, p0 hi at far code 16 with phase 1's clock held low). At ff_cold the
slicer clock's fall is stretched least (94 ps), and the move is again the scaling of a far
threshold by a common-mode kick. Why the smaller MIM moves it more at tt and ff_cold, and why a
slower precharge moves it more still, has not been found. Two fine reads of one slicer on
different ramps agree to about 1 mV, so figures near 2 mV are close to the read's resolution.

| Attempt | Change | Kickback, tt / ss_hot / ff_cold | Outcome |
|---|---|---|---|
| one clock, stretched for every block (commit 321728b) | fall stretched 98 / 135 / 71 ps | 0.94 / 0.49 / 2.34 mV (by hand) | demux words moved at ss_hot, withdrawn |
| split clock, R1 0.5 by 2 um (commit 4f11c07, kept) | fall stretched 118 / 138 / 94 ps | 1.25 / 2.53 / 0.74 mV | row missed at ss_hot |
| split clock, R1 0.5 by 3.4 um (run on a working copy, not committed) | about 20 ps longer | 2.14 / not read / 1.38 mV | worse at tt; at ss_hot a fine read with phase 1 held low found no flip of p0 hi at code 64 |
| slicer MIM 6.5 fF, cross-coupled pairs 1.5 um (commit d1f54f9, kept) | integration window 59.8 ps at tt | 1.865 / 1.886 / 2.150 mV | row missed at ff_cold |
| as above with a 0.7 um xa and xb precharge (commit 896d032, reverted) | reset time constant as with 13 fF | not read / not read / 2.694 mV | worse at ff_cold, withdrawn |

The row `kickback` stands in `signoff/pending` as not met. A stretch that follows the decision
time over the corners, or a finer read, are the next things to try.

## Energy changes and the slicer tail

The energy changes of commit 750fa08 (the CTLE at half its current with about 316 ohm a side,
thr_dac at half its current with 0.83 pF outputs, the slicer's 6.5 fF MIMs with 1.5 um
cross-coupled pairs, and the smaller clkbuf) left the kickback at 1.382 mV at tt, 2.349 mV at
ss_hot and 4.317 mV at ff_cold (p1 mid, far code 111, phase 0 held low). Every far-code read at
ff_cold moved the same way, by -0.7 to -4.3 mV at code 111 and by -0.3 to +3.2 mV at code 17.

Copies of the model bench's in-place deck of that run at ff_cold (`slicer_high_fine.sp` from
`build/signoff/ovaleye/spec/model/ff_cold` of commit 750fa08, every DAC at code 111 and the six
slicers trimmed as the bench trims them) were each changed in one thing and run with both phases
clocked, with phase 0 held low and with phase 1 held low. Their ramp is a straight line over 160
samples, about 0.5 mV a step at the pins, from 270 to 395 mV at the CTLE input (255 to 375 mV
for the later rows), so p1 mid lay below the first ramp and was not read there. A move is the
flip with both phases clocked less the flip with the other phase held low, as in the bench's
`kickback_high_*`. The copies were run by hand with ngspice at ff_cold and were not kept.

| Copy of the deck | Move of p0 lo, mid, hi | Move of p1 lo, mid, hi |
|---|---|---|
| as drawn | -2.15, -2.12, -2.16 mV | -4.67, not read, -3.61 mV |
| thr_dac outputs back at 1.27 pF (29 um square) | -2.15, -2.12, -1.65 mV | -4.16, not read, -3.61 mV |
| R1 of clkbuf twice as long (4.2 um), a longer slicer clock stretch | -2.16, -2.13, -1.65 mV | -4.68, not read, -4.12 mV |
| slicer MIM back at 13 fF (2.9 um square) | -0.10, +0.84, +0.43 mV | +1.47, not read, +0.44 mV |
| slicer MIM at 2.45 um square, about 9 fF | -0.12, +0.32, -0.10 mV | -1.54, -1.55, -1.52 mV |
| cross-coupled pairs back at 2 um | -2.06, -1.57, -1.58 mV | -3.51, -4.51, -3.47 mV |
| precharge M11 and M12 at 1.5 um | not read | -2.53, -3.53, -2.50 mV |
| slicer tail M0 at 1.5 um | +0.87, +1.27, +0.90 mV | +0.91, +0.92, +0.90 mV |
| slicer tail M0 at 1 um | -0.57, -0.59, -0.56 mV | -2.05, -2.06, -1.55 mV |

An ideal clamp of the common mode on eq_p and eq_n (50 mS a side towards the operating point's
common mode) was also run. It moved every flip by about 22 mV, so its moves (-1.1 and -1.6 mV on
the two p0 slicers it read) do not isolate the CTLE's load, and a copy of the CTLE at its former
size was not built.

The DAC's capacitors and a longer stretch leave the move as it was, so at ff_cold the move is
carried neither by the references nor by the timing of the other phase's reset. The length of the
slicer's integration changes it: the larger MIM and the narrower tail both lengthen it, and in
these copies both brought the move at code 111 within about 1.5 mV. Note that single reads in
these copies resolve about 0.5 mV and repeat to about 1 mV, so the 1 um and 1.5 um rows do not
show that the narrower tail is worse.

The 1.5 um tail was then run on the model bench at ff_cold and ss_hot (commit 230dcb1,
`signoff sim signoff/ovaleye.toml model --corner ff_cold` and `--corner ss_hot`, three cores
shared by both). The moves reversed at both far codes against the 2 um tail. At code 111 they
stayed within 2.03 mV, but at code 17 they reached -2.71 mV, and the bench read 2.709 mV at ff_cold (p0 hi, code 17,
phase 1 held low) and 3.844 mV at ss_hot (p0 hi, code 26, phase 1 held low). The slicer noise read
801 uV rms at ff_cold and 937 uV rms at ss_hot. The tail was put back to 2 um (commit e2380f1).

A MIM of 2.45 um square (about 9.4 fF) gave the smallest moves in the copies, but at the
datasheet's 3.35 uW a femtofarad and slicer it adds about 58 uW to the lane, which would read
about 3.215 mW at tt against 3.2 mW. It was run on the model bench at ff_cold from a working copy
(`signoff sim signoff/ovaleye.toml model --corner ff_cold` on commit e2380f1 with C1 and C2 at
2.45 um), which read 3.714 mV (p1 mid, code 111, phase 0 held low) where the copy had read
1.55 mV, with slicer noise 773 uV rms and a memory band of 8.68 mV. p1 mid's band is about
8.7 mV wide at ff_cold, and the bench's fine ramps, which jump between windows, and the copies'
straight ramp place its centre up to about 2 mV apart. Moves near 2 mV therefore cannot be
ranked by one read of either kind, and the copies above rank changes only where they differ by
more than that.

| Attempt | Change | Kickback, tt / ss_hot / ff_cold | Outcome |
|---|---|---|---|
| energy changes (commit 750fa08) | CTLE, thr_dac, slicer MIM and clkbuf cut | 1.382 / 2.349 / 4.317 mV | row missed at ss_hot and ff_cold |
| slicer tail 1.5 um (commit 230dcb1, reverted) | longer integration | not read / 3.844 / 2.709 mV | worse at ss_hot, withdrawn |
| slicer MIM 2.45 um square (working copy, not committed) | about 9.4 fF | not read / not read / 3.714 mV | row missed at ff_cold, and about 58 uW over the energy budget |

The row `kickback` is still missed at ss_hot and ff_cold with the design of commit 750fa08. Of the
changes open to the slicer, thr_dac and clkbuf, only a longer integration moved the far-code
reads in the copies, and neither form of it met the row on the bench. A copy of the CTLE at its
former impedance, which the table cannot isolate, is the next thing to try.

## Reference pair

The slicer's reference pair is 10 % wider than its signal pair since commit 062c325, so that the
DAC reaches the outer thresholds with the worst untrimmed offset at ff_cold. The CI run of
commit 1fe2ace reads the kickback at 2.353, 3.803 and 6.312 mV at tt, ss_hot and ff_cold, against
1.382, 2.349 and 4.317 mV with equal pairs (commit a2d43ec). The row stays open in
`signoff/pending`.
