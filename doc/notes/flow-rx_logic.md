# rx_logic through the kit's stock OpenROAD flow

`flow/run.py` (bench `flow`, `make flow`) runs ORFS on `rtl/` with `flow/config.mk` and
`flow/constraint.sdc`, then times `6_final.odb` + `6_final.spef` at the slow and the fast Liberty,
each alone (`flow/sta.tcl`), runs the kit's KLayout DRC on `6_final.gds` and reads the detailed
router's count. Results under `build/flow/`.

## Figures

From `make flow` (that is `signoff sim signoff/fujara_rx.toml flow`, a no_corners bench shown
as tt), NUM_CORES = 2, on the RTL with the fix below (the first RTL's figures beside it):

| figure | value | first RTL |
|---|---|---|
| setup slack, slow Liberty (1.08 V, 125 C) | -0.066 ns | -1.721 ns |
| setup slack, fast Liberty (1.32 V, -40 C) | +0.478 ns | +0.475 ns |
| hold slack, slow / fast | +0.140 / +0.120 ns | +0.224 / +0.118 ns |
| DRC items (kit deck, main and full rule set, density left out) | 0 | 0 |
| detailed router's violations | 0 | 0 |
| cells (no fill) / their area | 8,448 / 110,225 um2 | 8,212 / 109,372 um2 |
| die | 537.5 x 537.5 um (288,960 um2) | 514.8 x 514.8 um (264,993 um2) |
| CPU (flow, timing, DRC) / wall | 42.4 CPU min / 21.7 min (DRC 6.7 min) | 46.4 CPU min / 25.8 min |

Rows: flow_setup_slack missed (-0.0659 ns), flow_hold_slack met (0.1203 ns), flow_drc met (0),
flow_route_violations met (0). Layout: `doc/img/rx_logic_layout.png` (`flow/plot_layout.py`;
`make flow` redraws it).

## Failures met

**ABC's delay target was 0.** The platform reads the clock period for ABC from the SDC's
`set clk_period N` line or a literal `-period N`; with `create_clock -period $period` it wrote 0 to
`clock_period.txt` and synthesis ran `abc -D 0`. Fix: the SDC sets `clk_period` as a literal, and
`-D 4000` is passed. (The mapped netlist came out the same: the speed script's mapping does not use
the target; `-D 2000` gave the same slack too.)

**The demultiplexers' word timing is not a clk_timing figure.** The bench prints setup, hold and
bit order at the demux flops, not when de/do/ee change after ckw falls. Fix: `flow/io_delay.sh`
re-runs the deck of a finished `clk_timing` run with one measurement in place of its figures: ckw
falling to every change of de, do, ee[3:0] (50 % to 50 %, 10 fF on each bit). On the decks of
`signoff sim signoff/fujara_rx.toml clk_timing --corner ss` and `--corner ff`: ss 335 to 428 ps
(40 changes), ff 170 to 217 ps (35 changes). The SDC takes max 0.45 ns (ss) and min 0.15 ns (ff)
after ckw's falling edge.

**The DRC runner exits 1 on violations, and its density tables judge a chip.** `run_drc.py`
exits 1 whenever it finds anything, so the exit code alone cannot tell a finished run from a crash:
the script reads the merged report and accepts exit 0 with no item or exit 1 with items, nothing
else. By default the runner also runs its density tables, which compare each layer's area with the
whole layout's box: the first run gave 8 items, all of them global density (AFil.g Activ 30.7 %
against 35 %, M1.j to M5.j 22.8, 8.7, 7.9, 1.3 and 0.8 % against 35 %, TM1.c and TM2.c 9.3 % against
25 %), which a block can only meet with the chip's fill. The kit's filler script
(`tech/scripts/filler.py` in KLayout's batch mode) wrote a GDS of the same size, with no fill.
Fix: the runner is called with `--no_density`; the main deck and the full rule set run as they
stand (0 items each).

## Setup at the slow Liberty: the RTL's one-cycle paths (flow_setup_slack)

**Seen.** The first RTL missed 4 ns at the kit's slow Liberty (1.08 V, 125 C) with the 5 % derate
by 1.721 ns routed (202 endpoints; -1.55 ns already in the netlist straight from synthesis, ideal
clock): `sslms` -1.721 ns (u_gear.de_o[3] to u_lms.bturn_q[5], 5.3 ns of logic), `prbs7_chk`
(16-bit) -1.662 ns (errs_q), `offset_cal` -1.625 ns, `seq` -0.456 ns, the 8-bit `prbs7_chk`
-0.378 ns, `regs` -0.148 ns, the outputs trim_e_o, dlev_o, trim_o_o down to -0.202 ns. The flow's
own repair (at floorplan, after the tree, after global routing) and ABC's delay target (4000 and
2000 ps against 0) did not move it.

