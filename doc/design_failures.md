# Design failures

Each note gives a failure met while the lane was brought up, its cause and its fix. The
runs named are schematic runs unless a note says otherwise.

## Front end

**CTLE operating point would not converge.** The rppd bodies were left on the symbol's
default `sub!`, which floats inside a subcircuit, so gmin stepping failed with a singular
matrix. Every rppd and rsil body is now tied to vss.

**Calibration gate left most of the signal.** A 4 um PMOS in the cal transmission gate left
68 % of the differential output with cal asserted at ss_hot, where the NMOS is nearly off.
The PMOS is now 40 um, which leaves 18 % and costs about 0.02 dB at 1 GHz.

**Termination read 107 ohm at DC.** A 4 ohm rsil between pad and core sits in series with
each 50 ohm leg. It is now about 2 ohm.

**Eye too narrow behind a short, skin-loss channel.** The first channel was a 30 mm line
whose loss was almost all skin effect, so it lost 4 dB at 100 MHz and left a slow tail that
the CTLE's zero could not reach, and the CTLE over-peaked on it. The channel is now a 0.3 m,
50 ohm stripline per side with copper and laminate values, built from T-line sections with
lumped skin and dielectric branches, and the CTLE's Rs and Cs were moved (295 ohm and
2.4 pF). The figures of that study came from scripts that were not kept, so they are not
quoted here. The sub-eye widths of the present design are those of the lane runs in the
README.

**Channel transient took more time points than needed.** The T lines' default accuracy
settings add time points at every breakpoint. They now use `rel=10`.

## Slicer and DAC

**Slicer stuck at one decision.** The NAND SR latch had the StrongARM outputs on the top
device of each stack, so its load depended on the held state and favoured keeping it, and a
4 mV input never flipped it. The outputs now drive the bottom device.

**DAC step spread over the corners.** A minimum-width unit mirror varied by -22 % to +44 %
across corners from the narrow-width effect. The unit is now 0.6 um wide and long enough
for its 0.33 uA. It was first eight 0.6u/1u devices in series, then one 0.6u/16u device,
which simulates faster and gives 3.91 to 3.99 mV per code over tt, ss_hot and ff_cold
(operating points of `benches/blocks/dac_transfer.sp`).

**DAC floated in the lane.** The DAC's rppd bodies were on the symbol's default `sub!`,
which floats inside the subcircuit. Its own bench converged, but the lane's operating point
failed on a singular matrix at that node. The bodies are now tied to vss.

**DAC output common mode too high.** Two loads alone drop only 128 mV at the full current,
which leaves 1.07 V at tt. One shared 1.7 kohm rppd above the two loads sets 1.0 V at no
extra current.

**DAC transfer deck read code 127 wrong.** The rounding offset used to take the code's bits
apart was too large for the top bit, and was cut from 0.01 to 0.002.

## Lane

**Vector named eq.** ngspice reads `eq` as the equality operator, so `let eq = ...` followed
by `wrdata ... eq` wrote no file. The vector is now `ctle_out`.

**Symbol order of d.** The first wiring put phase 0's oldest symbol in d15 and d14. Phase 1
loads on clk250, a whole phase-1 period before phase 0 loads on load0, so phase 1 holds the
oldest symbol of each word. Phase 1's outputs now go to d15 and d14 first.

**First word held symbols from before the data.** Words decoded right after the settling
time still held symbols sent before the pattern started, so the comparison found no offset.
Words are now read from one latency (8 ns) after the settling time.

**Static levels read compression that was not there.** The slow PAM4 staircase did not
settle within 5 ns on the channel's tail, so the measured outer levels looked compressed.
Each stair is now compared with the linear prediction of the same staircase from the pulse
response, and only their ratio is taken as the CTLE's compression.

## Bring-up from the behavioural stand-ins

The lane was first closed on the stand-ins of `benches/behavioural/` (0 errors in 264
symbols), and the leaf blocks were then swapped for their schematics one at a time at tt
(`python3 benches/lane.py lane --behavioural --transistors ...`, each run adding one block).
Three swaps failed.

**CTLE: model 22 % off the lane.** With the schematic CTLE the lane's eye was 77 mV where the
model, fed a pulse response of one small symbol, read 94 mV. At the full PAM4 swing the CTLE
gives less gain and more h1 than for one small symbol. The pulse response is now fitted by
least squares to a 280-symbol PRBS7 run of the front end at full swing (`link.pulse_from_prbs`),
and the model then read within 4.5 % of the lane.

