# Per-phase thresholds

Each phase trains its own three thresholds, so a difference between the two interleaved paths
is trained out instead of averaged. Every slicer is trained and judged on its own transfer: its
offset (the input at which it flips with its DAC at code 64) and its own gain on each side of
code 64, read in place by the model bench (`benches/transfer.py`), with its memory band. A
slicer decides high when its input exceeds offset + gain × (DAC(code) - DAC(64)), with the gain
of the side the code lies on, and its threshold moves by half its band toward its previous
decision. The training table carries all of it (`gain_ppm`, `memory_uv`), and the logic's
emulator, the model's centring, margins and budget use the same transfer.

## Fixed slicer offsets

The offsets are set in the lane deck by shifting the threshold voltage (delvto) of one input
device of each slicer, so the schematic is untouched. The mid slicers, whose sub-eye is the
smallest, differ most between the phases. The model bench reads every slicer in place with the
same shifts (`benches/blocks/slicer_offsets.sp`: the extracted CTLE, both phases' clock
buffers, DACs, slicers and Gray logic, with both phases clocked), at code 64 and at the codes
nearest 170 mV of DAC either side, each flip again on a ramp of about 0.5 mV a step at the
slicer pins. The table gives each slicer's transfer and memory band as the model bench read them
at commit 4f11c07 (`signoff sim -j 3 signoff/ovaleye.toml model --corner tt,ss_hot,ff_cold`,
schematic blocks and extracted CTLE); the CI run of commit 2589e28 printed the same figures. The band is the widest read plus two fine steps, because
a ramp reads a band about two steps short, and one step where the decisions did not alternate.

| Slicer | Shift | Offset, tt / ss_hot / ff_cold | Gain below and above code 64, tt | ss_hot | ff_cold | Memory band, tt / ss_hot / ff_cold |
|---|---|---|---|---|---|---|
| p0 lo | xm1 +8 mV | +7.43 / +9.89 / +7.69 mV | 1.240, 1.246 | 1.311, 1.325 | 1.192, 1.191 | 3.5 / 0.5 / 4.5 mV |
| p0 mid | xm1 +27 mV | +27.13 / +28.97 / +27.54 mV | 1.308, 1.308 | 1.384, 1.400 | 1.249, 1.249 | 3.5 / 0.5 / 5.4 mV |
| p0 hi | xm2 +6 mV | -6.55 / -4.54 / -6.33 mV | 1.234, 1.233 | 1.304, 1.318 | 1.187, 1.182 | 3.5 / 0.5 / 5.5 mV |
| p1 lo | xm2 +10 mV | -10.27 / -8.26 / -10.08 mV | 1.249, 1.248 | 1.315, 1.330 | 1.195, 1.193 | 3.5 / 0.5 / 5.6 mV |
| p1 mid | xm2 +24 mV | -24.91 / -22.43 / -24.51 mV | 1.291, 1.293 | 1.359, 1.384 | 1.233, 1.230 | 4.5 / 0.5 / 5.6 mV |
| p1 hi | xm1 +5 mV | +4.71 / +7.17 / +4.96 mV | 1.231, 1.234 | 1.299, 1.312 | 1.177, 1.182 | 3.5 / 0.5 / 5.6 mV |

The table is the 13 fF slicer's. With the 6.5 fF slicer (commits d1f54f9 and e1c4968) the model
bench reads the bands as 4.5 to 5.5 mV at tt, 0.5 mV at ss_hot and 6.6 to 9.7 mV at ff_cold, and
the gains below code 64 as 1.25 to 1.32 at tt (`doc/phase_coupling.md`).

xm1 takes inp and xm2 takes inn, so a shift of xm1 gives a positive offset and a shift of xm2 a
negative one. The mid offsets of about +27 and -25 mV lie a little beyond the kit's 3-sigma of
about 23 mV for the input pair, so that the two mid codes differ by at least 10 steps at every
corner. The six gains now lie within 0.08 of each other at each corner, and the two sides of a
slicer within 0.025. Before the slicers' reset was moved out of the other phase's decision
(`doc/phase_coupling.md`), phase 1's gains were 1.14 to 1.19 against phase 0's 1.19 to 1.26 at
tt, and the logic trained every slicer on their mean.

## Trained codes

The logic's codes and zeros on the model, from the same runs. Each code equals the model's own
count-rule centring, and the lane bench trains the same codes because it runs the same model
first.

| Corner | p0 lo | p0 mid | p0 hi | p1 lo | p1 mid | p1 hi | mid difference |
|---|---|---|---|---|---|---|---|
| tt | 25 | 58 | 103 | 29 | 69 | 101 | 11 steps |
| ss_hot | 26 | 58 | 100 | 29 | 68 | 98 | 10 steps |
| ff_cold | 25 | 58 | 103 | 29 | 70 | 100 | 12 steps |

