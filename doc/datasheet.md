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
| Input common mode vcm | 1.0 V from the host, DC-coupled; the pads' common mode must lie within 0.875 to 1.03 V (doc/input_common_mode.md) |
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

## Slicer

Each slicer is a StrongARM comparator (`xschem/slicer.sch`). Its signal pair (inp, inn) and its
reference pair (refp, refn, from its DAC) share one tail and discharge the integrating nodes xa
and xb when clk rises, until the cross-coupled pairs turn on and regenerate oa and ob. An SR
latch of two NAND gates holds the decision on q and qb while clk is low, and the PMOS devices
precharge xa, xb, oa and ob to vdd. The threshold is refp - refn, weighed by the slicer's gain
(see Thresholds).

| Devices | Function | Size (l = 0.13 um) |
|---|---|---|
| M1, M2 | signal pair | 4 um, 4 fingers |
| M3, M4 | reference pair | 4.4 um, 4 fingers |
| M0 | tail | 2 um |
| C1, C2 | cap_cmim on xa and xb | 2.03 by 2.03 um, 6.5 fF |
| M5, M6 and M7, M8 | cross-coupled NMOS and PMOS | 1.5 um, 2 fingers |
| M9, M10 | precharge of oa and ob | 1 um |
| M11, M12 | precharge of xa and xb | 1 um |
| M13 to M20 | SR latch | 1 um |
| M21 to M24 | output inverters | 1 um NMOS, 2 um PMOS |

The MIM on each integrating node sets the slicer's noise and most of its energy. At 6.5 fF the
node carries 16.6 fF with the devices and the wire estimate, the integration window is 59.8 ps
at tt, and the input noise during integration is 879 uV rms. The lighter node regenerates
faster, so the cross-coupled pairs were cut from 2 to 1.5 um and still decide sooner than
before. The precharge of xa and xb stays at 1 um, because at 0.5 um xa and xb were still 150
and 200 mV below vdd at ss_hot when clk rose. The reference pair is 10 % wider than the signal pair, which raises
the slicer's gain from its DAC to 1.17, 1.13 and 1.20 at tt, ss_hot and ff_cold
(`signoff sim signoff/ovaleye.toml dac_range` on commit f2db31f), so that the DAC reaches the
outer thresholds with the worst untrimmed offset at every corner (`doc/dac_range.md`).

| Figure | 13 fF MIM, 2 um cross-coupled pairs | 6.5 fF, 1.5 um |
|---|---|---|
| Integrating node, tt | 23.6 fF | 16.6 fF |
| Integration window, tt / ss_hot | 72.9 / 104.3 ps | 59.8 / 89.7 ps |
| Input noise during integration, tt / ss_hot | 731 / 810 uV rms | 879 / 978 uV rms |
| Clock edge to oa or ob at mid-swing, 2 mV input, tt / ss_hot | 221 / 279 ps | 212 / 270 ps |
| Supply power at 1 GHz with alternating decisions, tt | 136.5 uW | 114.7 uW |
| xa and xb below vdd when clk crosses mid-swing, ss_hot | 42 and 56 mV | none |
| Offset after trim, worst of six, 10 samples, tt / ss_hot / ff_cold | 2 to 3 / 2 to 3.5 / 1.75 to 2.25 mV | 1.25 to 2.5 / 3.25 to 4.75 / 0.75 to 5.5 mV |
| Offset before trim, worst of six, 10 samples, tt / ss_hot / ff_cold | 7.5 to 40 / 9 to 41 / 6.5 to 41.5 mV | 9 to 43.5 / 7 to 45 / 12 to 43 mV |

The new column's node capacitance, window and noise come from the model bench's own runs of
`benches/blocks/slicer_noise.sp` (`signoff sim signoff/ovaleye.toml model --corner tt` on commit
d1f54f9 and `--corner ss_hot` on commit e1c4968, whose slicer netlists are the same), and the old
noise from the CI run of commit f293bc5 and the old windows from that of 0c7d74f. The old node
capacitance and the decision time, power and precharge rows come from copies of that deck run
by hand on the schematics of commits 4add4cb and d1f54f9, with a separate supply for the three
slicers and the input reversed every cycle. The copies were not kept. The new offsets come from `signoff sim
signoff/ovaleye.toml offset --corner tt` on commit e1c4968 and `--corner ss_hot` and `--corner
ff_cold` on commit 8b3445d, with the inputs at the CTLE's common mode, and the old ones from the
CI run of commit 0c7d74f. At ff_cold the offset bench reads memory bands of 4.5 to 7 mV, more
than one threshold step (about 4.3 mV), so the search can hold a code that splits its two tests,
and the trimmed offset reaches 5.5 mV (p1 hi of sample 10, whose band is 6.5 mV).

Alternating decisions toggle the latch every cycle, so the deck reads more than the lane. In the
lane the six slicers draw 0.578 mW at tt (`lane.power_slicer_mw`, `signoff sim
signoff/ovaleye.toml lane --corner tt` on commit 8b3445d), against 0.710 mW in the CI run of
commit 0c7d74f, and the lane 4.89 mW (1.22 pJ/bit) against 5.02 mW. The same run decodes its 264
symbols without error, with a 67.4 mV eye and a 57.8 mV trained margin at tt.

The offset bench holds every slicer input at the CTLE's own output common mode, which it reads
from an operating point of the same deck and prints as `ctle_common_v` (0.984 to 0.997 V at
tt, 0.907 to 0.917 V at ss_hot and 1.058 to 1.072 V at ff_cold over the ten samples, whose CTLE
carries its own mismatch). At ss_hot the CTLE sits about 30 mV
below vdd - 0.2, where the bench held the inputs before. There, on the first two samples of the
6.5 fF slicer, the larger offsets before trim grew by 8 to 13 % (up to 3.5 mV), the worst
offset after trim by 0.75 mV (4.0 to 4.75 mV and 3.25 to 4.0 mV), and no zero code moved by more
than one code (`signoff sim signoff/ovaleye.toml offset --corner ss_hot --samples 2` on commit
e1c4968 and on a copy of it with the former deck).

## Thresholds

Each slicer has its own DAC (`thr_dac`), which steers 127 binary-weighted units of about 153 nA
and one fixed unit between two 13.0 kohm rppd loads. The step is 4.0 mV a code at tt, code 64 is
the zero and the outputs sit near 1.0 V. Each unit is 18 devices of 2u/2u in series on the ibias
gate, which track the CTLE's 4u/1u reference fingers within 2 % over process, supply and
temperature, so the step follows only the rppd corner and lies between 3.61 and 4.48 mV a code
at every locked and crossed corner. A full-scale code change settles to 1 mV in 91 ns at ss_hot.
The six DACs draw 0.142 mW at tt on the two-finger reference. `doc/dac_range.md` gives the
sizes, the reach and the range left.

