# Fit: an undecided slicer at ss_cold

Seen: at ss_cold one error-slicer copy read q = 0.593 V (vdd 1.14 V) at 2.3 ns, in step 6 of its
bisection, and the first version of fit.py stopped on it as no decision.

Cause: the input was within 0.6 mV of the threshold: the StrongARM and its SR latch had not
resolved 800 ps after the clock edge (metastability, at the corner with the slowest regeneration).

Fix: q is judged at vdd/2, as benches/slicer_tr.sp does; the answer lies within the last step
either way. Such reads are counted and printed (`slicer_undecided`: 0 at tt, 13 of 99 at ss_cold).
A slicer that never decides still stops the fit: its search ends at a window edge.
