# CI and lane simulation cost

CI (`.ci/run`) builds the design and runs the unit tests, `signoff run signoff/ctle.toml` and
`signoff run signoff/ovaleye.toml` whole. Its last line gives its wall time and the CPU time of
itself and every process it waited for, user and system, from bash's `times`. A CI run must
finish inside 120 minutes on a machine with 2 cores, so its CPU time must stay under 3 hours.
The model, lane, calibration and kickback scripts print the CPU seconds of each of their ngspice
runs as `cpu_DECK_s` (read from the child's resource usage), and the lane bench prints
`lane.cpu_seconds_per_bit`, the CPU time of its transient divided by the 596 bits it simulates.

## Where the time went

The CI run of commit 2f14b24 (clean clone, empty HOME, 8 cores) took 55.9 minutes and 23,892
CPU seconds (6.6 CPU-hours). Its logs give each ngspice run's wall time, which on a machine
loaded with up to 30 runs at once is two to four times its CPU time, and the lane's and the
flow's CPU time. The CPU column below comes from running each bench alone at tt with `signoff
sim` on that tree, with the CPU timing above added (commit 3d5132b), on the same machine while
other simulations ran, so it scatters by about 20 %.

| Bench | Runs in CI | CPU s at tt, each corner or sample | CI wall s, tt / ss_hot / ff_cold | CI CPU s, estimate |
|---|---|---|---|---|
| model: front_end | 3 | 203 | 834 / 835 / 831 | 610 |
| model: cal_residual | 3 | 175 | 769 / 775 / 781 | 525 |
| model: slicer_offsets | 3 | 169 | 711 / 678 / 726 | 505 |
| model: slicer_far | 3 | 171 | 694 / 645 / 706 | 510 |
| model: clock_delay | 3 | 89 | 413 / 411 / 378 | 265 |
| model: slicer_noise, dac_transfer, ctle_noise, training | 3 | 36 | 146 / 148 / 146 | 110 |
| lane: the same block runs | 3 | 843 | about 0.6 of the model's | 2,530 |
| lane: transient, 10 ps bound | 3 | 1,172 / 1,152 / 1,216 (CI, `cpu_seconds_per_bit`) | 1,887 / 1,805 / 1,826 | 3,540 |
| kickback: three in-place slicer runs | 3 | 482 | 1,462 / 655 / 719, and two fine runs at ss_hot | 1,600 |
| offset: 23 clocked transients | 30 samples | 140 | 176 to 446 each | 4,200 |
| flow | 1 | 2,706 (its own log) | 1,023 | 2,706 |
| demux | 4 | 183 | | 730 |
| dac_settling | 3 | 70 | | 210 |
| ctle (three temperatures) | 3 | 79 | | 240 |
| input (three temperatures) | 3 | 8 | | 25 |
| fault cal_gate_pmos_small: the model bench | 3 | 850 | | 2,550 |
| fault ctle_degeneration_cap_tenth: the ctle bench | 3 | 79 | | 240 |
| unit tests, the CTLE's sign-off, builds, logic, other faults | | | | about 2,800, by difference |

The block runs of the model bench, which the lane bench repeats and the cal gate's fault ran a
third time, made up about 7,600 CPU seconds, the offset samples 4,200, the three lane transients
3,540 and the flow 2,700.

## Block runs

Each block run now holds only what its figure needs. The CPU times below are each run's own
`cpu_DECK_s` or `/usr/bin/time` at tt, before and after, mostly from runs side by side on the
shared machine. The last column gives the largest move of any figure that the run feeds, at tt
unless it says otherwise.

| Run | Change | CPU s at tt, before and after | Largest move of a figure it feeds |
|---|---|---|---|
| front_end | The six slicers that load the CTLE, clock held low, are one instance with `m=6` | 179 and 51 | CTLE output 5 uV of 298 mV; pulse 0.7 uV; model figures one count in the last digit at tt, ss_hot and ff_cold |
| cal_residual | The same | 146 and 48 | cal residual 1.6 uV |
| slicer_offsets, slicer_far | The phases' clock buffers, DACs, slicers and thermometer-to-Gray logic only; the demultiplexers' and divider's clock pins are a capacitor of the same charge per edge at tt on each phase clock (35.5 and 27.2 fF) | 124 and 35 | offsets 0.004 mV, far-code flips 0.002 mV, gains 0.00002 |
| clock_delay | Step bound 25 ps in place of 10 ps | 60 and 44 | 0.015 ps, against a 1.97 ps bisection interval |
| kickback, three runs | The slicer deck above | 482 and 99 | 0.004 mV, and `kickback_mv` 0.020 mV before and after |
| offset, each sample | 18 transients in place of 23: each bisection starts from the code search's own tests at zero input, the trimmed thresholds in a 16 mV window to 0.25 mV, code 64 in 64 mV to 0.5 mV | 126 and 101 | six samples: trimmed, memory and zero code unchanged; untrimmed 0.25 mV, within its 0.5 mV resolution |
| offset, each sample, again | 14 to 16 transients in place of 18: the code search tests only the codes around each zero that the thresholds at code 64 predict and replays the binary search from them, and each operating point starts with gmin stepping | 56.5 and 44.7, each pinned to a core of its own (commit e5e0bf1) | all 260 figures of the 10 tt samples unchanged; at ss_hot one pair and at ff_cold two moved by one bisection step (0.25 mV trimmed, 0.5 mV memory band) against the CI run of ce2da14 |
| demux, two temperatures | Each phase's three slicer clock loads are one instance with `m=3` | 367 and 274 | `shift_to_load_ps` 0.022 ps at ss_hot 125 C, against 1 % of its margin, 0.30 ps |
| dac_settling | Step bound and sampling grid 50 ps in place of 25 ps | 70 and 54 | `settle_ns` 0.0034 ns |
| ctle, three temperatures | Staircase step bound 10 ps in place of 5 ps | 79 and 41 | peaking unchanged (AC sweep); tail minima 0.17 mV |

The multiplier of a merged instance reaches the kit's MOS and MIM devices, which carry `m` on
their own lines, but not the slicer's 2 fF wire loads on its inner nodes, which is why the front
end moves by microvolts and the demultiplexer by 0.02 ps. Options that were tried and left out:
a 7 to 20 ps step for the front end (the peak-distortion eye at ss_hot moved 0.08 to 1.25 mV,
over 1 % of its 6.2 mV margin), fitting the pulse on fewer PRBS7 symbols (up to 7 mV and a
changed code), stairs of 6 symbols (0.5 mV of compression and a changed code), a 100 ps step
for the slicer deck or the offset deck (no saving), a ramp of fewer samples (a coarser read of
each flip), four demultiplexed words in place of five (`benches/crossed.py` reads 80 bits), and
KLU for the front end or the offset deck (2 to 4 % faster).

The model bench at tt with every change above (`signoff sim signoff/ovaleye.toml model --corner
tt`) moved 16 of its 76 figures against the reference run, none by more than 1 % of a row's
margin or its block's resolution, and no code or training cycle count:

| Figure | Before | After |
|---|---|---|
| p1_lo_margin_mv | 72.281 | 72.289 |
| offset_p1_lo_mv | -10.270 | -10.266 |
| p1_hi_margin_mv | 78.432 | 78.429 |
| eye_at_codes_mv, p1_mid_margin_mv | 63.005 | 63.007 |
| exchanged_eye_mv | -33.190 | -33.188 |
| offset_p1_mid_mv | -24.922 | -24.921 |
| pda_eye_height_mv, p0_pda_eye_mv | 28.519 | 28.518 |
| p1_pda_eye_mv | 29.132 | 29.131 |
| p0_mid_margin_mv | 70.669 | 70.668 |
| log10_ser, p1_log10_ser | -354.53 | -354.55 |
| p0_log10_ser | -441.27 | -441.26 |
| clock_delay_ps | 149.59 | 149.58 |
| gain_p1_hi | 1.0509 | 1.0508 |

Its block runs took 259 CPU seconds against 837.

## Faults

The cal gate's fault (`cal_gate_pmos_small`) used to rerun the whole model bench at every
corner. It now aims at the calibration bench (`python3 benches/lane.py calibration`), which runs
only the cal residual, the DAC transfer and the in-place slicer offsets, samples the residual where
it is largest in the UI, and stops the logic once offset calibration ends (42,818 cycles against
141,762 for the whole bring-up). Its row `calibration` holds the calibration time-out flag at 0.
Without the fault the flag is 0 at every corner (row `calibration`), with a largest residual of
57.5, 79.5 and 39.1 mV at tt, ss_hot and ff_cold in the CI run of commit becbac1; with it the
residual reaches 212.6 mV at tt and calibration times out. The run costs
about 100 CPU seconds a corner. The other faults already aim at short benches: the CTLE's
degeneration capacitor at the ctle bench, the logic's two at the logic bench, and the layout's
two at the CTLE's LVS and current-density runs.


## Budget

The CI run of commit 9467641 (clean clone, empty HOME, 8 cores) took 32.1 minutes and 11,972
CPU seconds (3.33 CPU-hours), against 55.9 minutes and 23,892 seconds before. Both
configurations ended SIGNOFF PASS, the lanes' symbol counts are unchanged, and every row was
met. The CPU of the model, lane, calibration and kickback runs comes from their `cpu_DECK_s`
lines, the flow's from its own log, and that of the plain decks from their runs' wall times,
which at the run's load of about 8 on 8 cores stand for their CPU time. The rows add up to a
little more than the total, because those wall times run somewhat above the CPU time.

| Bench | tt | ss_hot | ff_cold | CI CPU s |
|---|---|---|---|---|
| offset, 10 samples a corner | | | | 3,557 of wall time |
| lane: block runs and transient | 958 (transient 1.21 s a bit) | 835 (1.00) | 1,222 (1.62) | 3,015 |
| flow | | | | 1,635 |
| model | 314 | 311 | 323 | 948 |
| demux, two temperatures | | 440 | 427 | 867 |
| kickback | 134 | 212, with two fine runs | 241, with two fine runs | 587 |
| calibration | 113 | 107 | 113 | 333 |
| dac_settling, ctle, input | | | | about 400 |
| faults: calibration at three corners, ctle, logic | | | | about 450 |
| unit tests, the CTLE's sign-off, builds | | | | about 400 |

The run is about 1,200 s over the 3 CPU-hours (10,800 s) that a 2-core machine gives in 120
minutes. The offset bench's 10 samples at three corners are locked, and each sample's 18
transients are what its bisections need at its resolution. The three lanes keep their 264
symbols, and a bound above 50 ps buys nothing more. The model and lane benches each make the
block runs, about 300 CPU seconds a corner, because benches share no results. Each run also
takes more CPU time on a loaded machine: one offset sample took 95 s at a load of 2 and 117 to
124 s at a load of 16 or more. A second CI run, of commit becbac1, which changes no
bench's simulations, gave the same figures in 39.0 minutes and 14,259 CPU seconds (3.96
CPU-hours), with the lanes at 1.25 to 1.87 CPU s per bit and the flow at 1,814 CPU s. No CI run
was made on a 2-core machine. The overrun stays in `signoff/pending` as `ci_time`.

The CI run of commit f293bc5 took 37.8 minutes and 14,191 CPU seconds (3.94 CPU-hours), both
configurations SIGNOFF PASS. It adds each lane's three in-place threshold runs at the trained
codes (110 to 122 CPU s a corner), the DAC range bench (about 75 CPU s over the three corners,
run alone) and a CTLE in every DAC deck. The lane benches took 1,265, 1,133 and 1,520 CPU s at
tt, ss_hot and ff_cold (transients at 1.33, 1.14 and 1.72 CPU s a bit), the model benches 323,
316 and 336, the calibration benches 122, 113 and 120, the kickback benches 133, 248 and 278, and
the flow 1,654 (its own log). Its figures are the results tables of `README.md`. A run of commit
ef445be, which shares two log readers, the stand-in decks of two tests and the threshold margin
measurement and changes no simulation, gave the same figures in 47.6 minutes and 15,729 CPU
seconds (4.37 CPU-hours), with the lanes at 1.28 to 1.95 CPU s per bit and the flow at 1,937 CPU s,
so CPU time on this shared machine again moved by about a tenth between runs.

## In-place slicer transfer

The model bench reads every slicer's transfer in place with `benches/transfer.py` on
`benches/blocks/slicer_offsets.sp`. At code 64 and at the two far codes a coarse ramp of 32
samples places a fine ramp of about 0.5 mV a step at the pins that dwells about each slicer's
coarse band, and each phase is then read again with the other phase's clock held low, coarse
over 24 samples about its running flips and then fine. Each sample is one nanosecond, one cycle
of both phase clocks. The lane bench makes the same reads without the ones with a phase held low,
because it needs no kickback or budget, and the kickback row is read by the model bench, so no
bench of its own repeats the reads. A fine read whose flip or band falls outside its window is
made once more with room for twice the band.

In the CI run of commit fc3453b (8 cores, nothing else running, the same figures as the CI run
of commit 2589e28), the in-place reads cost:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| model, 18 reads and any repeated fine reads | 564 CPU s | 568 CPU s | 685 CPU s |
| lane, 6 reads and the three threshold runs at the trained codes | 376 CPU s | 381 CPU s | 416 CPU s |

The fine windows take about two thirds of the model bench's reads, because each spans the coarse
bracket, the memory band of about 2 to 5 mV that the coarse ramp cannot resolve, and room on
either side, 12 to 20 samples at 0.5 mV. The fixed cost of a run is about 2.5 CPU s, so merging
runs would save little. The deck solves with KLU, which left every flip of the code-64 run
unchanged to six digits and took 18.3 against 24.1 CPU s.

The whole CI run of commit fc3453b took 21.8 minutes and 9,449 CPU s (2.62 CPU-hours), with the
model benches at 668 to 796 CPU s a corner and the lane benches at 899 to 1,090. The CI run of
commit 2589e28, with the same figures, took 30.9 minutes and 13,319 CPU s (3.70 CPU-hours) while
documents were written and results generated beside it, at a load of about 13.

The CI run of commit 0c7d74f (8 cores, nothing else running) adds the routed logic's KLayout DRC,
the current check at every join of the drawn CTLE and the offset bench's shorter search. It took
23.1 minutes and 9,410 CPU s (2.61 CPU-hours), with the model benches at 704 to 860 CPU s a
corner, the lane benches at 858 to 1,093 and the flow at 1,257 (948 for the flow and 309 for its
DRC).

## CI on two cores

The CI run of commit 55e2333, which differs from 0c7d74f in documents only, ran on a clean clone
with an empty HOME under `taskset -c 0,1`, with nothing else running on the 8-core machine. It
passed in 74.9 minutes of wall time and 8,832 CPU s (2.45 CPU-hours), inside the 120 minutes
that a 2-core machine allows, and every figure of `ovaleye/spec/values.csv` was the same as in
the 8-core run of 0c7d74f (23.1 minutes). Its cost by bench, from the benches' own `cpu_*` prints:

| Bench | CPU s, tt / ss_hot / ff_cold | CPU s in all |
|---|---|---|
| model | 631 / 629 / 763 | 2,023 |
| lane | 898 / 839 / 991 | 2,728 |
| calibration | 46 / 42 / 52 | 140 |
| flow, with its KLayout DRC | | 1,243 |
| the rest: offset samples, demux, dac_settling, ctle, input, dac_range, logic, the faults, the CTLE's sign-off, builds and unit tests, by difference | | 2,698 |

signoff's spec check of `ovaleye.toml` took 4,031 s of wall time, its faults 245 s and the
CTLE's whole sign-off 142 s. The same work cost 9,410 CPU s on 8 cores, because CPU time per
run rises when eight runs share the machine's caches and memory.

## CI of the half-current receiver

The CI run of commit 1fe2ace ran on a clean clone with an empty HOME on all 8 cores, with
nothing else running but file reads and document edits. It passed (exit 0) in 34.5 minutes of
wall time and 14,138 CPU s (3.93 CPU-hours), over the 3 CPU-hours that CI must stay within
(`ci_time` in `signoff/pending`). Its cost by bench, from the benches' own `cpu_*` prints:

| Bench | CPU s, tt / ss_hot / ff_cold | CPU s in all | At commit 682dfb3 |
|---|---|---|---|
| model | 1,391 / 1,261 / 1,691 | 4,343 | 2,479 |
| lane | 1,281 / 1,247 / 1,443 | 3,971 | 3,207 |
| calibration | 72 / 72 / 78 | 222 | 161 |
| flow, with its KLayout DRC | | 1,270 | 1,311 |

Every deck that holds the six DACs grew, because each DAC unit is now 18 series 2u/2u devices
(the shared stack and each bit's own three), which keep the unit's ratio to the reference finger
within 2 % over temperature. The model bench's in-place slicer decks hold six DACs each and grew
the most. The spec check of `ovaleye.toml` took 1,797 s of wall time and its faults 104 s. No
run on two cores was made; at this cost it would take close to the 120 minutes allowed.

## Pools and time limits

The model, lane and calibration scripts run their block simulations as many at once as there are
cores (`nproc`, from the process's CPU affinity), and the logic
bench its three case groups likewise. Each bench's `minutes` in `signoff/ovaleye.toml` is at least
three times the CPU time of its longest run at any corner in the CI run above, so a run that gets
a third of a core on a 2-core machine still finishes:

| Bench | Longest run, CPU s | minutes |
|---|---|---|
| lane | 1,530 (ff_cold, CI run of commit 2589e28) | 110, and 80 for the transient inside it |
| model | 1,183 (ff_cold, CI run of commit 2589e28) | 60 |
| calibration | 113 | 20 |
| offset | about 120 a sample | 15 |
| flow | 1,635, and about 260 more for the DRC | 180, and inside `flow/flow.py` 150 for the flow and 25 for the DRC |
| demux, dac_settling, ctle, input | about 220 | signoff's default of 30 |

## How the lane is run

| Setting | Where | Value |
|---|---|---|
| CTLE netlist | `[[cell]] ctle` in `signoff/ovaleye.toml`, written by `make layout` | `build/layout/ctle_merged.spice`: Magic's extraction with each device's parallel fingers merged |
| Linear solver | lane deck, `benches/lane.py` | KLU (`option klu`) |
| Largest time step | `LANE_STEP` in `benches/lane.py` | 50 ps (`tran 50p STOP`), since the study below; 10 ps before |

The merged CTLE netlist comes from the same flattened extraction that signoff makes of
`build/layout/ctle.gds` (capacitance only, no threshold). Parallel fingers with the same gate,
body, diffusion nets, width and length become one instance with `m` set to the finger count, and
each net keeps the summed junction area and perimeter of its fingers. Shorted dummies are
dropped, couplings between one pair of nets are summed, the tail nets are given the schematic's
names (`tailp`, `tailn`) so that benches can still probe them, and metal that only couples is tied
to ground through 1e15 ohm. Only internal nets are renamed, and the merge stops where an input
finger lacks its expected output or a port is left with no device. The result holds seven
transistor instances where signoff's own netlist holds 179, and the same wiring (`ctle.wiring_fF`
of the ctle results table on the layout with cut arrays, 535.2 fF on the earlier one that the
measurements below used). Signoff accepts it as the cell's extraction
(it matches the schematic), and `signoff/ctle.toml` still signs the CTLE off on signoff's own
extraction. The merging is tested in `tests/test_ctle_merge.py`.

Note that KLU reports a singular matrix at a PSP noise node on its first operating-point attempt.
The dynamic gmin stepping that follows, which the sparse solver also runs, finds the same point,
and with the 10 ps bound the figures of the KLU and sparse runs agree to the last printed digit.

## Measurements

Each lever was first measured on a short variant: the deck of the drawn-CTLE lane run at tt
(`build/lane-drawn-tt`) cut to 40 ns (160 bits), run by hand with ngspice 45, one thread, the
kit's `.spiceinit` and `PDK=ihp-sg13g2`. The machine was shared with other simulations (load 2
to 40), so CPU times scatter by about 15 %, while the counts of time points and iterations are
exact. Figures were read from the 40 ns traces with the sampling instants and thresholds of that
tt run, and the largest change is that of any sub-eye height or centre (centres near 0 mV taken
against the 70 mV eye), the eye width or the energy. In every run below the decoded words were
identical.

| Run (40 ns, tt) | CTLE | Solver | Largest step | CPU | Time points (rejected) | Iterations | Largest figure change |
|---|---|---|---|---|---|---|---|
| base | signoff's, 182 devices | sparse | 10 ps | 534 s | 5,432 (0) | not counted | reference |
| klu | signoff's, 182 devices | KLU | 10 ps | 468 s | 5,432 (0) | 19,164 | 0.000 % |
| cur | signoff's, 186 devices | KLU | 10 ps | 439 s | 5,432 (0) | 19,165 | reference for the next rows |
| own | merged | KLU | 10 ps | 367 s | 5,432 (0) | 19,165 | 0.000 % |
| own_t25 | merged | KLU | 25 ps | 204 s | 3,362 (233) | 13,471 | 0.52 % |
| own_t50 | merged | KLU | 50 ps | 225 s | 3,301 (413) | 14,040 | 0.51 % |
| own_t50_sparse | merged | sparse | 50 ps | 282 s | 3,293 (395) | 13,938 | 0.54 % |
| own_t100 | merged | KLU | 100 ps | 216 s | 3,317 (422) | 14,106 | 0.50 % |

The runs own and cur ran side by side, and merging the fingers took 17 % off the CPU time at an
unchanged iteration count, with every figure the same within 0.0001 mV. KLU's factor and solve
took 15 s of own_t50's 288 s of analysis, against 61 s of own_t50_sparse's 387 s for the sparse
solver. With
a 10 ps step bound, 59 % of the time steps of the whole drawn-CTLE run sit at that bound. Raising
it to 25 or 50 ps cuts the iterations by 27 to 30 %. Beyond that the step is held by the
truncation error, so 100 ps buys nothing more. Any bound above 10 ps lowers the sub-eyes by 0.1 to
0.4 mV in these runs.

The same CTLE bench at tt (`signoff sim signoff/ovaleye.toml ctle --corner tt`) gives a peaking
of 7.9099, 7.718 and 7.3468 dB at -40, 27 and 125 C with either netlist, and every other figure
of that bench agrees to its last digit.

## Whole lane

Each whole run below is `signoff sim signoff/ovaleye.toml lane --corner tt --out DIR` from a copy
of the committed tree (signoff's own CTLE extraction, the sparse solver and a 10 ps bound), with
`make netlists layout` run in the copy and, for the last two columns, the three settings above
applied. The machine carried a load of 7 to 25 during these three runs, so their CPU times compare
with one another better than with the drawn-CTLE run, whose load is not known. You repeat a run
from a copy of the tree, because the bench takes 25 to 45 minutes and other edits must not reach it.

| Figure | drawn-CTLE run (`build/lane-drawn-tt`) | Committed tree | Merged CTLE, KLU, 50 ps | Merged CTLE, KLU, 25 ps |
|---|---|---|---|---|
| errors (of 264 symbols) | 0 | 0 | 0 | 0 |
| eye_height_mv | 70.012 | 70.020 | 69.650 (-0.52 %) | 69.733 (-0.40 %) |
| eye_width_ui | 0.6648 | 0.6647 | 0.6608 (-0.60 %) | 0.6589 (-0.89 %) |
| energy_pj_per_bit | 1.1993 | 1.1993 | 1.1996 (+0.03 %) | 1.1996 (+0.03 %) |
| model_error_pct | 1.35 | 1.35 | 1.89 | 1.77 |
| p0 lo, mid, hi sub-eye (mV) | 70.880, 73.284, 70.150 | 70.889, 73.297, 70.163 | 70.341, 72.891, 69.788 | 70.344, 72.809, 69.807 |
| p1 lo, mid, hi sub-eye (mV) | 71.682, 73.042, 70.012 | 71.685, 73.050, 70.020 | 71.296, 72.743, 69.650 | 71.260, 72.753, 69.733 |
| p0 lo, mid, hi centre (mV) | -169.181, 1.091, 169.871 | -169.182, 1.090, 169.869 | -169.544, 1.075, 170.224 | -169.449, 1.091, 170.227 |
| p1 lo, mid, hi centre (mV) | -169.418, 1.314, 169.869 | -169.421, 1.314, 169.870 | -169.684, 1.296, 170.117 | -169.680, 1.296, 170.215 |
| cpu_seconds_per_bit | 2.289 | 2.810 | 1.387 | 1.512 |
| Time points written | 20,256 | 20,256 | 12,307 | 12,541 |

The 50 ps bound halved the cost of the committed tree's lane at a similar load (1.387 against
2.810 CPU s per bit), and its largest change of a sub-eye was 0.54 mV (0.76 %, p0 lo). It was
then run again at tt and ss_hot with the lane's supplies split per block type, which changes the
order of the circuit matrix but not the circuit. The eye width moved to 0.6555 UI at tt and
0.632 UI at ss_hot, 1.4 % and 1.3 % below the 10 ps runs (0.6647 and 0.64 UI), and the eye height
by 0.4 and 0.6 %. With the width read from straight lines between the written points, a bound
above 10 ps moved it by over 1 %, and the lane kept the 10 ps bound until the study below.

## Time step

The lane's eye heights and widths are now read through a cubic spline of the written points
(`waveform.smooth_trace`), so a crossing between two points hardly depends on where ngspice put
them. On a test trace of raised-cosine edges written at irregular points 30 to 70 ps apart, the
spline gives the known width within 0.0005 UI on two different point sets, where straight lines
are 0.023 to 0.024 UI off (`tests/test_measure.py`). `make lane-step` runs the lane bench at tt and
ss_hot with the bound at 10 ps and at 50 ps (`OVALEYE_LANE_STEP_PS`), each from the same tree
(commit 2bfca65, with the block runs of the reference run), four at once on the shared machine:

| Figure | tt, 10 ps | tt, 50 ps | ss_hot, 10 ps | ss_hot, 50 ps |
|---|---|---|---|---|
| errors, of 264 symbols | 0 | 0 | 0 | 0 |
| eye_height_mv | 69.422 | 69.014 (-0.59 %) | 64.912 | 64.331 (-0.90 %) |
| eye_width_ui | 0.6636 | 0.6586 (-0.75 %) | 0.6342 | 0.6302 (-0.63 %) |
| largest change of a sub-eye | | -0.72 % (p0 lo) | | -1.44 % (p0 mid) |
| largest move of a sub-eye centre | | 0.29 mV | | 0.40 mV |
| energy_pj_per_bit | 1.1993 | 1.1996 (+0.03 %) | 1.1106 | 1.1108 (+0.02 %) |
| power of each block | | within 0.4 % | | within 0.3 % |
| model_error_pct | 1.49 | 2.09 | 1.67 | 2.59 |
| time points written | 20,256 | 12,267 | 19,962 | 11,055 |
| transient CPU s | 1,010 | 747 | 977 | 650 |
| cpu_seconds_per_bit | 1.694 | 1.254 | 1.639 | 1.090 |

Every decoded word is the same, every lane figure stays within 1.5 % of the 10 ps run, and the
model's agreement moves by what the eye height moves (its row allows 20 %). The ESD rail's power,
a leakage of 1e-7 mW, is left out of the comparison. The lane therefore runs at 50 ps, which
costs about 0.7 of the 10 ps run.

### At ff_cold and at 5 ps

`make lane-step` now runs every corner at 10 and 50 ps and tt at 5 ps as well. The runs below are
its tt-5, tt-10 and ff_cold-10 lanes on commit ce2da14, beside the 50 ps lanes of the CI run of
the same commit, so trained margins, read in place at the trained codes, are in the comparison.
The trained codes and the thresholds read at them are the same in every run, because the block
runs and the training do not depend on the lane's step.

| Figure | tt, 5 ps | tt, 10 ps | tt, 50 ps | ff_cold, 10 ps | ff_cold, 50 ps |
|---|---|---|---|---|---|
| errors, of 264 symbols | 0 | 0 | 0 | 0 | 0 |
| eye_height_mv | 67.954 | 67.918 | 67.636 (-0.42 %) | 77.233 | 76.933 (-0.39 %) |
| eye_width_ui | 0.6583 | 0.6581 | 0.6537 (-0.67 %) | 0.6993 | 0.7025 (+0.46 %) |
| trained_margin_mv | 59.572 | 59.631 | 59.795 (+0.28 %) | 65.617 | 65.969 (+0.54 %) |
| largest change of a sub-eye or slicer margin | 0.11 % | | 0.49 % | | 0.54 % |
| largest move of a sub-eye centre | 0.06 mV | | 0.26 mV | | 0.24 mV |
| energy_pj_per_bit | 1.2548 | 1.2550 | 1.2553 (+0.02 %) | 1.3643 | 1.3642 (-0.01 %) |
| model_error_pct | 3.68 | 3.73 | 4.17 | 0.05 | 0.34 |
| transient CPU s (`cpu_lane_s`) | 832 | 559 | 433 | 578 | 511 |

Halving the bound from 10 to 5 ps moves no figure by more than 0.11 % (the ESD rail's leakage of
about 1e-7 mW aside), so 10 ps has converged. From 10 to 50 ps no eye, width, margin or energy
moves by more than 0.7 % at either corner, under the 2 % at which the bound would be lowered, and
every decoded word is the same. model_error_pct is itself a difference of the lane's and the
model's eyes in percent, and it moves by the 0.3 to 0.4 mV that the eye moves (its row allows 20).
The lane stays at 50 ps. The 10 ps runs and the CI runs ran on a shared machine, so their CPU
times compare only roughly.

## Channel

The channel (`spice/channel.spice`, 986 elements a side) was run alone with the lane's
transmitter and a 50 ohm load at the same settings. It took 2.2 s of CPU for 40 ns and 8,953
iterations, about 1 % of a lane run of the same length. Alone it needs 4,476 time points in
40 ns, close to the 4,000 that the 10 ps bound gives, so its line sections add few time points
of their own. A vector-fitted channel was therefore not made.
