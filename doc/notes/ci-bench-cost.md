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

- cal_data: its two transients (PRBS7, TX idle) side by side, each with its own build of the
  sequencer in the run's folder, one ngspice thread each: `signoff sim signoff/fujara_rx.toml
  cal_data --corner tt -j 2` printed every figure as the clean-clone run of 8be5b6c (codes 12/16
  and 16/17 in both drives, 98 decisions, none differing), 7.5 minutes against 12.6 there, where it
  was the last bench of the spec check to end.

**The clean-clone run of 8be5b6c** (`bash .ci/run`, empty HOME, 8 cores, with the first four
cuts): 116.2 minutes, 740 CPU minutes (44,098 s user, 307 s system), exit 0. Before fujara_rx's
run 4.6 minutes (the venvs, the GDS, pytest, rx_fe's sign-off); its spec check 80.5 minutes, the
lanes 42 minutes each beside the trim samples, cal_data started last and ended it; its faults 31
minutes: each fault ran two corners at a time, and slicer_trim_bits_swapped's four slicer_tr runs
(13 to 17 minutes each) were the longest, the model bench's four corners for
ctle_boost_bits_swapped 16. That leaves about 4 minutes under the 7200 s; cal_data side by side
takes about 4.5 off the spec check's end. The next cut is the slicer_tr corner itself (its 37 trim
runs, each 4 ns of the DAC's two holds before the decision), then the lane and the trim sample.

Tried and not kept: steps of 40 ps at most in slicer_tr's trim runs (the 4 ns wait): 11 % less
CPU, but code 0's threshold moved one bisection step (0.34 mV). rx_fe's own sign-off run beside
the other: it takes 2.4 minutes (295 CPU s), too little to move.