The DAC sets refp - refn of its slicer's reference pair. The step per code comes from the
operating points of `benches/blocks/dac_transfer.sp` (128 codes, one DAC loaded by a slicer),
and the time constant from a step of the code from 64 to 127 and back. The model bench runs the
deck at each corner and prints both (`dac_step_mv`, `dac_tau_ps`).

<!-- results dac begin -->
Generated by `make results` from the CI run of commit 1fe2ace, `ovaleye/spec/model/CORNER/command.log` at tt, ss_hot and ff_cold.

| Corner | Step per code | Time constant |
|---|---|---|
| tt | 3.99 mV | 12.7 ns |
| ss_hot | 4.46 mV | 15.3 ns |
| ff_cold | 3.61 mV | 10.6 ns |
<!-- results dac end -->

A slicer decides high when its input exceeds g (DAC(code) - DAC(64)) plus its own offset, with
its own gain g on the side of code 64 that the code lies on, so a slicer with a positive offset
trains to a lower code. Its gain g is above 1 because the slicer
weighs its reference pair against its signal pair, and the two pairs differ in common mode and
in the source impedance that meets their kickback. The model bench reads each lane slicer's flip
in place at code 64 and at the codes nearest 170 mV of DAC voltage below and above it, each on a
fine ramp of about 0.5 mV a step (`benches/transfer.py` on `benches/blocks/slicer_offsets.sp`),
and every slicer is trained and judged on its own transfer. The table gives the span and the
mean of the six gains below code 64 (`gain_p0_lo` to `gain_p1_hi`; `gain_above_*` lie within
0.025 of them) and the mean threshold step per code (`threshold_step_mv`). Each slicer's
transfer and memory band are in `doc/per_phase_thresholds.md`.

<!-- results slicer-gain begin -->
Generated by `make results` from the CI run of commit 1fe2ace, `ovaleye/spec/model/CORNER/command.log` at tt, ss_hot and ff_cold.

| Corner | Slicer gain below code 64, six slicers | Mean | Threshold step per code |
|---|---|---|---|
| tt | 1.32 to 1.40 | 1.35 | 5.38 mV |
| ss_hot | 1.27 to 1.35 | 1.29 | 5.77 mV |
| ff_cold | 1.35 to 1.44 | 1.38 | 4.99 mV |
<!-- results slicer-gain end -->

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
| 0x15 | check window, words; 0 acts as 1 | read, write | 1024 |

The bring-up starts when reset is released, or on a restart:

| Step | What it does | Default time-out |
|---|---|---|
| 1 calibration | cal asserted, each slicer's code swept through the window with the others parked, zero midway between the last code counting all ones and the first counting none | 112,640 cycles |
| 2, 3 centring of phase 0, then phase 1 | cal released, mid swept, then lo below it and hi above it, each threshold at the middle of the widest run of codes whose count over 254 words equals 768, 512 or 256 | 147,456 cycles each |
| 4 check | PRBS7 checker locks after 16 clean words and counts 1024 words | 5,120 cycles |

A time-out raises its flag, releases cal and stops the sequence. A widest run narrower than 4
codes or reaching code 0 or 127 raises the centring flag, and the sequence goes on to the check
with that threshold at the middle of the run. A bring-up on the model takes
140,354, 141,186 and 142,082 cycles (0.56 to 0.57 ms) at ff_cold, tt and ss_hot
(`training_cycles` of the model bench in the CI run of commit f293bc5).

The codes hold only near the die temperature at which they were trained. At the slow corner,
codes trained at -40 C give symbol errors at 125 C, and codes trained at 125 C give errors at
-40 C, so write restart to train again once the die temperature has moved. Restart clears
trained, so take word again only once the new bring-up has set trained.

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
commit f293bc5 gave the figures below. Its worst slacks and violation counts are also rows of the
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
| Run time | 961 s wall, 1,654 s CPU, 2 threads, beside the other benches |

The flow also writes the final GDS (`6_final.gds` in `build/flow/results`), and `flow/flow.py`
runs the kit's KLayout deck on it with `run_drc.py`: the main rules, the density rules and the
extra rules, one deck after another on one core, in flat mode. The detailed router skips the
enclosure rules of Cont, Via1 to Via4 and the TopVias (DRT-0349). The main rules check those
enclosures, and the extra rules the endcap enclosures and the minimum metal areas. `drc_violations` counts every marker of the merged report except those of the
density and coverage rules (AFil.g to AFil.g3, GFil.g, M1.j to M5.k, M1Fil.h to M5Fil.k, TM1.c,
TM1.d, TM2.c and TM2.d). These judge the whole die after the fill that the top level adds, so a
block without fill breaks them whatever its routing. Their markers are printed apart, and the
slit and LBE rules of the density deck are held like the rest. The kit's own filler
(`scripts/filler.py` of its KLayout technology) fills only inside a seal ring, so it was run on the
routed GDS of the CI run of commit 4add4cb inside a seal frame drawn 2 um outside the block, and the
density deck was run on the result (`run_drc.py --density_only`, outside CI). At the filler's
batch-mode spacings, Activ reached 35.2 %, TopMetal1 32.5 % and TopMetal2 27.8 %, which meet their
rules, while Metal1 to Metal5 reached 18 to 28 % against the 35 % minimum. The top level must fill
these metals more densely than the filler's defaults. The rules that the report holds
must be the ones that `run_drc.py` names as broken, and a missing, unreadable or empty report, or
a deck that stops, fails the bench. The flow writes pins on datatype 2 over drawn metal on
datatype 0, which is what the deck's Pin rules expect, so the GDS is checked as written.

The bench also fails where the final SDC (`6_final.sdc`) has lost either derate of
`flow/constraint.sdc`, or where `check_setup -verbose` on the final design reports an
unconstrained endpoint or any other gap (the `finish check_setup` section of `6_corners.rpt`).

`signoff sim signoff/ovaleye.toml flow` on commit db04bab gave the figures below for the flow's
routed GDS. The flow took 611 s of CPU and the deck 256 s.

| Deck | Markers held | Markers left out | Run time |
|---|---|---|---|
| Main rules | 0 | | 63 s |
| Density rules | 0 | 8 (AFil.g, M1.j to M5.j, TM1.c, TM2.c, one each) | 10 s |
| Extra rules | 0 | | 177 s |

`doc/training_tt.png` plots the six codes through one bring-up at tt, from the model bench run by `make training-table`, whose table `tests/cases/training_tt.txt` the logic bench reads.

## Clock path