**Cause.** Each step was one chain in one ckw: in `sslms` the vote popcount, the add into the vote
counter, the compare against +-T, then the code step, the turn and hold counts; in `prbs7_chk` the
16-bit error popcount, then the 32-bit saturating add; in `offset_cal` the decisions left, their
mask and popcount, the running sums, then 2 x ones > N. And synthesis maps every `+`, `-` and
compare to a ripple carry, and ABC, whose own delay model (no wires, no load) sees those paths
meet 4 ns, keeps ripples and long AND chains (a 20-bit count's +1 as 19 and2 in a row, a 10-bit
compare as 10 a21oi) and weak buffers on the wide selects.

**Fix.** Each module keeps its cycle behaviour at its ports; no latency is added anywhere.
- `sslms`: the compares against +-T for each of the nine possible vote sums s = -4..4 are made
  from the registered vote counter and T while the votes are counted; the sum, one-hot, only
  selects. Each compare is the sign of one sum of three (acc + s - T, acc + s + T - 1) by a
  carry-save step and Kogge-Stone carries; T = 0 (taken as 1) is acc against a constant. The turn
  count's step and the hold count's restart are likewise made for each sum and selected; hold - 1
  <= count is the carry of count + ~hold + 2.
- `prbs7_chk`: the error count is kept as high part, a carry flag and the low four bits. A word's
  errors (two half-word popcounts, carry-save with the low part) add to the low four bits only;
  their carry waits in the flag and goes into the high part with the next word, and the output
  takes the high part or the high part + 1 by the flag, so errs_o is the same number each ckw.
  Only the locked prediction's errors are counted (no mux on that path); "no error" for the clean
  run is a NOR, not a count; of the window's transitions the kept bits' come from the registered
  window, and the word's own need only reach what those leave short of four.
- `offset_cal`: with four or more decisions left, take = 4 and cnt_new = cnt + 4; with fewer,
  cnt_new = N. The step's end and the majority's compare 2 (ones + k) > cnt_new for each k = 0..4
  come from the registers (signs of sums of three, as above), and the prefix counts of this ckw's
  decisions only select. N - cnt by Kogge-Stone carries.
- `seq`: the time-out compares and errs > maxerr by Kogge-Stone carries, the count's +1 with a
  prefix AND for each bit.
- `regs`: the write address is taken in the setup phase (APB holds it into the access phase; the
  address check already was), the read data is chosen by the word index paddr[5:2] with a map
  check; ovr is kept in five copies, one for each code group's output mux, each through its own
  (always open) gate so that synthesis keeps them apart.

**Checked.**
- Old and new side by side in Icarus, every output compared each ckw, random inputs and resets,
  registers set anywhere in their ranges in both at once (saturating counts near their top, turn
  and hold counts), fixed seeds (throwaway benches, not kept): `sslms` 200,000 ckw seed 12345
  (47,247 code steps), `prbs7_chk` W = 16 and W = 8 200,000 ckw each seed 4242 (PRBS7 with planted
  errors, noise, zeros, ones; valid random and every second ckw), `offset_cal` 200,000 ckw seed 777
  (1,011 calibrations, N from 0 to 255 and changed mid-run, settle 0 to 15), `seq` 200,000 ckw
  seed 99 (every state), and the whole `rx_logic` 100,000 ckw seed 2026 (random APB-lite reads and
  writes of every register and unmapped addresses, PRBS7 or noise on the nibbles; every state):
  0 mismatches in each.
- The logic bench (`signoff sim signoff/fujara_rx.toml logic`, tt): failures = 0, tests = 9, in
  17.7 s of `make logic` (as before: the carries are vector expressions, no function calls).

