# Link budget

The link budget follows one PAM4 sub-eye from the bench transmitter to the slicer input, in
millivolts of height and picoseconds of width. It is taken for phase 0, at the model's sampling
instant, on the sub-eye that peak distortion finds smallest there (lo at every corner below). Phase
1 sees the same pulse 25 ps later, which the timing budget carries as skew.

The model bench prints both budgets at every corner, and you can run it at one corner with:

```
signoff sim signoff/ovaleye.toml model --corner tt
```

Each budget is a list of lines `budget, voltage: NAME: VALUE UNIT` or `budget, timing: NAME: VALUE
UNIT`. The first line is the start, each following line is what its item adds (a negative value
closes the eye), and the last line is what is left. The model states the left line from its own
equation, the peak-distortion eye with noise and jitter less the threshold errors for height and the
open width less the timing errors for width, and the bench stops with an error when the items do not
add up to it. A dropped item or a swapped sign therefore fails the bench (`tests/test_noise.py` and
`tests/test_budget.py` check both on pulses with known cursors). The bench also prints
`budget_channel_loss_db` and `budget_ctle_gain_db` (at 1 GHz), `budget_channel_cursor_mv`,
`budget_level_ratio` and `budget_width_ui` beside the budget lines.

## Voltage

The transmitter drives outer levels of ±400 mV into a matched load, so a level step is 133.3 mV and
a sub-eye spans two of them. The channel item is the main cursor of one level step through channel
and pads, taken from the channel model's S21 (8.04 dB of loss at 1 GHz with the pads). The CTLE item
is the rest of the front end up to the main cursor at the slicer pins, from the pulse that the model
bench fits to a PRBS7 run of pads, termination, the CTLE's extracted layout and its six slicer
loads. Compression is the CTLE's static level curve from the same run's slow staircase, applied to
the worst-case levels.

Each cursor k other than the main one closes the sub-eye by 6 |h_k| in the worst case. A threshold
error e closes it by 2 e, because the slicer's own sub-eye is twice the distance from its threshold
to the nearer level. Noise is taken at 14 times the total rms, and the jitter (half the multiple of
its 1 ps rms plus its 5 ps peak, 12 ps on each side) is turned into volts through the pulse's
slopes. The model figures below come from `signoff sim signoff/ovaleye.toml model --corner CORNER`
on the tree that holds this budget (CTLE extracted, every other block schematic). Values are rounded
to 0.01 mV, so a column can differ from its left line by a few hundredths.

| Item | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Launch amplitude, outer level | 400.00 mV | 400.00 mV | 400.00 mV | bench transmitter, 800 mVppd into a matched load |
| PAM4 sub-eye, two of three level steps | -133.33 mV | -133.33 mV | -133.33 mV | launch amplitude |
| Channel and pad loss, main cursor | -110.70 mV | -110.70 mV | -110.70 mV | channel model's S21 with the pads (model) |
| CTLE gain, main cursor | 13.17 mV | 22.22 mV | -0.22 mV | front-end run of the model bench, CTLE extracted |
| CTLE compression | 0.04 mV | -0.17 mV | 0.02 mV | staircase of the same run, CTLE extracted |
| ISI of h-1, worst case | -0.17 mV | -0.15 mV | -0.16 mV | pulse of the front-end run, CTLE extracted, peak distortion in the model |
| ISI of h1, worst case | -61.35 mV | -58.69 mV | -54.92 mV | same |
| ISI of h2, worst case | -26.42 mV | -39.12 mV | -13.16 mV | same |
| ISI of the other cursors, worst case | -36.46 mV | -37.75 mV | -42.79 mV | same |
| Residual offset after trim | 0.00 mV | 0.00 mV | 0.00 mV | model, trained around the in-place offsets of `benches/blocks/slicer_offsets.sp` |
| DAC step, half a step | -4.37 mV | -4.81 mV | -4.07 mV | threshold step of `benches/blocks/dac_transfer.sp` times the slicers' gain from `slicer_offsets.sp`, schematic |
| Slicer memory and kickback | -2.53 mV | -1.02 mV | -6.60 mV | half the offset bench's memory band (`benches/offset.sp`, schematic, CI run of commit c644dae) and bench `kickback` (extracted CTLE, schematic slicers), both stated in `benches/lane.py` |
| Noise, 14 x rms | -10.96 mV | -12.17 mV | -10.38 mV | `benches/blocks/ctle_noise.sp` (CTLE extracted) and `benches/blocks/slicer_noise.sp` (schematic) |
| Jitter | -4.70 mV | -6.44 mV | -2.72 mV | stated jitter through the pulse's slopes, model |
| **Sub-eye left, lo** | **22.21 mV** | **17.86 mV** | **20.98 mV** | model |
| Model's noiseless PRBS7 sub-eye, smallest of both phases, for comparison | 70.97 mV | 68.95 mV | 75.84 mV | model bench, `eye_height_mv` |
| Lane's smallest sub-eye, for comparison | 70.0 mV | 67.4 mV | 76.7 mV | transistor lane, CTLE extracted, CI run of commit 7b80115 |