Each phase has one clkbuf with two outputs. `out`, the plain phase clock, drives the phase's two
demux4 and one clock input of clkdiv4 (phase 0 its counter, phase 1 its retiming flip-flop).
`sout` rises a little ahead of `out`, stays high 97 to 152 ps longer than the bench clock, and
drives the phase's three slicers only, so that a slicer resets after the other phase has decided
(`doc/phase_coupling.md`).

| Devices | Function | Size |
|---|---|---|
| M1, M2 | plain first stage | 3 um, 1.2 um |
| M3, M4 | plain final stage to `out` | 3.5 um (2 fingers), 3 um (2 fingers) |
| M9 to M12 | two inverters from `in` to `lated` | 1 um and 0.5 um, 1 um and 1 um |
| R1 | rhigh from `lated` to `late` | 0.5 um by 2.1 um |
| M5, M6 | NOR pull-up, `in` and `late` in series | 6 um, 4 um |
| M7, M8 | NOR pull-down by `in` and by `late` | 1.6 um, 0.3 um |
| M13, M14 | stretched final stage to `sout` | 6.5 um (4 fingers), 4 um (2 fingers) |

The buffer is sized for the charge it switches. At tt phase 0's buffer moves 221 fC a cycle, of
which the pins of its loads take 82 fC (37 fF on `out`, 32 fF on `sout`) and the estimated wires
C1 to C4 take 46 fC. The rest is its own gates and drains, with the crowbar current of its
edges. The 14/7 um final stage of the earlier buffer loaded its first stage with 35 fF of gate,
and that charge and its own drains were most of the 58 fC a cycle that the resize saved. The
plain chain is skewed toward a fast fall of `out`, because clkdiv4 steps its count at once when
rst is released before its clock is low. The slicers' clock pins are the same devices whatever
their MIM, so their share does not change with it.

`make clock-load` runs `benches/blocks/clock_load.sp`, both phases' buffers with their loads as
rx_lane connects them, at each corner's temperature (tt 27 C, ss_hot 125 C, ff_cold -40 C). It
reads each buffer's supply, the charge that each output's pins draw per edge as a capacitance,
and phase 0's edges at half the supply, from the bench edge. The figures below are from
commit 50745f9 (schematic).

| Corner | Both clkbuf | Pins on `out`, phase 0 and 1 | `out` rise, fall | `sout` rise, fall | Stretch | `sout` high |
|---|---|---|---|---|---|---|
| tt | 0.517 mW | 36.6, 26.7 fF | 111.2, 82.2 ps | 87.3, 213.3 ps | 131.1 ps | 625.8 ps |
| ss_hot | 0.468 mW | 35.9, 26.8 fF | 156.8, 114.6 ps | 119.6, 271.4 ps | 156.8 ps | 651.6 ps |
| ff_cold | 0.571 mW | 37.1, 27.1 fF | 81.3, 60.8 ps | 66.5, 164.0 ps | 103.2 ps | 597.3 ps |

The stretch is the fall of `sout` after the fall of `out`. What the slicers see is `sout` alone,
and its rise lies within 1 ps of the 14/7 um buffer's at every corner, its fall within 1.3 ps at
tt and ff_cold and 4 ps later at ss_hot. The rise of `out` is 31 ps later at tt and 47 ps later
at ss_hot, and its fall about 5 ps earlier at every corner. Only the demultiplexers and the
divider see `out`, and `demux_crossing` holds them. The slicer deck
`benches/blocks/slicer_offsets.sp` keeps the pins of `out` as one capacitor on each phase clock.
Between 26 and 46 fF on `out` the edges of `sout` move by less than 0.01 ps at every corner (a
sweep of one buffer with three slicers, not kept), so the capacitor's value does not reach the
slicers and the tt value serves every corner.

The slicer decides some time after the bench clock edge. `benches/blocks/clock_delay.sp`
measures the delay from the bench edge's 50 % point to the instant at which a data step at
the slicer input is sampled, through clkbuf with three slicers on its stretched output and two
demux4 and clkdiv4 on its plain output, with the data from 330 ohm a side, the output
resistance of the impedance-doubled CTLE.
The lane places the bench edges that much ahead of the model's sampling instant.

| Corner | Clock delay | Bench edge to q |
|---|---|---|
| tt | 153.9 ps | 461 ps |
| ss_hot | 198.6 ps | 652 ps |
| ff_cold | 115.0 ps | 339 ps |

The figures come from runs of the deck alone at each corner on commit 50745f9 (schematic). The
time from the edge to q is the deck's own, with the data step 200 ps ahead of the edge. The
slicer noise deck's integration time, the aperture of the timing budget, is 75.1 ps at tt, 105.5
ps at ss_hot and 50.3 ps at ff_cold on the same commit.

## CTLE layout

![CTLE layout](ctle_layout.png)

The CTLE is the one drawn block. You draw it with `make layout`, which runs
`layout/ctle.tcl` in Magic to place the kit's devices with Magic's own sg13g2 generators and
wire and label them, then adds the EXTBlock layer that Magic leaves out of its rppd bodies
(`layout/extblock.py`). The GDS is written to `build/layout/ctle.gds` and is not committed.
`make doc/ctle_layout.png` draws the plot above from it with the kit's layer colours (drawn
layout of commit 59038a0).

The rows of the layout, from the bottom:

| Row | Devices | Arrangement |
|---|---|---|
| Cs | two 20 by 20 um MIM units, 1.23 pF | one TopMetal1 sheet joins the top plates (tailp), metal5 joins the bottom plates (tailn) |
| Tails | two halves of 31 fingers (4 um by 1 um) for each tail, and the bias reference of two such fingers | cross-quad: tailp takes the upper left and lower right halves, tailn the upper right and lower left, with the reference in the middle of the upper row, so both tails share one centroid on the axis |
| Rs | one rppd bar, 4 um wide and 8.54 um long | turned so that its ends lie under the two tail risers |
| Input pair | two halves of four 6.25 um fingers for each side | ABBA, with a dummy at each end of the row |
| Cal gate, NMOS half | one 2 um finger | on the axis, below the PMOS half |
| Loads and cal gate, PMOS half | two rppd loads, 4 um wide and 4.6 um long, and five 4 um fingers | each load above its own output riser, the PMOS half on the axis between them |

Every device has its own substrate or n-well ring, a substrate ring surrounds the whole block,
and metal1 spines join the substrate rings to vss at both sides. The tail risers run on metal4,
2.4 um wide and centred 4.51 um either side of the axis, from Cs through both tail rows and the
ends of Rs to the input pair's source straps. Each tail row has a tailp, a tailn and a vss strap
on metal3, and the vss straps of both rows join a 3 um metal4 riser at the left edge. In the
input row the inner halves cut their drains to an outp strap and their sources to a tailn strap
inside the row, and the outer halves cut their sources to a tailp strap between the two and raise
their drains on metal2 to an outn strap above the row.

