# Ovaleye

Ovaleye is a 2 GBd (4 Gb/s) PAM4 receiver slice for the electrical port of a switch or
retimer, as hard IP on IHP SG13G2 1.2 V CMOS. It takes one differential lane from its pads to
a 32-bit word at 125 MHz. The input is terminated on chip by 100 ohm of rppd, equalized by one
source-degenerated CTLE stage and sampled at half rate by two phases of three StrongARM
slicers. Each slicer has its own 7-bit threshold DAC, and each phase keeps and trains its own
three thresholds, so the mismatch between the two interleaved paths is trained out instead of
averaged (cyclic time-variant compensation, after Amirkhany et al., "A 24 Gb/s Software
Programmable Analog Multi-Tone Transmitter", IEEE JSSC, April 2008, section V.B). Static CMOS
turns each phase's thermometer code into two Gray bits, and transistor 1:4 demultiplexers bring
the data to a 16-bit word at 250 MHz. The control logic, ovaleye_ctrl in SystemVerilog, joins
two such words into the 32-bit word, calibrates every slicer's zero with the CTLE outputs
shorted, centres each phase's thresholds by counting symbols, and checks the PRBS7.

```
 inp/inn - pad_esd - rx_term(vcm) - ctle --+-- phase 0: 3 x (thr_dac -> slicer) - therm2gray - 2 x demux4 --+
                                           |            ^ clk0 - clkbuf                                    +-- d[15:0], clk250
                                           +-- phase 1: 3 x (thr_dac -> slicer) - therm2gray - 2 x demux4 --+
                                                        ^ clk180 - clkbuf           clkdiv4(clk0, clk180, rst)
 d[15:0], clk250 - ovaleye_ctrl - word[31:0], word_clk;  42 code bits, cal, calb back to the lane
```

## Results

All figures below come from the CI run of commit 9467641 (`.ci/run` on a clean clone with an
empty HOME), which runs `signoff run signoff/ctle.toml` and `signoff run signoff/ovaleye.toml`
whole, and both ended SIGNOFF PASS. You get the same figures one corner at a time from `signoff
sim signoff/ovaleye.toml lane --corner CORNER` (and `model`, `logic`, `flow`, `offset`, `ctle`,
`input`, `demux`, `dac_settling`, `kickback`, `calibration`). Every bench simulates the CTLE's extracted layout (capacitance only)
and the other blocks' schematics with their estimated wire loads. Each lane run compares 264 symbols of PRBS7 PAM4 sent
through the channel and pads, with the six codes that the control logic found when it trained
on the model of the same corner. A run this short shows no low error rate, and ngspice's
devices are silent in transient.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Symbol errors | 0 | 0 of 264 | 0 of 264 | 0 of 264 | transistor lane, CTLE extracted |
| Smallest sub-eye at the slicer input | at least 30 mV | 69.0 mV | 64.3 mV | 77.5 mV | transistor lane, CTLE extracted |
| Its width at the trained threshold | at least 0.3 UI | 0.67 UI | 0.63 UI | 0.70 UI | transistor lane, CTLE extracted |
| Receiver energy, clock buffers and bias included | at most 5 pJ/bit at tt | 1.20 pJ/bit | 1.11 pJ/bit | 1.30 pJ/bit | transistor lane, CTLE extracted |
| Model against lane, smallest sub-eye | at most 20 % | 2.1 % | 2.6 % | 0.5 % | model and transistor lane |
| Time-out flags when the logic trains on the model | 0 | 0 | 0 | 0 | RTL in Icarus on the model |
| Calibration time-out flag, cal residual taken where it is largest | 0 (own row) | 0 | 0 | 0 | RTL in Icarus on the model, `benches/lane.py calibration` |
| Model's noiseless PRBS7 sub-eye | at least 30 mV | 70.5 mV | 66.0 mV | 77.2 mV | model fed by block runs, CTLE extracted |
| Worst-case sub-eye by peak distortion, 14 x noise, 1 ps rms and 5 ps peak jitter | at least 15 mV (stretch) | 28.5 mV | 21.2 mV | 32.7 mV | model |
| log10 of the symbol error rate, same noise and jitter | reported | -355 | -265 | -565 | model estimate |
| Per-phase thresholds against one shared set | reported | 44.3 mV | 47.5 mV | 49.1 mV | model |
| Slicer offset after trim, worst of six and of 10 samples | at most 10 mV | 3.0 mV | 4.25 mV | 2.5 mV | schematic, `benches/offset.sp` |
| Slicer offset before trim, worst of six and of 10 samples | reported | 36.5 mV | 33.5 mV | 42.5 mV | schematic, `benches/offset.sp` |
| CTLE peaking at 1 GHz, worst of -40, 27, 125 C | at least 6 dB | 7.41 dB | 8.01 dB | 6.79 dB | extracted layout, `benches/ctle.sp` |
| CTLE current over its limit, worst branch, ff at -40, 27, 125 C | at most 1 (own row) | | | 0.88 | drawn layout and extracted operating point, `benches/ctle_current.py` |
| Differential return loss to 1 GHz, worst of -40, 27, 125 C | at least 10 dB | 23.1 dB | 20.6 dB | 24.2 dB | CTLE extracted, `benches/input.sp` |
| Shift-register change to its load edge, worst of -40 and 125 C | at least 200 ps | | 229.6 ps | 360.9 ps | schematic, `benches/demux.sp` |
| Logic bench: failed checks, cases, unknown outputs after reset | 0, at least 4, 0 | 0, 15, 0 | | | RTL in Icarus, `benches/logic.py` |
| DAC settling to 1 mV after a full-scale code step | at most 116 ns (own row) | 48.2 ns | 59.4 ns | 38.7 ns | schematic, `benches/dac_settling.sp` |
| Slicer threshold change, other phase clocked against stopped, code 64 | at most 2 mV (own row) | 0.020 mV | 0.009 mV | 0.52 mV | CTLE extracted, `benches/kickback.py` |
| Logic setup slack, worst over every path group at the slow and fast corners, 5 % derate | at least 0 | +0.23 ns (slow; +1.19 ns at fast) | | | stock OpenROAD flow, `flow/flow.py` |
| Logic hold slack, same | at least 0 | +0.05 ns (fast; +0.28 ns at slow) | | | same run |
| Routed logic: DRC, antenna and unrouted-net violations | 0 | 0 | | | same run |
| Routed logic: slew, capacitance and fanout violators at either corner | 0 (own row) | 0 | | | same run |

The noise is the CTLE's output noise from a `.noise` run on its extracted layout (280, 316 and
247 uV rms) and the slicer's input noise during integration (731, 810 and 699 uV rms), added in
power. The jitter is an assumption, because the bench clocks carry none. The offset figures are
ten fixed-seed mismatch samples at each corner. The kickback bench reads each threshold on a
ramp of about 2 mV a step and reads a slicer again on a 0.5 mV ramp only where it moved. At
ff_cold p1 mid moved in this run and read 0.52 mV on the fine ramp, where the earlier CI runs saw
no move on the coarse ramp (0.031 mV), so that figure is good to the coarse step.