The lane rows of both tables come from the transistor lane of the CI run at commit 7b80115 (CTLE
extracted, 264 symbols). They give the smallest sub-eye of either phase, noiseless, and its width at
the trained threshold. The model's noiseless PRBS7 eye is the same measure on the model. Both lie
well above the budget's left line, because peak distortion adds every cursor at its worst while a
PRBS7 period of 127 symbols never lines them all up, and because the budget also takes noise, jitter
and the threshold errors.

The left line is not a row of the specification. The specification's sub-eye rows are held on the
noiseless transistor eye (the lane row), and its stretch row on the peak-distortion eye with noise
and jitter (`pda_eye_height_mv`, 29.12, 23.70 and 31.65 mV at tt, ss_hot and ff_cold), which is the
left line before the threshold errors.

## Timing

| Item | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Unit interval | 500.00 ps | 500.00 ps | 500.00 ps | 2 GBd |
| ISI closing of the width | -168.00 ps | -190.00 ps | -148.00 ps | model's noiseless PRBS7 width at the logic's threshold, front-end pulse with the CTLE extracted |
| Skew between the phases | -25.00 ps | -25.00 ps | -25.00 ps | bench clocks, phase 1 lags by 25 ps |
| Slicer aperture | -74.00 ps | -114.35 ps | -49.29 ps | integration window of `benches/blocks/slicer_noise.sp`, schematic |
| Jitter, 14 x rms plus twice the peak | -24.00 ps | -24.00 ps | -24.00 ps | stated jitter |
| Clock path residual | -0.98 ps | -0.98 ps | -0.98 ps | half the last bisection interval of `benches/blocks/clock_delay.sp`, schematic |
| **Width left, lo** | **208.03 ps** | **145.67 ps** | **252.73 ps** | model |
| Lane's width of its smallest sub-eye, for comparison | 330 ps (0.66 UI) | 320 ps (0.64 UI) | 350 ps (0.70 UI) | transistor lane, CTLE extracted, CI run of commit 7b80115 |

The ISI item is what is left of the UI outside the model's noiseless open width of the same sub-eye
at its trained threshold (0.664, 0.620 and 0.704 UI, within 0.02 UI of the lane). The slicer
aperture is the integration window of the slicer noise deck, the time from the clock edge until the
latch turns on. The clock path delay (149.6, 210.0 and 110.6 ps at tt, ss_hot and ff_cold) is taken
out when the bench edges are placed, so only the resolution of its measurement stays in the budget:
`benches/blocks/clock_delay.sp` bisects the data step over 500 ps in eight steps, which leaves half
of a 1.95 ps interval.

## What the budget leaves out

- Slicer memory and kickback are stated in `benches/lane.py`, not measured by the model bench,
  because benches share no results and the kickback runs would double the model and lane benches'
  block runs. Memory is half the offset bench's widest band (the threshold after a high decision
  less that after a low one, worst of six slicers and ten fixed-seed samples: 2.5, 1.0 and 4.5 mV
  at tt, ss_hot and ff_cold in the CI run of commit c644dae, schematic, `benches/offset.sp`).
  Kickback is bench `kickback`'s largest change of a threshold at code 64 between the other phase
  clocked and stopped (0.017 and 0.010 mV at tt and ss_hot), and 1.05 mV at ff_cold, the larger of
  that bench's fine read (0.52 mV) and a read by hand on a fine ramp placed 1.9 mV higher.
  Kickback at the outer codes is not measured.
- The residual offset after trim is zero in the model, because the logic trains on the model around
  the same offsets that the in-place run measured. The lane's slicers differ from those offsets by
  the run's reading error, about 2 mV at tt, which is not entered. The offset bench's trimmed
  residual (3.0, 4.25 and 2.5 mV) is what calibration leaves on a part, and centring by count then
  sets each threshold on the band that the slicer itself sees.
- The clock delay deck loads the clock buffer with three slicers and two demultiplexers. In the lane
  the phase clock also drives clkdiv4, so the lane's delay can be a little longer than the one taken
  out. That difference is not in the budget.
- The spread of the slicers' gain (up to about 11 mV of threshold error on the outer slicers at
  ff_cold) is an open item of `signoff/pending` and is not entered.
- Noise is budgeted in height only. Jitter appears in both budgets, because the voltage budget holds
  the sampling instant fixed and the timing budget holds the threshold fixed.
- The jitter is an assumption, because the bench clocks carry none.