The CTLE is symmetric about its axis in everything that carries current or signal, because any
difference between the two sides puts an offset on the outputs that calibration never sees (cal
shorts the outputs). vdd enters on a 3 um metal4 strap on the axis and spreads both ways along a
4 um metal3 bus to the loads. The two tail straps of the input row are each 1.55 um wide with 15
via3 cuts to their riser, the output straps are each 1.25 um with 21 via3 cuts, and Rs reaches
both risers alike. Each half of the cal gate has an odd number of fingers and is centred on the
axis, so that its mirror image is itself with outp and outn exchanged. outn comes in from the
left riser and outp from the right, each through an array of via3 cuts, and the cal and calb
drops leave the gate bars on the axis (cal) and at equal distances either side of it (calb).
`tests/test_ctle_symmetry.py` measures each mirrored pair of places in the drawn GDS and requires
them alike.

The ports are labelled on metal in the top cell (inp, inn, ibias, cal and calb at the left
edge, vss on the metal4 riser at the left edge, outn, vdd and outp at the top). The route from
the CTLE to its six slicers lies outside this layout, and rx_lane and the ctle and input benches
carry it as 30 fF a side.

| Figure | Value | Source |
|---|---|---|
| Outline | 99 by 76 um | `build/layout/ctle.gds`; the area (`ctle.area_um2`) is in the ctle results table |
| Wiring capacitance (`ctle.wiring_fF`) | ctle results table | Magic's extraction in `signoff run signoff/ctle.toml`, capacitance only |
| of which ibias to vss | 179 fF | extracted netlist; the bias bus runs the width of the tail rows under the widened vss straps |
| outp to tailn, outn to tailp | 16.3 and 16.1 fF | extracted netlist; mostly the input pair's drain and source columns side by side in each device |
| outp to outn | 8.8 fF | extracted netlist |
| DRC (kit KLayout deck), LVS (Magic and netgen) | ctle results table | `signoff run signoff/ctle.toml` |

Peaking at 1 GHz over DC gain, and each tail's lowest drain voltage on the +-400 mV PAM4
staircase, loaded by the six slicer schematics and the 30 fF route estimate
(`signoff sim signoff/ctle.toml ctle --corner CORNER` with and without `--schematic`, on commit
59038a0):

| Corner | Temperature | Peaking, schematic | Peaking, extracted | Lowest tail, extracted |
|---|---|---|---|---|
| tt | -40 C | 7.69 dB | 7.69 dB | 0.291 V |
| tt | 27 C | 7.57 dB | 7.56 dB | 0.323 V |
| tt | 125 C | 7.31 dB | 7.27 dB | 0.370 V |
| ss_hot | -40 C | 8.39 dB | 8.32 dB | 0.243 V |
| ss_hot | 27 C | 8.24 dB | 8.16 dB | 0.271 V |
| ss_hot | 125 C | 7.91 dB | 7.81 dB | 0.316 V |
| ff_cold | -40 C | 7.01 dB | 7.09 dB | 0.342 V |
| ff_cold | 27 C | 6.91 dB | 6.97 dB | 0.375 V |
| ff_cold | 125 C | 6.68 dB | 6.72 dB | 0.423 V |

Extraction costs at most 0.10 dB of peaking (ss_hot) and adds up to 0.08 dB at ff_cold. The
worst case stays at ff_cold and 125 C, 0.72 dB above the limit with capacitance only and
0.61 dB above it with every net's wiring at its maximum resistance at 125 C (below).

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

The figures at ff_cold and 125 C, where the ratio is highest, from `signoff sim signoff/ctle.toml
current --corner ff_cold` on commit 59038a0 (drawn layout; each line stands for both sides, which
measure alike):

| Branch | Current | Cuts | Narrowest metal | Limit at 125 C | Ratio |
|---|---|---|---|---|---|
| Load, lower head to output riser | 0.69 mA | 11 contacts, 9 via1, 9 via2, 14 via3 | | 1.65 mA (contacts) | 0.42 |
| Load, upper head to vdd | 0.69 mA | 11 contacts, 9 via1, 9 via2 | | 1.65 mA (contacts) | 0.42 |
| Output riser, load to input row | 0.69 mA | | 3.00 um metal4 | 3.00 mA | 0.23 |
| vdd port and feed on the axis | 1.38 mA | 48 via3 | 3.00 um metal4 | 3.00 mA | 0.46 |
| vdd bus, each way from the axis | 0.69 mA | | 4.00 um metal3 | 4.00 mA | 0.17 |
| outn and outp straps, drains and riser | 0.69 mA | 18 via2, 21 via3 | 1.25 um metal3 | 1.25 mA | 0.55 |
| tailp and tailn straps, pair sources | 0.69 mA, 0.35 mA each way on the strap | 16 via2, 15 via3 | 1.55 um metal3 | 1.55 mA | 0.23 |
| Tail risers | 0.69 mA | | 2.40 um metal4 | 2.40 mA | 0.29 |
| Each tail half, drains to riser | 0.35 mA | 16 via2, 12 via3 | 0.80 um metal3 | 0.80 mA | 0.43 |
| vss strap of each tail row | 0.69 mA | 32 via2, 24 via3 | 2.20 um metal3 | 2.20 mA | 0.31 |
| vss riser and port | 1.40 mA | | 3.00 um metal4 | 3.00 mA | 0.47 |
| Rs, each end | 0.43 mA (0.47 mA at -40 C) | 11 contacts, 9 via1, 8 via2, 35 via3 | | 1.60 mA (via2) | 0.27 (0.30 at -40 C) |
| Cs lower plates to tailn | 0.69 mA | 20 via4 | 2.40 um metal5 | 2.40 mA | 0.29 |
| Cs upper plates to tailp | 0.69 mA | 6 TopVia1, 12 via4 | 2.40 um metal5, 3.40 um TopMetal1 | 2.40 mA | 0.29 |

The probes above see only the places that `layout/ctle_branches.py` names, so the same bench
also checks every join of every net that carries current. `layout/current_density.py`
recognises the devices in the GDS (MOS fingers from Activ under GatPoly, poly resistors from
PolyRes, MIM units from their plates) and writes each net's metals and cuts with the contacts
of every device end. `layout/joins.py` lays each net on a 0.1 um grid with the typical sheet
and cut resistance of sections 2.13 and 2.14, injects each finger's or resistor's share of its
branch current at its contacts and takes the remainder at the net's label, and solves for the
current in every cut. A join is every cut of one layer between the same two pieces of metal
that lies within 1 um of another, and each end of a device counts as one join of its contacts.
Which device carries which current is stated once, by gate and nets, in `RULES` of
`benches/ctle_current.py`, and a device that no rule names stops the bench.

