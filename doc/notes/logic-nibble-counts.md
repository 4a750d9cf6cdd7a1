# Logic: the checker counted errors on a clean lane in Icarus

**Failure.** With the checker's errors counted by nibble, a training on the tt parameter set
ended in fault with cause errors: 144 errors in check on a lane whose words were all clean
(`clean_q` was 1 for each word while every nibble's count read 1).

**Cause.** The nibble counts were written in the checker's `always_ff` as a loop,
`err_q[j] <= 3'($countones(err[4*j +: 4]))`, over the continuous `err` (the prediction's mux on
lock). Icarus 13 gave 1 for each nibble of a zero word there; a small module with the same loop
gave the right counts, so the exact trigger was not found.

**Fix.** Each nibble's count is a continuous sum of its four bits in a generate
(`err_n`, `tr_n` in `prbs7_chk`), registered whole. The logic bench's trainings, the dead-lane
and configuration tests then end as expected (failures = 0).
