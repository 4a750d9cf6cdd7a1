# slicer: the offset spread before trim (review B20)

**Failure.** The trim bench's 30 samples gave the data slicers an offset sigma of 14.5 mV before
trim against the plan's 10 mV. With the preamp in front, the figure that counts is at the CTLE
output: the StrongARM's offset divided by the preamp's gain (1.38 at tt), with the preamp's own
pair (10 x 0.13 um, the kit's 3.9 mV.um) added. With the 6 um slicer pair that sum came to
10.8 mV.

**How measured.** A scratch deck, not a sign-off bench: preamp E and slicer E at trim code 16 from
an ideal source at the CTLE's CM, and a second slicer from an ideal source at the preamp's output
CM (0.7083 vdd), the kit's mismatch on (`signoff sim` of a scratch configuration with
`--samples 30 --corner tt`, fixed seeds, so the preamps are the same 30 in both columns). Each
threshold is one decision after a forced 1, bisected in 9 steps over +-64 mV (0.25 mV); the
preamp's own offset is its output at zero input over its gain (two operating points).

| slicer | at the CTLE output | preamp alone | StrongARM at its pins |
|---|---|---|---|
| 6 um pair, 12 um tail, neutralising MIM | 10.76 mV (-14.9 to +26.6) | 5.23 mV | 10.56 mV |
| 10 um pair, 20 um tail, no MIM | 8.67 mV (-12.6 to +20.4) | 5.23 mV | 8.91 mV |

**Fix.** The input pair went from 6 to 10 um (for the 2 mV decision at ss_cold first:
slicer-preamp-decision.md): its own mismatch falls as 1/sqrt(W), and its larger gm divides the
latch's and the trim pairs' share. 8.67 mV at the CTLE output meets the 10 mV target at tt;
30 samples give the sigma to about +-13 %. The preamp's 5.2 mV is now the larger part of what
is left; the trim bench prints the sigma over its own samples in the lane's drive.
