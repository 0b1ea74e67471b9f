# Crossed corners

The locked corners pair slow transistors with the low supply, heat and slow passives (ss_hot),
and fast transistors with the high supply, cold and fast passives (ff_cold). The
specification's ranges (1.14 to 1.26 V, -40 to 125 C) also allow the other pairings, so each
block's shortest bench is run once at those crossings before the corners count as closed. The
sweep is longer than CI allows and is not part of it. Every figure below comes from the
schematics with their estimated wire loads, except the CTLE's, which every case takes from its
extracted layout (capacitance only) as the sign-off does.

## Crossings

| Crossing | Transistors | Supply | Temperature | res and cap | hbt |
|---|---|---|---|---|---|
| ss_hot at -40 C | ss | 1.14 V | -40 C | wcs | wcs |
| ff_cold at 125 C, 1.14 V | ff | 1.14 V | 125 C | bcs | bcs |
| ss, res and cap bcs | ss | 1.14 V | -40 and 125 C | bcs | wcs |
| ff, res and cap wcs | ff | 1.26 V | -40 and 125 C | wcs | bcs |

The first two are locked corners moved by `signoff sim --at` for the sign-off decks (input,
ctle, demux, offset). Give each parameter its own `--at` (`--at temp=125 --at vdd=1.14`),
because a comma makes a sweep of one parameter and `--at temp=125,vdd=1.14` is refused. Note
that ss_hot at -40 C is already a point of the rows ctle_peaking, return_loss and
demux_crossing, so those three cases only repeat them.

