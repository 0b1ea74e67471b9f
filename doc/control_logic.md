# Ovaleye control logic

ovaleye_ctrl is the SystemVerilog block beside rx_lane. It takes the lane's 16-bit word at
250 MHz, joins two of them into a 32-bit word at 125 MHz, and trains the six threshold DACs. At
reset it calibrates the zero of every slicer with the CTLE outputs shorted, centres each
phase's three thresholds on its own sub-eyes by counting symbols, and checks the received
PRBS7. The whole block runs on clk250 alone, and every output comes from a register. The
sources are `rtl/ovaleye_ctrl.sv` (top, gearbox and registers), `rtl/ovaleye_sequencer.sv`
and `rtl/ovaleye_prbs_check.sv`.

## Ports and registers

The ports, the word format and the register map are tabled in the datasheet (section Control
logic). clkdiv4 holds clk250 still while rst is high, so every flip-flop of the logic, the gearbox
included, is reset asynchronously. Only the release goes through the two-stage synchronizer.
You must not drive rst from the logic itself, since that would stop its own clock.

## Word format

The gearbox joins two lane words, the older in the upper half, so word[31:30] holds the oldest
symbol and word[1:0] the newest. Each pair is (msb, lsb) of a Gray-coded symbol (00, 01, 11, 10
for -3, -1, +1, +3). Phase 1 decided the symbols in word[31:30], word[27:26] and every fourth
pair down to word[3:2], and phase 0 the others. word_clk toggles on every rising edge of clk250
from a register, so it is a 125 MHz clock. word changes with the falling edge of word_clk and
holds for two clk250 cycles, so you take it on the rising edge of word_clk. Which two lane words
are paired is fixed by the release of reset.

## Registers

Every register is 16 bits wide. A write takes effect at the rising edge on which reg_write is
high, and reg_rdata shows the register at the previous cycle's address. A write to the
control register that sets neither restart nor continue starts nothing. Setting override first
copies the codes on the pins into the code registers, so the pins do not move
until you write a code. While override is set, the code registers drive the pins and the
sequence goes on unchanged behind them. Clearing override returns the pins to the sequence's
codes. A code write without override is ignored.

Reset returns every register to its reset value, whatever was written before or during it.
Writes are taken from the third rising edge of clk250 after rst falls, because the internal
reset is released two edges after rst. A write in those two cycles is lost.

The time-outs, the settling wait and the check window have a smallest value that the
sequencer uses. Each register reads back what you wrote, and a smaller value acts as the bound:

| Register | Values in use | Reason |
|---|---|---|
| calibration, centring and check time-outs (0x10 to 0x12) | 1 to 65,535 units of 1024 cycles, 0 acts as 1 | a time-out of 0 would stop its step before the step did anything |
| settling wait (0x13) | 3 to 65,535 cycles, 0 to 2 act as 3 | the pins change one cycle after the code, and the lane word loaded at the next edge still holds symbols decided before that, so a shorter wait counts stale words |
| check window (0x15) | 1 to 65,535 words, 0 acts as 1 | a window of 0 would end the check at lock with no word counted, and the lane would read as trained |

## Bring-up

The sequence starts by itself when reset is released, and again on every restart. Restart
clears the flags and trained. With hold set, the sequence stops after calibration and after
each phase's centring, with cal released, until you write continue. Each step has its own
time-out, counted from the start of the step. A time-out raises its flag, releases cal and
stops the sequence, so you see a stopped sequence as step 0 with a flag.

Every measurement is the same: the codes are set, the settling wait passes, and then 254 lane
words are counted. 254 words hold 1016 symbols of each phase, exactly eight pattern periods, so
a count is the same wherever the pattern starts. One code costs 257 cycles plus the settling
wait (289 cycles by default, 260 at the shortest wait). The default wait of 32 cycles (128 ns) is
more than eight DAC time constants at every corner (`dac_tau_ps` of the model bench, tabled in
the datasheet). Raise it if the DAC is slower.

