# DAC range

Every thr_dac in rx_lane mirrors the CTLE's bias reference, one 4 um finger of 1 um fed 20 uA at
ibias. The DAC decks place the CTLE itself on that pin with 20 uA into it, its inputs at the
termination's 1.0 V and cal released, so the DAC sees the lane's gate voltage and the CTLE tails'
gate capacitance on ibias. These decks are `benches/blocks/dac_transfer.sp` (also run by the
model bench and by `benches/crossed.py`), `benches/dac_settling.sp`, `benches/offset.sp`,
`benches/dac_range.sp` and `benches/blocks/slicer_offsets.sp`, and
`tests/test_dac_range.py` fails on any deck that places thr_dac without that bias.

Before this, the transfer, settling and offset decks biased the DAC from a two-finger diode
(8 um of 1 um), fed from 1.4 V through 50 kohm in the transfer deck. The narrow 0.6u/16u unit
carries relatively more current at the lower gate voltage of the wider diode, so the step per
code read high. The model's threshold per code did not move, because the slicer gain is taken
from in-place flips that already used the lane's bias and so had absorbed the error.

## Step and range

Figures are from `dac_transfer.sp` run on signoff's corner header and cells (scratch runs of
commit ef5f14e for before and e8d46da for after), and they equal the model bench's block run.
The range is the DAC voltage at codes 0 and 127 less that at code 64.

| Corner | Step before | Step after | Change | Range before | Range after |
|---|---|---|---|---|---|
| tt | 3.951 mV | 3.681 mV | -6.8 % | -252.6 to +249.2 mV | -235.3 to +232.1 mV |
| ss_hot | 3.989 mV | 3.820 mV | -4.2 % | -255.0 to +251.6 mV | -244.2 to +240.9 mV |
| ff_cold | 3.908 mV | 3.560 mV | -8.9 % | -249.9 to +246.5 mV | -227.6 to +224.5 mV |

The zero at code 64 moves from -0.29 to -0.27 mV at tt, the time constant stays at 7.8 ns (9.5 ns
at ss_hot, 6.3 ns at ff_cold) and the DAC's own supply power falls from 50.4 to 46.9 uW at tt.
In the model bench (`signoff sim signoff/ovaleye.toml model`, CI run of becbac1 before, commit
e8d46da after) the mean in-place slicer gain rises from 1.109 to 1.195 at tt, 1.214 to 1.265 at
ss_hot and 1.036 to 1.134 at ff_cold, while the threshold step per code moves only from 4.383 to
4.400 mV, 4.842 to 4.832 mV and 4.050 to 4.036 mV. The eye heights are unchanged, the margins at
the trained codes and the exchanged-codes eye move by less than 0.2 mV, and three trained codes
move by one step (p1_hi at tt, p0_hi and p1_hi at ff_cold).

## Range left

The row dac_range_left holds the DAC's range left above zero at each corner. For each side of
code 64 it is

    range left = reach - (|outer threshold| + worst untrimmed offset)

and the row takes the smaller side. All three terms are input voltages at the slicer pins.

| Term | Source |
|---|---|
| reach | `benches/dac_range.sp`: the slicer's flip input at code 0 or 127 less that at code 64 |
| outer threshold | lane bench: the lower of p0_lo_threshold_mv and p1_lo_threshold_mv, and the higher of the two hi thresholds, each read in place at the trained code |
| worst untrimmed offset | offset bench: the largest untrimmed_mv of its 10 samples at the corner |

The reach deck places three DAC and slicer pairs of phase 0 at codes 0, 64 and 127 on the lane's
bias and bisects both thresholds of each slicer, after a low and after a high decision, in 9
steps to within 0.2 mV. The inputs come from 160 ohm per side about the CTLE's own output
common mode, read from the biasing CTLE. This matters, because the slicer's gain from its
reference pair follows its input common mode. At vdd - 0.2 V, where the offset bench holds its
inputs, the gain at ss_hot is 1.07, and at the CTLE's 0.914 V it is 1.23, close to the in-place
gains of the outer slicers (1.23 to 1.26).

The other two terms come from the two longest benches of the sign-off, so they are carried in
`benches/dac_range.toml` with the run that made them instead of being run again. The post script
`benches/dac_range.py` fails where a corner, a number or a run name is missing or the run is
away from the corner's own temperature and supply. After `signoff run signoff/ovaleye.toml`,
`make test` runs `benches/carried.py`, which reads the lane and offset logs of that same run and
fails, naming the term and both figures, when a carried term at any corner lies more than 0.5 mV
from the run's own figure, or when a log, a sample or a figure is missing or unreadable. It runs
no simulation. You can check another run folder with `make carried RUN=FOLDER`, where FOLDER
holds `ovaleye/spec`. When the check fails, copy the figures it prints into the table and name
the run.

