# channel: a pure lumped RLGC ladder cannot carry a 10 ns line in a few tens of sections

**Failure.** The first plan was a ladder of lumped coupled L-C sections with skin and dielectric
branches. The line that gives 14 dB at 1 GHz on FR-4-like laminate is 1.48 m long, a 9.86 ns delay.
A lumped L-C ladder of N sections cuts off near N/(pi Td), and its phase error grows as
(2 pi f Td/N)^2 well below that. With the same loss lumps, the ABCD cascade against the RLGC
equations (single 500 ps bit, 60 ps edges) gave:

| sections | SDD21 at 1 GHz | pulse error |
|---|---|---|
| 24 | 319 dB (above cut-off) | 61 % |
| 96 | 14.90 dB | 27 % |
| 170 | 14.31 dB | 12 % |
| 250 | 14.18 dB | 7.2 % |

**Cause.** The delay, not the loss, sets the section count; the row (5 %) needs more than 300
sections, far from the few tens the lane can afford.

**Fix.** Each segment's L and high-frequency C are lossless ngspice T lines (three per segment for
the coupled pair, exact at any frequency); only the losses are lumped, at the segment centres.
24 segments give 14.05 dB and 0.34 % in ngspice.
