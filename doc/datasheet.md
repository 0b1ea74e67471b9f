# Ovaleye datasheet

Ovaleye receives 2 GBd PAM4 (4 Gb/s) on one differential lane. The analog lane, rx_lane, is
terminated on chip, equalized by one CTLE stage and sampled at half rate by two phases of three
StrongARM slicers, each with its own 7-bit threshold DAC, and it delivers a 16-bit word at 250
MHz. The control logic, ovaleye_ctrl, joins two lane words into a 32-bit word at 125 MHz,
calibrates each slicer's zero and centres each phase's own three thresholds. Every figure below
names the run that made it, and the sign-off rows are in the results tables, which `make
results` writes from the sign-off reports. The CTLE is drawn, and every lane and block figure
simulates its extracted layout (capacitance only) with the other blocks' schematics. The control
logic is placed and routed by the kit's stock OpenROAD flow.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.2 V within 5 % |
| Temperature | -40 to 125 C |
| Symbol rate | 2 GBd PAM4, Gray-coded (00, 01, 11, 10 for -3, -1, +1, +3), first bit as msb |
| Input common mode vcm | 1.0 V from the host, DC-coupled; the pads' common mode must lie within 0.92 to 1.03 V (doc/input_common_mode.md) |
| Bias ibias | 20 uA pushed into the pin |
| Clocks clk0, clk180 | 1 GHz, CMOS levels, clk180 the inverse of clk0 |

## Ports of rx_lane

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | pads, 100 ohm differential to vcm |
| vcm | bias | input common mode |
| ibias | bias | 20 uA reference, sunk by a diode-connected NMOS in the CTLE |
| clk0, clk180 | input | phase 0 and phase 1 sampling clocks; a slicer samples on the rising edge |
| rst | input | active high, holds clk250 low and restarts the divider |
| cal, calb | input | short the CTLE outputs (offset calibration); hold cal low and calb high in operation |
| p0_lo6 .. p0_lo0, p0_mid6 .., p0_hi6 .., p1_lo6 .., p1_mid6 .., p1_hi6 .. | input | threshold codes, msb first; code 64 is zero, a higher code a higher threshold |
| d15 .. d0 | output | received word, see below |
| clk250 | output | word clock; d changes after its rising edge, so take d on the falling edge |
| vdd_ctle | supply | CTLE, 1.2 V; the 20 uA ibias reference is counted here in the benches |
| vdd_dac | supply | the six threshold DACs |
| vdd_slicer | supply | the six slicers |
| vdd_gray | supply | the two thermometer-to-Gray blocks |
| vdd_demux | supply | the four 1:4 demultiplexers |
| vdd_clkbuf | supply | the two phase clock buffers |
| vdd_divider | supply | clkdiv4 |
| vdd_esd | supply | the pads' ESD diode rail, leakage only |
| vss | supply | common ground |

The supplies are split per block type so that each can be measured, and are joined on the
chip's 1.2 V grid.

## Word format

Each word holds eight symbols, two bits each. Phase 1 holds the oldest symbol, because it loads
on clk250 a whole phase-1 period before phase 0 loads on load0.

| Bits (msb, lsb) | Symbol, oldest first | Phase |
|---|---|---|
| d15, d14 | 0 | 1 |
| d13, d12 | 1 | 0 |
| d11, d10 | 2 | 1 |
| d9, d8 | 3 | 0 |
| d7, d6 | 4 | 1 |
| d5, d4 | 5 | 0 |
| d3, d2 | 6 | 1 |
| d1, d0 | 7 | 0 |

## Thresholds

The DAC sets refp - refn of its slicer's reference pair. The step per code comes from the
operating points of `benches/blocks/dac_transfer.sp` (128 codes, one DAC loaded by a slicer),
and the time constant from a step of the code from 64 to 127 and back. The figures below and in
the next table come from the model bench of the CI run of commit becbac1, which runs the deck at
each corner.

| Corner | Step per code | Zero at code 64 | Time constant |
|---|---|---|---|
| tt | 3.95 mV | -0.29 mV | 7.8 ns |
| ss_hot | 3.99 mV | -0.29 mV | 9.5 ns |
| ff_cold | 3.91 mV | -0.28 mV | 6.3 ns |

A slicer decides high when its input exceeds g (DAC(code) - DAC(64)) plus its own offset, so a
slicer with a positive offset trains to a lower code. Its gain g is above 1 because the slicer
weighs its reference pair against its signal pair, and the two pairs differ in common mode and
in the source impedance that meets their kickback. The model bench measures each lane slicer's
offset at code 64 and its flip at code 21 in place (`benches/blocks/slicer_offsets.sp`), and
takes the mean gain for every code.

