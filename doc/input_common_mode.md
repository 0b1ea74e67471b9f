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

The pad common mode must lie within 0.875 to 1.03 V. The range holds at ss_hot and ff_cold, each
at -40, 27 and 125 C, with the rows ctle_peaking and return_loss met, every device of the input
pair and the tails saturated on the +-400 mV staircase, and both held at every point of a PRBS7
waveform received through the channel. The ends were not run at tt.

Both ends are set at ss_hot and 125 C, where the slow devices need the most vdsat and the loads
drop the most.

| End | Limited by | Margin at the end | Margin 10 mV beyond |
|---|---|---|---|
| 1.03 V | the input device on the +400 mV level, whose gate is at vcm + 0.2 V and whose drain is at the output's low level | 5.3 mV | -3.7 mV at 1.04 V |
| 0.875 V | the tail on the -400 mV level, where its drain follows the low gate at vcm - 0.2 V less one vgs | 14.4 mV | 6.5 mV at 0.865 V |

Both margins move by 0.8 to 0.9 mV for every mV of common mode, so the host's vcm, its error
included, must stay within the range. The tail would reach 0 near 0.857 V by extrapolation, but
nothing below 0.865 V was run, and the bottom end is kept at 0.875 V. Nominal 1.0 V is 125 mV
above the bottom and 30 mV below the top, and 0.95 V would centre it. Peaking and return loss
limit nothing: at the ends the least peaking is 6.64 dB (ff_cold, 125 C, 0.875 V) against the
6 dB of ctle_peaking, and the least return loss is 21.90 dB against 10 dB.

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

The staircase is judged on pair_margin_settled_v and tail_margin_min_v. The tails dip only 2 to
4 mV below their settled level at the edges, so they are held at every point. The input pair is
held on its settled levels because the staircase's 60 ps steps reach the pads unfiltered and
the CTLE's peaking overshoots its drains. After the step from +400 to -400 mV at 1.03 V and
ss_hot 125 C, the device driven by inn stays out of saturation for 1.7 ns, by up to 139 mV, and
pair_margin_min_v is negative at 1.03 V at every corner and temperature.

The probes name the devices of the merged extraction (`make layout`), so set headroom only with
signoff/ovaleye.toml. Under any other netlist the run fails rather than printing a margin.

## Received edges

A waveform that comes through the channel has no such edge. The received-edge run measures the
same four margins on the model bench's front-end run: PRBS7 PAM4 at full amplitude from the
lane's transmitter through the channel, pads and termination into the extracted CTLE with its
six slicer loads, with vcm and the transmitter's common mode at the end of the range. The run
goes on 5 ns past the last symbol so that the final +3 stair arrives and settles. It uses
crossed.py's corner headers (the lines signoff writes for a corner) and the merged extraction
that signoff simulates for the CTLE, with the other blocks as schematics.

Every device is judged at every point of the run, and all 24 least margins are positive. The
least pair margin is 54.8 mV at 1.03 V and the least tail margin 30.9 mV at 0.875 V, both at
ss_hot and 125 C, so the staircase's judged margins bound what comes through the channel, by about
50 and 16 mV. Margins are in mV.

| Corner | Temperature | Pair at 0.875 V | Pair at 1.03 V | Tail at 0.875 V | Tail at 1.03 V |
|---|---|---|---|---|---|
| ss_hot | -40 C | 311.6 | 155.9 | 31.9 | 159.7 |
| ss_hot | 27 C | 270.2 | 119.4 | 31.9 | 159.2 |
| ss_hot | 125 C | 199.6 | 54.8 | 30.9 | 156.8 |
| ff_cold | -40 C | 375.2 | 224.2 | 134.9 | 263.3 |
| ff_cold | 27 C | 330.6 | 183.2 | 139.5 | 267.7 |
| ff_cold | 125 C | 258.0 | 115.7 | 142.7 | 269.7 |