A signoff corner can't swap the passives against the transistors, and the block decks of
benches/blocks are not signoff benches, so `benches/crossed.py` writes its own header for the
last two rows and for the block decks at every crossing. It holds the lines that signoff writes
(the kit's corner libraries, the bondpad model, the seed, `.temp` and `.param vdd`) with the
res and cap libraries swapped, and the nine cells as signoff simulates them: the netlists of
build/xschem with their top `.subckt` lines restored, and in place of each drawn cell the
extracted netlist that its `[[cell]]` entry of signoff/ovaleye.toml names (`extracted`, now
build/layout/ctle_merged.spice). A drawn cell with no such netlist stops the sweep, because the
generated header can't extract it the way signoff does. A sign-off deck is run as signoff runs it, and a deck of benches/blocks as
`run_deck` in benches/lane.py runs it, one ngspice thread each. Two checks hold the header to
signoff's own. At the first two crossings every header that signoff wrote must equal the
generated one card for card, and the input and ctle decks are run once more at ss_hot and -40 C
through the generated header, where they must repeat signoff's figures within 0.2 %. Both now read
8.61 dB of peaking and 20.58 dB of return loss. Before the generated header took the extracted
CTLE, its runs read 8.674 dB and 21.03 dB on the schematic (commit 1c33b00).

## Running the sweep

`make crossed` runs all 38 cases, three at a time, and writes the table to
build/crossed/results.md. `python3 benches/crossed.py --list` prints every case with its
command, and `--case BENCH@CROSSING` runs one. The script exits non-zero when a case can't run
or misses its limit. The whole sweep took 55.8 CPU minutes (19.0 minutes on three cores)
before the two dac_range cases were added, which cost 0.6 CPU minutes more.

| Bench | Blocks | Limit at a crossing |
|---|---|---|
| input | pad_esd, rx_term | return loss at least 10 dB |
| ctle | ctle | peaking at least 6 dB, with tail_min_v and level_ratio reported |
| demux | demux4, clkdiv4, therm2gray, clkbuf | shift to load at least 200 ps, no word error in 80 bits |
| dac_transfer | thr_dac | mean step 3.6 to 4.5 mV a code, every step positive |
| dac_range | slicer, thr_dac, clkbuf, therm2gray, ctle bias | reach above 0 each side of code 64, at the two 125 C crossings only |
| clock_delay | slicer, clkbuf | a high decision, and a clock delay found in its window |
| offset | slicer, thr_dac, clkbuf | trimmed offset at most 10 mV, worst of three mismatch samples |

The offset bench runs three samples (seeds 1 to 3, the kit's mismatch libraries, as signoff's
samples draw them) at the first two crossings, and at the passive crossings at their corner's
own temperature (125 C for ss, -40 C for ff).

## Results

| Bench | Crossing | Figures | Result | Command |
|---|---|---|---|---|
| offset | ss_hot at -40 C | trimmed_mv = 3.75, untrimmed_mv = 28 | met | `signoff sim signoff/ovaleye.toml offset --corner ss_hot --at temp=-40 --samples 3` |
| offset | ff_cold at 125 C, 1.14 V | trimmed_mv = 2.25, untrimmed_mv = 43 | met | `signoff sim signoff/ovaleye.toml offset --corner ff_cold --at temp=125 --at vdd=1.14 --samples 3` |
| offset | ss, res and cap bcs, 125 C | trimmed_mv = 3.75, untrimmed_mv = 37 | met | `python3 benches/crossed.py --case offset@ss_rc_bcs_hot` |
| offset | ff, res and cap wcs, -40 C | trimmed_mv = 2.75, untrimmed_mv = 37 | met | `python3 benches/crossed.py --case offset@ff_rc_wcs_cold` |
| demux | ss_hot at -40 C | shift_to_load_ps = 220.8, word_errors = 0, setup_ps = 210, hold_ps = 220.8 | met | `signoff sim signoff/ovaleye.toml demux --corner ss_hot --at temp=-40` |
| demux | ff_cold at 125 C, 1.14 V | shift_to_load_ps = 323.8, word_errors = 0, setup_ps = 341.7, hold_ps = 323.8 | met | `signoff sim signoff/ovaleye.toml demux --corner ff_cold --at temp=125 --at vdd=1.14` |
| demux | ss, res and cap bcs, -40 C | shift_to_load_ps = 227, word_errors = 0, setup_ps = 215.1, hold_ps = 227 | met | `python3 benches/crossed.py --case demux@ss_rc_bcs_cold` |
| demux | ss, res and cap bcs, 125 C | shift_to_load_ps = 220, word_errors = 0, setup_ps = 226.8, hold_ps = 220 | met | `python3 benches/crossed.py --case demux@ss_rc_bcs_hot` |
| demux | ff, res and cap wcs, -40 C | shift_to_load_ps = 361.2, word_errors = 0, setup_ps = 370.7, hold_ps = 361.2 | met | `python3 benches/crossed.py --case demux@ff_rc_wcs_cold` |
| demux | ff, res and cap wcs, 125 C | shift_to_load_ps = 349.7, word_errors = 0, setup_ps = 368.4, hold_ps = 349.7 | met | `python3 benches/crossed.py --case demux@ff_rc_wcs_hot` |
| ctle | ss_hot at -40 C | peaking_db = 8.319, dc_gain_db = -2.557, tail_min_v = 0.2432, level_ratio = 0.9833 | met | `signoff sim signoff/ovaleye.toml ctle --corner ss_hot --at temp=-40` |
| ctle | ff_cold at 125 C, 1.14 V | peaking_db = 6.726, dc_gain_db = -4.053, tail_min_v = 0.4149, level_ratio = 0.982 | met | `signoff sim signoff/ovaleye.toml ctle --corner ff_cold --at temp=125 --at vdd=1.14` |
| ctle | ss, res and cap bcs, -40 C | peaking_db = 7.009, dc_gain_db = -3.095, tail_min_v = 0.2549, level_ratio = 0.9763 | met | `python3 benches/crossed.py --case ctle@ss_rc_bcs_cold` |
| ctle | ss, res and cap bcs, 125 C | peaking_db = 6.624, dc_gain_db = -3.982, tail_min_v = 0.3275, level_ratio = 0.9845 | met | `python3 benches/crossed.py --case ctle@ss_rc_bcs_hot` |
| ctle | ff, res and cap wcs, -40 C | peaking_db = 8.417, dc_gain_db = -2.579, tail_min_v = 0.3307, level_ratio = 0.9869 | met | `python3 benches/crossed.py --case ctle@ff_rc_wcs_cold` |
| ctle | ff, res and cap wcs, 125 C | peaking_db = 7.922, dc_gain_db = -3.468, tail_min_v = 0.4114, level_ratio = 0.9901 | met | `python3 benches/crossed.py --case ctle@ff_rc_wcs_hot` |
| input | ss_hot at -40 C | return_loss_db = 22.13 | met | `signoff sim signoff/ovaleye.toml input --corner ss_hot --at temp=-40` |
| input | ff_cold at 125 C, 1.14 V | return_loss_db = 26.54 | met | `signoff sim signoff/ovaleye.toml input --corner ff_cold --at temp=125 --at vdd=1.14` |
| input | ss, res and cap bcs, -40 C | return_loss_db = 26.37 | met | `python3 benches/crossed.py --case input@ss_rc_bcs_cold` |
| input | ss, res and cap bcs, 125 C | return_loss_db = 26.62 | met | `python3 benches/crossed.py --case input@ss_rc_bcs_hot` |
| input | ff, res and cap wcs, -40 C | return_loss_db = 22.09 | met | `python3 benches/crossed.py --case input@ff_rc_wcs_cold` |
| input | ff, res and cap wcs, 125 C | return_loss_db = 21.88 | met | `python3 benches/crossed.py --case input@ff_rc_wcs_hot` |
| dac_transfer | ss_hot at -40 C | dac_step_mv = 4.419, dac_step_min_mv = 4.414, dac_step_max_mv = 4.43, dac_low_mv = -282.8, dac_high_mv = 278.4 | met | `python3 benches/crossed.py --case dac_transfer@slow_cold` |
| dac_transfer | ff_cold at 125 C, 1.14 V | dac_step_mv = 3.663, dac_step_min_mv = 3.658, dac_step_max_mv = 3.674, dac_low_mv = -234.5, dac_high_mv = 230.8 | met | `python3 benches/crossed.py --case dac_transfer@fast_hot_low` |
| dac_transfer | ss, res and cap bcs, -40 C | dac_step_mv = 3.624, dac_step_min_mv = 3.621, dac_step_max_mv = 3.631, dac_low_mv = -232, dac_high_mv = 228.3 | met | `python3 benches/crossed.py --case dac_transfer@ss_rc_bcs_cold` |
| dac_transfer | ss, res and cap bcs, 125 C | dac_step_mv = 3.654, dac_step_min_mv = 3.649, dac_step_max_mv = 3.664, dac_low_mv = -233.9, dac_high_mv = 230.2 | met | `python3 benches/crossed.py --case dac_transfer@ss_rc_bcs_hot` |
| dac_transfer | ff, res and cap wcs, -40 C | dac_step_mv = 4.398, dac_step_min_mv = 4.394, dac_step_max_mv = 4.408, dac_low_mv = -281.5, dac_high_mv = 277.1 | met | `python3 benches/crossed.py --case dac_transfer@ff_rc_wcs_cold` |
| dac_transfer | ff, res and cap wcs, 125 C | dac_step_mv = 4.478, dac_step_min_mv = 4.471, dac_step_max_mv = 4.494, dac_low_mv = -286.6, dac_high_mv = 282.1 | met | `python3 benches/crossed.py --case dac_transfer@ff_rc_wcs_hot` |
| dac_range | ff_cold at 125 C, 1.14 V | reach_low_mv = 288.6, reach_high_mv = 284.4, gain_low = 1.233, gain_high = 1.234, dac_low_mv = 234, dac_high_mv = 230.4, ctle_common_v = 0.9412 | met | `python3 benches/crossed.py --case dac_range@fast_hot_low` |
| dac_range | ss, res and cap bcs, 125 C | reach_low_mv = 268.6, reach_high_mv = 264.6, gain_low = 1.149, gain_high = 1.15, dac_low_mv = 233.8, dac_high_mv = 230.1, ctle_common_v = 0.9553 | met | `python3 benches/crossed.py --case dac_range@ss_rc_bcs_hot` |
| clock_delay | ss_hot at -40 C | clock_delay_ps = 192.8, clock_delay_resolution_ps = 1.97, clk_to_q_ps = 623.9, clock_buffer_delay_ps = 116.7 | met | `python3 benches/crossed.py --case clock_delay@slow_cold` |
| clock_delay | ff_cold at 125 C, 1.14 V | clock_delay_ps = 134.3, clock_delay_resolution_ps = 2.01, clk_to_q_ps = 413.1, clock_buffer_delay_ps = 83.81 | met | `python3 benches/crossed.py --case clock_delay@fast_hot_low` |
| clock_delay | ss, res and cap bcs, -40 C | clock_delay_ps = 188.9, clock_delay_resolution_ps = 1.98, clk_to_q_ps = 611.1, clock_buffer_delay_ps = 114 | met | `python3 benches/crossed.py --case clock_delay@ss_rc_bcs_cold` |
| clock_delay | ss, res and cap bcs, 125 C | clock_delay_ps = 194.6, clock_delay_resolution_ps = 1.99, clk_to_q_ps = 616.4, clock_buffer_delay_ps = 119.4 | met | `python3 benches/crossed.py --case clock_delay@ss_rc_bcs_hot` |
| clock_delay | ff, res and cap wcs, -40 C | clock_delay_ps = 112.9, clock_delay_resolution_ps = 2.06, clk_to_q_ps = 340.2, clock_buffer_delay_ps = 69.47 | met | `python3 benches/crossed.py --case clock_delay@ff_rc_wcs_cold` |
| clock_delay | ff, res and cap wcs, 125 C | clock_delay_ps = 120.7, clock_delay_resolution_ps = 2.02, clk_to_q_ps = 362.2, clock_buffer_delay_ps = 75.02 | met | `python3 benches/crossed.py --case clock_delay@ff_rc_wcs_hot` |
| input | ss_hot at -40 C | return_loss_db = 22.13 | same as signoff | `python3 benches/crossed.py --case input@slow_cold+header` |
| ctle | ss_hot at -40 C | peaking_db = 8.319, dc_gain_db = -2.557, tail_min_v = 0.2432, level_ratio = 0.9833 | same as signoff | `python3 benches/crossed.py --case ctle@slow_cold+header` |

Every row comes from `python3 benches/crossed.py --jobs 2` on the circuits of commit 062c325
(the half-current receiver with the 10 % wider slicer reference pair), 38 cases in 34.1 CPU minutes, with the
generated header taking the extracted CTLE as signoff does. Every case is met. The CTLE keeps at
least 6.62 dB of peaking (ss with bcs passives at 125 C), its tails keep at least 0.243 V and its
level ratio at least 0.976. The lowest return loss is 21.9 dB (ff with wcs passives at 125 C) and
the shortest shift-to-load time 220.0 ps (ss with bcs passives at 125 C). The worst trimmed
offset is 3.75 mV, every slicer still decides, and the clock delay runs from 112.9 ps (ff, wcs
passives, -40 C) to 194.6 ps (ss, bcs passives, 125 C). The DAC's step lies within 3.6 to
4.5 mV at every crossing.

## DAC step

The threshold DAC's step left 3.6 to 4.5 mV a code at two crossings, both at 125 C: 3.06 mV at
ff_cold with 125 C and 1.14 V, and 3.14 mV at ss with bcs passives and 125 C (commit e8d46da).
The 0.6u/16u units' ratio to the CTLE's 4u/1u reference finger fell 20 % from -40 to 125 C, and
the rppd sheet moves the load by 10 % each way (234, 260 and 286 ohm per square at bcs, typ and
wcs). The locked corners pair wcs rppd with heat and bcs rppd with cold, so the two terms
cancelled there, and the crossings added them.

The DAC now runs at half its current on the two-finger reference, with units of 18 devices of
2u/2u in series whose ratio to the reference finger holds within 2 %, so only rppd moves the
step. The dac_transfer rows above are from that DAC: every crossing meets the
range, from 3.62 mV (ss, bcs passives, -40 C) to 4.48 mV (ff, wcs passives, 125 C), with 0.5 %
to spare at the top and 0.7 % at the bottom. `doc/dac_range.md` gives the sizes, the locked corners and the range
left at the two 125 C crossings, where the dac_range rows give the reach.
