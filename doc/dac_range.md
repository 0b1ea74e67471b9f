# DAC range

The threshold DAC (`xschem/thr_dac.sch`) steers 127 binary-weighted units and one fixed unit
between two rppd loads of 13.0 kohm on a 3.5 kohm shared load, with 0.83 pF of cap_cmim on each
output. A high bit sends its units to refn, so refp - refn rises with the code, and the fixed
unit on refp makes code 64 the zero. Each unit is 18 devices of 2u/2u in series with its gate on
ibias, about 153 nA at tt. The lower 15 devices are shared by every unit (m=129), and each bit
has its own three devices above them and its own switch pair, all at m equal to its weight, so
every tail sits at the same voltage and the shared current splits exactly by width. The outputs
sit near 1.0 V at tt.

| Device | Size | Reason |
|---|---|---|
| shared stack MS1 to MS15 | 2u/2u, m=129, 15 in series | with a bit's own three, 18 in series: 1/65 of a reference finger |
| own tops MTfixa to MT6c | 2u/2u, m=1 and 2^b, 3 in series | split the shared current by width, 12 um2 of gate a unit for matching |
| switch pairs MP, MN | 0.3u/0.13u, m=1 and 2^b | one current density, so one tail voltage |
| R2, R3 | rppd 0.5u x 25.2u | 2 x 153 nA x 13.0 kohm = 4.0 mV a code at tt |
| R1 | rppd 1u x 13.4u | drops 70 mV more and puts the outputs near 1.0 V |
| C1, C2 | cap_cmim 23.5u x 23.5u | 91 ns to settle full scale at ss_hot |

## Bias

Every thr_dac mirrors the CTLE's bias reference, two 4 um fingers of 1 um carrying the 20 uA fed
at ibias, 10 uA a finger. The DAC decks place the drawn CTLE on ibias with 20 uA into it, as
rx_lane does: `benches/blocks/dac_transfer.sp` (also run by the model bench and by
`benches/crossed.py`), `benches/dac_settling.sp`, `benches/dac_range.sp` and `benches/offset.sp`.
`tests/test_dac_range.py` fails when a deck adds a diode of its own on ibias or the CTLE's
reference does not hold two fingers.

`benches/blocks/slicer_offsets.sp` and the lane take the CTLE as drawn, because the CTLE is in
their signal path. On one finger the ibias gate sits higher, and the DAC runs at about twice its
step and current (7.79 mV a code, 46.4 uW and 0.81 V of output common mode at tt), so the lane,
the model and the trained codes are only meaningful again once the CTLE draws both fingers.

## Step over temperature

The step per code is twice the unit current times the load. The unit current follows the
reference through the ratio between the two geometries, and rppd moves the load by 10 % each
way with its corner. A unit of one long, narrow device (the former 0.6u/16u) differs from the
short reference finger in threshold, and the difference moves with temperature, so the ratio
fell 20 % from -40 to 125 C and the step left 3.6 to 4.5 mV at two 125 C crossings. Devices of
2u/2u in series hold their ratio to the 4u/1u finger within 2 % over process, supply and
temperature: the DAC's current at code 64 lies between 19.69 uA (ss_hot) and 20.08 uA (ss at
-40 C). In operating points of single stacked units at the nine points (scratch runs, not kept),
the neighbouring shapes 2u/1.8u, 2u/2.2u, 1.8u/2u and 2.2u/2u spread 1 to 3 % more, and a stack
of the reference's own 4u/1u finger drifted 15 %, because its lower devices run without the
drain bias of the saturated reference. With the unit current fixed, the step follows rppd alone,
0.905 to 1.123 times its tt value, which leaves 0.7 % of the 3.6 to 4.5 mV window at the bottom
and 0.5 % at the top. A change of the unit's shape, of the reference or of the loads' width can
use that up.

