# Front-end equalization

The front end is equalized by one source-degenerated CTLE stage behind a 0.3 m channel. The channel
loses 8.0 dB at the 1 GHz Nyquist frequency with the pads excluded (model). The CTLE's peaking at
1 GHz (row `ctle_peaking`) and the transistor lane's smallest sub-eye at the slicer input and its
width at the trained threshold (rows `eye_height` and `eye_width`) are in the results tables of the
README.

## Channel

Each side is a 50 ohm stripline of copper 25 um wide and 15 um thick in an FR-4 class laminate with
rough foil, with a 45 ohm open via stub of 20 ps at the far end. The pads (200 fF per side at each end)
are not part of the line. The values are set in model/ovaleye/channel.py.

| Value (per side) | Setting |
|---|---|
| Length | 300 mm |
| R0 | 46 ohm/m |
| Rs (skin, with roughness) | 7.27 mohm/m/sqrt(Hz) |
| L | 333.3 nH/m |
| C at 1 GHz | 133.3 pF/m |
| tan delta | 0.02 |

`python3 spice/gen_channel.py` writes the loss below into the header of spice/channel.spice. At DC the
model loses 1.12 dB, the 13.8 ohm of series resistance a side (`python3 -m pytest -q -s
tests/test_channel.py`).

| Frequency | S21dd loss by the model equations | Ladder, by its ABCD matrices |
|---|---|---|
| 0.1 GHz | 2.78 dB | 2.76 dB |
| 1 GHz | 8.00 dB | 8.06 dB |
| 2 GHz | 11.64 dB | 11.62 dB |

Each of the 24 sections of spice/channel.spice carries its outer L and C as a lossless T line, so the
ladder keeps the line's delay exactly, followed by R0 and six skin cells in series and three dielectric
branches in shunt. The T lines take `rel=10`, because their default breakpoints add time steps to every
run. The ladder has 986 elements for both sides. tests/test_channel.py finds it within 0.0072 of the
model's S21 up to 8 GHz, and its ngspice pulse within 0.42 % of the peak of the model's FFT pulse. To
change the channel, edit model/ovaleye/channel.py, run `python3 spice/gen_channel.py` and then
`python3 -m pytest -q tests/test_channel.py`.

## CTLE sizes

| Device | Size |
|---|---|
| Rs (R3, rppd) | w 4 um, l 8.54 um |
| Cs (C1, cap_cmim) | two units of 20 um by 20 um, about 1.23 pF |
| Loads (R1, R2, rppd) | w 4 um, l 4.6 um |
| Input pair (M4, M5) | 50 um a side, l 0.13 um |
| Tails (M2, M3) | 62 fingers of 4 um by 1 um, each at half a reference finger's current (reference M1 of two fingers at 20 uA) |

Rs carries no DC current, so Rs and Cs set the zero and the peaking without moving the working point
(output common mode 0.997 V at tt and 27 C, and the CTLE's power in the lane is in the datasheet).
Against the first drawing the impedance is doubled at half the current: the loads and Rs are twice
as long, Cs is half, so the zero stays near 225 MHz, and the pair is half as wide at the same
current density. The
project holds no sweep of Rs and Cs, so the sizes are judged by the CTLE bench and the lane alone.

## Results

The CTLE bench (`signoff sim signoff/ovaleye.toml ctle --corner CORNER`) runs each corner at -40, 27
and 125 C on the extracted layout. Its peaking is the row `ctle_peaking` of the results tables, and
the datasheet tables its lowest tail voltage at every point. Its other figures, from
`signoff sim signoff/ovaleye.toml ctle --corner CORNER` on commit 59038a0 (extracted layout):

| Corner | DC gain | Level ratio |
|---|---|---|
| tt | -3.77 to -2.89 dB | 0.983 to 0.988 |
| ss_hot | -3.45 to -2.56 dB | 0.983 to 0.988 |
| ff_cold | -3.97 to -3.10 dB | 0.982 to 0.988 |

The input bench (`signoff sim signoff/ovaleye.toml input --corner CORNER`) gives the row
`return_loss`. The model, fed by its own block runs, gives the smallest noiseless PRBS7 sub-eye of
the row `model_eye`, which the row `model_agreement` compares with the transistor lane's.
