# Trained margins

The lane bench (`python3 benches/lane.py lane`) measures each slicer's threshold on the
transistors at the code that the slicer runs with in the lane, and gives the slicer's margin
against the lane's own samples. The eye height alone has no threshold in it, so it cannot show a
slicer that is trained to the wrong place. The smallest margin is signed off as
`lane.trained_margin_mv` (row trained_margin, at least 30 mV at every corner).

## Thresholds in place

After training, the bench runs `benches/blocks/slicer_offsets.sp` three times beside the lane
transient, once for each level (lo, mid and hi). The deck holds the CTLE, both phases' clock
buffers, DACs, slicers and Gray logic, with the lane's slicer shifts and both phase clocks
running, and every DAC at its own lane code. Each run reads both phases' slicers of its level
at the slicer pins (eq_p - eq_n), which is the net whose samples the lane's eye is taken from.

The ramp of the CTLE input is centred on the mean of the two slicers' expected thresholds (the
model's mean slicer gain, referred to the CTLE input by a gain of 0.68). Its half span is 48 mV,
or 20 mV more at the pins than half the distance between the two expected thresholds where that
is larger, so that a run also holds both slicers with the phases' codes exchanged. A run in
which a slicer does not flip is made once more over twice the span. Each threshold is read to
within half of one ramp step plus the slicer's memory band. The step is about 2 mV at the pins
with the trained codes and about 4.4 mV for the mid slicers with the codes exchanged.

The three runs add about 130 CPU seconds at a corner to the lane bench. They share the bench's
pool with the transient, which takes about 590 to 840 CPU seconds, so they add little wall time.

Note that every per-slicer code defaults to the deck's shared code, so the in-place transfer
runs of the model bench see the circuit that they saw with one code line. At tt
the offsets from the deck with its per-slicer codes left at their default equal those from the
deck with one code line to the six digits printed (for example +7.46185 mV for p0 lo and
-24.9206 mV for p1 mid).

## Margin

A slicer's margin is twice the distance from its measured threshold to the nearer worst sample
of the two levels about it, taken from its own phase at its own sampling instant. With the
threshold in the middle of the sub-eye the margin equals the sub-eye's height. It is negative
where the threshold lies outside the sub-eye. Because the distance is doubled, the margin is
read to twice the threshold's resolution. The measurement is `slicer_margins` in
`model/ovaleye/measure.py`.

The bench prints each slicer's `pP_LEVEL_threshold_mv` and `pP_LEVEL_trained_margin_mv` and
the smallest as `trained_margin_mv`. It takes `eye_width_ui` of each phase's smallest sub-eye at
that slicer's measured threshold. The threshold from the mean slicer gain lies up to 9.1 mV
from the measured one (p1 hi at ff_cold).

## Word latency

Words are compared with the pattern at one offset only, the one that the word pipeline gives,
and any other alignment counts as errors. pclk0's rising edge m samples symbol 2m. clkdiv4
counts pclk0's edges once rst has fallen, and clk250 falls on the fourth edge and on every fourth
after it. The newest symbol of a word read at the fall on edge m was sampled on edge m - 7 (one
edge into the shift register, the load, one word in the output register and two edges to the
fall), so the word holds symbols 2m - 21 to 2m - 14. The first fall after the 18 ns skip is on
edge 16 at tt, ss_hot and ff_cold, so the offset is 11. The bench fails where a pclk0 edge lies
within 100 ps of rst's fall or a clk250 fall within one UI of the skip, because the count
would then be uncertain.

## Results

Each run is the lane bench on the transistors with the extracted CTLE, at commit 8276513, from
`signoff sim signoff/ovaleye.toml lane --corner CORNER`. The exchanged run adds
`OVALEYE_LANE_CODES=exchanged`, as `make lane-exchanged` does. Thresholds are at the slicer
pins, in mV.

| Slicer | tt threshold | tt margin | ss_hot threshold | ss_hot margin | ff_cold threshold | ff_cold margin | tt exchanged threshold | tt exchanged margin |
|---|---|---|---|---|---|---|---|---|
| p0 lo | -175.2 | 58.6 | -181.7 | 63.5 | -163.2 | 59.6 | -159.0 | 49.2 |
| p0 mid | -2.2 | 65.8 | -4.3 | 59.4 | 0.8 | 74.5 | 50.4 | -25.9 |
| p0 hi | 171.2 | 66.9 | 176.3 | 57.5 | 158.4 | 72.0 | 161.1 | 50.1 |
| p1 lo | -168.0 | 67.4 | -182.5 | 63.1 | -154.1 | 77.9 | -185.7 | 39.4 |
| p1 mid | -3.1 | 63.3 | -5.3 | 56.6 | -0.2 | 73.6 | -49.9 | -29.6 |
| p1 hi | 164.2 | 57.0 | 173.4 | 48.3 | 145.2 | 59.8 | 174.3 | 60.3 |

| Run | Smallest margin | Eye width | Eye width at mean-gain thresholds | Errors | Word offset |
|---|---|---|---|---|---|
| tt | 57.0 mV (p1 hi) | 0.657 UI | 0.666 UI | 0 in 264 | 11 |
| ss_hot | 48.3 mV (p1 hi) | 0.644 UI | 0.629 UI | 0 in 264 | 11 |
| ff_cold | 59.6 mV (p0 lo) | 0.688 UI | 0.702 UI | 0 in 264 | 11 |
| tt, codes exchanged | -29.6 mV (p1 mid) | 0.686 UI | | 7 in 264 | 11 |

The widths at the mean-gain thresholds are from the CI run of commit becbac1, whose transients
gave the same eye heights, energies and errors as these runs. With the codes exchanged both mid
slicers sit about 50 mV from the sub-eye's centre and their margins are negative, which the
model predicts (-33.0 mV, `model.exchanged_eye_mv`). The eye width of that run is the hi
sub-eye's, the smallest by height, whose thresholds stay inside.

These runs came before the DAC decks took the lane's bias. On that bias the logic trains p1 hi
one code lower at tt (`doc/per_phase_thresholds.md`), and the CI run of commit f293bc5 gives the
row `trained_margin` at each corner in the results table of `README.md`, with p1 hi the smallest
at tt and ss_hot. `make lane-exchanged` on that bias, at commit 1c33b00, made 7 symbol errors in
264 at word offset 11, with a smallest trained margin of -29.8 mV (p1 mid; p0 mid -26.1 mV), an
eye height of 69.0 mV and an eye width of 0.694 UI. The command exits 1, because signoff sim
judges the errors and the margin against their rows.