Figures are from `benches/blocks/dac_transfer.sp`, schematics. The locked corners were run
behind the header and cells that `benches/crossed.py` writes for them (scratch runs at commit
0e39156), the crossings with `python3 benches/crossed.py --case dac_transfer@POINT` at the same
commit. Before is the 0.6u/16u unit on the one-finger reference, at the locked corners from the
CI run of commit 0c7d74f and at the crossings from commit e8d46da. The range is the DAC voltage
at codes 0 and 127 less that at code 64.

| Point | Step before | Step after | Smallest and largest step | Range after |
|---|---|---|---|---|
| tt | 3.681 mV | 3.989 mV | 3.985, 3.999 mV | -255.3 to +251.3 mV |
| ss_hot | 3.820 mV | 4.456 mV | 4.449, 4.472 mV | -285.2 to +280.7 mV |
| ff_cold | 3.560 mV | 3.608 mV | 3.605, 3.613 mV | -230.9 to +227.3 mV |
| ss_hot at -40 C | 4.450 mV | 4.419 mV | 4.414, 4.430 mV | -282.8 to +278.4 mV |
| ff_cold at 125 C, 1.14 V | 3.056 mV | 3.663 mV | 3.658, 3.674 mV | -234.5 to +230.8 mV |
| ss, res and cap bcs, -40 C | 3.661 mV | 3.624 mV | 3.621, 3.631 mV | -232.0 to +228.3 mV |
| ss, res and cap bcs, 125 C | 3.140 mV | 3.654 mV | 3.649, 3.664 mV | -233.9 to +230.2 mV |
| ff, res and cap wcs, -40 C | 4.327 mV | 4.398 mV | 4.394, 4.408 mV | -281.5 to +277.1 mV |
| ff, res and cap wcs, 125 C | 3.754 mV | 4.478 mV | 4.471, 4.494 mV | -286.6 to +282.1 mV |

Every single step lies within 3.6 to 4.5 mV at every point. The steps bow by less than 0.5 % from
the middle codes to the ends.

![Step to each code at the six crossings](dac_steps.png)

The plot shows the step to each code at the six crossings (`python3 benches/crossed.py` on the
dac_transfer cases at commit 0e39156, then `python3 doc/plots.py --crossed build/crossed`),
schematics. The dashed lines are the 3.6 and 4.5 mV that bound the mean step.
 The DAC's
own supply power at tt falls from 46.9 to 23.7 uW (0.142 mW for six), the output common mode is
1.003 V and the zero at code 64 is below 1 uV. The time constant of a step from 64 to 127 is
12.7 ns at tt, 15.3 ns at ss_hot and 10.6 ns at ff_cold.

The units' gate area grows from 1,240 to 9,290 um2 a DAC, and the two capacitors shrink from
1,680 to 1,100 um2. The DAC's netlist holds 39 mirror devices (8 before), against 144 with a stack
of its own under every bit.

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
common mode, read from a CTLE on its own 20 uA. This matters, because the slicer's gain from its
reference pair follows its input common mode.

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
each run it belongs to one slicer with one sign (p1_hi of sample 4, whose zero code lies below
64 at every corner), so the figure holds for any slicer with an offset of that size.

| Corner | CTLE output common mode | Reach below, above | Slicer gain | Outer thresholds | Worst untrimmed offset | Range left below, above |
|---|---|---|---|---|---|---|
| tt | 0.997 V | 297.7, 293.1 mV | 1.166 | -171.8, +170.5 mV | 81.8 mV | 44.1, 40.8 mV |
| ss_hot | 0.917 V | 323.4, 318.7 mV | 1.134 | -182.4, +177.3 mV | 76.5 mV | 64.6, 65.0 mV |
| ff_cold | 1.073 V | 276.2, 271.8 mV | 1.197 | -158.6, +154.6 mV | 94.5 mV | 23.1, 22.7 mV |

