# Per-phase thresholds

Each phase trains its own three thresholds, so a difference between the two interleaved paths
is trained out instead of averaged. To show what that buys, the lane's six slicers carry fixed,
unequal offsets, and the same codes are tried with the two phases exchanged.

## Fixed slicer offsets

The offsets are set in the lane deck by shifting the threshold voltage (delvto) of one input
device of each slicer, so the schematic is untouched. The mid slicers, whose sub-eye is the
smallest, differ most between the phases. The model bench measures every offset in place
(`benches/blocks/slicer_offsets.sp`: CTLE, both rx_phase instances and clkdiv4, codes at 64,
a slow input ramp read at each slicer) with the same shifts, and the logic calibrates and
centres around them on the model.

| Slicer | Shift | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| p0 lo | xm1 +8 mV | +7.46 mV | +7.46 mV | +7.37 mV |
| p0 mid | xm1 +23 mV | +22.12 mV | +21.76 mV | +22.20 mV |
| p0 hi | xm2 +6 mV | -7.20 mV | -6.84 mV | -7.45 mV |
| p1 lo | xm2 +10 mV | -10.28 mV | -9.84 mV | -10.58 mV |
| p1 mid | xm2 +21 mV | -22.84 mV | -22.09 mV | -21.18 mV |
| p1 hi | xm1 +5 mV | +4.39 mV | +4.45 mV | +4.28 mV |

xm1 takes inp and xm2 takes inn, so a shift of xm1 gives a positive offset and a shift of xm2 a
negative one. Every offset lies inside the kit's 3-sigma of about 23 mV for the input pair.

## Trained codes

The logic's codes on the model, from `signoff sim signoff/ovaleye.toml model --corner CORNER`
(schematic block runs, final shifts). Each code equals the model's own count-rule centring.

| Corner | p0 lo | p0 mid | p0 hi | p1 lo | p1 mid | p1 hi | mid difference |
|---|---|---|---|---|---|---|---|
| tt | 19 | 58 | 109 | 24 | 70 | 106 | 12 steps |
| ss_hot | 17 | 58 | 110 | 21 | 69 | 108 | 11 steps |
| ff_cold | 22 | 59 | 105 | 27 | 69 | 102 | 10 steps |

Note that a positive offset moves a code down, because the slicer then needs a lower DAC
voltage to flip at the same input.

## Codes exchanged

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Smallest threshold margin with each phase's own codes | 66.4 mV | 68.4 mV | 70.6 mV | model (`model.eye_at_codes_mv`) |
| The same with the two phases' codes exchanged | -24.1 mV | -19.1 mV | -7.3 mV | model (`model.exchanged_eye_mv`) |
| Per-phase thresholds against one shared set | 43.7 mV | 47.2 mV | 39.5 mV | model (`model.per_phase_gain_mv`) |

A margin is twice the distance from a threshold to the nearer level's worst sample, so a
negative margin is a closed sub-eye at that threshold. With the codes exchanged, the mid
slicers sit about 44 mV from their own centres, more than half the 71 mV mid sub-eye.

LANE_EXCHANGED
