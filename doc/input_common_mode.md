# Input common mode

The input is DC-coupled. rx_term ties each pad to the vcm pin through its own rppd of about
50 ohm, and a 40 by 40 um MIM capacitor decouples vcm to vss on chip. The pads drive the gates
of the CTLE's input pair directly, so the pad common mode is the CTLE's input common mode.

## What sets it

The transmitter and the vcm pin set the pad common mode together. A transmitter with an
open-circuit common mode Vtx behind Rs per side, into the termination Rt per side, gives

    Vpad = (Vtx Rt + vcm Rs) / (Rs + Rt)

which is the mean of Vtx and vcm for a 50 ohm driver, and a DC current (Vtx - vcm) / (Rs + Rt)
flows in each side into the vcm pin. Because rppd and the driver's resistance need not track,
the weighting moves with the resistor corners whenever Vtx differs from vcm. When you drive vcm
to the transmitter's common mode, no current flows and the pads sit at that voltage whatever
the resistances. Every bench does this. The lane's transmitter, the ctle bench's sources and
the input bench's port all sit at vcm, so each bench sets the pad common mode with one
parameter.

## Range

The pad common mode must lie within 0.92 to 1.03 V. The range holds at ss_hot and ff_cold, each
at -40, 27 and 125 C, with the rows ctle_peaking and return_loss met and every device of the
input pair and the tails saturated on the +-400 mV staircase. The ends were not run at tt.

The range is narrow, 110 mV, and both ends are set at ss_hot and 125 C, where the slow devices
need the most vdsat and the loads drop the most.

| End | Limited by | Margin at the end | Margin 10 mV beyond |
|---|---|---|---|
| 1.03 V | the input device on the +400 mV level, whose gate is at vcm + 0.2 V and whose drain is at the output's low level (output common mode 0.912 V) | 6.7 mV | about -2 mV at 1.04 V, interpolated from the sweep below |
| 0.92 V | the tail on the -400 mV level, where its drain follows the low gate at vcm - 0.2 V less one vgs, against a vdsat of about 0.24 V | 6.9 mV | -0.9 mV at 0.91 V, from the failed run below |

Both margins move by 0.8 to 0.9 mV for every mV of common mode, so the host's vcm, its error
included, must stay within the range. Nominal 1.0 V is 80 mV above the bottom and 30 mV below
the top, and 0.975 V would centre it. Peaking and return loss limit nothing. Over 0.85 to 1.15 V
peaking moves by at most 0.34 dB and return loss by at most 0.15 dB, and both stay far above
their rows.

## Margins

A device's margin is its vds less its vdsat, as the kit's PSP model gives it (the vsat operating
point). The ctle deck writes it for both input devices and both tails when its parameter
headroom is 1, and the post script prints four figures from it.

| Figure | Meaning |
|---|---|
| pair_margin_settled_v | least margin of the two input devices on the four settled levels of the staircase |
| pair_margin_min_v | least margin of the two input devices at any point of the staircase |
| tail_margin_settled_v | least margin of the two tails on the four settled levels |
| tail_margin_min_v | least margin of the two tails at any point |

The range is judged on pair_margin_settled_v and tail_margin_min_v. The tails dip only 3 to
6 mV below their settled level at the edges, so they are held at every point. The input pair is
held on its settled levels because the staircase's 60 ps steps reach the pads unfiltered and
the CTLE's peaking overshoots its drains. After the step from +400 to -400 mV, at 1.0 V and
ss_hot 125 C, the device driven by inn stays out of saturation for 1.0 ns, by up to 109 mV, and
pair_margin_min_v is negative at nominal common mode at ss_hot at every temperature. A signal
that comes through the 8 dB channel has no such edge, so its outer levels are bounded by the
settled ones. The pair's margin in the lane at the ends of the range is not measured.

The probes name the devices of the merged extraction (`make layout`), so set headroom only with
signoff/ovaleye.toml. Under any other netlist the run fails rather than printing a margin.

## Running it

`make input-common-mode` runs the ctle bench (headroom 1) and the input bench at both ends, at
ss_hot and ff_cold and at each temperature of their rows, into build/input-common-mode. signoff
sim fails the target when a row is missed, and `make input-common-mode-check` then prints the
figures and fails when any of the 24 judged margins is missing, unreadable or below 0. The whole
target took 124 CPU s. Give the ends with `make input-common-mode VCM_LOW=... VCM_HIGH=...`.

## Results

From one run of `make input-common-mode` with VCM_LOW=0.92 and VCM_HIGH=1.03, the CTLE
extracted and the other blocks schematic. Margins are in mV.

| Corner | Temperature | vcm | Pair, settled | Pair, any point | Tail, settled | Tail, any point | Peaking | Return loss |
|---|---|---|---|---|---|---|---|---|
| ss_hot | -40 C | 0.92 V | 209.4 | 16.9 | 24.2 | 19.5 | 8.52 dB | 20.62 dB |
| ss_hot | -40 C | 1.03 V | 101.7 | -77.6 | 114.5 | 110.5 | 8.64 dB | 20.56 dB |
| ss_hot | 27 C | 0.92 V | 171.4 | -9.2 | 19.4 | 15.3 | 8.33 dB | 20.71 dB |
| ss_hot | 27 C | 1.03 V | 66.5 | -96.1 | 109.3 | 105.8 | 8.44 dB | 20.66 dB |
| ss_hot | 125 C | 0.92 V | 107.1 | -51.6 | 9.9 | 6.9 | 7.94 dB | 20.69 dB |
| ss_hot | 125 C | 1.03 V | 6.7 | -128.1 | 98.4 | 95.9 | 8.03 dB | 20.65 dB |
| ff_cold | -40 C | 0.92 V | 255.7 | 88.1 | 125.7 | 120.0 | 7.16 dB | 24.19 dB |
| ff_cold | -40 C | 1.03 V | 150.3 | -13.8 | 216.7 | 211.7 | 7.25 dB | 24.14 dB |
| ff_cold | 27 C | 0.92 V | 214.3 | 57.6 | 125.5 | 120.7 | 7.03 dB | 24.32 dB |
| ff_cold | 27 C | 1.03 V | 111.5 | -39.3 | 216.5 | 212.2 | 7.10 dB | 24.28 dB |
| ff_cold | 125 C | 0.92 V | 147.7 | 11.1 | 120.2 | 116.6 | 6.76 dB | 24.60 dB |
| ff_cold | 125 C | 1.03 V | 48.7 | -78.4 | 210.3 | 207.3 | 6.81 dB | 24.55 dB |

The run with the bottom at 0.91 V failed its check. At ss_hot and 125 C the tail's settled
margin was 2.0 mV but its least was -0.9 mV, and every other figure of that run was met.

The sweep behind the sensitivities ran vcm from 0.85 to 1.15 V in 50 mV steps at the same
corners and temperatures (`signoff sim signoff/ovaleye.toml ctle --corner ss_hot --at
vcm=0.85,0.9,0.95,1.0,1.05,1.1,1.15 --at headroom=1`, likewise for ff_cold and for the input
bench). Its 1.0 V points repeat every figure of the CI run of commit becbac1 exactly, and add
the margins.
