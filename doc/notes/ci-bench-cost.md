# CI: the run past its two hours, and the benches' own costs

**Failure.** The clean-clone run of 61c1a5d took 122.6 minutes and 757 CPU minutes on 8 cores,
with the lane at tt and ss cut at their 40-minute time-out; with those raised to 70, the next run
did not finish inside 7200 s. The switched-capacitor trim had lengthened the trim sample (188 ns
of sequence), slicer_tr's trim searches (a 4 ns wait for the DAC's second hold in each of 37
restarts) and, through slicer_tr, its planted fault's four corners.

**Cuts, each with its figures held** (by hand at tt unless named; CPU seconds beside other runs,
so compare within a pair only):

- trim: offset_cal waits settle 3 (one ckw period a step), the sequence 140.1 ns against 188.1:
  doc/notes/trim-ckw-alignment.md (Settle 3).
- the fit's slicer and error-slicer decks: source stepping without the gmin stepping that always
  failed there: doc/notes/fit-op-stepping.md. The model bench at ss_cold and ss with it (`signoff
  sim signoff/fujara_rx.toml model --corner C`): every row met, margin_1e12 167.67 and 109.66 mV,
  as in the clean-clone run.
- slicer_tr: the trim and error-threshold bisections change the source's pwl by `alter` and run
  again without `reset`, which reparsed the netlist (2.3 s a run, 61 runs a corner); a reset
  stays where a code or ladder level changes. Each bisection step starts with a forced decision
  of +-150 mV, so the operating point it starts from carries no decision. Every figure printed at
  tt equal to the last digit (645 against 751 CPU s).
- clk_timing: its one 40 ns transient at steps of 10 ps at most (5 ps before): setup 263.76
  against 263.62 ps, hold 182.72 against 183.03 ps, edge 61.61 against 61.38 ps, every other
  figure within 0.4 ps; 254 against 354 CPU s. At 20 ps the hold moved 1.7 ps and the edge 2.2 ps.

Tried and not kept: steps of 40 ps at most in slicer_tr's trim runs (the 4 ns wait): 11 % less
CPU, but code 0's threshold moved one bisection step (0.34 mV). rx_fe's own sign-off run beside
the other: it takes 2.4 minutes (295 CPU s), too little to move.
