# demux4 and div4: a chain of edge flops has one clock-to-q of hold

**Symptom.** In a bare shift register (and in the Johnson counter) each flop's D is the previous
flop's Q, so D changes one clock-to-q after the shared clock edge: the hold time at those flops is
the clock-to-q itself, 130 ps at ff from the demux ck pin (190 ps tt), against the 150 ps the
design review asks at every flop.

**Cause.** The 150 ps rule is a margin for clock skew and edge rate inside a drawn layout, not the
flop's own hold need; a bare chain cannot meet it at the fast corner.

**Fix.** Each stage reaches the next through a hold delay of two long-channel inverters (L 0.5 um,
about 160 ps at tt), in demux4 and in both div4 feedbacks. Hold at those flops is now about
410 ps tt (clock-to-q + delay) and setup 1 ns minus that. The word registers take s0..s3 before
the delays, so their window is set by clkbuf's tap alone.
