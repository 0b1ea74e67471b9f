# Temperature ends

The locked corners run ss only at 125 C and ff only at -40 C. The CTLE's tail is lowest at ss
and -40 C, its peaking lowest at ff and 125 C, and the DAC's step leaves its planned range where
the rppd corner and the temperature add rather than cancel, so `make temperature-ends` runs the
model bench and the lane bench at the other end of each: ss at 1.14 V and -40 C, and ff at 1.26 V
and 125 C, both with the locked corner's res, cap and hbt models. The rows below are judged by
`signoff sim` against the specification's limits as at any corner; these runs are not part of
the sign-off. The runs below are of commit 17cad87, with the DAC decks on the lane's bias and each
slicer's threshold measured in place.

<!-- results temperature-ends begin -->

Written by `python3 doc/temperature_ends.py build/temperature-ends` from the runs below, transistors with the extracted CTLE.

### Model at ss, 1.14 V, wcs, -40 C

`signoff sim signoff/ovaleye.toml model --corner ss_hot --at temp=-40`

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| time-out flags raised when the control logic trains around the model | at most 0 | 0 |  | met on the schematic |
| smallest sub-eye of the noiseless PRBS7 eye at the trained thresholds and sampling instants, model estimate | at least 30 | 60.359 | mV | met on the schematic |
| smallest sub-eye by worst-case peak distortion, model estimate with its stated noise and jitter | at least 15 | 6.823 | mV | missed on the schematic (stretch) |
| log10 of the symbol error rate at the trained thresholds, model estimate with its stated noise and jitter, reported only | no limit | -471.18 |  | measured on the schematic (stretch) |
| smallest sub-eye with per-phase thresholds less that with one shared set, model, reported only | no limit | -3.446 | mV | measured on the schematic (stretch) |

| Figure | Value |
|---|---|
| timeouts | 0 |
| trained | 1 |
| training_cycles | 144386 |
| eye_height_mv | 60.359 |
| per_phase_gain_mv | -3.446 |
| pda_eye_height_mv | 6.823 |
| log10_ser | -471.18 |
| dac_step_mv | 4.4502 |
| slicer_far_code | 26 |
| p0_lo_margin_mv | 68.909 |
| p0_mid_margin_mv | 60.698 |
| p0_hi_margin_mv | 73.429 |
| p1_lo_margin_mv | 63.517 |
| p1_mid_margin_mv | 54.861 |
| p1_hi_margin_mv | 70.714 |
| p0_lo_code | 14 |
| p0_mid_code | 57 |
| p0_hi_code | 112 |
| p1_lo_code | 18 |
| p1_mid_code | 68 |
| p1_hi_code | 109 |

### Lane at ss, 1.14 V, wcs, -40 C

`signoff sim signoff/ovaleye.toml lane --corner ss_hot --at temp=-40`

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane at the typical corner | at most 0 | 0 |  | met on the schematic |
| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 0 |  | met on the schematic |
| symbols compared with those sent in one transistor lane run (two PRBS7 periods, each pattern position once in each phase) | at least 254 | 264 |  | met on the schematic |
| smallest of the three sub-eyes at the slicer input, worst phase, differential, transistor lane | at least 30 | 56.9 | mV | met on the schematic |
| width of that sub-eye at its trained threshold, transistor lane | at least 0.3 | 0.6571 | UI | met on the schematic |
| receiver energy per bit, clock buffers and bias included, transistor lane | at most 5 | 1.087 | pJ | met on the schematic |
| receiver energy per bit, stretch, transistor lane | at most 3 | 1.087 | pJ | met on the schematic (stretch) |
| model against transistor lane on the smallest sub-eye height, \|model - lane\| / lane | at most 20 | 6.08 | % | met on the schematic |
| smallest of the six slicers' margins in the transistor lane with the extracted CTLE, each twice the distance from the slicer's threshold at its trained code to the nearer worst sample of its own phase at its sampling instant; the threshold is read in place with the lane's slicer shifts and the other phase clocked, on a ramp of the CTLE input at the slicer pins, and is negative outside the sub-eye | at least 30 | 36.592 | mV | met on the schematic |

| Figure | Value |
|---|---|
| p0_lo_threshold_mv | -209.606 |
| p0_lo_trained_margin_mv | 56.761 |
| p0_mid_threshold_mv | -4.096 |
| p0_mid_trained_margin_mv | 54.197 |
| p0_hi_threshold_mv | 206.080 |
| p0_hi_trained_margin_mv | 53.257 |
| p1_lo_threshold_mv | -208.396 |
| p1_lo_trained_margin_mv | 53.790 |
| p1_mid_threshold_mv | -5.170 |
| p1_mid_trained_margin_mv | 52.034 |
| p1_hi_threshold_mv | 198.512 |
| p1_hi_trained_margin_mv | 36.592 |
| p0_lo_code | 14 |
| p0_mid_code | 57 |
| p0_hi_code | 112 |
| p1_lo_code | 18 |
| p1_mid_code | 68 |
| p1_hi_code | 109 |
| timeouts | 0 |
| errors | 0 |
| symbols | 264 |
| word_offset | 11 |
| eye_height_mv | 56.900 |
| eye_width_ui | 0.6571 |
| trained_margin_mv | 36.592 |
| power_total_mw | 4.3478 |
| energy_pj_per_bit | 1.0870 |

### Model at ff, 1.26 V, bcs, 125 C