The reach and the range left are from `signoff sim signoff/ovaleye.toml dac_range` on commit
f2db31f, schematics of the leaf cells with the extracted CTLE. The outer thresholds are from
`signoff sim signoff/ovaleye.toml lane` and the untrimmed offsets from `signoff sim
signoff/ovaleye.toml offset`, both on commit 062c325, which holds the same circuits. The slicer's
reference pair is 10 % wider than its signal pair since that commit, which raised the gain read
here from 1.05 to 1.17 at tt, 1.03 to 1.13 at ss_hot and 1.08 to 1.20 at ff_cold, and the reach
with it. Before it, the widened offset window read sample 4's 90.2 mV at ff_cold, and the range
left there was -1.4 mV above code 64 (`doc/design_failures.md`, DAC reach at ff_cold). The range
left is tightest at ff_cold, 22.7 mV above code 64.

### At the 125 C crossings

The lane and offset benches run only at the locked corners, so the range left at the two 125 C
crossings carries its outer thresholds and offsets from `benches/dac_range.toml`. For ss with
bcs passives at 125 C the terms are ss_hot's, the corner with the same transistors, supply and
temperature. No locked corner shares ff at 125 C, so that crossing takes the widest terms of
the three corners, ss_hot's outer thresholds and ff_cold's offset. The reach is from `python3
benches/crossed.py --case dac_range@fast_hot_low` and `@ss_rc_bcs_hot` on the circuits of commit
062c325.

| Crossing | CTLE output common mode | Reach below, above | Slicer gain | Terms carried | Range left below, above |
|---|---|---|---|---|---|
| ff_cold at 125 C, 1.14 V | 0.941 V | 288.6, 284.4 mV | 1.233 | -182.4, +177.3 and 94.5 mV | 11.7, 12.6 mV |
| ss, res and cap bcs, 125 C | 0.955 V | 268.6, 264.6 mV | 1.149 | -182.4, +177.3 and 76.5 mV | 9.7, 10.8 mV |

Both are positive. The carried terms are the weak part of this figure, because a crossing's own
eye and offsets were not run.

## Settling

The full-scale step of the settling deck grows with the step per code (468.1 to 508.3 mV at
tt), and the time constant with the load, so settling takes longer but keeps 25 ns at ss_hot.
Figures are from `signoff sim signoff/ovaleye.toml dac_settling --corner CORNER` at commit
0e39156, against the CI run of commit 0c7d74f.

| Corner | settle_ns before | settle_ns after |
|---|---|---|
| tt | 47.48 ns | 72.86 ns |
| ss_hot | 58.65 ns | 91.07 ns |
| ff_cold | 38.12 ns | 58.10 ns |

The slicers' kickback ripples the references more on the smaller capacitors. With the code at
64 and the slicer deciding every nanosecond, the last 60 ns of the settling deck's third window
at tt hold 0.61 mV peak to peak of refp - refn and 5.4 mV of refp, against 0.37 and 3.7 mV with
the former DAC (scratch runs of the settling deck with these two reads added, 1.7 and 1.5 times).

## Offsets

The offset bench (`signoff sim signoff/ovaleye.toml offset --corner CORNER`, commit 0e39156, 10
samples) trims every slicer on the new DAC well inside the 10 mV limit. Its draws differ from
the CI run of commit 0c7d74f, because the deck's instances changed.

| Corner | Trimmed, worst before | Trimmed, worst after | Untrimmed, worst after | Zero codes | Memory band after |
|---|---|---|---|---|---|
| tt | 3.0 mV | 4.0 mV | 41.0 mV | 57 to 74 | 1 to 3 mV |
| ss_hot | 3.5 mV | 3.0 mV | 38.5 mV | 57 to 74 | -8 to -2.5 mV |
| ff_cold | 2.25 mV | 2.75 mV | 44.5 mV | 57 to 75 | 3.5 to 5 mV |

The memory band (threshold after a high less after a low decision) at ss_hot changed sign and
grew from 0 to 1 mV to -2.5 to -8 mV, likely because the references now see 13 kohm and 0.83 pF
where they saw 6.1 kohm and 1.27 pF and keep more of each decision's kickback. The model takes
each slicer's memory band from its in-place run, so the lane's margins will show the effect, but
neither was run here.

