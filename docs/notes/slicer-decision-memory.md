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