Each phase trains its own thresholds, and the lane's slicers carry fixed, unequal offsets (the
mid slicers +26 and -24 mV), so the two phases' mid codes differ by 10 to 12 steps. With the
codes exchanged between the phases, the model shows the smallest sub-eye closed at every corner
(-33.2, -35.9 and -21.6 mV in the CI run), and the tt lane made 8 errors in 264 symbols on the
schematic CTLE (`doc/per_phase_thresholds.md`).

The lane draws 4.80, 4.44 and 5.21 mW at tt, ss_hot and ff_cold, of which the CTLE takes 3.02,
2.84 and 3.24 mW (`doc/datasheet.md` gives every block, measured from its own supply in the
lane). The link budget from transmitter to slicer is in `doc/link_budget.md`. The tt lane
decodes without error with its clock edges moved by up to 60 ps either way
(`make margin-scan`, `doc/margin_scan.png`). The eyes at the three corners are plotted in
`doc/eyes.png`, the channel's loss in `doc/channel_loss.png` and one bring-up of the logic in
`doc/training_tt.png`.

The lane bench costs 1.0 to 1.6 CPU seconds per simulated bit in that run, with its time step
bounded at 50 ps and its eyes read through a cubic spline of the written points, against 1.9 to
2.0 with a 10 ps bound, and its eyes, widths and energy stay within 1.5 % of a 10 ps run at tt
and ss_hot (`make lane-step`, `doc/lane_cost.md`). The CI run of commit 9467641 took 32.1 minutes on 8
cores and 11,972 CPU seconds (3.33 CPU-hours, printed by `.ci/run` at its end), against 55.9
minutes and 6.6 CPU-hours before the block runs, the offset search, the faults, the flow and the
lane's step were cut: the unit tests 54 s, the drawn CTLE's sign-off about a minute, the spec
check of `signoff/ovaleye.toml` 1,669 s and its planted faults 131 s. That is still over the 3
CPU-hours that a 2-core machine allows in 120 minutes, so `ci_time` stays in `signoff/pending`.
The 30 offset samples, the three lanes, the flow and the block runs that the model and lane
benches each make take most of it.
A second CI run, of commit becbac1, which changes no bench's simulations, gave the same figures
in 39.0 minutes and 14,259 CPU seconds (3.96 CPU-hours), with the lanes at 1.25 to 1.87 CPU s
per bit and the flow at 1,814 CPU s, so the CPU time of a run on this shared machine varies by
about a fifth.