With the offset window widened and the slicer's reference pair 10 % wider (commit 062c325, the
same bench at each corner), the worst trimmed offset is 3.25, 5.0 and 3.75 mV at tt, ss_hot and
ff_cold, and the worst untrimmed offset 81.8, 76.5 and 94.5 mV, all of sample 4's p1 hi.

### Untrimmed offsets beyond 64 mV

The offset bench reads each pair's untrimmed offset by bisecting both thresholds at code 64 in a
window of +-64 mV. Where a threshold stays on one side of every level, its window is widened to
+-128, +-256 and at last +-320 mV, just past the DAC's widest reach as a slicer sees it, and
bisected again from the last level tested to the same 1 mV. The pair's other threshold keeps its
result, and the other pairs run their own steps in the same transients, so their figures do not
change. A threshold beyond 320 mV prints no untrimmed offset, and the row then has no value for
that run.

Sample 4 needs this at every corner. Its p1_hi trims at code 45, and at tt its untrimmed offset
reads 78.0 mV, twice the largest of the other 27 samples. The slicer causes it, not the DAC, as
copies of that sample's deck show:

| Copy of sample 4 at tt | p1_hi untrimmed | p1_hi zero code |
|---|---|---|
| as drawn | 78.0 mV | 45 |
| slicer xslice5 without mismatch (mm_ok=0 on every device) | -1.0 mV | 64 |
| threshold draws of M1 to M4 of xslice5 set to 0 | 29.0 mV | 57 |
| threshold draws of M5 to M8 of xslice5 set to 0 | 58.0 mV | 50 |

With the slicer's mismatch cut, the draws of its DAC (xdac5) stay as they were, and every other
pair reads exactly as before. Cutting the DAC's mismatch instead does not separate the two,
because the slicers placed after the DAC then get other draws (p1_lo moved from -27 to +23.5 mV).
The signal and reference pair carry most of the offset. The draws of xslice5 put M3 (refp) at
-23.2 mV, which is 4.3 sigma for a 4 um by 0.13 um device in four fingers, and M2 at -12.1 mV
and M4 at +10.7 mV on the same side, 46.5 mV together. The cross-coupled NMOS pair M5 and M6
(+10.6 and -10.4 mV) adds about 20 mV. The -1.0 mV that p1_hi reads with the slicer's mismatch
cut bounds the share of the DAC's mismatch.

The sample still trims (-1.25 mV at tt), so the DAC covers it. The worst untrimmed offset is one
term of the range left, so the next renewal of `benches/dac_range.toml` from a sign-off run will
carry about 78 mV in place of 41 to 44.5 mV. With the reach and outer thresholds above, that
leaves about 11 mV above code 64 at ff_cold, where the range is tightest.

The figures are from `signoff sim signoff/ovaleye.toml offset --corner tt --samples 4` at commit
c750e45, schematics of the leaf cells with the extracted CTLE. The copies are that run's sample
4 deck with the cut added by hand, and they were not kept. The widened window costs sample 4
four more transients (22 against 18, at about 5.6 CPU s each), and the four samples took 364 CPU
s against 354 s before (91 against 88 s a sample, `-j 2` beside other work). In CI only the
samples that need it pay, about 70 CPU s for sample 4 at the three corners.

## Cost

The DAC's netlist grows from 37 to 68 devices, and the benches that hold it cost more. Run side
by side at tt on a loaded machine, two offset samples took 178 CPU s against 125 s for the former
DAC and decks (+42 %). The transfer deck took 20 against 6 CPU s, because it now reads 128
operating points where it swept, and the settling deck 53 against 40 CPU s. For CI this adds
roughly 850 to 1,250 CPU s to the offset bench's 30 samples, about 100 s to the model and lane
benches' transfer runs and 40 s to dac_settling, while dac_range saves 9 s. The lane and the
in-place slicer decks, which hold six DACs each, were not measured.