| Step | What it does | Normal length (default wait) | Default time-out |
|---|---|---|---|
| 1 calibration | cal asserted; each level's slicers of both phases swept through the window | at most 3 x 65 codes, 56,400 cycles | 110 x 1024 = 112,640 cycles |
| 2, 3 centring of phase 0, then phase 1 | cal released; mid, then lo, then hi swept | at most 255 codes, 73,700 cycles each | 144 x 1024 = 147,456 cycles each |
| 4 check | settling wait, checker lock, then the check window | about 2,120 cycles | 5 x 1024 = 5,120 cycles |

Calibration and centring end their sweeps early, once both edges of a band are found, so a
bring-up takes well under the sum of the normal lengths. The lane bench prints the cycle count
of its own training run as training_cycles.

The codes hold only near the die temperature at which they were trained. At the slow corner,
codes trained at -40 C give symbol errors at 125 C, and codes trained at 125 C give errors at
-40 C, so write restart to train again once the die temperature has moved. Every lane and model
run of the project trains at its own corner and temperature, so none of them shows how far the
temperature may move, and no tolerated change is given.

### Offset calibration

cal shorts the CTLE outputs, so each slicer sees only the residual of live data through the cal
gate. The lo slicers of both phases are calibrated together, then the mid slicers, then the hi
slicers, each phase against its own count. The slicer under test is swept upwards from the
bottom of the window while the others are parked where the residual never reaches them:

| Under test | lo | mid | hi |
|---|---|---|---|
| lo | swept | 127 | 127 |
| mid | 0 | swept | 127 |
| hi | 0 | 0 | swept |

The zero is midway (rounded down) between the last code at which all 1016 symbols are above
the slicer and the first code at which none is. The residual spreads the count evenly about the
offset, so the midway point holds under data. A sweep that reaches the top of the window without
both edges starts again from the bottom, so a stuck slicer always ends in the calibration
time-out. When all six zeros are found, every DAC is set at its zero.

### Centring

Each phase is centred on its own symbols, phase 0 first. Mid is swept over all 128 codes with
lo at 0 and hi at 127. Lo is then swept from code 0 with mid held and hi at 127, and hi is swept
up to 127 with lo and mid held. The codes are taken relative to each DAC's zero: lo's sweep ends
at zero_lo + (mid - zero_mid) - 1 and hi's starts at zero_hi + (mid - zero_mid) + 1. Lo and hi
therefore stay below and above mid in threshold, whatever the offsets of the three slicers,
and the thermometer code stays valid at every step. A zero also gives the effective threshold
of its slicer at any code, (code - zero) times the DAC step.

A symbol is counted on its decoded level, never on one Gray bit:

| Count | Rule | Target in the window |
|---|---|---|
| above lo | msb or lsb | 768 |
| above mid | msb | 512 |
| above hi | msb and not lsb | 256 |

With live data the outer levels reach beyond the ends of the DAC range, so a hi slicer parked at
127 still fires on some +3 symbols. Those symbols still decode as above lo, and the ordered
sweeps keep them so.

A run is a set of consecutive codes whose count equals the target exactly. The widest run is the
sub-eye, the lower one on a tie, and the threshold is set at its middle, rounded down. A sweep
stops once its count has stayed below the target for 4 consecutive codes, or at its last code,
so one miscount inside a band splits the band but does not end the search. A sweep with no run
leaves mid at its zero, lo at 0 and hi at 127.

A widest run narrower than 4 codes raises the centring flag. So does a widest run that reaches
code 0 or 127, because the band may go on past the DAC's range and its true middle is then
unknown. The threshold is still set at the middle of the part in reach, which keeps half of that
run on each side of it. In both cases the other slicers are centred and the check runs as usual,
so the bring-up ends with the centring flag, trained low and the check's PRBS7 count, which
tells you whether the link works at the codes found. The nominal case of the logic bench prints
every widest run. On the training tables that the model bench wrote at tt, ss_hot and ff_cold in
the CI run of commit ce2da14, given to that case with `+table=` and `+cases=nominal`, every
widest run lies between codes 16 and 112, so the trained lane raises no centring flag.

### PRBS7 check