The same solution holds every piece of metal on those nets, wherever it runs. Each layer of a
net is cut across both grid axes at every grid line, and once more between every two
neighbouring drawn edges, so a neck shorter than the 0.1 um pitch is still cut. A cross-section
takes its exact drawn width and the current of the grid runs that it overlaps, and each
connected piece of metal is held to section 2.15's limit for its width at its most loaded
cross-section (a flat 0.36 mA below 0.36 um of Metal1 and 0.6 mA from 0.2 to 0.3 um of Metal2 to
Metal5, and nothing below 0.2 um there).

A join or cross-section that splits its net carries exactly the current of one side, whatever
the resistances. In a loop, such as a stacked strap or the single cuts that tie the vss straps
to the guard-ring spines, its share depends on the resistances. Each net is therefore solved at
typical resistance, then with each of its layers in turn at the low end of its sheet or cut
resistance and every other layer at its high end, and then the reverse, and every join and
piece is held to its largest current over those solutions. The ends are those of the kit's
Magic extraction rules (`ihp-sg13g2-extract.tech`, its low-end and high-end corner styles):

| Layer | Low end | Typical (sections 2.13, 2.14) | High end (the sections' maxima) |
|---|---|---|---|
| Metal1 | 85 mohm/sq | 110 mohm/sq | 135 mohm/sq |
| Metal2 to Metal5 | 73 mohm/sq | 88 mohm/sq | 103 mohm/sq |
| TopMetal1 | 15 mohm/sq | 18 mohm/sq | 21 mohm/sq |
| Via1 to Via4 | 5 ohm a cut | 9 ohm a cut | 20 ohm a cut |
| TopVia1 | 1 ohm a cut | 2.2 ohm a cut | 4 ohm a cut |

Note that the spread moves a layer as a whole. Two joins of one layer in one loop still share
their current by the geometry and the metals' sheets, and a single cut's own spread within its
layer is not covered. A join or piece is held to the larger of its current at balance and the
current that the +400 mV level adds, so the Rs path is held to Rs's current and the rest to
its average under PAM4 data. The row takes the largest of the probes' worst ratio
(`probe_worst_ratio`), the joins' (`join_worst_ratio`) and the metal pieces'
(`wire_worst_ratio`).

| Join at ff_cold and 125 C | Cuts | Current | Limit at 125 C | Ratio |
|---|---|---|---|---|
| Each load head, contacts | 11 | 0.69 mA | 1.65 mA | 0.42 |
| Each load head, via1 and via2 | 9 | 0.69 mA | 1.80 mA | 0.38 |

| Metal piece at ff_cold and 125 C | Width at its most loaded cross-section | Current | Limit at 125 C | Ratio |
|---|---|---|---|---|
| Each raised outn drain column | 0.21 um metal2 | 0.173 mA | 0.30 mA | 0.58 |
| outn and outp straps | 1.25 um metal3 | 0.69 mA | 1.25 mA | 0.55 |
| vdd feed on the axis | 3.00 um metal4 | 1.38 mA | 3.00 mA | 0.46 |
| tailn strap over the pair | 1.55 um metal3 | 0.69 mA | 1.55 mA | 0.45 |
| Each tail row strap | 0.80 um metal3 | 0.345 mA | 0.80 mA | 0.43 |

The two tables come from `signoff sim signoff/ctle.toml current --corner ff_cold` on commit
750fa08 (the symmetric drawing at half current, 539 joins and 383 metal pieces). The largest
ratio at each temperature is the row `ctle_current_density` of the ctle results table, and at
125 C it is the raised outn drain columns (0.58), ahead of the output straps' probes (0.55). Three planted
faults must fail the row. `ctle_load_single_cut` leaves one via2 under each load's lower head,
where a probe looks. `ctle_vdd_jumper_single_cut` feeds each load's upper head from the vdd bus
through a metal4 jumper of one via3 at each end, where no probe looks (joins 3.45 at 125 C on
the half-current drawing).
`ctle_outn_riser_neck` narrows the outn riser to 0.6 um for 0.1 um between the top of its
strap's via3 cuts and the riser's probe box, which leaves every cut in place (probes 0.55, joins
0.42, metal pieces 1.15 at 125 C on the half-current drawing, `signoff run signoff/ctle.toml
--only faults` on commit aaedef5). Magic's rule check flags that neck too (M4.b and M4.e),
because the gap is shorter than the Metal4 spacing.

Because the network is linear, each current-carrying net is solved once a run per mA of each
branch current at balance and at the step, and the operating point's currents weight those
shares. Each solve also eliminates, once a net, every stretch of one layer of at least 2,000 grid
nodes that no cut, label or contact touches and that meets the rest of the net through at most
400 nodes (the Cs plates and most of the straps). Every conductance of such a stretch scales with
its layer's sheet resistance alone, so its Schur complement onto those nodes is reused for every
set of resistances, and each set factors only the remaining nodes. Each temperature's run solves
its own nets and shares nothing with the others. The bench cost 60 CPU seconds for its three
temperatures at ff_cold on commit 750fa08 with these changes, against 130 s before them
(`/usr/bin/time signoff sim signoff/ctle.toml current --corner ff_cold`, both on a machine at a
load of 7 to 12), and prints the same figures. Rows of equal ratio in its tables may be listed in
another order, and where a strap's current is the same along its length, the cross-section it
names may move along it.

### Wiring resistance

The sign-off extracts capacitance only, so the wiring's resistance is added by a run of the
project's own, outside CI. `make via-resistance` reads the nets and device ends of
`build/layout/ctle.gds` as the join check does, lays each net on the same grid at the maximum
sheet and cut resistance, and reduces it to a mesh of resistors between the device terminals
and the net's label (`layout/net_resistance.py`). Every terminal of the merged extraction moves
onto its own node of that mesh, the cal gate's included. The tails keep their names at the tail
devices' drains. The run then simulates the ctle bench with one more print, the output offset
at the working point with both inputs at the common mode, on the capacitance-only and the
resistive netlists at three corners, two runs at a time.

The maxima are those of the SG13G2 Process Specification at 27 C, moved to the corner's
temperature with its first-order coefficients:

| Layer | Maximum at 27 C (section) | Temperature coefficient (section 2.13) | At 125 C |
|---|---|---|---|
| Metal1 | 135 mohm/sq (2.13) | 3,400 ppm/K | 180 mohm/sq |
| Metal2 to Metal5 | 103 mohm/sq (2.13) | 3,500 ppm/K | 138 mohm/sq |
| TopMetal1 | 21 mohm/sq (2.13) | 3,700 ppm/K | 29 mohm/sq |
| Via1 to Via4 | 20 ohm a cut (2.14) | 3,700 ppm/K, assumed | 27.3 ohm |
| TopVia1 | 4 ohm a cut (2.14) | 3,700 ppm/K, assumed | 5.5 ohm |

The specification gives no temperature coefficient for vias, so they take its largest metal
figure. Contact resistance is left to the device models, and the fingers of one device are
joined at their contacts, as the merged extraction joins them.

| Corner | Figure | Capacitance only | With wiring |
|---|---|---|---|
| ff, 1.26 V, 125 C, res and cap bcs | Peaking at 1 GHz | 6.72 dB | 6.61 dB |
| ff, 1.26 V, 125 C, res and cap bcs | Output offset at balance, at the input | 0.00 mV | 0.037 mV |
| tt, 1.2 V, 27 C | Output offset at balance, at the input | 0.00 mV | 0.037 mV |
| ss, 1.14 V, 125 C, res and cap wcs | Output offset at balance, at the input | 0.00 mV | 0.040 mV |
| ss, 1.14 V, 125 C, res and cap wcs | Cal residual ratio | 0.268 | 0.279 |

The offset is outp less outn divided by the low-frequency differential gain (-3.12 dB at tt
with wiring), and it must stay under 0.5 mV at every corner, because calibration shorts the
outputs and never sees it. What is left comes from the parts of the drawing that cannot be
mirrors of each other: the pair row's tailp strap lies 1.45 um higher than the tailn strap, so
its riser is that much longer, and the output and cal straps of each side lie at different
heights. The first drawing fed vdd from the left end only and gave its tails' source straps
different widths and cuts, which put -2.83 mV at tt, -3.86 mV at ss 125 C and -4.23 mV at ff
125 C on the input. The cal residual ratio was 0.368 with the cal gate's single via3 cuts at
the output risers and 0.292 with its arrays in the first drawing (see `doc/design_failures.md`).

The table comes from `make via-resistance` on commit 182ba83 (extracted layout with the wiring
resistance added). The run takes about 42 CPU seconds.

## Power

Power of each block type comes from the transistor lane itself. The lane bench feeds each of
rx_lane's supplies from a source of its own at the corner's vdd and averages each source's power
over the compared window (10 ns to the end less one UI), which `lane.power_ctle_mw` and its
siblings print (`model/ovaleye/measure.py`, `block_power_mw`). The lane bench runs with the CTLE
extracted, every other block as a schematic, the logic's trained codes and PRBS7 PAM4 through
channel and pads. The sum of the sources equals the single-source energy of the earlier runs to
within 0.00003 %, and `make results` checks that the blocks add up to `lane.power_total_mw`.

<!-- results power begin -->
Generated by `make results` from the CI run of commit 1fe2ace, `ovaleye/spec/lane/CORNER/command.log` at tt, ss_hot and ff_cold.

| Block (supply) | Count | tt | ss_hot | ff_cold | Each at tt | Share at tt |
|---|---|---|---|---|---|---|
| ctle, with the 20 uA bias (vdd_ctle) | 1 | 1.57 mW | 1.48 mW | 1.69 mW | 1.57 mW | 49.6 % |
| thr_dac (vdd_dac) | 6 | 0.142 mW | 0.135 mW | 0.151 mW | 0.0237 mW | 4.5 % |
| slicer (vdd_slicer) | 6 | 0.585 mW | 0.526 mW | 0.652 mW | 0.0975 mW | 18.5 % |
| therm2gray (vdd_gray) | 2 | 0.0141 mW | 0.0134 mW | 0.0149 mW | 0.00703 mW | 0.4 % |
| demux4 (vdd_demux) | 4 | 0.234 mW | 0.209 mW | 0.263 mW | 0.0585 mW | 7.4 % |
| clkbuf (vdd_clkbuf) | 2 | 0.517 mW | 0.469 mW | 0.572 mW | 0.259 mW | 16.3 % |
| clkdiv4 (vdd_divider) | 1 | 0.103 mW | 0.0937 mW | 0.115 mW | 0.103 mW | 3.3 % |
| pad_esd rail (vdd_esd) | 2 | under 0.1 uW | under 0.1 uW | under 0.1 uW | under 0.1 uW | 0.0 % |
| Whole lane |  | 3.17 mW | 2.92 mW | 3.45 mW |  | 100 % |
| Energy per bit at 4 Gb/s |  | 0.79 pJ | 0.73 pJ | 0.86 pJ |  |  |
<!-- results power end -->

The table's last column gives each block's share of the whole lane at tt. `doc/energy_budget.md`
sets out each block's share of the 3.2 mW budget at tt, what sets its current and what it
gives, and `doc/power.png` plots the table's blocks at the three corners. rx_term draws nothing
from the supply, and the ESD rail carries only diode leakage and the displacement current of the
pad swing.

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
Generated by `make results` from the CI run of commit 1fe2ace, `ovaleye/report.json` and `ovaleye/spec/values.csv`. Signoff 1.6c gave the verdict OPEN (not a release run), and its spec check took 1,797.3 s. The report's 21 input hashes give the digest 39d7d38dbc34 (SHA-256 of the sorted lines PATH HASH).

| Row | Measures | Limit | tt | ss_hot | ff_cold | Reported | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| `prbs_typical` | symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane at the typical corner | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `prbs` | symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `symbols` | symbols compared with those sent in one transistor lane run (two PRBS7 periods, each pattern position once in each phase) | at least 254 | 264 | 264 | 264 | 264 at tt |  | pass |
| `eye_height` | smallest of the three sub-eyes at the slicer input, worst phase, differential, transistor lane | at least 30 | 68.252 | 65.25 | 76.403 | 65.25 at ss_hot | mV | pass |
| `eye_width` | width of that sub-eye at its trained threshold, transistor lane | at least 0.3 | 0.6432 | 0.6175 | 0.6893 | 0.6175 at ss_hot | UI | pass |
| `trained_margin` | smallest of the six slicers' margins in the transistor lane with the extracted CTLE, each twice the distance from the slicer's threshold at its trained code, read in place, to the nearer worst sample of its own phase at its sampling instant, negative outside the sub-eye | at least 30 | 52.028 | 55.533 | 52.393 | 52.028 at tt | mV | pass |
| `energy` | receiver energy per bit, clock buffers and bias included, transistor lane | at most 5 | 0.7916 |  |  | 0.7916 at tt | pJ | pass |
| `energy_stretch` | receiver energy per bit, stretch, transistor lane | at most 3 | 0.7916 |  |  | 0.7916 at tt | pJ | stretch, met on the schematic |
| `model_agreement` | model against transistor lane on the smallest sub-eye height, \|model - lane\| / lane | at most 20 | 7.14 | 5.25 | 2.96 | 7.14 at tt | % | pass |
| `offset_trimmed` | slicer offset after trim, worst of six slicer and DAC pairs, fixed-seed mismatch, transistors | at most 10 | 1.25 to 3.25 (10 samples) | 3 to 5 (10 samples) | 1.5 to 3.75 (10 samples) | 5 at ss_hot sample 7 | mV | pass |
| `offset_untrimmed` | slicer offset before trim, worst of six, reported only, transistors | no limit | 16.5 to 81.7891 (10 samples) | 16 to 76.457 (10 samples) | 22.5 to 94.4844 (10 samples) | 36 at tt sample 1 | mV | stretch, measured on the schematic |
| `ctle_peaking` | CTLE gain at 1 GHz over its DC gain, transistors | at least 6 | 7.27255 to 7.69233 (3 points) | 7.80859 to 8.3195 (3 points) | 6.72264 to 7.08893 (3 points) | 6.72264 at ff_cold temp=125 | dB | pass |
| `return_loss` | worst differential return loss from 10 MHz to 1 GHz, pad, ESD and termination included, transistors | at least 10 | 25.4329 to 25.5011 (3 points) | 21.9088 to 22.1319 (3 points) | 26.3317 to 26.6001 (3 points) | 21.9088 at ss_hot temp=125 | dB | pass |
| `training` | time-out flags raised when the control logic trains around the model | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `model_eye` | smallest sub-eye of the noiseless PRBS7 eye at the trained thresholds and sampling instants, model estimate | at least 30 | 73.123 | 68.679 | 78.668 | 68.679 at ss_hot | mV | pass |
| `pda_eye_stretch` | smallest sub-eye by worst-case peak distortion, model estimate with its stated noise and jitter | at least 15 | 28.123 | 21.128 | 31.845 | 21.128 at ss_hot | mV | stretch, met on the schematic |
| `ser_estimate` | log10 of the symbol error rate at the trained thresholds, model estimate with its stated noise and jitter, reported only | no limit | -252 (below 1e-15) | -205.88 (below 1e-15) | -361.78 (below 1e-15) | -252 at tt (below 1e-15) |  | stretch, measured on the schematic |
| `per_phase_gain` | smallest sub-eye with per-phase thresholds less that with one shared set, model, reported only | no limit | 0 | 0 | 0 | 0 at tt | mV | stretch, measured on the schematic |
| `logic_bench` | failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `logic_cases` | cases run by the logic bench, the stuck-slicer time-out among them | at least 15 | 18 |  |  | 18 at tt |  | pass |
| `logic_reset` | outputs unknown after reset in Icarus | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `setup_slack` | worst setup slack of the routed logic over every path group at the slow and the fast corner, the smaller of the two | at least 0 | 0.19 |  |  | 0.19 at tt | ns | pass |
| `hold_slack` | worst hold slack of the routed logic over every path group at the slow and the fast corner, the smaller of the two | at least 0 | 0.04 |  |  | 0.04 at tt | ns | pass |
| `route_violations` | detailed-route DRC and antenna violations and unrouted nets of the logic | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `dac_settling` | time for a DAC's differential output to settle within 1 mV after a code step of 127 to 0, 0 to 127 or 127 to 64, worst of the three, against the 116 ns (29 cycles of clk250) after a code change at the pins in which the logic counts no decision, transistors | at most 116 | 72.9038 | 91.1099 | 58.153 | 91.1099 at ss_hot | ns | pass |
| `dac_range_left` | smaller of the two sides of code 64 of the DAC's reach as its slicer sees it (flip input at code 0 or 127 less that at code 64, bisected from 160 ohm about the CTLE's own output common mode, with the lane's bias) less the outer trained threshold on that side (the lane bench's threshold read in place at the trained code, the lower of the two lo or the higher of the two hi) and the worst untrimmed offset of the offset bench's 10 samples at that corner, both carried in benches/dac_range.toml from a named CI run, where make test fails after signoff run when either lies more than 0.5 mV from that run's own lane and offset logs at any corner (benches/carried.py), transistors | at least 0 | 40.848 | 64.576 | 22.733 | 22.733 at ff_cold | mV | pass |
| `demux_crossing` | least time between a shift-register change and the load edge of its own phase, either way, transistors | at least 200 |  | 213.416 to 220.827 (2 points) | 353.216 to 364.27 (2 points) | 213.416 at ss_hot temp=125 | ps | pass |
| `demux_words` | demultiplexed words that differ from the pattern sent, transistors | at most 0 |  | 0 at all 2 | 0 at all 2 | 0 at ss_hot temp=-40 |  | pass |
| `kickback` | largest change of a slicer's threshold between the other phase clocked and its clock held low, at code 64 and at the codes nearest 170 mV of DAC voltage below and above it, every slicer read in place on a ramp of about 0.5 mV a step at the slicer pins, transistors with the extracted CTLE | at most 2 | 2.353 | 3.803 | 6.312 | 6.312 at ff_cold | mV | fail |
| `logic_margin_steps` | smallest threshold margin with every slicer at the code that centres it best less that at the logic's trained codes, each slicer on its own in-place transfer and memory band, in threshold steps (the largest slicer gain times the DAC's mean step), model | at most 2 | 0.462 | 0 | 0 | 0.462 at tt |  | pass |
| `energy_budget` | receiver energy per bit, clock buffers and bias included, transistor lane, against the 0.8 pJ budget of doc/energy_budget.md | at most 0.8 | 0.7916 |  |  | 0.7916 at tt | pJ | pass |
| `calibration` | calibration time-out flag of the logic on the model's cal residual, sampled where it is largest in the UI, with the DAC transfer and the slicer offsets; the training row holds the whole bring-up | at most 0 | 0 | 0 | 0 | 0 at tt |  | pass |
| `electrical_violators` | pins of the routed logic over Liberty's maximum slew, capacitance or fanout at the slow or the fast corner, as OpenSTA counts them | at most 0 | 0 |  |  | 0 at tt |  | pass |
| `drc_violations` | markers of the kit's KLayout DRC deck (main, extra and density rules, less the density and coverage rules that need the chip's fill) on the routed logic's final GDS | at most 0 | 0 |  |  | 0 at tt |  | pass |

