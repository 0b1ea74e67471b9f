# Coupling between the phases at far codes

The two half-rate phases share the CTLE outputs eq_p and eq_n, and each phase's clkbuf drives
its own three slicers. One phase's slicers move the other phase's outer thresholds by up to
17 mV at tt, because they reset inside the other phase's decision. A clkbuf that holds its
output high for about 100 ps after its input clock falls removes the move at tt and ss_hot, but
it breaks the word alignment of the demux bench at ss_hot, so it is held back and clkbuf is
unchanged. This note gives the mechanism, the candidate fix and its figures.

## Mechanism

A StrongARM slicer resets when its clock falls. Its PMOS precharge lifts xa and xb to vdd, and
the tail follows them through the input pair to about 0.65 V. The input devices' gate
capacitance carries that step onto eq_p and eq_n as a common-mode kick of about +15 mV, which
the CTLE's loads discharge with a time constant of about 90 ps. With clocks of 50 % duty, a
phase's falling edge is the other phase's rising edge, so the kick falls inside the other
phase's decision, where that phase's own evaluation pulls the common mode down by about 13 mV.

A slicer weighs its signal pair against its reference pair. A common-mode step on the signal
pair alone changes that pair's share of the tail current and so scales the flip input. The
threshold therefore moves in proportion to its distance from code 64, which is why the kickback
row reads 0.02 mV at code 64 and the far codes read 15 to 17 mV.

The move depends on the measured slicer's own code only. The other phase's codes do not matter,
because every slicer lifts its tail at reset whatever it decided. In the lane, where lo and hi
sit at about codes 23 and 104, the outer thresholds of both phases would see it at about 0.9 of
the code-18 figure. No lane run was made to show this.

## Decisive experiment

Throw-away copies of `benches/blocks/slicer_offsets.sp` were run at tt with every DAC at code 18,
each cutting one path, and phase 1's flips were read on a coarse ramp (2.1 mV a step at the
slicer pins) with phase 0 clocked and stopped. The copies were not kept.

| Copy of the deck | Move of p1 lo, mid, hi |
|---|---|
| as drawn | 14.5, 16.3, 14.6 mV |
| phase 1's DACs on their own 20 uA reference and diode | 14.5, 16.3, 14.6 mV |
| phase 1 on its own copy of the CTLE | -2.1, 0.0, 0.0 mV |
| ideal clamp of the fast common mode on eq_p and eq_n | 4.2, 4.1, 2.1 mV |
| phase 0's DACs at code 64, phase 1's at code 18 | 14.6, 16.4, 16.8 mV |
| ideal phase clocks held high 100 ps longer | 0.0, 0.0, 0.0 mV |

The shared bias line carries nothing, and the CTLE outputs carry all of it. The common-mode
clamp removes 70 to 85 % of it, and the rest is the differential part of the same kick. Moving
the reset 100 ps after the other phase's edge removes the whole move, and 50 ps leaves about
6 mV at tt.

## Candidate fix

In the candidate, the first stage of clkbuf is a NOR of its input and a copy (late) delayed by
two small inverters. pclk still rises with the input, 3 to 7 ps later than before, and it falls only when
late has fallen too. The stretch must cover the other phase's decision and leave the precharge
its time. At ss_hot, ideal clocks left moves within one ramp step (2.4 mV) from 100 ps on, and a
far-code threshold shift of 12 mV at 175 ps, where the precharge no longer completes.

| Corner | Stretch of pclk's fall | Change of pclk's rise | clkbuf power, before | after |
|---|---|---|---|---|
| tt | 98 ps | +4.6 ps | 221 uW | 247 uW |
| ss_hot | 135 ps | +6.5 ps | 209 uW | 232 uW |
| ff_cold | 71 ps | +3.2 ps | 234 uW | 263 uW |

These figures are from a scratch deck of one clkbuf with three slicers and 35.5 fF on its output,
not kept. The two buffers add about 52 uW at tt, about 1.1 % of the lane's 4.80 mW, or 13 fJ a
bit. The six added devices hold about 10 um of gate width, and the demultiplexers' masters and
the slicers' precharge get 98 ps less of the low phase at tt. Neither the CTLE nor the DACs
change, so the later halving of their currents would not touch it.

Because the running flips equal the stopped ones with the candidate, the far-code gain that the model reads
with both phases clocked rises, for phase 1 toward the 1.24 to 1.28 that it read before with
phase 0 stopped (1.13 to 1.20 with both clocked). The gains were not computed from these runs.
The model and the training take the gain from the in-place flips, and the model and lane
benches were not run with the candidate.

A first version with a 4 um stack stretched 146 ps at tt and 204 ps at ss_hot, which left the
precharge incomplete at ss_hot, where the code-64 kickback deck lost the flips of several
slicers.

The candidate fails the demux bench at ss_hot: demux_words reads 59 of 80 bits wrong at both
temperatures, against 0 with the present clkbuf, while demux_crossing stays met (235.4 to
241.7 ps against 229.6 to 237.1 ps). The bench releases rst at 3.25 ns, which with the stretch
falls while pclk0 is still high at ss_hot. clkdiv4's counter then steps at the release instead
of at the next rising edge, so clk250 rises one pclk0 period early (8.75 ns against 9.65 ns at
125 C) and every word is shifted. At ff_cold the bench reads 0. The lane also releases rst between
clock edges, so its word order could move too. No lane run was made with the candidate. The candidate needs either a reset release that is
retimed to a rising edge in clkdiv4 or a release placed clear of the stretched edge in every
deck that resets the divider, and neither was tried.

## Results