After the settling wait the checker seeds itself from the last seven bits of a word and predicts
the next 32 bits (x^7 + x^6 + 1). It locks after 16 words in a row with no wrong bit, clears its
counters, and from then on runs free, counting wrong bits and words. Once the check window is
counted, any wrong bit raises the check flag, and trained is set if no flag was raised in the
whole bring-up.

A word predicted from a seed of seven zeros never counts towards lock, because that seed predicts
zeros for ever and an all-zero input would pass. PRBS7 never holds seven zeros in a row, so live
data is not affected. A lane that dies before lock therefore ends in the check time-out. After
lock the checker runs free, so a lane that dies then counts wrong bits and raises the check flag.

Note that on noiseless data a closed sub-eye errs in every pattern period, and 16 words (512
bits) hold two periods. Such a lane never locks, so it ends in the check time-out rather than the
check flag. The check flag is raised by errors after lock that do not recur in every period.
Either flag keeps a closed sub-eye, which the count rule can
accept, from reading as trained.

## Flags

| Flag | Raised when | Stops the sequence |
|---|---|---|
| calibration time-out | calibration has not found the zeros of all six slicers in its time-out (a stuck or out-of-window slicer) | yes |
| centring time-out | one phase's centring has not ended in its time-out | yes |
| check time-out | the checker has not locked and counted its window in the time-out (a closed sub-eye, a wrong word order, a dead input) | yes |
| centring flag | a sweep's widest run is narrower than 4 codes or reaches code 0 or 127, or a sweep has no codes between mid and the end of the range | no |
| check flag | the checker counted a wrong bit after lock | no, it is set at the end |

fault is the OR of the five flags, and trained is set only when the check ends with none.

## Timing

The logic meets its 4 ns clock at the slow corner (1.08 V, 125 C, 5 % derate) because no cycle
holds more than one add or compare. d is taken on the falling edge and retimed to the rising
edge before the sequencer counts it. The compares on a finished count, the ends of lo's and hi's
sweeps and the time-out compare each have a register of their own, and the PRBS checker counts a
word's wrong bits by halves over three cycles. These registers add one cycle to every code and
two to every sweep (three in centring), and a time-out stops its step one cycle after the step reaches it.

`python3 flow/flow.py` (also `make flow`) runs the block through the kit's stock OpenROAD flow
with `flow/constraint.sdc`. The results tables give its worst setup and hold slack over every
path group at both corners and its violation counts, and the datasheet gives each corner's slack
and the area. The routed GDS is held to the kit's KLayout DRC deck (`drc_violations`), and the
bench fails where the final SDC has lost a derate or check_setup finds an unconstrained endpoint. In the CI run of commit becbac1 the worst setup path ran at the slow corner from
the register address (reg_addr) into the code override registers, and the worst hold path at the
fast corner from cal to calb.

## Verification

`make rtl` runs `verilator --lint-only -Wall` on the three sources, which gives no warning, and
synthesises them with `yosys` (read_slang, then `synth -top ovaleye_ctrl` and `check -assert`).
Yosys prints one note from ABC, that the network it maps is combinational, which it prints for
every design because the flip-flops stay out of ABC.

`python3 benches/logic.py` (the logic bench of `signoff/ovaleye.toml`, also `make logic`)
compiles the benches of `tb/` with Icarus (`iverilog -g2012`) and runs them on the training table
`tests/cases/training_tt.txt` that the model bench wrote at tt. `tb/emulator.sv` reads the table
and emulates the six slicers symbol by symbol, with first-order DAC settling, each slicer's own
transfer and memory band, and the cal samples while cal is asserted. It prints `failures`,
`cases` and `reset_unknown`.

The table holds one row an item, each a name, a count and the values, after a title line:

| Row | Count | Holds |
|---|---|---|
| `step_uv` | 1 | mean DAC step, uV |
| `tau_ps` | 1 | DAC time constant, ps |
| `dac_uv` | 128 | DAC output at each code, uV |
| `offset_uv` | 6 | each slicer's flip input at code 64, uV, p0 lo to p1 hi |
| `gain_ppm` | 12 | each slicer's flip input per volt of DAC below and then above code 64, ppm |
| `memory_uv` | 6 | each slicer's threshold after a high decision less that after a low one, uV |
| `data0_uv`, `data1_uv` | 127 | each phase's noiseless sample at every pattern position, uV |
| `cal0_uv`, `cal1_uv` | 127 | the same with cal asserted, uV |
| `model_codes` | 6 | the model's own centring, -1 where it found no code |

