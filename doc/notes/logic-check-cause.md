# Logic: a broken data slicer gave cause no_lock

**Failure.** With slicer E 200 mV off (beyond its ±45 mV trim), the sequencer ended in fault with
cause `no_lock`, though the pattern was arriving: slicer O's bits were all right. Slicer E decided
0 on nearly every bit, and the checker locks only on 16 clean bits in a row. Sixteen bits hold
eight of E's, and PRBS7 has no run of more than six zeros, so no window of the stream is ever
clean and the checker never locks. `no_lock` then points at the transmitter or the clock, not at
the slicer.

**Fix.** Every second bit of a PRBS7 is the same PRBS7 again (x^7 + x^6 + 1 decimated by 2), so
`prbs7_chk` with W = 8 follows each data slicer's bits alone (`u_chk_e`, `u_chk_o` in `rx_logic`).
In check, when the whole stream never locks, the cause is `errors` if either slicer's own bits
locked (the pattern arrives, one slicer breaks it) and `no_lock` if neither did (nothing arrives:
the lane idle, constant, or noise). Both sub-stream locks are in the status register.

**Test.** `test_cal_out_of_range` (200 mV: fault, cause errors, never run) and `test_no_data`
(idle and constant zeros: fault, cause no_lock or adapt_timeout, never run).
