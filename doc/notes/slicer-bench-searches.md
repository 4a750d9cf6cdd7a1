# slicer_tr: the bisections lost their variables and then took 25 s a step

**Failure 1.** The first slicer_tr run printed empty figures: `let vh = v(vdd)/2` after the
bench's `op` made vh a vector of the op plot, and every later `tran` made a new current plot
in which vh (and the loop's lo, hi, k) did not exist: "no such variable", RHS invalid.
**Fix.** Every vector that outlives an analysis is made at the top of .control, in the const
plot, before the first analysis; the supply value is kept as a string variable (`set vh`).

**Failure 2.** Each 2.3 ns bisection transient took about 24 s (2.5 s without ref_ladder):
the ladder's 400 rppd units (r3_cmc with a thermal node each) and 430 switch and decoder devices
are solved at every step, and all vectors of every run stayed in memory (1.4 GB, growing).
**Fix.** `save` only the vectors the figures read, `destroy all` after each step, a 10 ps print
step in the searches (thresholds within 0.35 mV of a 2 ps step at tt) and the forced-1/forced-0
average only where the lean matters (trim code 16, slicer_err). A corner now takes about 15
minutes, most of it the slicer_err search, where the ladder is needed.

**Failure 3 (review L5, T2).** At ss_cold slicer_tr took over 17 CPU minutes: every 2.3 ns
bisection transient carried ref_ladder (about 800 devices, 2.3 CPU s per simulated ns at tt,
three quarters of the bench), and the searches were 9 and 8 steps with two forced states.
**Fix.** slicer_err's references come from the ladder's Thevenin equivalent (its tap ratio
(283 +- code)/400 of vdd, 10 kohm, its 600 fF), which holds the kick the ladder sees within a
decision; the ladder's own levels and current are its block's to show. Every search is bounded
by its count: 8 steps over +-64 mV at trim codes 0 and 31, then 6 steps over +-4 mV around the
line through them at codes 7, 8, 15, 16, 23, 24; slicer_err 6 steps over +-20 %; transients of
1.6 ns (forced decision at 0.1 ns, the test at 1.1 ns, q read at 1.6 ns).