| Check | Item | Status | Report |
|---|---|---|---|
| lock | files | pass | 0 of 2 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| faults | ctle_degeneration_cap_tenth | pass | caught by spec:ctle_peaking: 1.35684 dB (at least 6) at ff_cold temp=-40; 9 values from 1.3568 to 2.1416, 9 outside |
| faults | logic_lo_on_lsb | pass | caught by spec:logic_bench: 14 (at most 0) at tt |
| faults | logic_prbs_errors_cut | pass | caught by spec:logic_bench: 2 (at most 0) at tt |
| faults | cal_gate_pmos_small | pass | caught by spec:calibration: 1 (at most 0) at tt; 3 values from 1 to 1, 3 outside |
<!-- results ovaleye end -->

<!-- results ctle begin -->
Generated by `make results` from the CI run of commit 1fe2ace, `ctle/report.json` and `ctle/spec/values.csv`. Signoff 1.6c gave the verdict PASS (not a release run), and its spec check took 25.9 s. The report's 8 input hashes give the digest 668a53052744 (SHA-256 of the sorted lines PATH HASH).

| Row | Measures | Limit | tt | ss_hot | ff_cold | Reported | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| `ctle_peaking` | CTLE gain at 1 GHz over its DC gain, extracted layout loaded by its six slicers | at least 6 | 7.27255 to 7.69233 (3 points) | 7.80859 to 8.3195 (3 points) | 6.72264 to 7.08893 (3 points) | 6.72264 at ff_cold temp=125 | dB | pass |
| `ctle_current_density` | largest ratio of current to what the kit allows, over the probes of the drawn CTLE's branches (cuts and narrowest metal), every contact and via join of its current-carrying nets and every connected metal piece of those nets at its most loaded cross-section (branch currents at the operating point, Rs at the +400 mV level, each net solved at typical sheet and cut resistance and with each layer in turn at its low end and the others at their high ends, and the reverse), SG13G2 Process Specification section 2.15 at half its 105 C figures for 125 C | at most 1 |  |  | 0.5492 to 0.5752 (3 points) | 0.5752 at ff_cold temp=125 |  | pass |

