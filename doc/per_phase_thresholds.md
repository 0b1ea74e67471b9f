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
| p0 mid | xm1 +27 mV | +26.31 mV | +25.84 mV | +26.43 mV |
| p0 hi | xm2 +6 mV | -7.20 mV | -6.84 mV | -7.45 mV |
| p1 lo | xm2 +10 mV | -10.27 mV | -9.84 mV | -10.57 mV |
| p1 mid | xm2 +24 mV | -24.94 mV | -24.13 mV | -23.30 mV |
| p1 hi | xm1 +5 mV | +4.39 mV | +4.45 mV | +4.28 mV |

xm1 takes inp and xm2 takes inn, so a shift of xm1 gives a positive offset and a shift of xm2 a
negative one. The mid offsets of about +26 and -24 mV lie a little beyond the kit's 3-sigma of
about 23 mV for the input pair. They are that large because at ss_hot a code moves a slicer's
flip input by 4.77 mV, not the DAC's 3.99 mV (the slicer gain in the datasheet), and the two
mid codes must still differ by 10 steps there.

## Trained codes

The logic's codes on the model, from `signoff sim signoff/ovaleye.toml model --corner CORNER`
(schematic block runs). Each code equals the model's own count-rule centring, and the lane
benches at the same corners trained the same codes.

| Corner | p0 lo | p0 mid | p0 hi | p1 lo | p1 mid | p1 hi | mid difference |
|---|---|---|---|---|---|---|---|
| tt | 23 | 58 | 105 | 27 | 70 | 102 | 12 steps |
| ss_hot | 25 | 58 | 103 | 28 | 68 | 100 | 10 steps |
| ff_cold | 24 | 58 | 104 | 28 | 70 | 101 | 12 steps |

Note that a positive offset moves a code down, because the slicer then needs a lower DAC
voltage to flip at the same input.

## Codes exchanged

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Smallest threshold margin with each phase's own codes | 70.1 mV | 62.6 mV | 76.5 mV | model (`model.eye_at_codes_mv`) |
| The same with the two phases' codes exchanged | -33.0 mV | -32.5 mV | -21.7 mV | model (`model.exchanged_eye_mv`) |
| Per-phase thresholds against one shared set | 51.5 mV | 46.8 mV | 49.6 mV | model (`model.per_phase_gain_mv`) |

A margin is twice the distance from a threshold to the nearer level's worst sample, so a
negative margin is a closed sub-eye at that threshold. With the codes exchanged, the mid
slicers sit about 50 mV from their own centres, more than half the 71 mV mid sub-eye.

The transistor lane at tt was run both ways on the schematics, with the codes that the logic
found on the model. With each phase's own codes it carried 264 symbols with no error (`signoff
sim signoff/ovaleye.toml lane --corner tt`). With the two phases' codes exchanged (`make
lane-exchanged`) it made 8 symbol errors in 264, with the eye at the slicer input unchanged
(70.0 mV) and its energy unchanged (1.20 pJ/bit).

