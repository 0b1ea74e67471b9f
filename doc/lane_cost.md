# Lane simulation cost

The transistor lane bench (`signoff sim signoff/ovaleye.toml lane --corner CORNER`) runs one
ngspice transient of the whole lane, pads to words, on one thread. Its cost is printed as
`lane.cpu_seconds_per_bit`, the CPU time of that transient divided by the bits it simulates
(149 ns at 4 Gb/s). The lane holds about 1,400 transistor instances (1,260 with the merged
CTLE), and almost all of the time goes into evaluating them, once for every Newton iteration of
every time point. A lane run therefore gets cheaper with fewer device instances, fewer time
points or a cheaper linear solve.

## How the lane is run

| Setting | Where | Value |
|---|---|---|
| CTLE netlist | `[[cell]] ctle` in `signoff/ovaleye.toml`, written by `make layout` | `build/layout/ctle_merged.spice`: Magic's extraction with each device's parallel fingers merged |
| Linear solver | lane deck, `benches/lane.py` | KLU (`option klu`) |
| Largest time step | lane deck, `benches/lane.py` | 10 ps (`tran 10p STOP`), as before |

The merged CTLE netlist comes from the same flattened extraction that signoff makes of
`build/layout/ctle.gds` (capacitance only, no threshold). Parallel fingers with the same gate,
body, diffusion nets, width and length become one instance with `m` set to the finger count, and
each net keeps the summed junction area and perimeter of its fingers. Shorted dummies are
dropped, couplings between one pair of nets are summed, the tail nets are given the schematic's
names (`tailp`, `tailn`) so that benches can still probe them, and metal that only couples is tied
to ground through 1e15 ohm. Only internal nets are renamed, and the merge stops where an input
finger lacks its expected output or a port is left with no device. The result holds seven
transistor instances where signoff's own netlist holds 179, and the same wiring (563.2 fF on the
layout with cut arrays, 535.2 fF on the earlier one that the measurements below used). Signoff accepts it as the cell's extraction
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
by 0.4 and 0.6 %. A bound above 10 ps therefore moves a lane figure by more than 1 %, and the
width, which is read from crossings between the written time points, is the figure that shows
it. The lane keeps the 10 ps bound, with the merged CTLE and KLU, which change no figure. The
short runs above give that setting 69 % of the CPU time of the committed tree (own against base).
The cost of the whole lane with it is printed by every lane run as `lane.cpu_seconds_per_bit`.

## Channel

The channel (`spice/channel.spice`, 986 elements a side) was run alone with the lane's
transmitter and a 50 ohm load at the same settings. It took 2.2 s of CPU for 40 ns and 8,953
iterations, about 1 % of a lane run of the same length. Alone it needs 4,476 time points in
40 ns, close to the 4,000 that the 10 ps bound gives, so its line sections add few time points
of their own. A vector-fitted channel was therefore not made.