| Check | Item | Status | Report |
|---|---|---|---|
| lock | files | pass | 0 of 2 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| drc | ctle | pass | no violation |
| lvs | ctle | pass | 11 devices and 9 ports match |
| lvs | `ctle.area_um2` | pass | 7538.39 |
| pex | ctle | pass | 490.4 fF and 0 resistors of wiring in build/signoff/ctle/netlists/ctle.spice |
| pex | `ctle.wiring_fF` | pass | 490.416 |
| spec | corners | pass | tt, ss_hot, ff_cold |
| faults | ctle_layout_crossed_drains | pass | caught by lvs:ctle: sg13_lv_nmos: 7 in the layout, 6 in the schematic (parallel ones as one); in the layout, port inp also has 1 sg13_lv_nmos gate; in the layout, port outp also has 1 sg13_lv_nmos source/drain; in the layout, port vss also has 1 sg13_lv_nmos body; unmatched nets of the layout: net@(-46.33,25.7) (1 cap_cmim top plate, 1 rppd end, 3 sg13_lv_nmos source/drain); unmatched nets of the schematic: tailp (1 cap_cmim top plate, 1 rppd end, 2 sg13_lv_nmos source/drain) |
| faults | ctle_vdd_jumper_single_cut | pass | caught by spec:ctle_current_density: 3.4512 (at most 1) at ff_cold temp=125; 3 values from 3.2952 to 3.4512, 3 outside |
| faults | ctle_load_single_cut | pass | caught by spec:ctle_current_density: 3.4512 (at most 1) at ff_cold temp=125; 3 values from 3.2952 to 3.4512, 3 outside |
| faults | ctle_outn_riser_neck | pass | caught by spec:ctle_current_density: 1.1504 (at most 1) at ff_cold temp=125; 3 values from 1.0984 to 1.1504, 3 outside |
<!-- results ctle end -->

