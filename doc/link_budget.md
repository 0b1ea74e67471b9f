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
slopes. The figures below are the budget lines that the model bench printed in the CI run of commit
becbac1 (CTLE extracted, every other block schematic), the run of the results tables in the README.
Values are rounded to 0.01 mV, so a column can differ from its left line by a few hundredths.

| Item | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Launch amplitude, outer level | 400.00 mV | 400.00 mV | 400.00 mV | bench transmitter, 800 mVppd into a matched load |
| PAM4 sub-eye, two of three level steps | -133.33 mV | -133.33 mV | -133.33 mV | launch amplitude |
| Channel and pad loss, main cursor | -110.70 mV | -110.70 mV | -110.70 mV | channel model's S21 with the pads (model) |
| CTLE gain, main cursor | 13.24 mV | 22.18 mV | 0.00 mV | front-end run of the model bench, CTLE extracted |
| CTLE compression | 0.04 mV | -0.15 mV | 0.00 mV | staircase of the same run, CTLE extracted |
| ISI of h-1, worst case | -0.17 mV | -0.15 mV | -0.16 mV | pulse of the front-end run, CTLE extracted, peak distortion in the model |
| ISI of h1, worst case | -61.70 mV | -60.07 mV | -54.03 mV | same |
| ISI of h2, worst case | -26.71 mV | -40.17 mV | -12.83 mV | same |
| ISI of the other cursors, worst case | -36.48 mV | -37.76 mV | -43.18 mV | same |
| Residual offset after trim | 0.00 mV | 0.00 mV | 0.00 mV | model, trained around the in-place offsets of `benches/blocks/slicer_offsets.sp` |
| DAC step, half a step | -4.38 mV | -4.84 mV | -4.05 mV | threshold step of `benches/blocks/dac_transfer.sp` times the slicers' gain from `slicer_offsets.sp`, schematic |
| Slicer memory and kickback | -2.53 mV | -1.02 mV | -6.60 mV | half the offset bench's memory band (`benches/offset.sp`, schematic, CI run of commit c644dae) and bench `kickback` (extracted CTLE, schematic slicers), both stated in `benches/lane.py` |
| Noise, 14 x rms | -10.96 mV | -12.17 mV | -10.38 mV | `benches/blocks/ctle_noise.sp` (CTLE extracted) and `benches/blocks/slicer_noise.sp` (schematic) |
| Jitter | -4.72 mV | -6.47 mV | -2.74 mV | stated jitter through the pulse's slopes, model |
| **Sub-eye left, lo** | **21.60 mV** | **15.34 mV** | **22.00 mV** | model |

The transistor lane's smallest sub-eye of either phase, noiseless, and its width at the trained
threshold are the rows `eye_height` and `eye_width` of the results tables, and the model's noiseless
PRBS7 eye, the same measure on the model, is the row `model_eye`. Both lie well above the budget's
left line, because peak distortion adds every cursor at its worst while a PRBS7 period of 127
symbols never lines them all up, and because the budget also takes noise, jitter and the threshold
errors.

The left line is not a row of the specification. The specification's sub-eye rows are held on the
noiseless transistor eye, and its stretch row `pda_eye_stretch` on the peak-distortion eye with
noise and jitter (`pda_eye_height_mv`), which is the left line before the threshold errors.

## Timing

| Item | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Unit interval | 500.00 ps | 500.00 ps | 500.00 ps | 2 GBd |
| ISI closing of the width | -169.00 ps | -194.00 ps | -147.00 ps | model's noiseless PRBS7 width at the logic's threshold, front-end pulse with the CTLE extracted |
| Skew between the phases | -25.00 ps | -25.00 ps | -25.00 ps | bench clocks, phase 1 lags by 25 ps |
| Slicer aperture | -74.00 ps | -114.35 ps | -49.29 ps | integration window of `benches/blocks/slicer_noise.sp`, schematic |
| Jitter, 14 x rms plus twice the peak | -24.00 ps | -24.00 ps | -24.00 ps | stated jitter |
| Clock path residual | -0.98 ps | -0.98 ps | -0.98 ps | half the last bisection interval of `benches/blocks/clock_delay.sp`, schematic |
| **Width left, lo** | **207.03 ps** | **141.67 ps** | **253.73 ps** | model |

The ISI item is what is left of the UI outside the model's noiseless open width of the same sub-eye
at its trained threshold (`budget_width_ui`, 0.662, 0.612 and 0.706 UI, within 0.02 UI of the lane's
`eye_width`). The slicer aperture is the integration window of the slicer noise deck, the time from
the clock edge until the latch turns on. The clock path delay (datasheet, Clock path) is taken out
when the bench edges are placed, so only the resolution of its measurement stays in the budget:
`benches/blocks/clock_delay.sp` bisects the data step over 500 ps in eight steps, which leaves half
of a 1.95 ps interval.

## What the budget leaves out

- Slicer memory and kickback are stated in `benches/lane.py`, not measured by the model bench,
  because benches share no results and the kickback runs would double the model and lane benches'
  block runs. Memory is half the offset bench's widest band (the threshold after a high decision
  less that after a low one, worst of six slicers and ten fixed-seed samples: 2.5, 1.0 and 4.5 mV
  at tt, ss_hot and ff_cold in the CI run of commit c644dae, schematic, `benches/offset.sp`).
  Kickback is bench `kickback`'s largest change of a threshold at code 64 between the other phase
  clocked and stopped (row `kickback`) at tt and ss_hot, and 1.05 mV at ff_cold, the larger of that
  bench's fine read and a read by hand on a fine ramp placed 1.9 mV higher.
  Kickback at the outer codes is not measured.
- The residual offset after trim is zero in the model, because the logic trains on the model around
  the same offsets that the in-place run measured. The lane's slicers differ from those offsets by
  the run's reading error, about 2 mV at tt, which is not entered. The offset bench's trimmed
  residual (row `offset_trimmed`) is what calibration leaves on a part, and centring by count then
  sets each threshold on the band that the slicer itself sees.
- The clock delay deck loads the clock buffer with three slicers and two demultiplexers. In the lane
  the phase clock also drives clkdiv4, so the lane's delay can be a little longer than the one taken
  out. That difference is not in the budget.
- The spread of the slicers' gain (up to about 11 mV of threshold error on the outer slicers at
  ff_cold) is an open item of `signoff/pending` and is not entered.
- Noise is budgeted in height only. Jitter appears in both budgets, because the voltage budget holds
  the sampling instant fixed and the timing budget holds the threshold fixed.
- The jitter is an assumption, because the bench clocks carry none.