| Corner | Zeros p0 lo, mid, hi | Zeros p1 lo, mid, hi |
|---|---|---|
| tt | 62, 58, 65 | 66, 69, 62 |
| ss_hot | 62, 58, 64 | 65, 68, 62 |
| ff_cold | 62, 57, 65 | 66, 69, 62 |

Note that a positive offset moves a code down, because the slicer then needs a lower DAC
voltage to flip at the same input.

## What per-phase training buys

Calibration removes each slicer's offset in either scheme, so per-phase training is judged
against the scheme that it replaces: each slicer's calibrated zero plus one centring step per
level, shared by the two phases. The margins are taken on the model's noiseless samples of
each phase, with phase 1 sampled 25 ps after phase 0 would be, as the bench clocks place it. A
margin is twice the distance from a slicer's threshold to the nearer worst sample of its
sub-eye, less the slicer's memory band, and each figure is the smallest over the six slicers.
Like is compared with like (`model/ovaleye/per_phase.py`):

| Figure | What it is |
|---|---|
| `per_phase_bound_margin_mv` | every slicer at the code that centres it best |
| `best_shared_margin_mv` | the zeros plus the shared steps with the largest margin, chosen knowing every slicer's transfer |
| `per_phase_can_buy_mv` | the bound less the best shared steps: what per-phase training can buy |
| `per_phase_margin_mv` | the logic's per-phase codes (`eye_at_codes_mv` is the same figure) |
| `counted_shared_margin_mv` | the zeros plus the shared steps that the logic's count rule finds on both phases' counts added, against twice the target |
| `per_phase_gain_mv` | the logic's codes less the counted shared steps: what the logic gets (row `per_phase_gain`) |
| `logic_shortfall_steps` | the bound less the logic's margin, in threshold steps of the largest slicer gain times the DAC's mean step (row `logic_margin_steps`, at most 2) |

From the same runs:

| Corner | Bound | Best shared | Can buy | Logic's codes | Counted shared | Logic gets | Shortfall | Threshold step |
|---|---|---|---|---|---|---|---|---|
| tt | 62.29 mV | 62.29 mV | 0.00 mV | 62.29 mV | 62.29 mV | 0.00 mV | 0.00 steps | 4.81 mV |
| ss_hot | 64.37 mV | 64.37 mV | 0.00 mV | 64.37 mV | 64.37 mV | 0.00 mV | 0.00 steps | 5.35 mV |
| ff_cold | 70.02 mV | 70.02 mV | 0.00 mV | 70.02 mV | 70.02 mV | 0.00 mV | 0.00 steps | 4.45 mV |

| Corner | Best shared steps lo, mid, hi | Counted shared steps lo, mid, hi |
|---|---|---|
| tt | -37, 0, 38 | -37, 0, 38 |
| ss_hot | -36, 0, 37 | -36, 0, 36 |
| ff_cold | -37, 1, 38 | -37, 1, 38 |

On this lane, per-phase training buys nothing that the shared scheme does not reach, and the
logic reaches its bound at every corner. The smallest margin is a mid slicer's at every corner
(p1 mid at tt and ss_hot, p0 mid at ff_cold), and the mid slicers' per-phase codes are their
zeros plus one shared step (0 at tt and ss_hot, 1 at ff_cold), so the two schemes place them
alike. The outer slicers' margins exceed the smallest by 1.4 to 13 mV. With the plain slicer clock and the
mean gain, the CI run of commit f293bc5 gave -10.7, -0.0 and -1.5 mV against an oracle's
shared steps. A mismatch that only per-phase training removes has not been shown
(`review_42_per_phase_mismatch` and `review_53_swept_mismatch` in `signoff/pending`).

## Mismatch draws