The model's noise is the CTLE's output noise from a `.noise` run on its extracted layout (279, 315
and 246 uV rms at tt, ss_hot and ff_cold) and the slicer's input noise during integration (879,
978 and 839 uV rms with the 6.5 fF MIM, against 731, 810 and 699 uV rms with 13 fF), added in
power, as the model benches of commits d1f54f9 (tt) and e1c4968 (ss_hot, ff_cold) printed them. The jitter, 1 ps rms and 5 ps peak, is an assumption, because the bench clocks carry none.
The offset rows are ten fixed-seed mismatch samples at each corner. The model bench reads each
threshold at code 64 and at both far codes on a ramp of about 0.5 mV a step at the slicer pins,
with both phases clocked and with the other phase's clock held low, and the largest change is
the row `kickback`.

Each phase trains its own thresholds, and the lane's slicers carry fixed, unequal offsets, so the
two phases' mid codes differ by many steps. `doc/per_phase_thresholds.md` gives the codes and
what the model and the tt lane show with the codes exchanged between the phases.

![Eyes at the slicer input](eyes.png)

The eyes above are the CTLE output of the three lane runs, folded on each phase's sampling
instant, with each slicer's threshold at its trained code, as the lane bench measures it in place, in red (the CI run of commit 2589e28, `python3 doc/plots.py --lanes FOLDER...`).
The link budget from the transmitter to the slicer, item by item, is in `doc/link_budget.md`.

## Timing margin

![Timing margin scan](margin_scan.png)

`make margin-scan` runs the tt lane with both bench clock edges moved by -60, -30, 0, +30 and
+60 ps and measures each eye at the moved instant. Every run decoded its 264 symbols without
error (`doc/design_review.rst`, row 2, gives each run's figures). The model's noiseless sub-eye
holds the specification's 30 mV from -158 to +161 ps (the curve above), so the scanned 60 ps
leaves about 100 ps on either side. The scan was run once, with signoff's own CTLE extraction and
the sparse solver, which give the same lane figures as the released settings, and with the
slicers on the plain phase clock, before they got their stretched clock. It has not been run
again.

## Simulation cost

The lane bench simulates 149 ns of the whole lane on one thread. Merging the extracted CTLE's
parallel fingers (`layout/merge_fingers.awk`, 7 devices where Magic's netlist holds 186), solving
with KLU and a 50 ps bound on its time step, with the eyes read through a cubic spline of the
written points, cut its cost without moving a figure beyond 1.5 % of a 10 ps run (`make
lane-step`). The block runs hold only what their figures need, the cal gate's fault aims at the
short calibration bench, and the flow routes in half the CPU time. `doc/lane_cost.md` gives the
CPU time of each bench and of whole CI runs. A CI run on two cores takes about 75 minutes and 2.45
CPU-hours, inside the 120 minutes and 3 CPU-hours that a 2-core machine allows.

Every row, cell and fault that is not met or not built is listed in `signoff/pending`, which CI
prints. Each block was also run once at the crossed corners (`doc/crossed_corners.md`), where
every block meets its planned range.
