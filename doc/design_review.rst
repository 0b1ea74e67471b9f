Design review
=============

The plan was reviewed before design work started, by reading and hand calculation. Each
fault below has its failing case, its severity, the fix that the plan took and the test or
run that covers it. A finding whose test or run does not exist yet is marked *not covered
yet* and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - clk250 is divided from clk0 and rises about 100 ps after the clk0 edge on which phase
       0 shifts, so a late load swaps symbol pairs in d.
     - serious
     - Phase 0 loads on load0 (clk250 retimed on clk180), phase 1 on clk250, and all 16 bits
       are registered again on one clk250 edge. The lane compares d in a fixed order and
       searches only the word offset.
     - Bench ``demux`` with rows ``demux_crossing`` (at least 200 ps) and ``demux_words`` at
       ss_hot and ff_cold, each at -40 and 125 C.
   * - 2
     - The slicer decides about 150 ps after the bench edge (100 ps at ff_cold, 240 ps at
       ss_hot), so edges placed on the pulse response alone sample at the eye's edge.
     - serious
     - The clock path delay is measured at each corner and taken out when the bench edges
       are placed.
     - Block deck ``benches/blocks/clock_delay.sp``, run by the model and lane benches at
       every corner, printing ``clock_delay_ps``, with its measures tested on stand-ins of
       known delay (``tests/test_deck_measures.py``).

       ``make margin-scan`` runs the lane bench at tt with both bench clock edges moved by
       -60, -30, 0, +30 and +60 ps (``OVALEYE_EDGE_SHIFT_PS``), measures the eye at the
       moved sampling instants and draws ``doc/margin_scan.png``. The trained codes are those
       of the unmoved instant in every run. The scan was run once, at tt, before the lane
       took the merged CTLE netlist and KLU (signoff's own CTLE extraction, the sparse
       solver, the same 10 ps step bound), which change no lane figure
       (``doc/lane_cost.md``). It gave:

       ========== ====== ================ ======== ==================
       Shift (ps) Errors Smallest sub-eye Width    Model, noiseless
       ========== ====== ================ ======== ==================
       -60        0      74.06 mV (p1 hi) 0.664 UI 75.90 mV
       -30        0      70.93 mV (p1 hi) 0.664 UI 72.40 mV
       0          0      70.02 mV (p1 hi) 0.665 UI 70.97 mV
       +30        0      69.54 mV (p0 hi) 0.662 UI 70.85 mV
       +60        0      70.26 mV (p0 hi) 0.663 UI 70.96 mV
       ========== ====== ================ ======== ==================

       Errors are counted over 264 symbols and the width is that of the smallest sub-eye at
       its trained threshold. The model column is the noiseless smallest sub-eye of both
       phases at the same offset. The datasheet (Timing margin) gives the span over which the
       model holds the specification's 30 mV.
   * - 3
     - An open sub-eye counts exactly 96, 64 and 32 per PRBS7 period in one phase, not 3/4,
       1/2 and 1/4 of 127, and a 16-word window repeats one position.
     - major
     - Count over 127 words (1016 symbols) against 768, 512 and 256.
     - The model's centring in ``model/ovaleye/link.py`` and its tests, logic bench case
       ``word_offsets`` (pattern started at symbols 1, 37 and 126, every code within one step
       of the model's centring), and row ``training`` at every corner.
   * - 4
     - A compressing CTLE closes the outer sub-eyes on transistors where a linear model
       does not, so model and lane disagree and lo and hi are trained off centre.
     - serious
     - The model applies the CTLE's static level compression from a slow PAM4 staircase.
     - The model bench measures the staircase at every corner on the extracted CTLE; bench
       ``ctle`` prints ``level_ratio`` at every corner and temperature (0.983 to 0.989 on the
       extracted layout in the CI run of commit becbac1). The lane bench prints the height
       and centre of all three sub-eyes of both phases, lane and model side by side
       (``lane.p0_lo_eye_mv``, ``lane.p0_lo_model_eye_mv`` and so on).
   * - 5
     - With 0.3 V of load drop the CTLE tails run out of headroom on a run of outer symbols
       at ss_hot.
     - serious
     - vcm 1.0 V, 0.2 V load drop, input pair near gm/Id of 12.
     - Bench ``ctle`` runs a +-400 mV PAM4 staircase at every corner and at -40, 27 and
       125 C, printing ``tail_min_v`` and ``level_ratio`` beside ``peaking_db``, on the
       extracted layout of the drawn CTLE in both configurations. The datasheet (CTLE layout)
       tables the lowest tail drain on the extracted layout at every point, against 0.234 V at
       ss_hot and -40 C and 0.310 V at ss_hot and 125 C on the schematic.
   * - 6
     - The model eye row had no margin once noise was subtracted.
     - serious
     - Noiseless PRBS7 eye on both sides of the agreement row; noise and jitter go to the
       peak-distortion and error-rate rows.
     - Row ``model_eye`` on the noiseless eye. The model bench prints each phase's
       peak-distortion eye with and without noise (``model.p0_pda_noiseless_mv``,
       ``model.p0_pda_eye_mv``), the error-rate estimate and the voltage budget with the
       h-1, h1 and remaining cursor sums, at every corner.
   * - 7
     - The logic's clock stops while rst is asserted, so a synchronous reset is never seen.
     - major
     - Asynchronous reset of the logic, released synchronously after rst falls.
     - Icarus reset test ``tb/ovaleye_reset_tb.sv`` (row ``logic_reset``), with clk250
       held still while rst is high.
   * - 8
     - Centring accepts a one-code band in a closed sub-eye.
     - minor
     - Widest run at the target, flagged under 4 codes.
     - The model's centring flags a narrow run (tests of ``link.py``). Logic bench cases
       ``closed_mid`` (ISI scaled up until the mid sub-eye closes, ending in the centring
       flag, the check flag or the check time-out) and ``miscount``.
   * - 9
     - Large DAC steps are counted before they settle.
     - minor
     - Wait eight time constants after each code change.
     - The logic waits 32 cycles of clk250 after every code change. With its pin register and
       the shift, load and output registers between a slicer and d, the oldest decision that
       it counts is made about 119 ns (30 cycles less one phase clock period) after the codes
       change at the pins. Bench ``dac_settling`` (``benches/dac_settling.sp``, schematic
       thr_dac, slicer and clkbuf) steps one DAC from code 127 to 0, 0 to 127 and 127 to 64
       through 50 ohm with 50 ps edges. It times each step until the DAC's differential
       output, loaded by its clocked slicer and sampled once a clock period, stays within
       1 mV of its final value. Row ``dac_settling`` holds the worst step under 116 ns
       (29 cycles), and the results tables give the worst step at each corner. The steps of 127
       to 0 and 0 to 127 settle within 0.05 ns of each other, and 127 to 64 4 to 7 ns
       sooner. In runs by hand at ss_hot, five more DACs stepping on the same bias moved the
       worst step by 0.1 ns, as did the slicer's clock held low. The deck's measures
       are tested on a first-order stand-in with unequal time constants up and down
       (``tests/test_deck_measures.py``). Logic bench case ``slow_dac`` gives the emulated
       DAC a time constant longer than the wait, and the model bench measures the DAC's
       time constant at every corner (``dac_tau_ps``, tabled in the datasheet).
   * - 10
     - One phase's slicer reset kicks the shared CTLE output while the other samples.
     - minor
     - Each slicer's threshold is measured in place with the other phase running.
     - The model bench reads every slicer's threshold in place (``benches/transfer.py`` on
       ``benches/blocks/slicer_offsets.sp``: the extracted CTLE and the schematic slicers, DACs
       and clkbuf with the lane's fixed offsets) at code 64 and at the codes nearest 170 mV of
       DAC either side, with both phases clocked and with each phase's clock held low through
       its 50 ohm source, every slicer on a ramp of about 0.5 mV a step. It prints each move
       (``model.kickback_zero_p0_lo_mv`` and so on) and the largest (``model.kickback_mv``),
       which row ``kickback`` holds at 2 mV at every corner, and takes the kickback and each
       slicer's memory band into its budget and margins. Until the far codes were read, the
       row read code 64 only and missed the coupling of finding 52.
   * - 11
     - The CPU budget left out settling, latency, block runs and faults.
     - major
     - Lane settles 10 ns, faults aimed at short benches.
     - The first whole sign-off run on a clean clone, timed from its per-run logs on 8 cores:
       lane 1,496 to 1,556 s at each corner (the three side by side), model 329 to 339 s,
       demux 175 to 201 s, ctle about 25 s and input about 1 s a run. The spec check took
       1,556 s and the whole CI run about 27 minutes. A planted fault on a lane row would
       rerun three lanes, so faults stay on the short benches.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An offset trim by DC operating points balances the latch's metastable point, where
       pair and latch mismatch weigh differently than in a clocked decision, so the
       residual can read one step while the clocked slicer is off by more than 10 mV.
     - serious
     - The zero is found and the residual measured with clocked 1 GHz transients read at the
       SR latch, keeping one mismatch draw through the search.
     - Bench ``offset`` (rows ``offset_trimmed`` and ``offset_untrimmed``, 10 mismatch
       samples at each corner): a 7-bit binary search of each code and a bisection of each
       slicer's input, each step a 5 ns clocked transient read at the SR latch, one mismatch
       draw kept through the search. Its searches are tested on stand-ins of known offset
       (``tests/test_offset_decks.py``). The results tables give the residual at each corner.
   * - R2
     - With no slicer mismatch in the lane, swapped or shared phase thresholds still pass,
       because 25 ps of skew moves a threshold by about one code.
     - major
     - The six lane slicers get fixed, unequal offsets that the model also takes, so the
       trained codes of the two phases differ by many steps.
     - The lane's six slicers carry delvto shifts of 5 to 27 mV, measured in place by the
       model bench (``model.offset_p0_mid_mv`` and so on), and the two phases' mid codes
       differ by 10 to 12 steps (``doc/per_phase_thresholds.md``).
   * - R3
     - Under live PAM4 data the calibration gate leaves about 18 mV across the slicer
       inputs at ss_hot, so each stored zero is wrong by more than the 10 mV limit.
     - serious
     - Each zero is set midway between the codes where the count leaves all ones and reaches
       none, and the offset bench runs through the CTLE and its gate with live data.
     - Logic bench case ``cal_under_data`` on the training table's cal samples, which the
       model bench takes from a front-end run with cal asserted at each corner; bench
       ``ctle`` prints ``cal_residual_ratio`` at every corner and temperature (0.20 at tt and
       0.25 at ss_hot, at 27 C, in the CI run of commit becbac1).

Training loop and logic
-----------------------

The plan of the training loop, the logic and the offset bench was reviewed again before it
was designed. The findings and the tests that cover them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Parked slicers fire on live data: the +3 samples reach past code 127, so a hi slicer
       parked there fires, and lo counted on lsb alone trains into the -3 level.
     - serious
     - Counts are taken on the decoded level, and the sweeps run mid, then lo below it,
       then hi above it, so lo < mid < hi at every step. Parking at 0 and 127 only during
       calibration.
     - Logic bench case ``outer_samples`` (outer samples beyond the DAC range, training
       within one code of the model's centring), and the planted fault
       ``logic_lo_on_lsb``, which the logic bench catches.
   * - 13
     - With the offset taken with the wrong sign, the logic sets a code 40 mV off a 20 mV
       offset.
     - major
     - A slicer's offset is its flip input at code 64, and it decides high when the sample
       exceeds DAC(code) - DAC(64) + offset. A positive offset therefore moves the trained
       code down by offset over step.
     - Logic bench case ``offset_sign`` (+12 mV moved a code by -3, against -3.04
       predicted) and ``tests/test_link.py`` (the model's centring with offsets).
   * - 14
     - Every control write restarted the sequence, so hold and override could never work.
     - major
     - Self-clearing restart and continue bits, override that neither starts nor stops
       anything, and cal released at every time-out.
     - Logic bench case ``control``.
   * - 15
     - Offsets a few steps apart leave a lane with the phases' codes exchanged still
       error-free.
     - major
     - The mid slicers, whose sub-eye is the smallest, carry about +26 mV and -24 mV, so their
       trained codes differ by 10 to 12 steps at the three corners.
     - The model bench prints ``model.exchanged_eye_mv`` and
       ``model.phase_code_difference`` at every corner, and ``make lane-exchanged`` runs
       the tt lane with the codes exchanged (results in ``doc/per_phase_thresholds.md``).
   * - 16
     - A sweep stopped at the first edge sets the threshold off centre after one miscount.
     - minor
     - A sweep stops after four codes below the target and takes the widest run.
     - Logic bench case ``miscount``.
   * - 17
     - The lane's eye width was taken at the DAC voltage, off the slicer's real threshold.
     - minor
     - Every eye measure takes the threshold as DAC(code) - DAC(64) plus that slicer's
       offset.
     - ``benches/lane.py`` (lane width and the model's margins at the logic's codes), with
       the lane's fixed offsets.
   * - 18
     - The lane bench grows past 30 minutes with training and the offset run.
     - minor
     - The in-place offset run starts beside the other block runs, and training in Icarus
       takes about 6 s.
     - The whole CI run on a clean clone, timed from its logs on 8 cores. With the schematic
       CTLE the spec check took 2,182 s (the lanes are its critical path, block runs and
       training included) and the planted faults 516 s, 48 minutes in all. With the extracted
       CTLE (186 devices where the schematic has nine) the spec check took 3,439 s, the
       faults 1,017 s and the whole run 77 minutes, at 2.9 to 3.2 CPU s per lane bit. The
       overrun of the 30-minute aim stood in ``signoff/pending`` as ``ci_time``. Shorter
       block runs, a 50 ps lane step and the cal gate's fault on the calibration bench cut it
       since: the CI run of commit 0c7d74f took 23.1 minutes on 8 cores, and that of 55e2333
       74.9 minutes on two (``doc/lane_cost.md``).

The built lane
--------------

The built lane, its drawn CTLE, the logic and the flow were read again after they had landed.
The findings and the tests or runs that cover them follow. Rows marked *not built yet* stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The CTLE's tails were drawn side by side: both left halves were cut to tailp and both
       right halves to tailn, so the tails' centroids lay 48 um apart and a gradient gave an
       offset that calibration never sees.
     - serious
     - The lower row's halves are cut to the other strap, so each tail takes one half on each
       diagonal.
     - ``tests/test_ctle_layout.py`` reads Magic's extraction and checks that each tail's 62
       fingers have their centroid within one finger pitch of the axis. On the earlier layout
       it reads -24.6 and +23.6 um and fails.
   * - 20
     - Single via cuts in the 1.24 mA branches hid resistance that cost up to 1.36 dB of
       peaking, which the capacitance-only extraction could not see.
     - serious
     - Every branch that carries DC or signal current has an array of cuts at each step.
     - ``make via-resistance`` runs the ctle bench at ff 125 C, tt and ss 125 C on the
       merged extraction with every current-carrying net reduced to a resistor mesh at its
       maximum resistance at 125 C (``layout/net_resistance.py``), which the datasheet tables
       beside the capacitance-only figures (Wiring resistance).
   * - 21
     - The CTLE's wiring exceeded the kit's current densities: single cuts carried 1.24 mA,
       a 0.3 um metal2 strap 1.24 mA and the 0.8 um vdd bus 2.48 mA.
     - serious
     - Cut arrays and widths are sized from each branch's current at ff with half of the
       Process Specification's 105 C figures for 125 C.
     - Row ``ctle_current_density`` of ``signoff/ctle.toml`` (bench ``current``: the
       operating point at ff_cold at -40, 27 and 125 C and ``layout/current_density.py`` on
       the GDS), the planted fault ``ctle_load_single_cut`` and
       ``tests/test_current_density.py``.
   * - 22
     - The flow bench kept setup paths at the slow corner and hold paths at the fast one, and
       the report prints one path a group at whichever corner is worst for it, so a hold
       violation at slow was dropped. The project's own fixture held a -0.43 ns hold path at
       slow and its test expected +0.07 ns.
     - serious
     - The flow writes each corner's paths and worst slack after its final report, and
       ``flow/flow.py`` takes the worst over every path group at both corners, checked
       against the finish report's worst path and worst-slack line and the flow's metrics;
       a disagreement or a missing section fails. Slew, capacitance and fanout violators are
       counted and held at 0 by the row ``electrical_violators``.
     - ``tests/test_flow_reports.py`` (the fixture's -0.43 ns hold slack, corners exchanged,
       every section missing, each disagreement, the violator counts) and one flow run on
       the sources of commit d60c694: +0.19 ns setup and +0.06 ns hold, no violator.
   * - 23
     - The lane's eye figure cannot see its trained thresholds.
     - serious
     - Each slicer's threshold is measured in place at its lane code (CTLE and both phases,
       the other phase clocked, the lane's shifts), and its margin is twice the distance to
       the nearer level's worst sample of its own phase. The eye width is taken at that
       threshold, and the words are compared only at the offset that the word pipeline gives.
     - Own row ``trained_margin`` (at least 30 mV at every corner) in every lane run,
       ``tests/test_lane_thresholds.py`` and the margin tests of ``tests/test_measure.py``.
       The exchanged-codes lane (``make lane-exchanged``) reads a negative smallest margin
       (``doc/trained_margins.md``).
   * - 24
     - The per-phase gain is measured against a baseline that calibration already beats.
     - major
     - Per-phase centring compared with each slicer's calibrated zero plus one shared
       offset per level, each slicer at its own gain. The comparison with one absolute code
       set stays as the planted-offset demonstration, ``absolute_codes_gain_mv``.
     - ``model.per_phase_gain_mv`` at every corner (locked stretch row ``per_phase_gain``),
       ``tests/test_link.py``, and ``make per-phase-draws`` on ten fixed-seed draws of the
       kit's mismatch (``doc/per_phase_thresholds.md``).
   * - 25
     - The DAC and offset benches bias the DAC unlike the lane.
     - major
     - Bias every DAC deck as the lane does: ``dac_transfer.sp``, ``dac_settling.sp`` and
       ``offset.sp`` place the CTLE with 20 uA at ibias.
     - Bench ``dac_range`` at every corner with the own row ``dac_range_left`` (above zero),
       and ``tests/test_dac_range.py``, which also fails any deck that places thr_dac without
       the lane's bias (``doc/dac_range.md``).
   * - 26
     - The lane never runs at the other temperature end of each process corner.
     - major
     - Run the lane and model at ss -40 C and ff 125 C.
     - ``make temperature-ends`` runs the model and lane benches at both, and
       ``doc/temperature_ends.py`` writes their rows and figures, failures included, into
       ``doc/temperature_ends.md``.
   * - 27
     - The receiver's input common mode is an ideal source with no stated range.
     - major
     - State the input common-mode range and run the front end at both ends of it.
     - ``make input-common-mode`` runs the ctle and input benches at 0.92 and 1.03 V at
       ss_hot and ff_cold, each at -40, 27 and 125 C (doc/input_common_mode.md).
   * - 28
     - The PRBS checker locked on a dead input, because an all-zero word predicts zeros under
       x^7 + x^6 + 1, and no logic case failed with its error count cut.
     - major
     - A word predicted from an all-zero seed never counts towards lock, so a dead input ends
       in the check time-out. The time-out registers act as 1 at 0, and the settling wait as
       3 below 3.
     - Logic bench cases ``prbs_errors`` (one lsb flipped every 129 words after lock: check
       flag, the count read back, trained low), ``dead_input``, ``stuck_low``,
       ``timeout_zero`` and ``short_wait``, the reset test's register writes, and the planted
       fault ``logic_prbs_errors_cut``, which fails ``prbs_errors`` and ``stuck_low``. On the
       earlier checker ``dead_input`` fails, and on the earlier sequencer ``timeout_zero`` and
       ``short_wait``.
   * - 29
     - The finger merge renamed nets by guesswork: with the crossed-drains fault it renamed
       outp to tailp and left no device on outp, and the netlist was still written.
     - medium
     - Only internal nets are renamed; a pair finger whose other terminal is not the expected
       output, a net given two tail names or a port left with no device stops the merge.
     - ``tests/test_ctle_merge.py`` (each of those cases planted in a hand-written
       extraction) and ``tests/test_ctle_layout.py``, which draws and extracts the
       crossed-drains fault and expects the merge to fail.
   * - 30
     - Figures disagree between the documents, and the logic bench read a training table
       written before the CTLE was drawn.
     - minor
     - The training table is renewed from the model on the extracted CTLE; results tables
       written by a committed generator from the sign-off reports.
     - Training table: ``make training-table``. Generator: ``make results``
       (``doc/results.py``) writes the results tables of ``README.md`` and
       ``doc/datasheet.md`` from the sign-off reports, and the other documents refer to them.
       ``tests/test_results.py`` checks it on stored reports, with each figure in its cell and
       a missing report, section, value or marker refused.
   * - 41
     - The logic trained every slicer on the mean gain of the six (1.13 to 1.28 at tt), so an
       outer threshold landed up to about 9 mV from where the logic believed it was, and the
       model's smallest margin at the logic's codes was 53.7 mV at tt against 66.9 mV with
       every slicer at its best code.
     - serious
     - The model bench reads each slicer's transfer in place (its offset at code 64 and its
       own gain on each side of it, from flips at the codes nearest 170 mV of DAC either side,
       each read again on a 0.5 mV ramp), and the training table carries it (``gain_ppm``,
       ``memory_uv``). The emulator, the model's centring, margins, budget and DAC reach use
       each slicer's own transfer and memory band.
     - Row ``logic_margin_steps`` (the bound less the model's margin at the logic's codes, at
       most two threshold steps, at every corner); ``tests/test_transfer.py``,
       ``tests/test_emulator_transfer.py`` (unequal gains in both orders, garbled rows
       refused), ``tests/test_slicers.py`` and ``tests/test_inplace_transfer.py``.
   * - 42
     - Nothing showed a mismatch that only per-phase training removes: after calibration the
       lane's only mismatch left was a 25 ps skew, and the mismatch draws read each block run
       with a different draw.
     - serious
     - Later work: sweep the mismatches that per-phase training removes in the model with the
       logic trained at each point, run the transistor lane both ways where the shared scheme
       fails, and make each draw one chip.
     - *Not covered yet* (``review_42_per_phase_mismatch`` and ``model_draws_one_chip`` in
       ``signoff/pending``).
   * - 43
     - The drawn CTLE feeds vdd from the left end only and its tail straps differ (0.8 um
       with 12 via3 cuts against 1.45 um with 18), which puts a systematic offset on the
       outputs that calibration never sees, because cal shorts them.
     - major
     - The CTLE is redrawn at half its current and symmetric about its axis: vdd fed on the
       axis, both tail straps of the pair row 1.55 um with 15 via3 cuts, and each half of the
       cal gate on the axis with an odd finger count, so that it mirrors onto itself with outp
       and outn exchanged.
     - ``make via-resistance`` (commit 182ba83) prints the output offset at balance referred to
       the input: 0.037 mV at tt, 0.040 mV at ss 125 C and 0.037 mV at ff 125 C, against
       -2.83, -3.86 and -4.23 mV before (commit db53f9a). ``tests/test_ctle_symmetry.py``
       holds 26 mirrored places of the drawn GDS alike and refuses a narrowed tail strap.
   * - 44
     - The cal gate joined the outputs through single via3 cuts that no resistance run
       included, which raised the cal residual ratio at ss 1.14 V 125 C from 0.257 to 0.368.
     - major
     - Each cal strap lands on its output riser through 21 via3 cuts, and both straps are
       0.6 um wide. The resistance run reduces every net, the cal gate's terminals included,
       to a resistor mesh at its maximum resistance at 125 C (``layout/net_resistance.py``).
     - ``make via-resistance`` prints the cal residual ratio at ss 1.14 V 125 C: 0.257 with
       capacitance only, 0.368 with the single cuts (commit 7f94acf), 0.292 with the arrays
       (commit db53f9a), and 0.279 on the symmetric redraw at half current (0.268 with
       capacitance only, commit 182ba83). ``tests/test_net_resistance.py``,
       ``tests/test_via_resistance.py``.
   * - 45
     - The current-density check saw only its probe boxes, and the resistance run used
       room-temperature maxima at 125 C.
     - medium
     - Bench ``current`` also solves the current in every contact and via join of each
       current-carrying net from the device currents at the operating point
       (``layout/joins.py``), and the row takes the worse of probes and joins. The
       resistance run moves each maximum to 125 C with the temperature coefficients of the
       SG13G2 Process Specification, sections 2.13 and 2.14.
     - Row ``ctle_current_density`` (worst join 0.80 at ff_cold 125 C, 611 joins); planted
       fault ``ctle_vdd_jumper_single_cut``, a vdd jumper of one via3 cut outside every probe,
       which fails the row; ``tests/test_joins.py``. Peaking with the wiring at 125 C: 6.60 dB
       against 6.79 dB with capacitance only, and 6.61 dB on the symmetric redraw (commit
       182ba83). Every metal piece of those nets is held at its most loaded cross-section,
       each net solved over a spread of sheet and cut resistance, and the planted fault
       ``ctle_outn_riser_neck`` narrows a riser between the probe boxes, which fails the row
       (commit cc93a62). A single cut's own spread is not covered (``ctle_metal_width_joins``
       in ``signoff/pending``).
   * - 46
     - The routed logic never met the kit's DRC deck, and the router skipped the via
       enclosure rules.
     - medium
     - The flow writes the final GDS and SDC and runs the kit's KLayout DRC deck on the GDS
       (main, extra and density rules, flat mode), and its count is the row
       ``drc_violations``. The density and coverage rules that need the chip's fill are
       printed with their reason and left out. The flow fails when the final SDC has lost
       either derate line or ``check_setup`` finds an unconstrained endpoint.
     - Flow bench (commit db04bab): ``drc_violations`` 0, with no marker before or after, so
       the routed logic needed no change; eight fill-only density markers left out
       (``flow_drc_fill_rules`` in ``signoff/pending``). ``tests/test_flow_reports.py`` reads
       hand-written reports and runs the kit's deck on a small drawn case with known markers
       (two M1.b, one V1.c1, one M1.d).
   * - 47
     - Logic bench cases could vanish under a bar of 4, a check window of 0 ended trained
       with nothing checked, and a band cut off at the DAC's end was centred without a flag.
     - medium
     - logic_cases is locked at 15 or more. The sequencer takes a window of 0 as 1 and raises
       the centring flag when a widest run reaches code 0 or 127, and training goes on. The
       model's centring flags the same runs (``Threshold.flagged``).
     - Logic cases ``window_zero``, ``band_at_bottom`` and ``band_at_top``, each failing on
       the logic without its fix (18 cases). The training tables of the CI run of ce2da14
       raise no flag at any corner, every widest run lying between codes 16 and 112.
       ``tests/test_link.py``.
   * - 48
     - The DAC's range left subtracted outer thresholds from the model's mean-gain estimate
       and untrimmed offsets from another commit.
     - medium
     - ``benches/dac_range.toml`` holds the lane's thresholds read in place at the trained
       codes and the worst of each corner's 10 offset samples, from one CI run, and
       ``benches/carried.py`` runs in ``make test`` after the sign-off and fails when any
       carried term at any corner is more than 0.5 mV from that same run's logs.
     - ``make test`` (``benches/carried.py``); ``tests/test_carried.py``. With the table of
       the CI run of ce2da14 the range left is 54.5, 74.5 and 47.3 mV at tt, ss_hot and
       ff_cold, and the old table fails six of its nine terms on that run.
   * - 49
     - The 50 ps lane step was never checked at ff_cold or on trained margins, and the
       kickback figure was printed and budgeted below its read resolution.
     - minor
     - ``make lane-step`` runs every corner at 10 and 50 ps and tt at 5 ps. The model bench
       prints ``kickback_resolution_mv`` (one and a half of its largest fine step), and the
       link budget takes the kickback plus that resolution.
     - ``make lane-step`` on commit ce2da14 with the CI run's 50 ps lanes
       (``doc/lane_cost.md``): 10 ps is within 0.11 % of 5 ps at tt, and 50 ps within 0.7 %
       of 10 ps at tt and ff_cold, trained margins included, so the bound stays.
       ``tests/test_kickback.py``, ``tests/test_budget.py``.
   * - 50
     - CI's cost records came from a loaded machine, so they did not tell whether two cores
       finish inside 120 minutes.
     - minor
     - One CI run on two cores (``taskset -c 0,1``) with nothing else running, and one of the
       same tree on all cores.
     - CI run of commit 55e2333 on two cores: 74.9 minutes and 8,832 CPU s (2.45 CPU-hours);
       the 8-core run of 0c7d74f, the same tree but for documents: 23.1 minutes and 9,410
       CPU s, with the same figures (``doc/lane_cost.md``, CI on two cores).
   * - 51
     - The per-phase figure compared the logic's rounded codes with shared steps chosen by an
       oracle that knew every slicer's transfer, which no count rule can match.
     - serious
     - The model bench compares like with like (``model/ovaleye/per_phase.py``): what
       per-phase training can buy is the bound less the best shared steps, both chosen knowing
       every transfer (``per_phase_can_buy_mv``), and what the logic gets is its margin less
       that at the shared steps that the same count rule finds on both phases' pooled counts
       (``per_phase_gain_mv``, row ``per_phase_gain``).
     - ``tests/test_per_phase.py`` (hand-worked margins and steps, either phase order, the
       memory band in the count, garbled inputs refused); row ``logic_margin_steps``;
       ``doc/per_phase_thresholds.md``.
   * - 52
     - One phase's decisions moved the other's outer thresholds by 13 to 18 mV at tt, while
       the kickback row read code 64 only, where the move is at most 0.5 mV.
     - serious
     - The slicers of a phase reset on the other phase's rising edge, and the rise of their
       tails puts a common-mode kick of about 15 mV on the CTLE outputs inside that decision.
       clkbuf gives its slicers a clock whose high time is stretched, so they reset after the
       other phase has decided, and keeps the plain clock for the demultiplexers and the
       divider (``doc/phase_coupling.md``).
     - Row ``kickback``, read by the model bench at code 64 and at both far codes, every
       slicer on a 0.5 mV ramp with the other phase clocked and held low, at most 2 mV at every
       corner; ``tests/test_kickback.py``.
   * - 53
     - A skew sweep of the model alone never reaches a failing case, because the phases'
       sub-eye centres differ by under 2 mV from 0 to 100 ps of skew.
     - serious
     - Later work, now that the coupling is mended: sweep the gain spread between the paths,
       the coupling and the kit's mismatch in the clocked decks as well as the model.
     - *Not covered yet* (``review_53_swept_mismatch`` in ``signoff/pending``).
   * - 54
     - Far-code flips were read to one 4.6 mV ramp step, so each gain was known to about
       1.4 %, more than the difference between the two sides' gains.
     - major
     - Each flip is read again on a ramp of about 0.5 mV a step that dwells only about the
       coarse flips (``benches/transfer.py``), and the memory band is read there too.
     - Model bench (``fine_step_mv``, ``memory_*_mv``); ``tests/test_inplace_transfer.py``.
   * - 55
     - The CPU plan with the long mode exceeded 3 CPU-hours on its own quiet base, and mixed
       loaded and quiet figures.
     - moderate
     - Every cost is stated from a quiet machine, and the offset bench is made cheaper before
       the long mode is added. Each step keeps its own transient from the operating point, and
       the zero code's binary search is replayed from tests at the codes that the thresholds
       at code 64 predict, 14 to 16 transients a sample in place of 18.
     - *Not met* (``offset_bench_half_cost`` in ``signoff/pending``): 44.7 against 56.5 CPU s a
       sample at tt, both pinned to a core of their own, with all 260 tt figures unchanged and
       ss_hot and ff_cold within one bisection step of the CI run of ce2da14, 21 % and not
       half. A closed-loop search in one transient moved the thresholds
       (``doc/design_failures.md``, Offset search cost). ``tests/test_offset_decks.py``.