`signoff sim signoff/ovaleye.toml model --corner ff_cold --at temp=125`

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| time-out flags raised when the control logic trains around the model | at most 0 | 0 |  | met on the schematic |
| smallest sub-eye of the noiseless PRBS7 eye at the trained thresholds and sampling instants, model estimate | at least 30 | 76.036 | mV | met on the schematic |
| smallest sub-eye by worst-case peak distortion, model estimate with its stated noise and jitter | at least 15 | 31.564 | mV | met on the schematic (stretch) |
| log10 of the symbol error rate at the trained thresholds, model estimate with its stated noise and jitter, reported only | no limit | -221.05 |  | measured on the schematic (stretch) |
| smallest sub-eye with per-phase thresholds less that with one shared set, model, reported only | no limit | -2.392 | mV | measured on the schematic (stretch) |

| Figure | Value |
|---|---|
| timeouts | 0 |
| trained | 1 |
| training_cycles | 143234 |
| eye_height_mv | 76.036 |
| per_phase_gain_mv | -2.392 |
| pda_eye_height_mv | 31.564 |
| log10_ser | -221.05 |
| dac_step_mv | 3.0858 |
| slicer_far_code | 9 |
| p0_lo_margin_mv | 78.838 |
| p0_mid_margin_mv | 71.729 |
| p0_hi_margin_mv | 79.502 |
| p1_lo_margin_mv | 78.220 |
| p1_mid_margin_mv | 69.765 |
| p1_hi_margin_mv | 79.413 |
| p0_lo_code | 27 |
| p0_mid_code | 57 |
| p0_hi_code | 101 |
| p1_lo_code | 31 |
| p1_mid_code | 70 |
| p1_hi_code | 99 |

### Lane at ff, 1.26 V, bcs, 125 C

`signoff sim signoff/ovaleye.toml lane --corner ff_cold --at temp=125`

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane at the typical corner | at most 0 | 0 |  | met on the schematic |
| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 0 |  | met on the schematic |
| symbols compared with those sent in one transistor lane run (two PRBS7 periods, each pattern position once in each phase) | at least 254 | 264 |  | met on the schematic |
| smallest of the three sub-eyes at the slicer input, worst phase, differential, transistor lane | at least 30 | 76.378 | mV | met on the schematic |
| width of that sub-eye at its trained threshold, transistor lane | at least 0.3 | 0.7529 | UI | met on the schematic |
| receiver energy per bit, clock buffers and bias included, transistor lane | at most 5 | 1.3268 | pJ | met on the schematic |
| receiver energy per bit, stretch, transistor lane | at most 3 | 1.3268 | pJ | met on the schematic (stretch) |
| model against transistor lane on the smallest sub-eye height, \|model - lane\| / lane | at most 20 | 0.45 | % | met on the schematic |
| smallest of the six slicers' margins in the transistor lane with the extracted CTLE, each twice the distance from the slicer's threshold at its trained code to the nearer worst sample of its own phase at its sampling instant; the threshold is read in place with the lane's slicer shifts and the other phase clocked, on a ramp of the CTLE input at the slicer pins, and is negative outside the sub-eye | at least 30 | 68.025 | mV | met on the schematic |

| Figure | Value |
|---|---|
| p0_lo_threshold_mv | -138.786 |
| p0_lo_trained_margin_mv | 68.485 |
| p0_mid_threshold_mv | -2.206 |
| p0_mid_trained_margin_mv | 68.025 |
| p0_hi_threshold_mv | 139.955 |
| p0_hi_trained_margin_mv | 68.590 |
| p1_lo_threshold_mv | -134.135 |
| p1_lo_trained_margin_mv | 75.980 |
| p1_mid_threshold_mv | -1.195 |
| p1_mid_trained_margin_mv | 70.323 |
| p1_hi_threshold_mv | 133.545 |
| p1_hi_trained_margin_mv | 72.908 |
| p0_lo_code | 27 |
| p0_mid_code | 57 |
| p0_hi_code | 101 |
| p1_lo_code | 31 |
| p1_mid_code | 70 |
| p1_hi_code | 99 |
| timeouts | 0 |
| errors | 0 |
| symbols | 264 |
| word_offset | 11 |
| eye_height_mv | 76.378 |
| eye_width_ui | 0.7529 |
| trained_margin_mv | 68.025 |
| power_total_mw | 5.3072 |
| energy_pj_per_bit | 1.3268 |

<!-- results temperature-ends end -->

## What the runs show

Both lanes carry the 264 compared symbols without error, the logic trains without a time-out,
and every row that the lane and model benches print is met at both ends, except the stretch row
on the peak-distortion eye at ss and -40 C. The smallest trained margin is 36.6 mV (p1 hi at ss
and -40 C), the lowest of any lane run so far, against the 30 mV row. It is p1 hi's threshold,
7.6 mV below p0 hi's, that takes it there: the logic trains every slicer on the model's mean
slicer gain (`slicer_gain_spread` in `signoff/pending`), and the outer slicers carry the largest
gain error.

The peak-distortion eye with noise and jitter reads 6.8 mV at ss and -40 C against its 15 mV
stretch goal. The gain of the CTLE at 1 GHz is highest there (5.4 dB in the budget, `budget_ctle_gain_db`,
against 4.1 dB at ss_hot in the CI run of commit becbac1), and the post-cursors it leaves close the worst-case
sub-eye more than anywhere else (h1 by 82.9 mV and h2 by 44.1 mV in the model's budget). The
noiseless PRBS7 eyes of the model (60.4 mV) and the lane (56.9 mV) are wide open, because a
PRBS7 period never lines up every cursor at its worst. The DAC's step is 4.45 mV a code at ss and
-40 C and 3.09 mV at ff and 125 C, the second below the plan's 3.6 mV as at the crossed corners
(`crossed_dac_step`), and the DAC still reaches every trained code.
