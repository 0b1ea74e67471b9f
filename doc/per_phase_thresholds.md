# Per-phase thresholds

Each phase trains its own three thresholds, so a difference between the two interleaved paths
is trained out instead of averaged. The model bench gives two figures for what that buys, and
each must be read for what it measures.

| Figure | What it compares the per-phase codes with |
|---|---|
| `model.per_phase_gain_mv` (row `per_phase_gain`) | each slicer's calibrated zero plus one centring step per level, shared by the two phases |
| `model.absolute_codes_gain_mv` | one absolute code set for both phases, which leaves the calibrated zeros out |

The first is the comparison with the scheme that per-phase training replaces. The second is a
demonstration of the planted slicer offsets below. Those offsets are corrected by calibration
in either scheme, so this figure shows their size and not a gain of the design.

## Fixed slicer offsets

The offsets are set in the lane deck by shifting the threshold voltage (delvto) of one input
device of each slicer, so the schematic is untouched. The mid slicers, whose sub-eye is the
smallest, differ most between the phases. The model bench measures every offset in place
(`benches/blocks/slicer_offsets.sp`: CTLE, both phases' clock buffers, DACs, slicers and Gray
logic, codes at 64, a slow input ramp read at each slicer) with the same shifts, and the logic
calibrates and centres around them on the model. The table gives the offsets that the model bench
read in the CI run of commit f293bc5.

| Slicer | Shift | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| p0 lo | xm1 +8 mV | +7.46 mV | +7.42 mV | +7.42 mV |
| p0 mid | xm1 +27 mV | +26.30 mV | +25.65 mV | +26.61 mV |
| p0 hi | xm2 +6 mV | -7.20 mV | -6.76 mV | -7.51 mV |
| p1 lo | xm2 +10 mV | -10.27 mV | -9.74 mV | -10.66 mV |
| p1 mid | xm2 +24 mV | -24.92 mV | -23.92 mV | -23.47 mV |
| p1 hi | xm1 +5 mV | +4.39 mV | +4.43 mV | +4.30 mV |

xm1 takes inp and xm2 takes inn, so a shift of xm1 gives a positive offset and a shift of xm2 a
negative one. The mid offsets of about +26 and -24 mV lie a little beyond the kit's 3-sigma of
about 23 mV for the input pair. They are that large because at ss_hot a code moves a slicer's
flip input by 4.83 mV, not the DAC's 3.82 mV (the slicer gain in the datasheet), and the two
mid codes must still differ by 10 steps there.

## Trained codes

