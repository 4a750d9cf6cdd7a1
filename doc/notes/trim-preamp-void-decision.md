# trim: slicer E's first decision at a test value is void behind its preamp

**Failure.** With the four preamps in the deck and the sequencer's three-cycle bisection step,
sample 3 at tt (`signoff sim signoff/fujara_rx.toml trim --corner tt --samples 4 -j 1`) printed
offset_e_before_mv = -32 with code_e_b0 = 18 and offset_e_after_b0_mv = -4: two codes above 16
cannot move an offset of -32 mV to -4 mV. Sample 3's deck by hand, with the CTLE output, the
preamp outputs and q written: vx of E went from 0 to -32 mV at 11.11 ns, slicer E decided 1 at
the ck0 edge of 11.1 ns and 0 at every edge from 12.1 ns on, so at -32 mV it decides 0 and the
search should have gone on to -16 mV. A copy of benches/trim_cosim.sv printing its state at each
edge showed that it read a 1 and then a 0 at -32 mV and ended E's search there: its first read
after setting a test value is E's decision at the edge at which the new vx reaches the deck, 10
to 30 ps after that edge's 50 % point.

**Cause.** The step was counted as if the new vx reached the slicers one edge earlier than it
does. Without preamps the StrongARM's own inputs took the new vx during its integration, so that
first decision mostly followed it; behind a preamp (its output reaches -26 of -27.7 mV at
11.25 ns, 140 ps after the edge) E samples the old value. Slicer O samples on ck180, half a cycle
after the new vx, and was not hit. The RTL's offset_cal is not hit: counted the same way, settle 2
leaves one whole cycle between a code's arrival and the first decision it reads (the trim string
within about 12 % of a step by then, doc/notes/trim-cosim-once.md, against the 1.4 % in 2 ns
that the bench's settle 2 was chosen for); the bisection after it measures the offset at
whatever code it found.

**Fix.** Four cycles a step: each search judges a test value by the two decisions after the one
at the edge where it arrives (benches/trim_cosim.sv). The longest schedule grows by 20 cycles,
so the deck's time-out moves from 126.5 to 146.5 ns with the same margin. Samples 1 and 2 print
the same figures with either step (their searches were not caught by the void decision);
sample 3 now prints offset_e_before_mv = -10 with the same code 18 and the same offsets after
(`signoff sim signoff/fujara_rx.toml trim --corner tt --samples 4 -j 2`). The three-cycle step had
been kept because its first decision was thought to come one edge after the new vx; the deck
without preamps hid the void decision, since there it took the new value.

**Cause, found later.** The lag was d_cosim's own: its outputs leave 1 ns after the edge that
sets them unless its `delay` is set, so vx reached the deck at the next ck0 edge
(doc/notes/trim-cosim-delay.md). The deck now sets 1 ps.
