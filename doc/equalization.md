# Front-end equalization

The front end is equalized by one source-degenerated CTLE stage behind a 0.3 m channel. The channel
loses 8.0 dB at the 1 GHz Nyquist frequency with the pads excluded, and the CTLE gives 7.8 dB of peaking
at 1 GHz at tt. The noiseless PRBS7 sub-eyes of both phases are then at least 0.72 UI wide and 96 mV high
at tt.

## Channel

Each side is a 50 ohm stripline of copper 25 um wide and 15 um thick in an FR-4 class laminate with
rough foil, with a 45 ohm open via stub of 20 ps at the far end. The pads (200 fF per side at each end)
are not part of the line.

| Value (per side) | Setting |
|---|---|
| Length | 300 mm |
| R0 | 46 ohm/m |
| Rs (skin, with roughness) | 7.27 mohm/m/sqrt(Hz) |
| L | 333.3 nH/m |
| C at 1 GHz | 133.3 pF/m |
| tan delta | 0.02 |

| Frequency | S21dd loss by the model equations | Ladder, by its ABCD matrices |
|---|---|---|
| DC | 1.12 dB | 1.12 dB |
| 0.1 GHz | 2.78 dB | 2.76 dB |
| 1 GHz | 8.00 dB | 8.06 dB |
| 2 GHz | 11.64 dB | 11.62 dB |
| 4 GHz | 17.58 dB | 17.52 dB |

The line is 2 ns long, and a lumped LC ladder would need a few hundred sections to follow it to 4 GHz.
Each of the 24 sections of spice/channel.spice therefore carries its outer L and C as a lossless T line,
followed by R0 and six skin cells in series and three dielectric branches in shunt. The T lines take
`rel=10`, because their default breakpoints add time steps (a channel pulse of 30 ns took 9,530 points
instead of 6,020). The ladder has 986 elements for both sides. It stays within 0.0072 of the model's
S21 up to 8 GHz, and its ngspice pulse is within 0.42 % of the peak of the model's FFT pulse
(tests/test_channel.py). To change the channel, edit model/ovaleye/channel.py, run
`python3 spice/gen_channel.py` and then `python3 -m pytest -q tests/test_channel.py`.

## CTLE sizes

| Device | Before | Now |
|---|---|---|
| Rs (R3, rppd, w 2 um) | l 2.6 um, about 370 ohm | l 2.0 um, about 295 ohm |
| Cs (C1, cap_cmim) | 34 um by 34 um, about 1.7 pF | 40 um by 40 um, about 2.4 pF |
| Loads (R1, R2) | w 4 um, l 2.3 um | unchanged |
| Tails (M2, M3) | 62 reference units | unchanged |

Rs carries no DC current, so the loads and tails keep the working point as before (output common mode
near 1.0 V, about 3 mW).

## What limits the sub-eye width

The study multiplies the model's S21 (transmitter pad, line and stub) by the receiver's own response.
That response comes from an AC run (schematic) of pad_esd, rx_term and the CTLE loaded by six slicers at
each corner, and the receiver's input impedance loads the line. A 500 ps symbol with 60 ps edges from
50 ohm per side then gives the pulse response. The eye is the noiseless PRBS7 eye of link.py at
link.best_instant, with phase 1 sampling 25 ps later. The scripts are in /tmp/ovaleye/equalization
(rxac.py for the AC runs, study.py for the pulse and eye, sweep.py for the CTLE sweeps).

The 30 mm line that stood before (R0 240 ohm/m, Rs 0.155 ohm/m/sqrt(Hz)) behaved as an RC line, with a
skin term about 20 times too large for its DC resistance. It lost 4.0 dB at 100 MHz, and its pulse kept
a positive tail of 1.4 mV at the third cursor and 0.7 mV at the eighth, which the CTLE's zero near
250 MHz could not reach. The CTLE over-peaked at the same time, so that the pulse sampled at its peak
had h0 = 73 mV and h1 = -18.5 mV. Both limits acted together. The best instant by height moves early to
where h1 is near zero, and from there one sub-eye shuts again 60 to 120 ps later.

The table gives the smallest sub-eye of both phases at tt, all from the model (sweep.py, CTLE AC of the
schematic).

| Channel | Rs length, Cs side (peaking at 1 GHz) | Smallest height | Smallest width | Residual ISI |
|---|---|---|---|---|
| 30 mm RC line | 2.6 um, 34 um (8.3 dB) | 54.5 mV | 0.12 UI | 41 % |
| 0.3 m stripline | 2.6 um, 34 um (8.3 dB) | 78.1 mV | 0.22 UI | 21 % |
| 0.3 m stripline | 2.6 um, 30 um (7.4 dB) | 86.8 mV | 0.78 UI | 20 % |
| 0.3 m stripline | 2.6 um, 33 um (8.1 dB) | 80.9 mV | 0.24 UI | 21 % |
| 0.3 m stripline | 2.2 um, 38 um (8.0 dB) | 90.1 mV | 0.74 UI | 21 % |
| 0.3 m stripline | 2.0 um, 37 um (7.4 dB) | 102.4 mV | 0.74 UI | 19 % |
| 0.3 m stripline | 2.0 um, 40 um (7.8 dB) | 98.3 mV | 0.72 UI | 20 % |
| 0.3 m stripline | 2.0 um, 43 um (8.1 dB) | 90.5 mV | 0.69 UI | 21 % |
| 0.3 m stripline | 1.8 um, 48 um (8.0 dB) | 93.1 mV | 0.65 UI | 22 % |