| Corner | Slicer gain, six slicers | Mean | Threshold step per code |
|---|---|---|---|
| tt | 1.05 to 1.17 | 1.11 | 4.38 mV |
| ss_hot | 1.18 to 1.26 | 1.21 | 4.84 mV |
| ff_cold | 0.98 to 1.10 | 1.04 | 4.05 mV |

The lane's slicers carry fixed offsets from delvto shifts in the lane deck, and the codes that
the logic trains around them are tabled in `doc/per_phase_thresholds.md`. The step leaves 3.6 to
4.5 mV at the locked corners but spreads from 3.28 to 4.75 mV at the crossed corners
(`doc/crossed_corners.md`).

## Control logic

ovaleye_ctrl runs on clk250 alone. Its reset is asserted with rst and released two clk250 edges
after rst falls, because clkdiv4 holds clk250 still while rst is high. The sequence, the counting
rule and the benches are described in `doc/control_logic.md`.

| Port | Direction | Description |
|---|---|---|
| clk250 | input | word clock from rx_lane |
| rst | input | the lane's rst pin, active high |
| d[15:0] | input | the lane's word, taken on the falling edge of clk250 |
| p0_lo[6:0] .. p1_hi[6:0] | output | the six DAC codes to rx_lane |
| cal, calb | output | CTLE short for offset calibration, and its complement |
| word[31:0], word_clk | output | 16 symbols at 125 MHz, oldest in word[31:30]; take word on the rising edge of word_clk |
| reg_addr[4:0], reg_wdata[15:0], reg_write | input | register port, taken at the rising edge of clk250 |
| reg_rdata[15:0] | output | the register addressed in the previous cycle |
| trained | output | bring-up finished with no flag |
| fault | output | at least one flag raised |

word[31:16] is the older lane word and word[15:0] the newer, each in the order of d below, so
phase 1 decided the symbols in word[31:30], word[27:26] and every fourth pair down to word[3:2].

| Address | Register | Access | Reset |
|---|---|---|---|
| 0x00 | control: bit 0 restart, bit 1 continue (both self-clearing), bit 2 hold, bit 3 code override | read, write | 0 |
| 0x01 | status: bits 2:0 step, 3 held, 4 trained, 5 calibration time-out, 6 centring time-out, 7 check time-out, 8 centring flag, 9 check flag, 10 checker locked | read | 0 |
| 0x02 to 0x07 | zero of each DAC, p0 lo, mid, hi, p1 lo, mid, hi | read | 64 |
| 0x08 to 0x0D | code of each DAC, same order | read, write with override | 64 |
| 0x0E, 0x0F | PRBS7 bit errors and words checked since lock, saturating | read | 0 |
| 0x10, 0x11, 0x12 | calibration, centring (each phase) and check time-outs, units of 1024 cycles; 0 acts as 1 | read, write | 110, 144, 5 |
| 0x13 | settling wait after a code change, cycles; 0 to 2 act as 3 | read, write | 32 |
| 0x14 | calibration window, bits 6:0 bottom and 14:8 top code | read, write | 32, 96 |
| 0x15 | check window, words | read, write | 1024 |

The bring-up starts when reset is released, or on a restart:

| Step | What it does | Default time-out |
|---|---|---|
| 1 calibration | cal asserted, each slicer's code swept through the window with the others parked, zero midway between the last code counting all ones and the first counting none | 112,640 cycles |
| 2, 3 centring of phase 0, then phase 1 | cal released, mid swept, then lo below it and hi above it, each threshold at the middle of the widest run of codes whose count over 254 words equals 768, 512 or 256 | 147,456 cycles each |
| 4 check | PRBS7 checker locks after 16 clean words and counts 1024 words | 5,120 cycles |

A time-out raises its flag, releases cal and stops the sequence. A bring-up on the model takes
140,354, 141,762 and 141,762 cycles (0.56 to 0.57 ms) at ff_cold, tt and ss_hot
(`training_cycles` of the model bench in the CI run of commit becbac1).