**Still missing.** Routed, the worst setup slack at the slow Liberty is -0.066 ns (from -1.721 ns),
on 44 endpoints, 43 of them in `sslms`: T (u_regs.lmscfg_q) through its fan-out to the 36
sums of three, the carries, the select and the code, turn, hold and vote-counter updates
(u_lms.dlev_o[3] -0.066, bacc_q[8] -0.054, lturn_q[1] -0.042, bhold_q, lhold_q down to -0.01);
besides them u_seq.fstate_o[2] -0.009. Tried, each with the figure it gave:
- The same logic in other but equal forms, synthesis alone (the flow's synthesis, then the slow
  Liberty's STA with an ideal clock): ABC's result moves by +-0.3 ns with the form (worst slack
  from -0.40 to +0.27 ns); this RTL gave +0.27 ns there and -0.066 ns routed.
- T taken into `sslms` through two registers (T and its complement, 0 taken as 1), one ckw late,
  so that T's fan-out to the 36 sums starts at flops beside them and the T = 0 select is gone
  (checked against the first RTL with T one ckw late: 200,000 ckw, seed 12345, 0 mismatches; the
  logic bench 9 tests, 0 failures): `make flow` gave -0.132 ns at the slow Liberty (+0.477 ns
  fast, hold +0.153 / +0.130 ns), worse, so it was not kept.
Next: keep acc - T and acc + T as registers in `sslms` (with T one ckw late), so that each
compare is against a constant only and T reaches none of them in the ckw of the step.

## acc - T and acc + T as registers in sslms (flow_setup_slack)
Tried: beside each vote counter, acc - T and acc + T (T = 0 taken as 1; 12 bits) as registers
written with it: (acc + vote) -+ T each ckw as one sum of three (carry-save, Kogge-Stone carries),
-T and +T on a step, a clear or a reset (T's reset value, 32, as a parameter). Each compare of
acc + s against +-T for the nine vote sums is then a register against a constant (acc - T >= -s,
acc + T <= -s); the sum only selects, as before. The registers take T as it stands when they are
written, so a write of T reaches the compares one ckw after it reaches the port; a clear (the
sequencer's reset state, where each training starts) or a reset loads them from the T of that ckw,
so a T written before a training starts is seen exactly as before, and one written during the
adaptation acts one ckw later.
- Old and new side by side in Icarus (throwaway bench), 200,000 ckw, seed 12345, random votes with
  a bias that moves, en 90 %, clears and resets now and then, R and H changed mid-run, T changed
  86 times (0 to 23): against the old module fed T one ckw late, 0 mismatches of any output in any
  ckw (15,587 dLev steps); against the old module fed T as written, 11,349 ckw differ (first at
  ckw 3114), the one-ckw lag above. The same with each T change in the ckw of a clear (107
  changes): 0 mismatches against either.
- The logic bench (`signoff sim signoff/fujara_rx.toml logic`, tt): failures = 0, tests = 9.
- `python3 flow/run.py` (NUM_CORES = 2): setup slack at the slow Liberty -1.348 ns (u_gear.de_o[2]
  to u_lms.lp_q[5]), fast +0.462 ns; hold +0.175 / +0.116 ns (slow / fast); DRC 0 items; the
  detailed router's violations 0; 8,914 cells, 118,047 um2 (die 296,105 um2), 49.0 CPU min.
  The flow's own timing report after global routing gave -1.72 ns already.

Cause: the new registers' update is the vote sum (two popcounts of the word) into a 12-bit sum of
three and then the step's select, about 5 ns at the slow Liberty; the compares left the critical
path, but the register that replaces them is written through a deeper chain than the counter's own
acc + vote. Not kept (the RTL stays as above). Next, if tried: write acc - T and acc + T through
the same select as the compares, from the registers (acc -+ T + s for the nine s, made while the
votes are counted), so that the word's votes only select there too.

## A larger setup margin for the flow's repair
Tried: SETUP_SLACK_MARGIN 0.3 ns (from 0.1) with four threads, so that repair before routing
over-fixes what routing takes back (`python3 flow/run.py` with flow/config.mk so changed).
Routed setup slack at the slow Liberty came out -0.123 ns (fast +0.493 ns, hold +0.122 ns at both),
worse than -0.066 ns with 0.1 ns and two threads: the routed result moves by about 0.1 ns with the
route, more than the margin buys. Not kept. The kit's DRC deck now runs in four parts (`--mp=4`),
which changes its time, not its result.
