# Front-end equalization

The front end is equalized by one source-degenerated CTLE stage behind a 0.3 m channel. The channel
loses 8.0 dB at the 1 GHz Nyquist frequency with the pads excluded (model), and the CTLE gives 7.76 dB
of peaking at 1 GHz at tt and 27 C (schematic, CTLE bench). The transistor lane at tt then reads a
smallest sub-eye of 70.0 mV at the slicer input, 0.69 UI wide at its trained threshold (schematic lane,
from the whole `signoff run signoff/ovaleye.toml` whose results the README lists).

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
| Rs (R3, rppd, w 2 um) | l 2.0 um, about 295 ohm |
| Cs (C1, cap_cmim) | 40 um by 40 um, about 2.4 pF |
| Loads (R1, R2, rppd) | w 4 um, l 2.3 um |
| Tails (M2, M3) | 62 reference units |

Rs carries no DC current, so Rs and Cs set the zero and the peaking without moving the working point
(output common mode 0.99 V and 3.03 mW at tt and 27 C). The project holds no sweep of Rs and Cs, so the
sizes are judged by the CTLE bench and the lane alone.

## Results

CTLE bench (`signoff sim signoff/ovaleye.toml ctle --corner CORNER`, schematic). Each corner runs at
-40, 27 and 125 C.

| Corner | Peaking at 1 GHz | DC gain | Smallest tail voltage | Level ratio | Power at 27 C |
|---|---|---|---|---|---|
| tt | 7.40 to 7.94 dB | -3.67 to -2.80 dB | 0.283 V | 0.984 to 0.988 | 3.03 mW |
| ss_hot | 8.02 to 8.66 dB | -3.34 to -2.45 dB | 0.234 V | 0.984 to 0.988 | 2.77 mW |
| ff_cold | 6.78 to 7.26 dB | -3.89 to -3.02 dB | 0.335 V | 0.983 to 0.988 | 3.29 mW |

The lowest peaking is 6.78 dB at ff_cold and 125 C. The input bench (`signoff sim signoff/ovaleye.toml
input --corner tt`, schematic) gives 24.0 to 24.3 dB of return loss.

The model, fed by the schematic block runs, gives a smallest noiseless PRBS7 sub-eye of 71.0 mV at tt,
against the transistor lane's 70.0 mV in the same whole sign-off run. The README lists both at every
corner.