`make per-phase-draws` runs the model bench at tt on ten fixed-seed draws of the kit's
mismatch (`signoff sim signoff/ovaleye.toml model --corner tt --samples 10`, two at a time).
signoff gives each draw a header that reads the kit's mismatch libraries with `.option
seed=N`, for N from 1 to 10, and every deck of the bench includes that header.
`benches/per_phase_draws.py` checks that each draw read the mismatch libraries with its own
seed and summarises the draws into `build/per-phase-draws/record.md`. A draw whose bench stopped
is listed with its reason, the summary covers the finished draws, and the script then exits 1.

The planted slicer shifts are left out of the draws (`OVALEYE_SLICER_SHIFTS=none`), because
they would add to the mismatch that the draws are meant to show, and the mid ones alone lie
beyond the kit's 3-sigma for the input pair. Each slicer then carries only its own mismatch, which the in-place
transfer runs read. Note that each block run of a draw draws its own mismatch,
because its deck holds other instances (`model_draws_one_chip` in `signoff/pending`).

The record below is the run of `make per-phase-draws` on commit 7ac8c63 (tt, extracted CTLE,
the DAC decks on the lane's bias). It was made with the earlier comparison, every slicer on the
mean gain and the shared steps chosen by an oracle, and with the plain slicer clock, and it has
not been run again since; `make per-phase-draws` now prints the figures of the table above. In draws 2, 3 and 10 a slicer's mismatch offset lay beyond
the in-place offset deck's first ramp of about 33 mV either way at the slicer pins, and in draw
6 the clock-delay deck's slicer had an offset beyond its 20 mV data step, so the model ran those
decks once more over twice the span and with a step four times as large, as it does for any
flip that the first run does not find.

<!-- results per-phase-draws begin -->
Written by `make per-phase-draws` (`benches/per_phase_draws.py`).

Model bench at tt on 10 mismatch draws, planted slicer shifts left out (build/per-phase-draws). 10 finished and 0 stopped.

| Draw | Seed | Per-phase codes less zeros plus shared steps | Per-phase codes less one absolute code set | Smallest margin, per-phase codes | Smallest margin, zeros plus shared steps | Smallest margin, every slicer at its best code |
|---|---|---|---|---|---|---|
| 1 | 1 | -11.8 mV | 39.0 mV | 50.8 mV | 62.6 mV | 69.8 mV |
| 2 | 2 | 0.0 mV | 26.3 mV | 61.0 mV | 61.0 mV | 67.4 mV |
| 3 | 3 | 0.0 mV | 15.1 mV | 59.7 mV | 59.7 mV | 67.6 mV |
| 4 | 4 | -9.2 mV | 42.8 mV | 58.3 mV | 67.5 mV | 67.5 mV |
| 5 | 5 | -3.9 mV | 3.7 mV | 61.4 mV | 65.2 mV | 65.8 mV |
| 6 | 6 | -8.7 mV | 42.0 mV | 52.6 mV | 61.4 mV | 69.2 mV |
| 7 | 7 | 0.0 mV | 34.1 mV | 50.2 mV | 50.2 mV | 69.0 mV |
| 8 | 8 | -8.6 mV | 5.7 mV | 54.5 mV | 63.1 mV | 70.3 mV |
| 9 | 9 | 6.0 mV | 41.6 mV | 63.9 mV | 57.9 mV | 68.7 mV |
| 10 | 10 | 2.1 mV | 12.1 mV | 61.5 mV | 59.4 mV | 67.3 mV |

| Figure, finished draws | Smallest | Largest | Mean |
|---|---|---|---|
| Per-phase codes less zeros plus shared steps (`per_phase_gain_mv`) | -11.8 mV | 6.0 mV | -3.4 mV |
| Per-phase codes less one absolute code set (`absolute_codes_gain_mv`) | 3.7 mV | 42.8 mV | 26.2 mV |
| Smallest margin, per-phase codes (`per_phase_margin_mv`) | 50.2 mV | 63.9 mV | 57.4 mV |
| Smallest margin, zeros plus shared steps (`zero_baseline_margin_mv`) | 50.2 mV | 67.5 mV | 60.8 mV |
| Smallest margin, every slicer at its best code (`per_phase_bound_margin_mv`) | 65.8 mV | 70.3 mV | 68.3 mV |
<!-- results per-phase-draws end -->

In every draw the best code for every slicer gives 66 to 70 mV, at least the baseline's, but
the logic's codes fall 4 to 19 mV short of it. The mean gain of the training table misplaces a
code by the slicer's gain error times the code's distance from its zero. In draw 1 that is p0
lo, at a gain of 1.216 against the mean of 1.142 and 40 codes below its zero at 3.72 mV a code,
which comes to about 11 mV of threshold and 22 mV of margin. With the planted offsets the outer slicers lose as
much, but the mid sub-eye is smaller and sets the smallest margin.

## Codes exchanged

From the same three runs:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Smallest threshold margin with each phase's own codes | 62.3 mV | 64.4 mV | 70.0 mV | model (`model.eye_at_codes_mv`) |
| The same with the two phases' codes exchanged | -42.1 mV | -37.6 mV | -33.4 mV | model (`model.exchanged_eye_mv`) |

A negative margin is a closed sub-eye at that threshold. With the codes exchanged, the mid
slicers sit about 50 mV from their own centres, more than half the 70 mV mid sub-eye.

The transistor lane at tt run both ways, with the codes that the logic found on the model and
each slicer's threshold measured in place at its code, is recorded in `doc/trained_margins.md`.
With the phases' codes exchanged it makes symbol errors and its smallest trained margin is
negative, while its eye height, which has no threshold in it, hardly moves.
