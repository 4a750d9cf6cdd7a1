# trim: where the bench reads the switched-capacitor trim

**Failure.** The trim DAC in spice/slicer.spice holds its preamp's trim gates (tp, tn) through
each ckw period, but it is not still at every instant. A scratch deck (tt, nominal devices; one
preamp and slicer from spice/ at a static input, ckw at 250 MHz, codes stepped 16 -> 31 -> 0 ->
16 between ckw rises) gave, for tp - tn at code 31 (-304.6 mV held):

- after every ckw rise the held value dips towards zero: -263 mV at 0.2 ns, -54 mV at 0.5 ns,
  -288 mV at 1.0 ns, within 0.5 mV from 1.5 ns on; at code 0 the same, mirrored. The hold
  switches close before the bottom plates swap, so tp and tn first share the tops' reset
  level. A decision in that window sees most of its trim gone;
- the first hold after a code change falls short of the step, by 3.9 % when the code landed 2 ns
  ahead of the rise, 4.1 % at 1.5 ns, 5.4 % at 1.0 ns and 14 % at 0.5 ns: the hold capacitor
  keeps its old charge against the tops, and a late code leaves the reset unfinished. The second
  hold is within 0.2 %.

tp - tn spans about +-305 mV for the trim's range; in the trim bench a code moves the offset at
the CTLE output by about 3 mV, 0.15 of a code's 20 mV at tp - tn.

**Fix in the bench.** ckw rises at 0.5 + 4m ns. Every test decision of the bisections falls
outside the 0.2 to 1.5 ns after a rise (E at 1.6 and 3.6 ns after it, O at 2.1 and 4.1 ns); the forced
decisions take the slots inside it. offset_cal (settle 7, a step of two ckw periods) changes each
code 1.4 ns ahead of a rise and reads it in the second hold, E's decision 5.6 ns and O's 6.1 ns
after that rise. A settle of 3 (one ckw period a step) cannot both land the code ahead of a rise
and read after the whole hold that follows.

**In the lane.** div4 makes ckw from ck180, so a ckw rise comes about a flop's delay after a
ck180 edge; slicer E's next decision, about 0.4 ns after the rise, and O's, about 0.9 ns after,
fall in the dip: one decision in four of each slicer is taken with most of its trim gone.

**Cost.** The two searches a slicer and the two-period calibration step make the sequence 188 ns
against 86 to 114 ns before; samples 1 and 2 by hand at tt, side by side: 312 CPU s each, against
128 CPU s for sample 1 of the previous deck and cells on the same machine; `signoff sim
signoff/fujara_rx.toml trim --corner tt --samples 16 -j 2`: 5230 CPU s, 327 a sample, 49 minutes
on two cores. Half the sequence is the two calibrations (48 ns each); a settle of 3 would save
48 ns but read each code after one hold, about 4 % of its step short.

**Settle 3.** The sequence's length, in CI beside the lane corners, ran the 30 samples to 245 CPU
minutes and the lanes past their time-outs, so offset_cal now waits settle 3 (one ckw period a
step) and reads each code in the first hold after it: E's decision 1.6 ns after the rise, past the
dip, about 4 % of the step short. The product waits settle 4 ckw periods (its register's default),
so the bench's codes can only land farther from the offset than the product's, by at most a code
where an offset lies within 4 % of a step of a test level; the offsets after trim are still read
by their own bisections at the codes found. The sequence ends at 140.1 ns against 188.1. `signoff
sim signoff/fujara_rx.toml trim --corner tt --samples 30 -j 5` (beside a lane and two slicer_tr
runs, load about 9 on 8 cores): 9341 CPU s, 311 a sample, 32.9 minutes; offset after trim 1 to 5
mV (1 to 4 with settle 7 in the clean-clone run of 61c1a5d), sample 27's O the 5 mV (before -8
mV, code 17 at boost 0, where code 18 would leave about -2); sigma before 12.57 (E) and 10.26 mV
(O), unchanged, the first search being the same; memory 2 to 3 mV, 26 samples above 2 (24). Samples
1 and 2 by hand gave the same codes with settle 3 and 7.