Every figure below is from the schematic blocks with the extracted CTLE, on the in-place deck
`benches/blocks/slicer_offsets.sp` through `lane.slicer_flips`, with every DAC at the code given.
`benches/far_kickback.py` reads each slicer on a coarse ramp (about 5 mV a step at the pins)
under each condition, then on its own fine ramp of about 0.5 mV a step about that flip. The move
is the flip with both phases clocked less that with the other phase's clock held low. Before is
commit 6bb3ca4 and the present clkbuf, after is the candidate of commit 321728b.

| Code | Slicer | tt before, running | stopped | move | tt after, running | stopped | move |
|---|---|---|---|---|---|---|---|
| 18 | p0 lo | -194.9 mV | -201.4 mV | 6.47 mV | -201.3 mV | -202.3 mV | 0.94 mV |
| 18 | p0 mid | -186.1 mV | -193.0 mV | 6.94 mV | -193.4 mV | -193.5 mV | 0.05 mV |
| 18 | p0 hi | -208.6 mV | -215.0 mV | 6.40 mV | -214.9 mV | -214.9 mV | 0.07 mV |
| 18 | p1 lo | -204.8 mV | -220.8 mV | 15.99 mV | -221.2 mV | -220.7 mV | -0.41 mV |
| 18 | p1 mid | -225.9 mV | -243.0 mV | 17.05 mV | -243.3 mV | -242.9 mV | -0.38 mV |
| 18 | p1 hi | -187.2 mV | -202.5 mV | 15.29 mV | -202.9 mV | -202.5 mV | -0.44 mV |
| 110 | p0 lo | 210.0 mV | 217.4 mV | -7.40 mV | 217.3 mV | 217.9 mV | -0.58 mV |
| 110 | p0 mid | 240.3 mV | 248.5 mV | -8.13 mV | 248.3 mV | 248.9 mV | -0.59 mV |
| 110 | p0 hi | 194.4 mV | 201.9 mV | -7.49 mV | 201.8 mV | 201.9 mV | -0.08 mV |
| 110 | p1 lo | 184.1 mV | 200.4 mV | -16.31 mV | 200.8 mV | 200.3 mV | 0.45 mV |
| 110 | p1 mid | 177.6 mV | 193.5 mV | -15.84 mV | 194.4 mV | 193.9 mV | 0.46 mV |
| 110 | p1 hi | 196.9 mV | 212.4 mV | -15.49 mV | 212.8 mV | 212.4 mV | 0.42 mV |

| Corner | Largest move with the candidate | Slicer | Not read |
|---|---|---|---|
| tt | 0.94 mV | p0 lo, code 18 | none |
| ss_hot | 0.49 mV | p1 lo, code 18 | p0 mid, code 110 |
| ff_cold | 2.34 mV | p1 mid, code 18 | none |

At ff_cold the candidate's stretch of 71 ps leaves up to 2.34 mV, above the 2 mV aimed at, and
a longer stretch there would lengthen the ss_hot one too. At ss_hot, p0 mid's flip at code 110 lies
at about 276 mV, at the end of the CTLE's reach, and no fine ramp holds it. Its coarse reads
(275.70 mV running, 275.69 mV with phase 1 stopped) are the only figures for it.

The blocks' own rows, from `signoff sim signoff/ovaleye.toml BENCH --corner CORNER` on the
schematic with the extracted CTLE, before with the present clkbuf and after with the candidate:

| Row | Before | After |
|---|---|---|
| kickback (code 64), tt | 0.020 mV | 0.017 mV |
| kickback (code 64), ss_hot | 0.009 mV | 0.005 mV |
| kickback (code 64), ff_cold | 0.518 mV | 0.039 mV |
| dac_settling, tt | 47.456 ns | 47.463 ns |
| offset_trimmed, tt, samples 1 and 2 | 2 to 3 mV | 2.5 mV |
| offset_untrimmed, tt, samples 1 and 2 | 21 to 43 mV | 19.5 to 36 mV |
| slicer memory band, tt, samples 1 and 2 | 2.5 to 3 mV | 2.5 to 3 mV |
| demux_words, ss_hot | 0 | 59 |
| demux_words, ff_cold | 0 (CI run of f293bc5) | 0 |
| ctle_peaking, tt | 7.405 to 7.906 dB | 7.405 to 7.906 dB |
| return_loss, tt | 23.085 to 23.388 dB | 23.085 to 23.388 dB |

The ctle and input benches place no clkbuf, so their netlists did not change. The offset samples
draw their mismatch in the order of the deck's devices, and clkbuf's six new devices change
that order, so the samples before and after are different draws and only their spread compares.
One run of the code-64 in-place deck with both phases clocked took 16.2 CPU s before and 17.5
CPU s after, the two run side by side on the netlists of the kickback runs at a load of about 2.

You get the far-code figures at one corner from the header and cells that a kickback run writes:

```
signoff sim signoff/ovaleye.toml kickback --corner tt --out build/after/kickback_tt
K=build/after/kickback_tt; S=$K/spec/kickback/tt
SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_HEADER=$S/header.spice SIGNOFF_NETLIST=$S/cells.spice \
  SIGNOFF_DIR=build/far/after_tt HOME=$PWD/$K/spice python3 benches/far_kickback.py
```

SIGNOFF_VDD is 1.14 at ss_hot and 1.26 at ff_cold. HOME points ngspice at the kit's .spiceinit
that the kickback run copied. The before figures came from the same script on the cells of a
kickback run of commit 6bb3ca4.

## Candidate netlist as simulated

```
.subckt clkbuf in out vdd vss
XM1 mid in stack vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM2 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3 out mid vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8 m=1
XM4 out mid vss vss sg13_lv_nmos w=7u l=0.13u ng=4 m=1
XC1 mid vss cparasitic C=3f
XC2 out vss cparasitic C=20f
XM5 stack late vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM6 mid late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 lateb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM8 lateb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 late lateb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM10 late lateb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
```