In all but one run the pair's least falls at the end of the final +3 stair, and in every run
the tail's falls on the step from that stair back to 0. The stairs are the sequence's longest
runs of one outer level.

![Least margin of the input pair at 1.03 V and of the tails at 0.875 V, ss_hot 125 C](received_edges.png)

The figure shows the least of the two input devices at 1.03 V and of the two tails at 0.875 V
over the whole run at ss_hot and 125 C. It comes from `make received-edges VCM_LOW=0.875
VCM_HIGH=1.03` on commit da95ea0, on the extracted CTLE.

## Running it

`make input-common-mode` runs the ctle bench (headroom 1) and the input bench at both ends, at
ss_hot and ff_cold and at each temperature of their rows, into build/input-common-mode. signoff
sim fails the target when a row is missed, and `make input-common-mode-check` then prints the
figures and fails when any of the 24 judged margins is missing, unreadable or below 0. The
target took 91 CPU s.

`make received-edges` runs the 12 received-edge transients two at a time into
build/received-edges, prints each run's least pair and tail margins with the device and time,
and fails when a run is missing, its margins cannot be read or any is below 0. It redraws
doc/received_edges.png. Each run takes 25 to 32 CPU s and the target took 333 CPU s (2.9 min on
2 cores), with the machine loaded by other simulations. Neither target runs in CI. Give the ends
to either with `VCM_LOW=... VCM_HIGH=...`.

## Results

From one run of `make input-common-mode` with VCM_LOW=0.875 and VCM_HIGH=1.03 on commit
b53460a, the CTLE extracted and the other blocks schematic. Margins are in mV.

| Corner | Temperature | vcm | Pair, settled | Pair, any point | Tail, settled | Tail, any point | Peaking | Return loss |
|---|---|---|---|---|---|---|---|---|
| ss_hot | -40 C | 0.875 V | 260.9 | 47.7 | 20.6 | 17.1 | 8.13 dB | 22.18 dB |
| ss_hot | -40 C | 1.03 V | 106.0 | -89.4 | 146.3 | 143.4 | 8.36 dB | 22.12 dB |
| ss_hot | 27 C | 0.875 V | 219.1 | 18.6 | 18.9 | 16.0 | 8.00 dB | 22.16 dB |
| ss_hot | 27 C | 1.03 V | 68.4 | -108.0 | 144.5 | 142.1 | 8.20 dB | 22.11 dB |
| ss_hot | 125 C | 0.875 V | 149.2 | -25.9 | 16.4 | 14.4 | 7.68 dB | 21.94 dB |
| ss_hot | 125 C | 1.03 V | 5.3 | -139.3 | 140.7 | 139.2 | 7.84 dB | 21.90 dB |
| ff_cold | -40 C | 0.875 V | 304.6 | 117.6 | 118.3 | 114.3 | 6.95 dB | 26.37 dB |
| ff_cold | -40 C | 1.03 V | 153.3 | -30.4 | 244.8 | 241.5 | 7.12 dB | 26.32 dB |
| ff_cold | 27 C | 0.875 V | 260.0 | 84.6 | 121.1 | 117.9 | 6.86 dB | 26.41 dB |
| ff_cold | 27 C | 1.03 V | 112.5 | -55.7 | 247.9 | 245.2 | 7.00 dB | 26.36 dB |
| ff_cold | 125 C | 0.875 V | 188.8 | 34.9 | 122.7 | 120.4 | 6.64 dB | 26.64 dB |
| ff_cold | 125 C | 1.03 V | 47.0 | -92.9 | 248.7 | 246.8 | 6.74 dB | 26.59 dB |

The margins 10 mV beyond the ends come from `signoff sim signoff/ovaleye.toml ctle --corner
ss_hot --at vcm=0.865,1.04 --at headroom=1` on commit da95ea0. At 0.865 V every judged margin
holds (least tail 6.5 mV at 125 C). At 1.04 V the pair's settled margin is -3.7 mV at 125 C,
and 58.9 and 96.2 mV at 27 and -40 C.