The plausible line removes most of the slow tail, but it is not enough alone. With the old Rs, the width
falls from about 0.77 UI to about 0.24 UI once the peaking at tt passes about 8.1 dB, because the
undershoot of the over-peaked pulse shuts one sub-eye about 100 ps after the instant. A lower Rs moves
that edge out, and it raises the DC gain, so the sub-eyes are higher. Below about 7.5 dB at tt the
peaking at ff_cold and 125 C would fall under 6.5 dB, and above it h2 grows with Cs. Rs of 2.0 um with
Cs of 40 um is the chosen point between the two.

## Results

CTLE bench (`signoff sim signoff/ovaleye.toml ctle`, schematic), final sizes. Each corner runs at
-40, 27 and 125 C.

| Corner | Peaking at 1 GHz | DC gain | Smallest tail voltage | Level ratio | Power at 27 C |
|---|---|---|---|---|---|
| tt | 7.40 to 7.94 dB | -3.67 to -2.80 dB | 0.283 V | 0.984 to 0.988 | 3.03 mW |
| ss_hot | 8.02 to 8.66 dB | -3.34 to -2.45 dB | 0.234 V | 0.984 to 0.988 | 2.77 mW |
| ff_cold | 6.78 to 7.26 dB | -3.89 to -3.02 dB | 0.335 V | 0.983 to 0.988 | 3.29 mW |

The lowest peaking is 6.78 dB at ff_cold and 125 C. The input bench (`signoff sim signoff/ovaleye.toml
input --corner tt`, schematic) gives 24.0 to 24.3 dB of return loss.

Pulse response at the best instant of phase 0. The schematic rows come from a transient of the channel
ladder, pads, termination and CTLE with six slicers (the front_end deck of benches/lane.py, run by hand
in /tmp/ovaleye/equalization/tran_CORNER). The model rows use the model's S21 with the schematic AC of
the receiver.

| Corner | Source | h-1 | h0 | h1 | h2 | h3 to h8 | Residual ISI |
|---|---|---|---|---|---|---|---|
| tt | schematic | 0.0 mV | 76.7 mV | 1.5 mV | -7.0 mV | -0.3, 0.8, 0.7, 0.5, 0.4, 0.3 mV | 19 % |
| tt | model | 0.0 mV | 76.7 mV | 1.4 mV | -6.6 mV | -0.5, 0.6, 0.6, 0.5, 0.4, 0.4 mV | 20 % |
| ss_hot | schematic | 0.0 mV | 82.8 mV | 0.7 mV | -9.2 mV | -1.7, 0.3, 0.5, 0.4, 0.3, 0.3 mV | 20 % |
| ff_cold | schematic | 0.0 mV | 70.2 mV | 1.6 mV | -4.2 mV | 0.7, 1.0, 0.8, 0.5, 0.4, 0.3 mV | 18 % |

Noiseless PRBS7 sub-eyes from the schematic transient, with the CTLE's measured static levels applied.

| Corner | Phase | Heights lo, mid, hi | Widths lo, mid, hi |
|---|---|---|---|
| tt | 0 | 95.1, 96.4, 95.5 mV | 0.74, 0.77, 0.74 UI |
| tt | 1 | 96.1, 96.2, 95.5 mV | 0.72, 0.77, 0.72 UI |
| ss_hot | 0 | 90.9, 96.7, 99.4 mV | 0.69, 0.72, 0.71 UI |
| ss_hot | 1 | 89.5, 90.5, 90.9 mV | 0.67, 0.72, 0.69 UI |
| ff_cold | 0 | 98.6, 100.3, 99.4 mV | 0.76, 0.80, 0.77 UI |
| ff_cold | 1 | 101.3, 98.4, 100.3 mV | 0.76, 0.80, 0.75 UI |

The model gives at tt the same smallest width (0.72 UI) and a smallest height of 98.3 mV. The residual
ISI is at the voltage budget's 20 % or below, and h2 holds most of it. h-1 and h1 stay under 3 % of the cursor.

These heights come from a pulse response of one small symbol, before the model fitted its
pulse to a PRBS7 run at full swing. At full swing, and with the six slicers' real load on the
CTLE output, the transistor lane reads a smallest sub-eye of 70.0 mV and 0.69 UI at tt (see the
results in the README).
