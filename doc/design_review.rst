Second review of the plan: cases
================================

Cases found by reading the plan and the specification after the first design review. Each is
entered here as it held for the plan, in short; the project's review table (``docs/review.md``)
names the run that shows what became of it.

1. Offset trimmed before the boost code is trained
---------------------------------------------------

The slicer trim cancels the CTLE's output offset together with the slicer's own. The CTLE's DC gain
falls by about 8 dB from boost code 0 to code 7, so an input-pair offset trimmed at one code comes
back, scaled, at another: up to about 15 mV after training against the 12 mV limit, while a trim
bench that never changes the code between calibration and measurement still passes. The sequencer
therefore calibrates again at the trained code, and the trim bench reports the residual at codes 0
and 7 (``docs/interfaces.md``, section Training sequence). The logic and the trim bench are not built
yet; the case stands in ``signoff/pending``.

2. Odd bits one pair late behind a retiming flop
------------------------------------------------

With one word clock for both phases and a retiming flop on the odd path only, the odd nibble holds
o(k-1) where the gearbox expects o(k): the interleaved stream is out of order, and benches that read
the model's nibbles or re-order bits in their own scripts would not see it. The demultiplexers now
have no retiming flop: the divider runs on ck180, so the word clock falls between the even and odd
shift edges and all three words hold the same bit pairs. ``clk_timing`` checks the order at every
corner, and the lane bench interleaves the nibbles in one fixed order (even bit first). A logic test
that replays the lane's recorded nibbles through the RTL waits for the logic.

3. The front end's follower cannot carry the planned swing at ss_cold
---------------------------------------------------------------------

At plus or minus 5 mA per side into the inputs, the planned +4 dB front-end gain asks about 0.7 V
peak to peak of each output, against about 0.44 V that the follower has at ss_cold, so long runs
would clip before the CTLE and shrink the next lone bit, which a linear model would not show. The
front end's gain is now about 0 to +0.9 dB, and ``fe_ac`` measures its large-signal compression at
plus or minus 5 mA per side at every corner (a row of at most 1 dB).