The CTLE is the one drawn block (`make layout`, `doc/datasheet.md` for its floorplan and
figures). Its layout passes the kit's DRC deck and matches its schematic in LVS in
`signoff run signoff/ctle.toml`, which signs it off whole (SIGNOFF PASS), and every bench of
`signoff/ovaleye.toml` simulates its extracted netlist. It covers 6,788 um2 (98 by 70 um) and
carries 563.2 fF of wiring capacitance, and extraction costs it at most 0.09 dB of peaking. Its
tails are drawn as a cross-quad, and every branch that carries DC or signal current runs on cut
arrays and metal sized for its current at ff within the kit's current densities at half their
105 C figures, which the project's own row `ctle_current_density` checks on the drawn layout
(largest ratio 0.88, `doc/datasheet.md`). With every cut and strap at its maximum resistance
peaking at ff_cold and 125 C falls from 6.79 to 6.62 dB (`make via-resistance`).

![CTLE layout](doc/ctle_layout.png)

Every row, cell and fault that is not met or not built is listed in `signoff/pending`, which CI
prints. Each block was also run once at the crossed corners (`doc/crossed_corners.md`), where
only the DAC step leaves its planned range.

## Using it

You need the machine's EDA tools: ngspice 45 with the kit's OSDI models, xschem, Magic, the
KLayout Python module of `$PYTHON_EXE`, Icarus Verilog (iverilog, vvp), Verilator, Yosys with
read_slang, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project's benches against
the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` signs the design off.
`make lane` and `make test` first install the Python packages of `requirements.txt` (numpy,
scipy, scikit-rf, matplotlib and pytest). `.ci/run` installs make and patch from Debian's packages,
checks the tools, calls `make test` and prints its own wall and CPU time at the end.

| Command | What it does |
|---|---|
| `make layout` | Draws the CTLE in Magic from `layout/ctle.tcl` into `build/layout/ctle.gds` |
| `make lane` | Netlists the schematics, draws the CTLE and runs the typical lane: block simulations, the model, the logic trained on the model, and the whole transistor lane with the logic's codes, printing its figures |
| `make test` | Netlists the schematics, draws the CTLE, lints and synthesises the logic, runs the unit tests and `signoff run` on each configuration in `signoff/` (`ctle.toml`: DRC, LVS and peaking of the drawn CTLE; `ovaleye.toml`: every other row) |
| `make doc/ctle_layout.png` | Draws the CTLE's layout plot from its GDS |
| `make via-resistance` | Runs the ctle bench at ff_cold and 125 C on the extracted CTLE with every branch's cut and strap resistance at its maximum, beside the capacitance-only extraction |
| `make rtl` | Lints ovaleye_ctrl with Verilator and synthesises it with Yosys |
| `make logic` | Runs the logic bench and the reset test in Icarus on `tests/cases/training_tt.txt` |
| `make flow` | Takes ovaleye_ctrl through the kit's stock OpenROAD flow into `build/flow` and prints its slacks, violations and area |
| `make margin-scan` | Runs the tt lane with both bench clock edges moved by -60, -30, 0, +30 and +60 ps, two at a time, and draws `doc/margin_scan.png` |
| `make lane-step` | Runs the lane at tt and ss_hot with its time-step bound at 10 ps and at its own 50 ps, four at once (results in `doc/lane_cost.md`) |
| `make training-table` | Runs the model bench at tt and copies the training table it wrote to `tests/cases/training_tt.txt` |
| `make lane-exchanged` | Runs the tt lane with the two phases' trained codes exchanged (a study, results in `doc/per_phase_thresholds.md`) |
| `make crossed` | Runs each block's shortest bench at the crossed corners (results in `doc/crossed_corners.md`) |
| `python3 benches/lane.py lane --behavioural` | Runs the lane on the behavioural stand-ins of `benches/behavioural/` (a debugging aid, never signed off) |

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol for each leaf block, and the flip-flops they use |
| `spice/` | `rx_phase` and `rx_lane`, and the channel ladder with its generator |
| `layout/` | the CTLE's Magic Tcl script, the EXTBlock step for Magic's rppd, the finger merge of its extraction, the current-density check and branch table, the branch-resistance annotation and the plot generator |
| `rtl/`, `tb/` | ovaleye_ctrl in SystemVerilog, its Icarus benches and the slicer emulator |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for ovaleye_ctrl |
| `benches/` | sign-off decks, the lane and logic bench scripts and the block decks they run |
| `model/ovaleye/` | the link model, channel model, noise and budgets, and measurement code |
| `tests/` | unit tests, with their hand-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`ovaleye.toml`, and `ctle.toml` for the drawn CTLE), the locked limits and the pending list |
| `doc/` | datasheet, link budget, control logic, design review table, lane cost, design-failure notes and studies |