A slicer flips at its offset plus the gain of its side times the DAC output from code 64, and
its threshold moves by half its memory band toward its previous decision. The emulator refuses
a table with a row missing, short, out of order or not numeric, or a gain that is not positive. The self-checking bench `tb/ovaleye_tb.sv` compares every result with its own
count-rule reference on the same table, and runs these cases:

| Case | Checks |
|---|---|
| nominal | trains with no flag and no PRBS error, codes equal to the reference and within one code of the table's model_codes, and words taken on the rising edge of word_clk continue the PRBS7 |
| cal_under_data | each zero equals the reference and lies within one code of where its slicer flips at zero input, with the table's cal samples |
| word_offsets | the pattern started 1, 37 and 126 symbols later trains the same codes |
| stuck_slicer | a p1 mid slicer stuck high ends in the calibration time-out, with cal released |
| closed_mid | ISI scaled about each level's mean until the mid sub-eye is shut by 25 mV ends with the centring or a check flag, not trained |
| miscount | one symbol dropped at the sixth code of the p0 mid band leaves the threshold in the middle of the wider part |
| outer_samples | +3 and -3 samples pushed beyond codes 127 and 0 still train to the reference |
| offset_sign | 12 mV added to p0 mid's offset moves its code down by 12 mV over the step, within one code, and no other code |
| slow_dac | a DAC four times slower, with the wait raised to eight time constants, trains the same codes and takes longer |
| control | hold and continue, a control write with neither bit, continue after a time-out, restart, override during calibration and after training, and each of the three time-outs with cal released |
| prbs_errors | one lsb flipped every 129 lane words after lock (so the flips fall in both halves of a word) reads back as one wrong bit a flip, within one, and ends with the check flag and trained low |
| dead_input | an all-zero input from the hold after centring never locks and ends in the check time-out, not trained |
| stuck_low | p1 hi stuck low from the hold after centring never locks and ends in the check time-out. p0 hi stuck low after lock reads back one wrong bit for each +3 of phase 0, within the +3 symbols of one period, and ends with the check flag and trained low |
| timeout_zero | a calibration time-out of 0 runs 1024 cycles before it fires, and a check time-out of 0 with a window of 256 words trains the reference codes |
| short_wait | a settling wait of 0 with a 100 ps DAC makes every step of one code take 260 cycles and trains the reference codes |
| window_zero | a check window of 0 reads back 0, checks 1 or 2 words and trains the reference codes |
| band_at_bottom | phase 0's -3 samples moved 10 mV below p0 lo's threshold at code 0 run its band into code 0, which raises the centring flag alone, with trained low, no PRBS error and the reference codes for all six slicers |
| band_at_top | phase 1's +3 samples moved 10 mV above p1 hi's threshold at code 127 do the same at code 127 |

`tb/ovaleye_reset_tb.sv` asserts rst with clk250 still, releases it, starts the clock and fails
on any unknown output, then resets again in the middle of calibration. Before that second reset
it writes the control register (hold and override), an override code, the check time-out, the
settling wait and both windows, and reads each back. It holds a write of the settling wait from
before rst rises to the second edge after it falls, with the clock running for two cycles in
reset, and fails unless every register then reads its reset value, the codes are 64 in reset, and
a write after the release is taken.

`tb/ovaleye_train.sv` is the single bring-up that the model bench runs:

```
iverilog -g2012 -s ovaleye_train -o train.vvp rtl/*.sv tb/emulator.sv tb/ovaleye_train.sv
vvp -n train.vvp +table=PATH [+trace=PATH] [+start=SYMBOLS] [+limit=CYCLES]
```

It prints the six codes and zeros read through the register port, each flag, the number of
flags, trained, prbs_errors and cycles as `name = integer`, then `train: done`. A bring-up that
has not stopped by the cycle limit (default 1,000,000) still prints them. The trace holds one
row of cycle, the six codes, cal and step at every code change.