`make flow` takes ovaleye_ctrl through the kit's stock OpenROAD flow (`flow/flow.py`,
`flow/config.mk`, `flow/constraint.sdc`), timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate. d is constrained from the lane's demux output
register (0.05 to 0.30 ns after clk250 rises, from the lane's waveforms), the codes and cal to
the lane with 2 ns of output delay, and the host ports with 1.5 ns. After its final report the
flow reports each corner's paths and worst slack on its own (`flow/corner_report.tcl`), and
`flow/flow.py` takes each slack as the worst over every path group at both corners, which
must agree with the finish report and the flow's metrics. Global routing derates Metal2 by 0.75
and Metal3 by 0.5, so vertical wires go to Metal4 and leave Metal2 to the pins' Via1 landings,
which halves detailed routing's first-pass violations and its CPU time. The flow of the CI run of
commit becbac1 gave the figures below. Its worst slacks and violation counts are also rows of the
results tables.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack | +0.23 ns | +1.19 ns |
| Hold slack | +0.28 ns | +0.05 ns |
| Slew, capacitance and fanout violators | 0, 0, 0 | 0, 0, 0 |

| Figure | Value |
|---|---|
| Detailed-route DRC, antenna violations, unrouted nets | 0, 0, 0 |
| Cells (without fill) | 5,640 |
| Cell area | 87,650 um2 |
| Core area | 171,270 um2 |
| Run time | 1,049 s wall, 1,814 s CPU, 2 threads, beside the other benches |

`doc/training_tt.png` plots the six codes through one bring-up at tt.

## Clock path

The slicer decides some time after the bench clock edge. `benches/blocks/clock_delay.sp`
measures the delay from the bench edge's 50 % point to the instant at which a data step at
the slicer input is sampled, through clkbuf with three slicers and two demux4 on its output.
The lane places the bench edges that much ahead of the model's sampling instant.

| Corner | Clock delay | Bench edge to q |
|---|---|---|
| tt | 149.6 ps | 453 ps |
| ss_hot | 210.0 ps | 643 ps |
| ff_cold | 110.7 ps | 333 ps |

The delays come from the model and lane benches' own runs of the deck in the CI run of commit
becbac1. The times from edge to q come from the slicer's block runs.

## CTLE layout

![CTLE layout](ctle_layout.png)

The CTLE is the one drawn block. You draw it with `make layout`, which runs
`layout/ctle.tcl` in Magic to place the kit's devices with Magic's own sg13g2 generators and
wire and label them, then adds the EXTBlock layer that Magic leaves out of its rppd bodies
(`layout/extblock.py`). The GDS is written to `build/layout/ctle.gds` and is not committed.
`make doc/ctle_layout.png` draws the plot above from it with the kit's layer colours.

The rows of the layout, from the bottom:

| Row | Devices | Arrangement |
|---|---|---|
| Cs | four 20 by 20 um MIM units, 2.46 pF | one TopMetal1 sheet joins the top plates (tailp), metal5 joins the bottom plates (tailn) |
| Tails | two halves of 31 fingers (4 um by 1 um) for each tail, and the 4 um bias reference | cross-quad: tailp takes the upper left and lower right halves, tailn the upper right and lower left, with the reference in the middle of the upper row, so both tails share one centroid on the axis |
| Rs | one rppd bar, 4 um wide and 4.27 um long | turned so that its ends lie under the two tail risers |
| Input pair | two halves of ten 5 um fingers for each side | ABBA, with a dummy at each end of the row |
| Loads and cal gate | two rppd loads and the cal gate's NMOS and PMOS halves | each load above its own output riser, the cal gate between them at the outputs |

Every device has its own substrate or n-well ring, a substrate ring surrounds the whole block,
and metal1 spines join the substrate rings to vss at both sides. The tail risers run on metal4,
2.4 um wide and 0.5 um either side of the axis, from Cs through both tail rows and Rs to the
input pair's source straps. Each tail row has a tailp, a tailn and a vss strap on metal3, and
the vss straps of both rows join a 3 um metal4 riser at the left edge. The input pair's outp
strap lies over the upper half of the row, and the outer halves' drain columns are raised on
metal2 to an outn strap above the row. The ports are labelled on metal in the top cell (inp,
inn, ibias, cal, calb and vdd at the left edge, vss on the metal4 riser at the left edge,
outp and outn at the top). The route from the CTLE to its six slicers
lies outside this layout, and rx_lane and the ctle and input benches carry it as 30 fF a side.

| Figure | Value | Source |
|---|---|---|
| Outline | 98 by 70 um | `build/layout/ctle.gds`; the area (`ctle.area_um2`) is in the ctle results table |
| Wiring capacitance (`ctle.wiring_fF`) | ctle results table | Magic's extraction in `signoff run signoff/ctle.toml`, capacitance only |
| of which ibias to vss | 176 fF | extracted netlist; the bias bus runs the width of the tail rows under the widened vss straps |
| outp to tailn, outn to tailp | 32.5 and 31.7 fF | extracted netlist; mostly the input pair's drain and source columns side by side in each device |
| outp to outn | 19.1 fF | extracted netlist |
| DRC (kit KLayout deck), LVS (Magic and netgen) | ctle results table | `signoff run signoff/ctle.toml` |

Peaking at 1 GHz over DC gain, and each tail's lowest drain voltage on the +-400 mV PAM4
staircase, loaded by the six slicer schematics and the 30 fF route estimate
(`signoff sim signoff/ctle.toml ctle` with and without `--schematic`). The extracted columns
come from the ctle bench of `signoff/ctle.toml` in the CI run of commit becbac1:

| Corner | Temperature | Peaking, schematic | Peaking, extracted | Lowest tail, extracted |
|---|---|---|---|---|
| tt | -40 C | 7.92 dB | 7.91 dB | 0.285 V |
| tt | 27 C | 7.77 dB | 7.74 dB | 0.317 V |
| tt | 125 C | 7.45 dB | 7.41 dB | 0.367 V |
| ss_hot | -40 C | 8.67 dB | 8.61 dB | 0.236 V |
| ss_hot | 27 C | 8.49 dB | 8.42 dB | 0.265 V |
| ss_hot | 125 C | 8.10 dB | 8.01 dB | 0.312 V |
| ff_cold | -40 C | 7.20 dB | 7.23 dB | 0.337 V |
| ff_cold | 27 C | 7.06 dB | 7.08 dB | 0.371 V |
| ff_cold | 125 C | 6.79 dB | 6.79 dB | 0.421 V |

Extraction costs at most 0.09 dB of peaking (ss_hot): the outputs gain about 30 fF a side of
wiring, most of it to the opposite tail, against the six slicers' input pairs and the route.
The worst case stays at ff_cold and 125 C, 0.79 dB above the limit with capacitance only and
0.62 dB above it with every cut and strap at its maximum resistance (below).

### Current density

Every branch that carries DC or signal current is drawn for its current at ff, the corner
with the most, within the SG13G2 Process Specification, section 2.15 (11 years at 105 C:
0.3 mA a contact, 0.4 mA a via1 to via4 cut, 1.4 mA a TopVia1, 2 mA/um of metal2 to metal5
above 0.3 um and 0.6 mA at 0.2 to 0.3 um, 1 mA/um of metal1 above 0.36 um and 0.36 mA below,
15 mA/um of TopMetal1). Because the specification reaches 125 C, every figure is taken at
half its value. Black's equation with a current exponent of 2 and an activation energy of
0.9 eV gives that factor for the same 11 years at 125 C; the Process Specification gives no
activation energy.

The bench `current` of `signoff/ctle.toml` runs two operating points of the extracted CTLE at
ff_cold at -40, 27 and 125 C (`benches/ctle_current.py`). The loads and tails each carry half
of what the CTLE draws less its 20 uA reference, and Rs carries what the ctle bench's
+400 mV input level drives through it. Cs carries only the fast part of the degeneration
current, which at an edge can reach a whole tail, so its paths are held to the tail current.
`layout/current_density.py` then reads `build/layout/ctle.gds` in KLayout, joins its metals
through their cuts, and for each place on a branch's path (`layout/ctle_branches.py`) counts
the branch's own cuts, or finds the narrowest cross-section of its own metal across the
current's direction. Each place must lie on the net its branch names, a port's label
included. The row `ctle_current_density` holds the largest ratio of current to limit at 1.
A contact's current is shared equally among its group, and the device generators' own
finger columns are not probed.

The figures at ff_cold and 125 C, where the ratio is highest, from bench `current` in the CI run
of commit becbac1 (drawn layout; each line stands for both sides where the layout is symmetric):

| Branch | Current | Cuts | Narrowest metal | Limit at 125 C | Ratio |
|---|---|---|---|---|---|
| Load, lower head to output riser | 1.31 mA | 11 contacts, 9 via1, 9 via2, 14 via3 | | 1.65 mA (contacts) | 0.80 |
| Load, upper head to vdd | 1.31 mA | 11 contacts, 9 via1, 9 via2 | | 1.65 mA (contacts) | 0.80 |
| Output riser, load to input row | 1.31 mA | | 3.00 um metal4 | 3.00 mA | 0.44 |
| vdd bus and port | 2.63 mA | | 4.00 um metal3 | 4.00 mA | 0.66 |
| outn strap, drains and riser | 1.31 mA | 48 via2, 18 via3 | 1.65 um metal3 | 1.65 mA | 0.80 |
| outp strap, drains and riser | 1.31 mA | 48 via2, 24 via3 | 2.05 um metal3 | 2.05 mA | 0.64 |
| tailp strap, pair sources | 1.31 mA, 0.66 mA each way on the strap | 20 via2, 12 via3 | 0.80 um metal3 | 0.80 mA | 0.82 |
| tailn strap, pair sources | 1.31 mA, 0.66 mA each way on the strap | 20 via2, 18 via3 | 1.45 um metal3 | 1.45 mA | 0.45 |
| Tail risers | 1.31 mA | | 2.40 um metal4 | 2.40 mA | 0.55 |
| Each tail half, drains to riser | 0.66 mA | 16 via2, 12 via3 | 0.80 um metal3 | 0.80 mA | 0.82 |
| vss strap of each tail row | 1.31 mA | 32 via2, 24 via3 | 2.20 um metal3 | 2.20 mA | 0.60 |
| vss riser and port | 2.65 mA | | 3.00 um metal4 | 3.00 mA | 0.88 |
| Rs, each end | 0.81 mA (0.90 mA at -40 C) | 11 contacts, 9 via1, 8 via2, 35 via3 | | 1.60 mA (via2) | 0.51 (0.56 at -40 C) |
| Cs lower plates to tailn | 1.31 mA | 20 via4 | 2.40 um metal5 | 2.40 mA | 0.55 |
| Cs upper plates to tailp | 1.31 mA | 6 TopVia1, 12 via4 | 2.40 um metal5, 3.40 um TopMetal1 | 2.40 mA | 0.55 |

The largest ratio at each temperature is the row `ctle_current_density` of the ctle results
table, and at 125 C it is the vss riser's. The planted fault `ctle_load_single_cut` leaves one
via2 under each load's lower head and must fail the row.

### Via and strap resistance

The sign-off extracts capacitance only, so the branches' resistance is added by a run of the
project's own. `make via-resistance` takes the merged extraction, puts in series with each
device terminal the resistance of its branch's cuts at the maximum of section 2.14 (20 ohm a
via1 to via4 cut, 4 ohm a TopVia1) and of its straps at the maximum sheet resistance over
their whole length (`layout/branch_resistance.py`, 2.2 to 7.1 ohm a terminal), and runs the
ctle bench on it and on the capacitance-only netlist at ff_cold and 125 C, the worst point
for peaking. Contact resistance is left to the device models.

