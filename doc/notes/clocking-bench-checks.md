# clk_timing: two traps in the bench's own checks

**Slicer offset counted as order errors.** Checking the nibbles against the driven bits gave 10
errors at tt with the demux order right: at +-2 mV the untrimmed slicer (code 16) decided 1 for
-2 mV in 6 of 32 bits per phase (its offset and memory exceed 2 mV). Fix: the words are checked
against each slicer's own decisions (q read 1 ns after its clock), every +-300 mV decision is
also checked against the driven bit, and the +-2 mV decision errors are printed apart
(decision_errors_2mv): trimming is the trim bench's and the lane's business.

**A forced crossing read as a change of D.** The meas walks end on crossings forced into copies of
the waveforms at the window end (so that no meas fails); the interpolated forced crossing lands
a step before that time, so a clock edge 55 ps before the end gave a false 54 ps hold at the O
shift flops. Fix: results are accepted only 100 ps before the forced crossings.