**DAC before the slicer: DAC transfer deck aborted.** With the schematic DAC and the
behavioural slicer, the operating-point sweep of `benches/blocks/dac_transfer.sp` stopped on
too many analog and event-driven alternations in the stand-in's XSPICE bridges. The slicer is
swapped before the DAC.

**Clock buffer: one error in 264 symbols.** A -3 symbol after a +3 read as -1 in phase 0 with
the eye 71 mV open. The model had placed the instant at the tallest point of an asymmetric
eye, 40 ps from its steep leading side, where the CTLE output was still falling through the
lo threshold. The instant is now the middle of the window in which the smallest sub-eye holds
half its height, and the same swap then gave 0 errors.

| Blocks on transistors | Errors / symbols | Eye height | Eye width | Model error |
|---|---|---|---|---|
| none | 0 / 264 | 80.9 mV | 0.55 UI | 1.3 % |
| pad_esd, rx_term, ctle | 0 / 264 | 92.0 mV | 0.56 UI | 4.5 % |
| and slicer | 0 / 264 | 70.4 mV | 0.70 UI | 0.9 % |
| and thr_dac | 0 / 264 | 70.4 mV | 0.69 UI | 0.9 % |
| and clkbuf | 0 / 264 | 70.0 mV | 0.69 UI | 1.4 % |
| and therm2gray | 0 / 264 | 70.0 mV | 0.69 UI | 1.4 % |
| and demux4 | 0 / 264 | 70.0 mV | 0.69 UI | 1.4 % |
| all nine, the sign-off lane at tt | 0 / 264 | 70.0 mV | 0.69 UI | 1.4 % |

## Training loop

**Thresholds placed by the DAC voltage alone.** With the slicers' fixed offsets in the lane, the
ss_hot lane read one -3 symbol as -1 in 264, with the lo sub-eye 67.8 mV open. The model had
taken each code's threshold as its DAC voltage, so it set p0's lo slicer at -180 mV. A run of
the in-place offset deck with that slicer at its trained code showed it flipping at -216 mV,
on the worst -3 sample. The slicer weighs its reference pair against its signal pair, and the
two pairs do not see the same common mode or the same source impedance against kickback, so a
code moves the flip input by about 1.2 times its DAC voltage at ss_hot (1.16 to 1.25 over the
six slicers). The model bench now runs the in-place deck a second time with every DAC at a code
near the outer thresholds, takes each slicer's gain from its two flips, and gives the logic and
the eye measures each code's threshold as the mean gain times the DAC voltage. The remaining
spread of the gains leaves up to about 11 mV of threshold error on the outer slicers at
ff_cold, and is listed in `signoff/pending`. With this change the lane carried its 264 symbols
with no error at tt, ss_hot and ff_cold. Because a code now moves the threshold by 4.77 mV at
ss_hot, the mid slicers' shifts were raised to +27 and +24 mV of delvto, so that the two
phases' mid codes still differ by 10 steps there.

**Offset sign.** The plan expected a positive offset to move its trained code up. A slicer that
flips at +20 mV with its DAC at code 64 needs its DAC 20 mV lower to flip at zero input, so the
code moves down by offset over step. The logic bench's `offset_sign` case and the model's tests
check the downward move.

**Unsigned compare in the logic bench.** The calibration case compared a 16-bit register value with
an integer, so a zero one code below its flip code wrapped to a large unsigned difference and
failed. The value is now copied to an integer first.

