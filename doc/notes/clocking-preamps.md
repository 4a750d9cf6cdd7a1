# clk_timing: the slicers behind their preamps

## The operating point with the trim DACs
**Failure.** With the 5-bit switched-capacitor trim DAC in each data slicer, `clk_timing`
printed no figures: dynamic gmin, true gmin and source stepping and the transient op all failed,
every node NaN (`signoff sim signoff/fujara_rx.toml clk_timing --corner ss_cold`).

**Cause.** The DAC's top plates (an, ap) and its held outputs (tp, tn: a hold capacitor and a
preamp trim gate) reach the rest of the circuit only through switches; at the operating point
one side of every switch pair is off, so each of these nodes hangs on a few femtoamps of
junction leakage. A Newton step there is the ratio of a current error to that conductance, and
the search runs off. `.options rshunt=1e12` (as the lane) with both clocks low at the start (as the lane)
gave them 1 pS and converged at ss_cold and ss, not at tt or ff, and not at ff with the preamps
in.

**Fix.** `.ic` of the eight held nodes at v0 (0.709 vdd, the DAC's reset level), near where the
DAC holds them at code 16; the first ckw refresh sets them from there. Every corner
then converges (dynamic gmin stepping; source stepping with the preamps at tt), with the clocks
as they were and without rshunt.