The figures below come from one run of `make via-resistance` on the layout of commit
fc10808, outside CI.

| Netlist (extracted layout, ff_cold, 125 C) | Peaking at 1 GHz |
|---|---|
| Capacitance only | 6.79 dB |
| Every branch's cuts and straps at their maximum resistance | 6.62 dB |

## Power

Power of each block type comes from the transistor lane itself. The lane bench feeds each of
rx_lane's supplies from a source of its own at the corner's vdd and averages each source's power
over the compared window (10 ns to the end less one UI), which `lane.power_ctle_mw` and its
siblings print (`model/ovaleye/measure.py`, `block_power_mw`). The figures below come from the
lane bench of the CI run of commit becbac1 at each corner (CTLE extracted, every other block
schematic, the logic's trained codes, PRBS7 PAM4 through channel and pads). The sum of the
sources equals the single-source energy of the earlier runs to within 0.00003 %.

| Block (supply) | Count | tt | ss_hot | ff_cold | Each at tt |
|---|---|---|---|---|---|
| ctle, with the 20 uA bias (vdd_ctle) | 1 | 3.021 mW | 2.839 mW | 3.237 mW | 3.021 mW |
| thr_dac (vdd_dac) | 6 | 0.282 mW | 0.248 mW | 0.319 mW | 0.047 mW |
| slicer (vdd_slicer) | 6 | 0.714 mW | 0.654 mW | 0.779 mW | 0.119 mW |
| therm2gray (vdd_gray) | 2 | 0.0142 mW | 0.0135 mW | 0.0149 mW | 0.007 mW |
| demux4 (vdd_demux) | 4 | 0.234 mW | 0.210 mW | 0.263 mW | 0.059 mW |
| clkbuf (vdd_clkbuf) | 2 | 0.430 mW | 0.385 mW | 0.480 mW | 0.215 mW |
| clkdiv4 (vdd_divider) | 1 | 0.104 mW | 0.094 mW | 0.114 mW | 0.104 mW |
| pad_esd rail (vdd_esd) | 2 | under 0.1 uW | under 0.1 uW | under 0.1 uW | |
| Whole lane | | 4.80 mW | 4.44 mW | 5.21 mW | |
| Energy per bit at 4 Gb/s | | row `energy` | 1.11 pJ | 1.30 pJ | |

The CTLE takes 63 % of the lane at tt. The clock buffers, which drive three slicers, two
demultiplexers and the divider each, take 9 %. rx_term draws nothing from the supply,
and the ESD rail carries only diode leakage and the displacement current of the pad swing.

## Results

The tables below are written by `make results` from the reports of a whole `signoff run` of each
configuration, as `.ci/run` makes them on a clean clone with an empty HOME. Every bench simulates
the CTLE's extracted layout (capacitance only) and the other blocks' schematics with their
estimated wire loads. Where a row runs at several temperatures or mismatch samples, its cell gives
the least and the greatest at that corner, and the Reported column is the figure and place that
signoff gives for the row (its worst against the limit, or its first value for a row with no
limit).

Each lane run compares 264 symbols of PRBS7 PAM4 sent through the channel and pads, with the six
codes that the control logic found when it trained on the model of the same corner. A run this
short shows no low error rate, and ngspice's devices are silent in transient. The model puts the
symbol error rate below 1e-15 at every corner, by extrapolation of its Gaussian tails with the
stated noise and jitter (row `ser_estimate`, which prints log10 of the rate).

<!-- results ovaleye begin -->
Generated by `make results` from the CI run of commit becbac1, `ovaleye/report.json` and `ovaleye/spec/values.csv`. Signoff 1.6c gave the verdict PASS (not a release run), and its spec check took 2,011.5 s. The report's 20 input hashes give the digest bfe915f6a163 (SHA-256 of the sorted lines PATH HASH).

| Row | Measures | Limit | tt | ss_hot | ff_cold | Reported | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| `prbs_typical` | symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane at the typical corner | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `prbs` | symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `symbols` | symbols compared with those sent in one transistor lane run (two PRBS7 periods, each pattern position once in each phase) | at least 254 | 264 | 264 | 264 | 264 at tt |  | pass |
| `eye_height` | smallest of the three sub-eyes at the slicer input, worst phase, differential, transistor lane | at least 30 | 69.026 | 64.339 | 77.538 | 64.339 at ss_hot | mV | pass |
| `eye_width` | width of that sub-eye at its trained threshold, transistor lane | at least 0.3 | 0.6656 | 0.6289 | 0.7018 | 0.6289 at ss_hot | UI | pass |
| `energy` | receiver energy per bit, clock buffers and bias included, transistor lane | at most 5 | 1.1996 |  |  | 1.1996 at tt | pJ | pass |
| `energy_stretch` | receiver energy per bit, stretch, transistor lane | at most 3 | 1.1996 |  |  | 1.1996 at tt | pJ | stretch, met on the schematic |
| `model_agreement` | model against transistor lane on the smallest sub-eye height, \|model - lane\| / lane | at most 20 | 2.07 | 2.58 | 0.45 | 2.58 at ss_hot | % | pass |
| `offset_trimmed` | slicer offset after trim, worst of six slicer and DAC pairs, fixed-seed mismatch, transistors | at most 10 | 1 to 3 (10 samples) | 1.25 to 4.25 (10 samples) | 1.75 to 2.5 (10 samples) | 4.25 at ss_hot sample 7 | mV | pass |
| `offset_untrimmed` | slicer offset before trim, worst of six, reported only, transistors | no limit | 8.5 to 36.5 (10 samples) | 8 to 33.5 (10 samples) | 9.5 to 42.5 (10 samples) | 8.5 at tt sample 1 | mV | stretch, measured on the schematic |
| `ctle_peaking` | CTLE gain at 1 GHz over its DC gain, transistors | at least 6 | 7.40543 to 7.90591 (3 points) | 8.01042 to 8.61313 (3 points) | 6.79339 to 7.22926 (3 points) | 6.79339 at ff_cold temp=125 | dB | pass |
| `return_loss` | worst differential return loss from 10 MHz to 1 GHz, pad, ESD and termination included, transistors | at least 10 | 23.0852 to 23.388 (3 points) | 20.5759 to 20.675 (3 points) | 24.1543 to 24.5629 (3 points) | 20.5759 at ss_hot temp=-40 | dB | pass |
| `training` | time-out flags raised when the control logic trains around the model | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `model_eye` | smallest sub-eye of the noiseless PRBS7 eye at the trained thresholds and sampling instants, model estimate | at least 30 | 70.454 | 65.997 | 77.192 | 65.997 at ss_hot | mV | pass |
| `pda_eye_stretch` | smallest sub-eye by worst-case peak distortion, model estimate with its stated noise and jitter | at least 15 | 28.518 | 21.2 | 32.651 | 21.2 at ss_hot | mV | stretch, met on the schematic |
| `ser_estimate` | log10 of the symbol error rate at the trained thresholds, model estimate with its stated noise and jitter, reported only | no limit | -354.55 (below 1e-15) | -265.32 (below 1e-15) | -564.68 (below 1e-15) | -354.55 at tt (below 1e-15) |  | stretch, measured on the schematic |
| `per_phase_gain` | smallest sub-eye with per-phase thresholds less that with one shared set, model, reported only | no limit | 44.284 | 47.498 | 49.102 | 44.284 at tt | mV | stretch, measured on the schematic |
| `logic_bench` | failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `logic_cases` | cases run by the logic bench, the stuck-slicer time-out among them | at least 4 | 15 |  |  | 15 at tt |  | pass |
| `logic_reset` | outputs unknown after reset in Icarus | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `setup_slack` | worst setup slack of the routed logic over every path group at the slow and the fast corner, the smaller of the two | at least 0 | 0.23 |  |  | 0.23 at tt | ns | pass |
| `hold_slack` | worst hold slack of the routed logic over every path group at the slow and the fast corner, the smaller of the two | at least 0 | 0.05 |  |  | 0.05 at tt | ns | pass |
| `route_violations` | detailed-route DRC and antenna violations and unrouted nets of the logic | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `kickback` | largest change of a slicer's threshold at code 64 between the other phase clocked and its clock held low, read in place on a ramp of about 2 mV a step at the slicer pins and again on one of about 0.5 mV where it moved, transistors with the extracted CTLE | at most 2 | 0.02 | 0.009 | 0.518 | 0.518 at ff_cold | mV | pass |
| `dac_settling` | time for a DAC's differential output to settle within 1 mV after a code step of 127 to 0, 0 to 127 or 127 to 64, worst of the three, against the 116 ns (29 cycles of clk250) after a code change at the pins in which the logic counts no decision, transistors | at most 116 | 48.1673 | 59.3891 | 38.6652 | 59.3891 at ss_hot | ns | pass |
| `demux_crossing` | least time between a shift-register change and the load edge of its own phase, either way, transistors | at least 200 |  | 229.59 to 237.108 (2 points) | 360.889 to 367.72 (2 points) | 229.59 at ss_hot temp=125 | ps | pass |
| `demux_words` | demultiplexed words that differ from the pattern sent, transistors | at most 0 |  | 0 at all 2 | 0 at all 2 | 0 at ss_hot temp=-40 |  | pass |
| `calibration` | calibration time-out flag of the logic on the model's cal residual, sampled where it is largest in the UI, with the DAC transfer and the slicer offsets; the training row holds the whole bring-up | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `electrical_violators` | pins of the routed logic over Liberty's maximum slew, capacitance or fanout at the slow or the fast corner, as OpenSTA counts them | at most 0 | 0 |  |  | 0 at tt |  | pass |

| Check | Item | Status | Report |
|---|---|---|---|
| lock | files | pass | 0 of 2 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| faults | logic_lo_on_lsb | pass | caught by spec:logic_bench: 11 (at most 0) at tt |
| faults | logic_prbs_errors_cut | pass | caught by spec:logic_bench: 2 (at most 0) at tt |
| faults | ctle_degeneration_cap_tenth | pass | caught by spec:ctle_peaking: 0.837635 dB (at least 6) at ff_cold temp=-40; 9 values from 0.83764 to 1.4959, 9 outside |
| faults | cal_gate_pmos_small | pass | caught by spec:calibration: 1 (at most 0) at tt; 3 values from 1 to 1, 3 outside |
<!-- results ovaleye end -->

<!-- results ctle begin -->
Generated by `make results` from the CI run of commit becbac1, `ctle/report.json` and `ctle/spec/values.csv`. Signoff 1.6c gave the verdict PASS (not a release run), and its spec check took 46.1 s. The report's 6 input hashes give the digest dba42b691c90 (SHA-256 of the sorted lines PATH HASH).

| Row | Measures | Limit | tt | ss_hot | ff_cold | Reported | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| `ctle_peaking` | CTLE gain at 1 GHz over its DC gain, extracted layout loaded by its six slicers | at least 6 | 7.40543 to 7.90591 (3 points) | 8.01042 to 8.61313 (3 points) | 6.79339 to 7.22926 (3 points) | 6.79339 at ff_cold temp=125 | dB | pass |
| `ctle_current_density` | largest ratio over the drawn CTLE's branches of the branch current at the operating point (Rs at the +400 mV level) to what its cuts and narrowest metal carry, SG13G2 Process Specification section 2.15 at half its 105 C figures for 125 C | at most 1 |  |  | 0.8553 to 0.8821 (3 points) | 0.8821 at ff_cold temp=125 |  | pass |

| Check | Item | Status | Report |
|---|---|---|---|
| lock | files | pass | 0 of 2 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| drc | ctle | pass | no violation |
| lvs | ctle | pass | 11 devices and 9 ports match |
| lvs | `ctle.area_um2` | pass | 6788.21 |
| pex | ctle | pass | 563.2 fF and 0 resistors of wiring in build/signoff/ctle/netlists/ctle.spice |
| pex | `ctle.wiring_fF` | pass | 563.246 |
| spec | corners | pass | tt, ss_hot, ff_cold |
| faults | ctle_layout_crossed_drains | pass | caught by lvs:ctle: sg13_lv_nmos: 7 in the layout, 6 in the schematic (parallel ones as one); in the layout, port inp also has 1 sg13_lv_nmos gate; in the layout, port outp also has 1 sg13_lv_nmos source/drain; in the layout, port vss also has 1 sg13_lv_nmos body; unmatched nets of the layout: net@(-45.64,25.7) (1 cap_cmim top plate, 1 rppd end, 3 sg13_lv_nmos source/drain); unmatched nets of the schematic: tailp (1 cap_cmim top plate, 1 rppd end, 2 sg13_lv_nmos source/drain) |
| faults | ctle_load_single_cut | pass | caught by spec:ctle_current_density: 6.5655 (at most 1) at ff_cold temp=125; 3 values from 6.3649 to 6.5655, 3 outside |
<!-- results ctle end -->

The model's noise is the CTLE's output noise from a `.noise` run on its extracted layout (280, 316
and 247 uV rms at tt, ss_hot and ff_cold) and the slicer's input noise during integration (731,
810 and 699 uV rms), added in power, as the model bench of the CI run of commit becbac1 printed
them. The jitter, 1 ps rms and 5 ps peak, is an assumption, because the bench clocks carry none.
The offset rows are ten fixed-seed mismatch samples at each corner. The kickback bench reads each
threshold on a ramp of about 2 mV a step, and reads a slicer again on a 0.5 mV ramp only where it
moved, so a corner at which no slicer moved is good to the coarse step.