The worst untrimmed offset is taken as a magnitude against the side in question, although in
each run it belongs to one slicer with one sign (p0_lo, sample 1, negative at every corner), so
the figure holds for any slicer with an offset of that size.

| Corner | CTLE output common mode | Reach below, above | Slicer gain | Outer thresholds | Worst untrimmed offset | Range left below, above |
|---|---|---|---|---|---|---|
| tt | 0.992 V | 271.7, 268.0 mV | 1.155 | -173.4, +173.6 mV | 40.0 mV | 58.3, 54.5 mV |
| ss_hot | 0.914 V | 300.2, 296.4 mV | 1.229 | -184.7, +178.6 mV | 41.0 mV | 74.5, 76.8 mV |
| ff_cold | 1.067 V | 252.6, 249.2 mV | 1.110 | -159.9, +160.3 mV | 41.5 mV | 51.2, 47.3 mV |

The outer thresholds and offsets are from the CI run of commit ce2da14 (`signoff run
signoff/ovaleye.toml`), and the range left is the reach of that run's dac_range bench less the
renewed figures, with the ff_cold row confirmed by `signoff sim signoff/ovaleye.toml dac_range
--corner ff_cold` on the renewed table (47.34 mV). All figures are from schematics of the leaf
cells with the extracted CTLE. The range left is tightest at ff_cold, 47.3 mV above code 64.

The table held figures of commit e8d46da before, with the outer thresholds from the model's
estimate when every slicer had the mean gain of the six. Against the CI run of ce2da14 those
figures were up to 4.7 mV inside the lane's in-place thresholds (tt hi 168.8 against 173.6 mV)
and the untrimmed offsets 0.5 to 6.0 mV above the run's own draws, so the row read 56.2, 75.6
and 43.6 mV where the run's own figures give 54.5, 74.5 and 47.3 mV. The reach as the slicer
sees it is about 250 to 300 mV, although the DAC's own range is only 225 to 245 mV, because
every slicer gain is above 1.1. The bench costs 75 CPU seconds for the three corners.

## Settling and offsets

The settling deck's full-scale step falls with the step per code (509.3 to 468.1 mV at tt), and
so does its settling time.

| Corner | settle_ns before | settle_ns after | Change |
|---|---|---|---|
| tt | 48.17 ns | 47.46 ns | -0.71 ns |
| ss_hot | 59.39 ns | 58.63 ns | -0.76 ns |
| ff_cold | 38.67 ns | 38.11 ns | -0.56 ns |

The offset bench draws its mismatch in the order of the deck's instances, so the CTLE in place
of the diode gives every sample a new draw, and before and after are two sets of 10 samples, not
the same slicers. Before is the CI run of becbac1, after is commit e8d46da.

| Corner | Trimmed, worst before | Trimmed, worst after | Untrimmed, worst before | Untrimmed, worst after |
|---|---|---|---|---|
| tt | 3.00 mV | 4.25 mV | 36.5 mV | 43.0 mV |
| ss_hot | 4.25 mV | 4.00 mV | 33.5 mV | 41.5 mV |
| ff_cold | 2.50 mV | 4.75 mV | 42.5 mV | 47.5 mV |

The largest residual after trim (4.75 mV, ff_cold sample 6, p0_hi) is at code 63 next to an
untrimmed offset of 2.5 mV, so that DAC's step from 63 to 64 is about 7 mV, twice the mean, at
the major carry. Every residual is within the 10 mV limit. The memory band after a high less
after a low decision is 2.5 to 3 mV at tt, 0 to 1 mV at ss_hot and 3.5 to 4.5 mV at ff_cold.

## Crossed corners

The transfer deck on the lane's bias at the crossings (`python3 benches/crossed.py --case
dac_transfer@POINT`, commit e8d46da) meets the planned 3.6 to 4.5 mV a code at four of six,
where the two-finger bias met it at two. Both misses are at 125 C with fast passives or fast
transistors at 1.14 V, where the DAC reaches less than 200 mV above code 64.

| Crossing | Step before | Step after | Range after |
|---|---|---|---|
| ss_hot at -40 C | 4.733 mV | 4.450 mV | -284.4 to +280.7 mV |
| ff_cold at 125 C, 1.14 V | 3.334 mV | 3.056 mV | -195.4 to +192.7 mV |
| ss, res and cap bcs, -40 C | 3.894 mV | 3.661 mV | -234.0 to +231.0 mV |
| ss, res and cap bcs, 125 C | 3.279 mV | 3.140 mV | -200.7 to +198.0 mV |
| ff, res and cap wcs, -40 C | 4.750 mV | 4.327 mV | -276.7 to +272.9 mV |
| ff, res and cap wcs, 125 C | 4.095 mV | 3.754 mV | -240.1 to +236.7 mV |

The row dac_range_left is not run at the crossings, because the lane and offset benches that
give its outer thresholds and offsets run only at the locked corners.
