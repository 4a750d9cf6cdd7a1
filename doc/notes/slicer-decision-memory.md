# slicer: a 2 mV input repeated the previous decision

**Failure.** With the NAND SR latch wired as usual (op/on on the NMOS next to the output, the
fed-back q/qb at the bottom of the stack), an input alternating +-2 mV at tt gave the same
decision every cycle. The NMOS gated by on sat between qb and the stack node: with q = 1 its
channel was formed (bottom device on), with q = 0 it was not, so on saw about 1 fF more than op
after a 1, about 10 % of the output node, and the next decision leaned on the stored state.

**Fix.** op and on drive the bottom NMOS of each stack (XN1d, XN2d): while op/on are precharged
high that device is on whatever q holds, so its load does not depend on the stored decision.
A 2 mV input now toggles q. What is left (memory_mv in slicer_tr, threshold after a 1 minus
after a 0) comes from the PMOS set devices' drain overlap and the outputs' partial rise during
the common-mode dip; it is 2.3 mV at tt and leans towards toggling, so the bench's
thresholds average the two.

**What is left, found (not fixed).** The remaining memory is the set PMOS XN1a / XN2a (gate on
op / on, drain on q / qb). With q high its drain sits at its source, and as op falls its channel
forms fully (triode, the whole gate capacitance to vdd); with q low it turns on in saturation.
So op carries more load after a 1, and the next decision leans to 0. memory_mv in slicer_tr
(`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`): +3.0 (tt), +1.0 (ss), -0.75
(ss_cold), +3.25 mV (ff). In a scratch deck (the bench's forced-1 / forced-0 bisection at code 16
with nine steps, slicer E alone and with O and slicer_err): 3.3 mV at tt with the latch as it
is, -0.8 mV with XN1a / XN2a removed, -0.5 mV with plain inverters in place of the SR latch;
slicer O, slicer_err, the source's resistance and the trim gates' decoupling (40 fF to 2 pF)
change it by 0.4 mV at most. A 0.5 um PMOS capacitor from op to qb (and on to q), which gives op
the same channel load whatever q holds, takes tt to +0.5 mV but ss_cold to -2.4 mV, and the
2 mV decision at ss_cold from 423 to 491 ps against 430 (slicer_tr's clock-to-q section in the
scratch deck). The memory, which leans towards toggling, also speeds the bench's alternating
2 mV decisions; a latch without it needs that time back first. It matters to the trim's
largest-step row: doc/notes/slicer-trim-pair.md.