**ngspice aborts on stuck stand-ins.** The test of the offset bench with two stand-in slicers
that never flip made ngspice abort now and then on its own heap check ("corrupted size vs.
prev_size"), in about one run of five, with the same deck and inputs. The product deck has not
aborted in any run so far. The test runs such a deck again, at most three times, only when
ngspice aborts with that message, and prints each retry.

## CTLE layout

These come from the runs of `layout/ctle.tcl` while it was drawn: Magic's own rule check,
which the script prints, then `signoff run signoff/ctle.toml --only drc,lvs`.

**The tails' generated gate contacts broke metal2 spacing.** Magic's generator puts a via and
a metal2 pad on every gate contact; at 1 um length those pads sit 0.2 um or less from the
source and drain columns' metal2, 324 errors in one 31-finger tail. Every device is now drawn
with `viagate 0`, and the script drops its own via onto the gate bar only where a gate leaves
the device.

**Gate vias too close to the column vias.** At 0.13 um length a gate via on the bar lies
0.207 um, corner to corner, from the last via of the neighbouring columns, under the 0.21 um
of Via1 spacing that Magic checks. The short devices now stop their column vias short of the
ends (90 % of the width, 70 % for the 2 um fingers of the cal gate's NMOS half), which keeps
room for the strap cuts.

**Notches and small pads.** A 0.2 um wire meeting a 0.21 um via pad left 5 nm notches that
Magic reports as metal2 spacing, and the pads between two cuts of a stack were under the
0.144 um2 minimum area of their metal. Wires are now as wide as the pads they meet, and every
metal between two cuts of a stack gets an upright pad of 0.21 by 0.7 um.

**LVS found no Rs and no loads.** Magic writes rppd without EXTBlock, so the resistor bodies
are no devices for the extraction. The first `layout/extblock.py` put EXTBlock over the gate
poly that touches each body, which covered the two heads but not the body between them, and
LVS still refused the three resistors. It now covers body and heads together, grown by
0.2 um, and LVS matches.

None of these reached a simulation; the first GDS that passed DRC and LVS is the one the
benches use, and its peaking is within 0.1 dB of the schematic at every corner and temperature.

**Tails side by side.** The script placed the tail halves on the diagonals by name, but the
lower row's drain cuts went to the same straps as the upper row's, so both left halves fed
tailp and both right halves tailn. The four halves are equal devices, so LVS matched, and the
tails' centroids lay 48 um apart. The lower row's halves are now cut to the other strap, and
`tests/test_ctle_layout.py` checks each tail's centroid on the extraction.

**Single cuts in milliamp branches.** The loads, the pair's source straps, the tail risers and
Cs were each joined through one via per layer, and the vdd bus, the load straps and the tail
risers were 0.3 to 0.8 um wide. At up to 1.31 mA a branch that is over three times the kit's
current per cut, and the cuts' resistance cost up to 1.36 dB of peaking, which a
capacitance-only extraction does not show. Every such branch now has cut arrays and metal
sized from its current at ff with half of the 105 C figures, the vss current leaves on metal3
and metal4 instead of the metal1 spines, and the bench `current` of `signoff/ctle.toml`
checks the drawn layout against an operating point.

**Rs heads too small for the degeneration current.** At the ctle bench's +400 mV level Rs
carries 0.90 mA at ff_cold and -40 C, and the 2 um wide rppd had six contacts and four via2
cuts a head, 0.90 and 0.80 mA at half the 105 C figures. Rs is now 4 um wide with eleven
contacts and eight via2 cuts a head, and 4.27 um long for the same 295 ohm. Its wider ring
would have met the metal1 strap that joins it to the left spine over its tailp head, so that
strap now stops at the ring.

**Finger merge by guesswork.** The merge named the non-output terminal of each input finger
after its tail without checking it, so on the crossed-drains fault it renamed outp to tailp
and wrote a netlist with no device on outp. It now renames only internal nets and stops on a
pair finger without its expected output, a net with two tail names or a port with no device.

## Control logic

**PRBS checker locked on a dead input.** The checker seeds itself from the last seven bits of
each word, and seven zeros predict zeros for ever under x^7 + x^6 + 1. An input that died
after centring therefore locked with no errors, and the lane read as trained. A word
predicted from an all-zero seed no longer counts towards lock, which live PRBS7 never meets,
so a dead input ends in the check time-out. Bench cases now cover a dead input, flipped
symbols and a slicer stuck low after lock, and the planted fault `logic_prbs_errors_cut`
shows that the error count is checked.

**Register values that broke the sequence.** A time-out of 0 fired in the first cycle of a
step, and a settling wait below 3 cycles counted words decided before the new code reached
the slicers. No step now times out in its first 1024 cycles, and the wait is at least 3
cycles; the registers still read back what was written.

**The flow bench read each slack at one corner.** `flow/flow.py` took setup only from
slow-corner paths and hold only from fast-corner paths. The finish report prints one path per
group at whichever corner is worst, so a hold miss at slow, such as a host input with 0.20 ns
of minimum input delay against 0.62 ns of clock tree, would have been dropped. The flow now
writes each corner's paths and worst slack after its final report, and the bench takes the
worst of both corners and fails unless the finish report, its worst-slack line and the
metrics all agree.

## Sign-off configuration

**Kickback figure taken for an unscaled one.** With the redrawn CTLE the kickback bench read
0.010 to 0.031 mV at the three corners, all below its 0.5 mV fine step, against the 2 mV
limit. signoff judged a figure that far below its limit to lack its unit's prefix and failed
the row in the first CI run of the redrawn CTLE. The bench prints the figure in mV by
construction (`benches/kickback.py`), so the kickback bench now names it in `as_printed`.

## CI cost

**Offset samples timed out on a loaded machine.** Run alone at tt on the 8-core machine while
about 29 other processes ran, 2 of the 10 offset samples passed the bench's 10-minute limit,
although each needs about 140 CPU seconds. The offset search is now 18 transients in place of
23, and the bench allows 15 minutes, at least three times the CPU time of a sample.

**Offset deck set code 127 as 63.** The rounding offset that took a code's bits apart in
`benches/offset.sp` set the top bit to -1.2 V at code 127, which the DAC read as low. No sample
trimmed near 127, so no figure was wrong. Half a code is now added before each division, and a
test trims stand-ins at codes 0 and 127.

**Slicer deck without its clock loads moved the far-code flips.** With the demultiplexers and
divider taken out of the in-place slicer deck, three of the six far-code flips moved by one ramp
step (4.6 mV), because the phase clock's edge got faster without their clock pins. Each phase
clock now carries a capacitor of the charge those pins draw per edge at tt, and every flip
agrees with the whole deck within 0.004 mV.

**Eye width followed ngspice's time points.** Read from straight lines between the written
points, the lane's eye width moved by 1.3 to 1.4 % when the step bound went from 10 to 50 ps,
about as much as the sampled heights on the curved edges were off. The heights and widths are
now read through a cubic spline of the points, and the width moves by 0.6 to 0.8 %.

**Test runner retried only some heap-check aborts.** ngspice 45 now and then aborts on glibc's
heap check in the offset deck's stand-in tests, with "corrupted size vs. prev_size" or with
"malloc(): mismatching next->prev_size". The runner retried only the first kind, so the second
failed a test. It now retries any of glibc's heap-check messages, three times at most. The
offset bench itself has no retry, so such an abort in CI fails the run.

## Margins, DAC bias and documents

**DAC decks biased unlike the lane.** `benches/blocks/dac_transfer.sp`, `benches/offset.sp` and
`benches/dac_settling.sp` fed thr_dac from a two-finger bias diode, where the lane feeds it from
the CTLE's one-finger reference at 20 uA. The step per code read 7 % high at tt and 9 % at
ff_cold. The model's threshold step hardly moved, because its slicer gain is taken from flips
in place on the lane's bias and had absorbed the error, but the DAC range in the documents was
optimistic. Every DAC deck now places the CTLE with 20 uA at ibias, and a test fails any deck
that places thr_dac without it.

**Range deck read the slicer gain at the wrong common mode.** The first DAC range deck held the
slicer inputs at vdd - 0.2 V, as the offset bench does. At ss_hot the CTLE's output sits 26 mV
lower, and the gain read 1.07 against 1.23 to 1.26 in place. The deck now reads the CTLE's
output common mode from its operating point and centres the slicer inputs there, and the
offset bench does the same (`ctle_common_v` in its log).

**Common-mode range end judged on settled levels only.** A bottom end of 0.91 V held the CTLE
tail's settled margin (+2.0 mV) at ss_hot and 125 C, but the tail dipped 0.9 mV out of
saturation at the staircase's edges. The tails are judged at every point of the staircase, and
the bottom end is 0.92 V, where the tail keeps 6.9 mV (`doc/input_common_mode.md`).

**Results figures copied by hand.** The README's and datasheet's results tables and the figures
copied into six other documents were typed from different sign-off runs, so up to four versions
of one figure stood side by side. `make results` now writes the tables from the sign-off
reports, and the other documents refer to the rows or name the run behind a figure they keep.

**Mismatch draws stopped in block decks.** Four of the first ten fixed-seed mismatch draws of
the model bench stopped: in three a slicer's offset lay beyond the offset deck's ramp, about
33 mV at the slicer pins, and in one beyond the clock-delay deck's 20 mV data step, so that
slicer never decided high. The lane's planted offsets never reach either bound. The model now
runs the offset deck once more over twice the span, and the clock-delay deck with a step four
times as large, where the first run finds no flip.

**Tie in a test of the shared-step baseline.** A test of the per-phase comparison had two
candidate shared steps with equal margins, and floating-point rounding picked the upper one.
The case now has a 10 mV level shift, so no tie is left.

## In-place slicer transfer

**Kickback read at code 64 only.** The kickback bench compared each slicer's threshold with the
other phase clocked and stopped at code 64 alone, on a ramp of about 2 mV a step, and read a
slicer again on a 0.5 mV ramp only where it had moved by a step, so it printed 0.02 mV at tt.
Read at code 64 and at the codes nearest 170 mV of DAC either side (18 and 110 at tt), every
slicer on a 0.5 mV ramp, holding phase 0's clock low moves phase 1's far-code thresholds by 15.4
to 16.7 mV and holding phase 1's low moves phase 0's by 5.1 to 7.3 mV, and at code 64 a
threshold moves by up to 0.61 mV (kickback bench at tt, schematic slicers and extracted CTLE).
The model bench and its budget now read all three codes, and row `kickback` is read there.

**Fine windows missed the memory band.** The first fine reads reached 1 mV past the samples
that bound each coarse flip and stopped on p0 lo at code 64, whose decisions alternated 1.2 mV
above that. A coarse ramp of about 2 mV a step rises through a band of 2 to 3.5 mV with no two
samples inside it, so a coarse read prints a memory of minus one step, and its bracket holds
only the threshold after a low decision, the band's lower edge. A later placement with room for
the slicer's own running band and 1 mV stopped on p1 hi at code 110 with phase 0 held low,
because a ramp reads a band up to three fine steps short (the last low decision can fall two
steps inside the upper edge). A third, bounded by the second coarse sample decided high after
the last low one, which followed a high decision and so lay above the upper edge on the coarse
ramp, stopped on the same slicer, whose band was wider where its decisions alternated on the
fine ramp. Each fine window now reaches the further of that sample and a band guess above the
lowest high sample (6 mV at code 64, then the widest band read there and 2 mV), and the budget
adds two fine steps to the widest band read.

## Per-slicer training and the coupling between the phases

**Every slicer trained on the mean gain.** The training table gave all six slicers the mean of
their gains (1.13 to 1.28 at tt), so an outer threshold landed up to about 9 mV from where the
logic believed it was, and the model's smallest margin at the logic's codes was 53.7 mV at tt
against 66.9 mV with every slicer at its best code. The table now carries each slicer's offset,
its own gain on each side of code 64 and its memory band, and the emulator and the model place
every threshold from them (`logic_margin_steps`).

**One phase's reset inside the other's decision.** With every DAC at a far code, holding one
phase's clock low moved the other phase's thresholds by 15 to 17 mV at tt. A phase's slicers
reset on the other phase's rising edge, and the rise of their tails puts a common-mode kick of
about 15 mV on the CTLE outputs, which scales a threshold in proportion to its distance from
code 64. Stretching the phase clock's high time for every block moved the divider's first
count at ss_hot, because rst was then released while pclk0 was high, and the demux words shifted.
clkbuf now gives the slicers a stretched clock of their own and keeps the plain clock for demux4
and clkdiv4 (`doc/phase_coupling.md`). At ss_hot 2.5 mV is left against the 2 mV row.

**Fine windows too narrow on the stretched clock.** With the stretch, every far-code flip moved
out by up to 17 mV and the gains rose to 1.23 to 1.31 at tt. p0 mid at code 110 flipped past the
coarse ramp, and on the widened ramp p1 mid's decisions alternated past its fine window, which
stopped the model bench at tt and ss_hot. The coarse far ramps now assume a gain of 1.25 with 0.2
of room, and a fine read whose flip or band falls outside its window is run once more with room
for twice the band before the bench stops.


## Check window and bands at the DAC's ends

**A check window of 0 trained with nothing checked.** The check ended as soon as the checker
locked and its word count reached the window, and lock clears that count, so a window of 0
ended the check at lock with no word counted and no flag. The sequencer now takes a window of
0 as 1, and the register still reads back 0 (case `window_zero`).

**A band cut off by the DAC's range was centred without a flag.** Centring set a threshold at
the middle of its widest run whatever the run's ends, so an outer band that went on past code 0
or 127 was centred on the part in reach and the lane read as trained, with hi a few mV low
where the DAC reaches least. A widest run that reaches code 0 or 127 now raises the centring
flag, and the sequence goes on (cases `band_at_bottom` and `band_at_top`).

## Wiring resistance of the drawn CTLE

**Single via3 cuts at the cal gate.** The cal gate's outn and outp straps, 0.5 um of metal3,
reached the output risers through one via3 cut each. With the wiring of every net at its
maximum resistance at 125 C, the cal residual ratio at ss, 1.14 V and 125 C rose from 0.257
with capacitance only to 0.368. Each strap now lands on its riser through a pad of 21 via3 cuts
as wide as the riser, and both straps are 0.6 um wide, which brings the ratio to 0.292
(`make via-resistance`, commits 7f94acf and db53f9a). DRC and LVS stay clean.

## Offset search cost

**A closed-loop offset search moved the thresholds.** A search that ran each bisection in one
transient, stopping it while each phase precharged and setting the next input from the decision
just made, took 36 CPU s for tt sample 1 against about 60 s, but moved its trimmed offsets by up
to 0.5 mV and one memory band by 1 mV. Two causes were found. Stopping and resuming a transient
about 50 ps after a phase's sampling edge moves that phase's thresholds: the binary-search deck
with stops alone at 1.2 and 1.725 ns moved all three phase 1 pairs, and with stops at 0.9 and
1.4 ns it moved nothing, but a marginal decision has not reached the latch output by then. Steps
run on from each other also move them: sample 1's trimmed bisection replayed open loop in one 21
ns transient changed 4 of its 60 decisions, from the third step on, because kickback into the
DACs' 1.7 pF reference capacitors raises their common mode by 1.8 mV over 24 cycles. Every step
of `benches/offset.sp` therefore keeps its own transient from the operating point, and the bench
saves transients by testing only the codes around each zero that the thresholds at code 64
predict: 14 to 16 a sample in place of 18. All 260 figures of the 10 tt samples are unchanged.
At ss_hot one pair and at ff_cold two moved by one bisection step (0.25 mV trimmed, 0.5 mV
memory band), because a decision that close to its threshold also follows what the other pairs
of its phase run beside it and the last nanovolts of the operating point.

**Stand-in clock buffer crashed ngspice.** valgrind shows ngspice's lossless line, which delayed
the stand-in clock buffer in `tests/cases/offset_measures.cir`, reading past its delay table on
every transient after the first. That is the likely cause of the heap-check aborts above, and
with the new order of runs one stand-in case crashed in most runs. The stand-in now delays its
clock with ten LC sections, whose edges cross mid-swing about 5 ps late, and valgrind finds no
invalid read.

## Symmetric redraw of the CTLE

**Cal gate on the axis broke two metal rules.** With each half of the cal gate centred on the
axis, the NMOS half's single 2 um finger left its upper gate bar at 0.08 um², under the metal1
minimum area, and its outn and outp straps 0.2 um apart, under the 0.21 um metal3 spacing
(Magic's check in `make layout`). The bar is now widened to 0.6 um on metal1, and the straps
run 0.15 to 0.75 um either side of the finger's centre, 0.3 um apart.

## Clock buffer resize

**A narrower NOR pull-up widened the stretch's spread.** The first resize also cut M5 and M6,
the series pull-up that ends the stretch, to 3.5 and 3 um. The slicer clock's high time then
read 154.9 ps at ss_hot and 94.2 ps at ff_cold against 146.9 and 98.0 ps, a spread of 1.64 to
1 in place of 1.50, because a weaker pull-up slows the end of the stretch most at ss_hot. M5 is
back at 6 um, M6 is 4 um and R1 is 2.1 um long, which holds the high time within 5 ps of the
earlier buffer's at every corner.

**A 5 um M13 lengthened the slicers' integration.** With M13 at 5 um the slicer clock rose more
slowly, and the slicer noise deck's integration time at tt grew from 72.9 to 80.0 ps. M13 is
6.5 um, paid for on the plain chain, and the integration time is 75.1 ps.

**The divider counted at rst's release at ss_hot and 125 C.** The plain chain at 1.8/0.9 and
4.5/2.2 um made `out` fall 159 ps after the bench edge at ss_hot, 40 ps later than before. The
demux bench releases rst 41 ps after that fall. clkdiv4's flip-flops give q as a NOR of their
slave latch and rst, and the slave follows the master while the clock is high, so a release
before the clock is fully low steps the count at once. Every word moved by one pclk0 period
(`demux_words` 59 of 80 at ss_hot and 125 C). The first stage is now 3/1.2 um and M4 3 um, so
`out` falls 115 ps after the bench edge at ss_hot, earlier than with the 14/7 um buffer. Its
rise is slower, and `demux_crossing` at ss_hot and 125 C fell from 229.5 to 213.4 ps.

## Input pair on received edges

**Received-edge run stopped before its last stair arrived.** The first received-edge run stopped
at the front-end run's own end, one symbol after the final +3 stair was sent. The channel
delays the waveform by about 2 ns, so the +3 stair, which sets the least margin of the device
driven by inp, was cut off before it settled, and the run reported the other device's least
(55.8 mV at 1.03 V, ss_hot 125 C) in place of its own. The run now goes on 5 ns past the last
symbol, and the least is 54.8 mV, at the end of that stair.
## Threshold DAC at half current

**Step per code left its range at the hot crossings.** The units (0.6u/16u) carried 20 % less
against the 4u/1u reference finger at 125 C than at -40 C, and the rppd loads move 10 % each way
with their corner, so the step fell to 3.06 mV at ff, 1.14 V and 125 C with bcs passives. No
single long device tracks the short reference, because the reference's own finger and every
long or narrow device differ in threshold by an amount that moves with temperature. The unit is
now 18 devices of 2u/2u in series, whose ratio to the reference finger holds within 1.5 % over
process, supply and -40 to 125 C, so only the rppd corner moves the step (3.61 to 4.48 mV).

**Bit weights fell short at the carries.** With the units' lower 17 devices shared by every bit,
each bit's top device splits the shared current by its width only while every top sees the same
drain voltage. The switch pairs were all 0.3u/0.13u up to bit 4, so a bit's switch ran at a
current density that grew with its weight, its tail sat up to 100 mV lower, and bit 4 carried
4.5 % less a unit than bit 0: the step at the carries fell to 1.17 mV at tt. Each switch pair
now has m equal to its bit weight, so every tail sits at the same voltage, and the steps at tt
lie between 3.97 and 4.04 mV (3.985 and 3.999 mV with the own stacks of the last note).

**Transfer sweep returned an unconverged code.** At ff_cold one code of the 128-point DC sweep
of `benches/blocks/dac_transfer.sp` read 0 mV, 65 mV off its neighbours, with no message from
ngspice, where two bits turn at once. Allowing 200 iterations a code moved the fault to ss with
bcs passives at 125 C (40 mV off). The deck now reads every code from its own operating point,
which fails aloud when it does not converge, and costs less than the sweep (16 against 26 CPU
s at that crossing).

**One own device a unit spread the bit weights.** With the lower 17 devices of every unit shared,
each bit's weight rests on its top device alone, 4 um2 of gate a unit against the former
0.6u/16u unit's 9.6 um2, so the weights spread more under mismatch. In eight seeded mismatch
draws of the transfer deck at tt (scratch runs on the kit's mismatch libraries) the smallest
single step fell to 0.15 of the mean step and the largest rose to 1.89, against 0.38 and 1.58
for the former DAC. Each bit now has three devices of its own above 15 shared ones, 12 um2 a
unit, and the same draws give 0.59 and 1.37. The unit is still 18 devices of 2u/2u in series, so
its tracking is unchanged.
## Crossed-corner header

**The own-header runs simulated the CTLE's schematic.** `benches/crossed.py` builds its cells from
build/xschem, while signoff has simulated the extracted CTLE since it was drawn, so the input and
ctle decks run through the generated header at ss_hot and -40 C missed signoff's figures by
0.7 % in peaking and 2.2 % in return loss (8.674 against 8.613 dB, 21.03 against 20.58 dB). The
sweep now reads each drawn cell's `extracted` netlist from the `[[cell]]` entries of
signoff/ovaleye.toml and puts it in place of the schematic, and both runs read 8.61 dB and
20.58 dB. Every other crossed case that holds the CTLE was run again on it
(`doc/crossed_corners.md`).
## Slicer precharge at ss_hot

**The 13 fF slicer did not finish its precharge at ss_hot.** With its slicers on the stretched
clock, whose low phase at ss_hot is about 360 ps, the 1 um PMOS devices left xa and xb 42 and 56
mV below vdd when clk crossed mid-swing, because each integrating node carried 25 fF there. The
slicer's MIM is now 6.5 fF, and both nodes reach vdd (a copy of `benches/blocks/slicer_noise.sp`
with the input reversed every cycle, run by hand at ss_hot on commits 4add4cb and d1f54f9).

**A narrower precharge with the smaller MIM was too slow.** Halving M11 and M12 with the MIM, to
keep their share of the reset time, left xa and xb 150 and 200 mV below vdd at ss_hot when clk
rose and cut the integration window from 92 to 70 ps, because the devices' own drain capacitance
and the wire do not halve. M11 and M12 stay at 1 um.

## DAC transfer step at ff 125 C

**The transfer deck's transient stopped at ff and 125 C.** `make temperature-ends` on commit
750fa08 stopped the model and lane benches at ff_cold and 125 C in `dac_transfer`, with a time
step too small on ibias 0.4 ns after the code edge. The deck ramped its code from 64 to 127 over
50 ps, so the floor functions that make the bits stepped through every code between in under a
picosecond each, and the half-current DAC's long unit stacks could not follow. The code now steps
in 1 ps, as the logic's registers change every bit at once. The same deck then runs at ff 125 C
(time constant 10.9 ns). The deck times each step from the middle of its code edge, and the
first change kept the 50 ps edge's middle, which the known-answer test of the deck
(`tests/test_noise_decks.py`) refused at 24 ps; with the 1 ps edge's middle, the time constant at
tt is 12.74 ns against 12.73 ns before, with the transfer unchanged. The control logic trains to
the same codes in the same cycles on the tables of commit 062c325 at every corner with their
time constants 25 ps longer.
## Offset bench window at code 64

**The offset bench read no untrimmed offset beyond 64 mV.** It bisected each threshold at code
64 inside +-64 mV only, so p1_hi of sample 4, which flips near +78 mV and trims at code 45, printed
no untrimmed offset at any corner, and the row offset_untrimmed had no value in 3 of 30 runs. A
threshold that stays on one side of the window now has its window widened, doubling up to
+-320 mV, and bisected again, while every pair inside +-64 mV reads exactly as before (see DAC
range, Untrimmed offsets beyond 64 mV).

## DAC reach at ff_cold

**The widened offset window exposed a range-left shortfall at ff_cold.** Once the offset bench
read offsets beyond 64 mV, sample 4's p1 hi read 90.2 mV untrimmed at ff_cold (72.4 and 78.0 mV
at ss_hot and tt), from the slicer's own mismatch. `dac_range_left` subtracts the worst untrimmed
offset from the DAC's reach on either side, and at ff_cold the reach above code 64 (245.0 mV at
the slicer, commit a2d43ec) less the outer threshold (156.2 mV) and 90.2 mV left -1.4 mV. The
DAC's step could not rise to cover it, because rppd's spread already fills the plan's 3.6 to
4.5 mV over the crossings. The slicer's reference pair is now 4.4 um against the signal pair's
4 um, which raises the slicer's gain from its reference pair from 1.08 to 1.20 at ff_cold and the
reach to 271.8 mV there, at no cost in current (`signoff sim signoff/ovaleye.toml dac_range` and
`offset --corner ff_cold --samples 4` on the change, where sample 4 reads 94.5 mV).
## Slicer tail against the kickback

**A narrower slicer tail moved the far thresholds the other way.** After the energy changes the
other phase's clock moved far thresholds by up to 4.3 mV at ff_cold. In one-change copies of the
in-place deck at code 111 a 1.5 um tail M0, in place of 2 um, brought every move within 1.3 mV,
but the model bench read 2.709 mV at ff_cold and 3.844 mV at ss_hot, both at the low far code,
because the longer integration reversed the move at both far codes and made it larger at the low
one, which a copy at one far code could not show. M0 is back at 2 um (`doc/phase_coupling.md`,
Energy changes and the slicer tail).

## Reference pair against the kickback

**The wider reference pair that holds the DAC's range raised the kickback.** With the slicer's
reference pair 10 % wider than its signal pair (commit 062c325), the kickback row read 2.353,
3.803 and 6.312 mV at tt, ss_hot and ff_cold in the CI run of commit 1fe2ace, against 1.382,
2.349 and 4.317 mV before it (commit a2d43ec). The wider pair takes a larger share of the tail
current at balance, so the signal pair's share changes more for the same common-mode kick on the
CTLE outputs, and the move grows with the distance from code 64. The change stays, because
without it `dac_range_left` at ff_cold reads -1.4 mV with the worst untrimmed offset, and the
kickback row was not met before it either. It is not mended.