Each phase trains its own thresholds, and the lane's slicers carry fixed, unequal offsets, so the
two phases' mid codes differ by many steps. `doc/per_phase_thresholds.md` gives the codes and
what the model and the tt lane show with the codes exchanged between the phases.

![Eyes at the slicer input](eyes.png)

The eyes above are the CTLE output of the three lane runs, folded on each phase's sampling
instant, with each slicer's threshold at its trained code, as the lane bench measures it in place, in red (`python3 doc/plots.py --lanes FOLDER...`).
The link budget from the transmitter to the slicer, item by item, is in `doc/link_budget.md`.

## Timing margin

![Timing margin scan](margin_scan.png)

`make margin-scan` runs the tt lane with both bench clock edges moved by -60, -30, 0, +30 and
+60 ps and measures each eye at the moved instant. Every run decoded its 264 symbols without
error (`doc/design_review.rst`, row 2, gives each run's figures). The model's noiseless sub-eye
holds the specification's 30 mV from -158 to +161 ps (the curve above), so the scanned 60 ps
leaves about 100 ps on either side. The scan was run once, with signoff's own CTLE extraction and
the sparse solver, which give the same lane figures as the released settings.

## Simulation cost

The lane bench simulates 149 ns of the whole lane on one thread. Merging the extracted CTLE's
parallel fingers (`layout/merge_fingers.awk`, 7 devices where Magic's netlist holds 186), solving
with KLU and a 50 ps bound on its time step, with the eyes read through a cubic spline of the
written points, cut its cost without moving a figure beyond 1.5 % of a 10 ps run (`make
lane-step`). The block runs hold only what their figures need, the cal gate's fault aims at the
short calibration bench, and the flow routes in half the CPU time. `doc/lane_cost.md` gives the
CPU time of each bench and of whole CI runs, which still exceed the 3 CPU-hours that a 2-core
machine allows in 120 minutes.

Every row, cell and fault that is not met or not built is listed in `signoff/pending`, which CI
prints. Each block was also run once at the crossed corners (`doc/crossed_corners.md`), where
only the DAC step leaves its planned range.
