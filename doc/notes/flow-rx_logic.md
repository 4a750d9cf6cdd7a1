# rx_logic through the kit's stock OpenROAD flow

`flow/run.py` (bench `flow`, `make flow`) runs ORFS on `rtl/` with `flow/config.mk` and
`flow/constraint.sdc`, then times `6_final.odb` + `6_final.spef` at the slow and the fast Liberty,
each alone (`flow/sta.tcl`), runs the kit's KLayout DRC on `6_final.gds` and reads the detailed
router's count. Results under `build/flow/`.

## Figures

From `make flow` (that is `signoff sim signoff/fujara_rx.toml flow`, a no_corners bench shown
as tt) at 97aa9a2: the plain RTL, NUM_CORES = 4, DRC flat on three workers. Beside it the figures
of 5652708 (the retimed RTL, two threads, DRC deep on four workers) from this note's earlier run:

| figure | 97aa9a2 | 5652708 |
|---|---|---|
| setup slack, slow Liberty (1.08 V, 125 C) | +0.227 ns | -0.066 ns |
| setup slack, fast Liberty (1.32 V, -40 C) | +0.503 ns | +0.478 ns |
| hold slack, slow / fast | +0.131 / +0.115 ns | +0.140 / +0.120 ns |
| DRC items (kit deck: main tables and the extra rules, density left out) | 0 | 0 |
| detailed router's violations | 0 | 0 |
| cells (no fill) / their area | 6,471 / 101,343 um2 | 8,448 / 110,225 um2 |
| die | 429.5 x 429.5 um (184,505 um2) | 537.5 x 537.5 um (288,960 um2) |
| CPU (flow_cpu_min: flow, timing, DRC) / wall | 33.8 CPU min / 13.6 min | 42.4 CPU min / 21.7 min |

Rows: flow_setup_slack met (0.2267 ns), flow_hold_slack met (0.1151 ns), flow_drc met (0),
flow_route_violations met (0). Layout: `doc/img/rx_logic_layout.png` (`flow/plot_layout.py`,
redrawn by that `make flow`).

The worst setup path at the slow Liberty runs from port to port (penable_i to pslverr_o,
+0.227 ns); register to register the worst is u_lms.turn_q[9] to u_seq.cnt_q[16], +0.42 ns
(13 cells after the launching flop). Hold is worst at the fast Liberty, u_gear.first_q[3] to
u_gear.word_o[3], +0.115 ns.

## Where the time goes

