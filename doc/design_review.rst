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
       every corner, printing ``clock_delay_ps``. The timing margin scan (edges moved by
       60 ps either way) is *not covered yet*.
   * - 3
     - An open sub-eye counts exactly 96, 64 and 32 per PRBS7 period in one phase, not 3/4,
       1/2 and 1/4 of 127, and a 16-word window repeats one position.
     - major
     - Count over 127 words (1016 symbols) against 768, 512 and 256.
     - The model's centring in ``model/ovaleye/link.py`` and its tests. The logic bench case
       is *not covered yet* (no logic).
   * - 4
     - A compressing CTLE closes the outer sub-eyes on transistors where a linear model
       does not, so model and lane disagree and lo and hi are trained off centre.
     - serious
     - The model applies the CTLE's static level compression from a slow PAM4 staircase.
     - The model bench measures the staircase at every corner; bench ``ctle`` prints
       ``level_ratio`` at every corner and temperature. The per-sub-eye comparison of model
       and lane is *not covered yet*.
   * - 5
     - With 0.3 V of load drop the CTLE tails run out of headroom on a run of outer symbols
       at ss_hot.
     - serious
     - vcm 1.0 V, 0.2 V load drop, input pair near gm/Id of 12.
     - Bench ``ctle`` runs a +-400 mV PAM4 staircase at every corner and at -40, 27 and
       125 C, printing ``tail_min_v`` and ``level_ratio`` beside ``peaking_db``.
   * - 6
     - The model eye row had no margin once noise was subtracted.
     - serious
     - Noiseless PRBS7 eye on both sides of the agreement row; noise and jitter go to the
       peak-distortion and error-rate rows.
     - Row ``model_eye`` on the noiseless eye. The peak-distortion eye and error-rate
       estimate are *not covered yet*.
   * - 7
     - The logic's clock stops while rst is asserted, so a synchronous reset is never seen.
     - major
     - Asynchronous reset of the logic, released synchronously after rst falls.
     - *Not covered yet* (no logic).
   * - 8
     - Centring accepts a one-code band in a closed sub-eye.
     - minor
     - Widest run at the target, flagged under 4 codes.
     - The model's centring flags a narrow run (tests of ``link.py``). The logic bench case
       is *not covered yet*.
   * - 9
     - Large DAC steps are counted before they settle.
     - minor
     - Wait eight time constants after each code change.
     - *Not covered yet* (no logic; DAC settling bench not built).
   * - 10
     - One phase's slicer reset kicks the shared CTLE output while the other samples.
     - minor
     - Each slicer's threshold is measured in place with the other phase running.
     - *Not covered yet*.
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
     - *Not covered yet*: the offset bench is not built.
   * - R2
     - With no slicer mismatch in the lane, swapped or shared phase thresholds still pass,
       because 25 ps of skew moves a threshold by about one code.
     - major
     - The six lane slicers get fixed, unequal offsets that the model also takes, so the
       trained codes of the two phases differ by many steps.
     - *Not covered yet*: the lane's slicers have no offsets yet.
   * - R3
     - Under live PAM4 data the calibration gate leaves about 18 mV across the slicer
       inputs at ss_hot, so each stored zero is wrong by more than the 10 mV limit.
     - serious
     - Each zero is set midway between the codes where the count leaves all ones and reaches
       none, and the offset bench runs through the CTLE and its gate with live data.
     - *Not covered yet*: calibration and the offset bench are not built.