The logic's codes and zeros on the model, from `signoff sim signoff/ovaleye.toml model --corner
tt,ss_hot,ff_cold` in the CI run of commit f293bc5, with the CTLE extracted. Each code equals the model's
own count-rule centring, and the lane bench trains the same codes because it runs the same
model first.

| Corner | p0 lo | p0 mid | p0 hi | p1 lo | p1 mid | p1 hi | mid difference |
|---|---|---|---|---|---|---|---|
| tt | 23 | 58 | 104 | 27 | 69 | 101 | 11 steps |
| ss_hot | 25 | 58 | 102 | 28 | 68 | 100 | 10 steps |
| ff_cold | 23 | 58 | 105 | 27 | 70 | 102 | 12 steps |

| Corner | Zeros p0 lo, mid, hi | Zeros p1 lo, mid, hi |
|---|---|---|
| tt | 62, 57, 65 | 66, 69, 63 |
| ss_hot | 62, 58, 65 | 66, 69, 63 |
| ff_cold | 62, 57, 66 | 66, 69, 63 |

Note that a positive offset moves a code down, because the slicer then needs a lower DAC
voltage to flip at the same input.

## Per-phase codes against calibrated zeros

The margins are taken on the model's noiseless samples of each phase, with phase 1 sampled 25
ps after phase 0 would be, as the bench clocks place it. A slicer's threshold at a code is its
in-place offset plus its own gain (`gain_p*_*`, its gain below code 64 from the in-place transfer
runs) times the DAC voltage from code 64. The offsets are read in place with both phases clocked, so they hold the kickback,
and phase 1's samples hold the clock skew. The gain spread, kickback and skew that calibration
leaves are therefore all in the figure.

The per-phase side takes the logic's trained codes. The baseline takes each slicer's zero
(`p{phase}_{name}_zero`, as the logic calibrated it) plus one step per level that is shared
by the two phases. Every step that keeps both codes inside the DAC is tried, and the one with
the largest smaller margin is kept (the lower one on a tie). The bench prints these figures:

| Figure | Meaning |
|---|---|
| `per_phase_margin_mv` | smallest margin at the logic's codes |
| `zero_baseline_margin_mv` | smallest margin at the zeros plus the best shared steps |
| `zero_baseline_lo_step`, `_mid_step`, `_hi_step` | those steps, in codes |
| `per_phase_bound_margin_mv` | smallest margin with every slicer at the code that centres it best |
| `per_phase_gain_mv` | `per_phase_margin_mv` less `zero_baseline_margin_mv`, positive where per-phase centring wins |

Note that the baseline's steps are chosen knowing each slicer's gain, so they are the best that
such a scheme can reach. The runs below trained on a table that gave every slicer the mean gain
of the six (`slicer_gain_spread` in `signoff/pending`), so their outer codes missed their
centres by the gain error times the distance from the zero. The bound is what per-phase
training reaches with each slicer's own gain, which the training table now carries.

With the planted offsets, from `signoff sim signoff/ovaleye.toml model --corner
tt,ss_hot,ff_cold` in the CI run of commit f293bc5:

| Corner | Per-phase codes | Zeros plus shared steps | Steps lo, mid, hi | Best code for every slicer |
|---|---|---|---|---|
| tt | 53.7 mV | 64.5 mV | -39, 1, 40 | 66.9 mV |
| ss_hot | 60.7 mV | 60.7 mV | -38, 0, 38 | 61.3 mV |
| ff_cold | 70.4 mV | 71.9 mV | -39, 1, 40 | 74.8 mV |

Their difference, `per_phase_gain_mv`, is the per-phase row (`per_phase_gain`) of the results
table in `README.md`. At tt the logic set p1 hi at code 101, one below the 102 of the CI run of
commit becbac1, which ran before the DAC decks took the lane's bias. The logic centres on the
mean gain of 1.195, while p1 hi's own gain is 1.133, so at 38 codes above its zero and 3.68 mV a
code its threshold lies about 8.7 mV below where the training table puts it. The baseline's
shared steps are chosen at each slicer's own gain, so per-phase training loses 10.7 mV to it
there. Without the planted offsets and without mismatch (the plain tt run of `make
per-phase-draws` on commit 7ac8c63) the figure is -1.3 mV, with 64.8, 66.1 and 67.7 mV in the three columns.

### Mismatch draws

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
the DAC decks on the lane's bias). In draws 2, 3 and 10 a slicer's mismatch offset lay beyond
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

From the same three runs as the table of per-phase codes against zeros:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Smallest threshold margin with each phase's own codes, mean gain | 63.2 mV | 60.5 mV | 75.3 mV | model (`model.eye_at_codes_mv`) |
| The same with the two phases' codes exchanged | -33.4 mV | -35.8 mV | -21.5 mV | model (`model.exchanged_eye_mv`) |
| Per-phase codes against one absolute code set (planted-offset demonstration) | 44.5 mV | 47.4 mV | 48.9 mV | model (`model.absolute_codes_gain_mv`) |
tt gain -10.745 step 3.6809 4.3998
ss_hot gain -0.008 step 3.8197 4.8315
ff_cold gain -1.519 step 3.5602 4.0359

A margin is twice the distance from a threshold to the nearer level's worst sample, so a
negative margin is a closed sub-eye at that threshold. With the codes exchanged, the mid
slicers sit about 50 mV from their own centres, more than half the 71 mV mid sub-eye.

The transistor lane at tt run both ways, with the codes that the logic found on the model and
each slicer's threshold measured in place at its code, is recorded in `doc/trained_margins.md`.
With the phases' codes exchanged it makes symbol errors and its smallest trained margin is
negative, while its eye height, which has no threshold in it, hardly moves.

