# Offsets read after the reference rise

Every step of `benches/offset.sp` starts its transient at an operating point and reads the two
thresholds of each pair within four clock cycles. Kickback from the slicers raises the common
mode of the DACs' 1.7 pF reference capacitors by about 1.8 mV over the first 24 cycles, so the
lane, which clocks without pause, reads its thresholds after that rise. This note compares the
two reads at tt. The comparison is outside CI.

## How it was run

A copy of the bench was made with 40 clock cycles (40 ns) before each step's four cycles. The
input stays at the step's first level, a decision forced low, for the whole lead-in, and the
copy shifts every input switch, the transient's end and the four reads by 40 ns and nothing
else. Both decks ran behind the header and cells that `benches/crossed.py` generates for tt
(the kit's mismatch libraries, seeds 1 and 2, the extracted CTLE), on commit ffeacbd. The
bench's own bisection steps are 0.5 mV for an untrimmed threshold and 0.25 mV for a trimmed one.

## Results

Of the 12 pairs, 8 read the same trimmed offset to the last step, and every pair kept its zero
code. The pairs that moved:

| Sample | Pair | Trimmed offset, bench | Trimmed offset, after 40 cycles | Other figures that moved |
|---|---|---|---|---|
| 1 | p0_lo | -2.5 mV | -2.0 mV | untrimmed -40.0 to -40.5 mV |
| 1 | p1_mid | -0.75 mV | -1.0 mV | untrimmed 28.5 to 29.0 mV, memory band 3.0 to 2.5 mV |
| 2 | p0_hi | -1.75 mV | -2.0 mV | memory band 2.0 to 2.5 mV |
| 2 | p1_hi | 0.25 mV | 0.75 mV | |

The worst trimmed offset of each sample is unchanged (2.75 and 2.0 mV), and the worst
untrimmed offset of sample 1 moves from 40.0 to 40.5 mV. Two trimmed offsets move by 0.5 mV,
twice the bench's trimmed resolution, so a threshold read in the lane can sit one or two
bisection steps away from the bench's.

## Cost

The copy took 435 CPU seconds a sample against 55.5 for the bench (870 and 111 CPU seconds for
the two samples, one ngspice thread on a shared machine). Read that way at its three corners
with 10 samples each, the offset bench would add about 3 CPU hours to CI, which its budget of
3 CPU hours can't hold, so the bench still reads within four cycles.