CPU minutes (user + system) and wall minutes of each step, from ORFS's own per-step lines
(`Elapsed time ... CPU time` in build/flow/logs/ihp-sg13g2/rx_logic/base/*.log) and, for DRC,
`/usr/bin/time` around the kit's runner; whole runs from `/usr/bin/time -v`.

| step | 5652708, 2 threads (CPU / wall) | 97aa9a2, 4 threads (CPU / wall) |
|---|---|---|
| synthesis | 0.60 / 0.60 | 0.25 / 0.25 |
| floorplan (with its repair) | 0.20 / 0.18 | 0.18 / 0.16 |
| placement (global, resize, detailed) | 2.02 / 1.38 | 1.31 / 0.74 |
| clock tree and its repair | 2.67 / 1.44 | 0.47 / 0.30 |
| global routing (pin access, repair) | 12.09 / 6.57 | 1.43 / 0.54 |
| detailed routing | 24.9 by its second pass, stopped there | 9.61 / 2.81 |
| fill, GDS, final report | not reached | 0.64 / 0.52 |
| kit's DRC | not reached (deep mode, two workers, on e1 below: 36.2 / 17.7) | about 19 / 7.5 (flat, three workers) |
| whole bench (timing, DRC and the plot included) | at least 42.5 CPU by the router's second pass | 33.9 / 13.6 |

5652708 was measured with `python3 flow/run.py` (NUM_CORES = 2) and stopped in detailed routing:
its global routing spent 3.2 minutes in repair_timing (setup -0.374 ns, 115 endpoints left) and
2.3 minutes (4.5 CPU) in pin access; the router's first pass took 15.0 CPU minutes and left 2,576
violations, 990 of them Metal2 shorts and 733 Metal2 spacing, and the second pass still had 2,246
at 40 %. 97aa9a2's router: pin access 0.6 CPU min, then four passes (964, 135, 91 and 0
violations). 97aa9a2's DRC CPU is the bench's (`/usr/bin/time -v make flow`: 33.9 CPU minutes)
less the flow's steps (13.9) and the timing; the earlier figure of 42.4 CPU minutes for 5652708
in this note's table is its own earlier run, below what its steps took here.

Left above the architecture's 10 CPU minutes: the detailed router (9.6) and the kit's DRC (about
19), of which the extra rules alone are about 7.5 minutes on one core.

## Attempts on the flow's time

Each run by hand (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish` with the overrides
named on the command line, a WORK_HOME of its own under build/ and NUM_CORES = 2, timed by
`/usr/bin/time -v`), then flow/sta.tcl at both Liberty corners and the kit's runner as in
flow/run.py; the plain RTL from the `rtl` branch (e1 on 4c2364a, the rest on fddc374).

| run | change | cells | die | detailed routing step, CPU min | flow CPU / wall | DRC CPU / wall | setup slow |
|---|---|---|---|---|---|---|---|
| e1 | plain RTL; one site of padding beside each cell; Metal2 0.5, Metal3 0.3, Metal4-5 0.1 in global routing; 35 % | 6,939 | 284,356 um2 | 14.1 (4 passes) | 21.1 / 12.6 | 36.2 / 17.7 (deep, 2 workers) | +0.113 ns |
| e2 | e1 at 55 %, place density 0.65 | 6,468 | 184,505 um2 | 15.7 (5 passes) | 21.3 / 12.2 | 20.4 / 7.9 (flat, 3 workers) | +0.227 ns |
| e3 | e2 without the padding | | 184,505 um2 | pin access 2.7, first two passes 10.5, 387 left: stopped | | | |
| 40ccf16 | e2 with 4 threads, through `make flow` | 6,468 | 184,505 um2 | 15.6 (5 passes) | 19.4 / 6.7 (its steps) | about 20 / 7.8 | +0.227 ns |
| e4 | e2 with Metal2 0.7, Metal3 0.4 in global routing | 6,471 | 184,505 um2 | 11.4 (4 passes) | 17.0 / 10.2 | | +0.227 ns |
| 97aa9a2 | e4 with 4 threads, through `make flow` | 6,471 | 184,505 um2 | 9.6 (4 passes) | 13.9 / 5.3 (its steps) | about 19 / 7.5 | +0.227 ns |

- The padding is kept: without it pin access takes four times as long and the router's first two
  passes alone cost as much as all five with it.
- 55 % against 35 %: the same flow CPU (21.3 against 21.1 minutes; the router 11 % more), a die
  35 % smaller, DRC in less time and more setup slack; kept.
- Four threads against two: the router's CPU the same (15.6 against 15.7 minutes on e2's setting,
  9.6 against 11.4 on e4's), its wall time from 8.2 to 4.5 minutes.
- Metal2 held back by 0.7 and Metal3 by 0.4, not 0.5 and 0.3: global routing puts 11.8 % of
  Metal4 to use, not 4.9 %, and the router's first pass leaves 964 violations, not 1,313; it ends
  after four passes in 11.4 CPU minutes, not five in 15.7; the same setup slack (the worst path is
  port to port), hold at the fast Liberty +0.115 ns against +0.119 ns; kept.
- DRC, deep against flat: the kit's extra rules (`sg13g2_maximal`, one KLayout process) took
  1,057 s in deep mode and 565 s in flat mode on e1's GDS (0 items each); in flat mode the tables
  take about 12 minutes of CPU between them. The routing lies flat in the top cell, which is
  likely why deep mode's hierarchy buys nothing here. The runner's `--run_mode=flat` is one of
  its own options; the rules are the same.
- DRC workers: the extra rules are the longest single job and start first; the tables on two
  more workers end before them, so with three workers the wall time is the extra rules' (7.5 to 7.8 minutes).
  On a two-core machine the three share the time and the CPU is the same.
- NUM_CORES = 4: in the sign-off run the flow starts beside the four lane corners, one core each,
  on an 8-core machine; on two cores the threads only share the time (the router's CPU does not
  grow with its threads).

## Timing closed: the plain RTL

The plain RTL (the note on the logic in plain RTL: the LMS steps from registered counts, the
sequencer's compares and the checker's counts a ckw later, the loops' configuration in shadow
copies loaded while the sequencer is idle) took setup at the slow Liberty from -0.066 ns to
+0.227 ns routed, with 1,977 fewer cells. `flow/constraint.sdc` makes the paths from u_regs'
configuration registers (calcfg_q, lmscfg_q and the time-out, window and error limits, 140 flops)
to their shadows (140 flops) two-cycle paths (setup 2, hold 1), from the registers' clock pins to
the shadows' data pins only (not their reset tie cells), and stops if the two lists differ or are
empty; the shadows' load enable from u_seq stays a one-ckw path. Those paths are short (6.93 ns
of slack against 8 ns): the exception states the rule of doc/interfaces.md and does not close
timing. No path of the RTL misses.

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

## Before the plain RTL: setup at the slow Liberty (flow_setup_slack)

The first RTL missed 4 ns at the slow Liberty by 1.721 ns routed (202 endpoints: `sslms`,
`prbs7_chk`, `offset_cal`, `seq`, `regs` and the code outputs), because each step was one chain in
one ckw (the vote popcount, the add into the counter, the compares against +-T, the step, the turn
and hold counts) and synthesis mapped every `+` and compare to a ripple carry that ABC, blind to
wires and load, judged fast enough. The flow's own repair and ABC's delay target did not move it.
Tried, with the routed setup slack at the slow Liberty each gave:
- the same cycle behaviour with the compares made for each possible vote sum from the registers,
  carry-save sums and hand-built Kogge-Stone carries in `sslms`, `prbs7_chk`, `offset_cal`, `seq`,
  and the write address taken in `regs`' setup phase: -0.066 ns (44 endpoints, 43 in `sslms`,
  T's fan-out into the 36 compares); checked against the first RTL in Icarus, 0 mismatches;
- T taken into `sslms` one ckw late through two registers: -0.132 ns;
- acc - T and acc + T as registers beside each vote counter: -1.348 ns (their update is the vote
  sum into a 12-bit sum of three, a deeper chain than the counter's own);
- SETUP_SLACK_MARGIN 0.3 ns instead of 0.1 with four threads: -0.123 ns.
The step decided in the ckw of its samples was the cause; the plain RTL above, with the step a
ckw or two later (the design review's finding B1), is the fix.
