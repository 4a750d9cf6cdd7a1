# Logic: each LMS step in one ckw missed setup at the slow Liberty

**Failure.** The flow's routed setup slack at the slow Liberty (1.08 V, 125 C, 5 % late derate)
stayed at -0.066 ns after the RTL had been rewritten with hand-built Kogge-Stone and carry-save
sums (`flow-rx_logic.md`). Synthesised alone as below, that RTL (5652708) gives -0.54 ns from
register to register (u_lms.dlev_q) and -0.08 ns from the APB inputs (u_regs.adaptto_q).

**Cause.** Each code step of `sslms` was decided in the ckw of its samples: the vote popcount,
the add into the vote counter, the compares against +-T, the step, the turn and hold counts, in
one 4 ns cycle. Hand-built adders only moved the chain around. The same held in smaller measure
for the checker (a 16-bit error popcount into a 32-bit add, the 32-bit transition count into the
lock), `offset_cal` (the decisions left, their mask, popcount and sum into the majority),
`seq` (20-bit compares in the state decision) and `regs` (the write decoded from the access
phase's late inputs).

**Fix.** Plain RTL (`+`, `>=`, counters), with registers where the cycle needs them:
- `sslms`: each ckw's vote sum is registered; each code keeps the net votes still wanted for a
  step up and for a step down (T after a step) and steps when a registered count reaches 0, so a
  code changes three ckw after the nibbles that complete its vote; after a step of either code
  the votes of the next 4 ckw are dropped (`Drop`, its reasons beside it); a turn is counted in
  the ckw after it. The two loops are one generate over dLev and boost.
- `prbs7_chk`: a word's errors and transitions are counted by nibble as it arrives, summed and
  judged in the next ckw, added to the counts in the one after (lock_o one ckw later, BITS and
  ERRS two); the counts saturate on a 33rd bit. Clear empties the window and the history, and no
  lock is taken while the history is all zeros or all ones (B2).
- `offset_cal`: the ones still needed for a majority count down, and the mask of this ckw's
  decisions is a register; its cycle behaviour is unchanged (the trim and cal_data benches'
  waits stand).
- `seq`: idle until CTRL.start (V5), one registered compare of the count against the state's
  time-out (each time-out acts one ckw later), the count in two halves with a registered wrap.
- `regs`: the write decided in the setup phase; N and T stored as at least 1. The loops read
  shadow copies in `rx_logic` (`*_sh`), loaded while the sequencer is idle.

**Figures.** Synthesis and timing of `rx_logic` alone (a script under build/, not kept): yosys
`read_slang` of rtl/*.sv, `synth -flatten`, `rename -wire`, `dfflibmap` and `abc` with the
flow's `abc_speed.script` on the kit's slow Liberty (driver sg13g2_buf_4, 6 fF, -D 4000, the
platform's dont_use cells), then OpenSTA with flow/constraint.sdc (4 ns, 5 % late derate, 0.1 ns
setup uncertainty, ideal clock) and the register-to-shadow paths as two-cycle paths:

| figure | 5652708 | this RTL |
|---|---|---|
| worst setup slack, register to register | -0.54 ns (u_lms.dlev_q) | +0.91 ns (u_seq.wrap_q) |
| worst setup slack from inputs | -0.08 ns (u_regs.adaptto_q) | +0.27 ns (u_regs.rdata_q, from paddr) |
| worst setup slack to outputs | +0.31 ns (pslverr_o) | +0.46 ns (pslverr_o, from psel) |
| worst hold slack | | +0.21 ns |
| cells / area | 6,723 / 86,402 um2 | 5,411 / 86,153 um2 |

The flow's own synthesis (`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk synth`), timed
the same way: +0.89 ns register to register (u_seq.wrap_q), +0.33 ns from inputs, +0.46 ns to
outputs, hold +0.21 ns, 5,412 cells, 85,608 um2. ABC's result moves by a few tenths of a ns with
the form of the RTL; before placement +0.8 ns was the aim on every register-to-register path, to
leave room for wires.

In that netlist the configuration registers are u_regs.calcfg_q, u_regs.lmscfg_q,
u_regs.cal_to_o, u_regs.adapt_to_o, u_regs.chk_to_o, u_regs.chk_win_o and u_regs.chk_maxerr_o
(yosys names a register after the output it drives), and the shadows nvote_sh, settle_sh,
vote_sh, turns_sh, hold_sh, cal_to_sh, adapt_to_sh, chk_to_sh, chk_win_sh and chk_max_sh (140
flops). The two-cycle paths as timed here, which leave the load enable from u_seq a one-cycle
path: `set_multicycle_path -setup 2 -from [get_cells u_regs.*] -to [get_cells *_sh*]` and the
same with `-hold 1`.

**Checked.** `signoff sim signoff/fujara_rx.toml logic`: failures = 0, tests = 12. Beside it,
throwaway Icarus benches against the previous forms, random inputs and fixed seeds: `offset_cal`
against 5652708, 200,000 ckw, 1,056 calibrations, seed 777: 0 mismatches; `sslms` as one generate
against the two-block form, 200,000 ckw, seed 12345: 0 mismatches once the older form also clears
its hold flags and vote sums on clear; `seq` against the form with four compare flags, 300,000
ckw, seed 99, every state: 0 mismatches.
