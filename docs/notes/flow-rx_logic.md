# rx_logic through the kit's stock OpenROAD flow

`flow/run.py` (bench `flow`, `make flow`) runs ORFS on `rtl/` with `flow/config.mk` and
`flow/constraint.sdc`, then times `6_final.odb` + `6_final.spef` at the slow and the fast Liberty,
each alone (`flow/sta.tcl`), runs the kit's KLayout DRC on `6_final.gds` and reads the detailed
router's count. Results under `build/flow/`.

## Figures

From `make flow` (that is `signoff sim signoff/fujara_rx.toml flow`, a no_corners bench shown
as tt), NUM_CORES = 2:

| figure | value |
|---|---|
| setup slack, slow Liberty (1.08 V, 125 C) | -1.721 ns |
| setup slack, fast Liberty (1.32 V, -40 C) | +0.475 ns |
| hold slack, slow / fast | +0.224 / +0.118 ns |
| DRC items (kit deck, main and full rule set, density left out) | 0 |
| detailed router's violations | 0 |
| cells (no fill) / their area | 8,212 / 109,372 um2 |
| die | 514.8 x 514.8 um (264,993 um2) |
| CPU (flow, timing, DRC) / wall | 46.4 CPU min / 25.8 min (detailed routing 22.5 CPU min, DRC about 15) |

Rows: flow_setup_slack missed (-1.7206 ns), flow_hold_slack met (0.1184 ns), flow_drc met (0),
flow_route_violations met (0). Layout: `docs/img/rx_logic_layout.png` (`flow/plot_layout.py`).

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

## Unmet: setup at the slow Liberty (flow_setup_slack)

The RTL does not meet 4 ns at the kit's slow Liberty (1.08 V, 125 C) with the 5 % derate. Already
in the netlist straight from synthesis (no wires, ideal clock) the worst setup slack is -1.55 ns at
slow and +0.46 ns at typical; 193 endpoints fail at slow. In the routed design 202 endpoints
fail at slow; the worst of each block: `sslms` -1.721 ns (81 endpoints: bturn_q, bhold_q, bacc_q,
boost, lturn_q ...; worst path u_gear.de_o[3] to u_lms.bturn_q[5], 5.3 ns of logic from the flop's
clock pin), `prbs7_chk` (16-bit) -1.662 ns (32: the error count errs_q), `offset_cal` -1.625 and
-1.621 ns (33 each: trim code, cnt_q, ones_q, oor),
`seq` -0.456 ns (8), the 8-bit `prbs7_chk` -0.378 ns (1), `regs` -0.148 ns (1), and the outputs
trim_e_o -0.202, dlev_o -0.126, trim_o_o -0.050 ns (from the override register ovr_o through its
buffers and the code mux: the clock tree's 0.98 ns latency comes out of the 2.4 ns that the 40 %
output budget leaves). At the fast Liberty every path meets (+0.475 ns).

Tried, with the figure each gave (worst setup slack at slow):
- ABC's delay target 4000 and 2000 ps against 0 (synthesis alone, `make synth`): -1.551 ns each.
- The flow's own repair at floorplan, after the tree (POST_CTS_TCL, both corners) and after global
  routing: -1.37 ns at floorplan, -1.73 ns after the tree, -2.12 ns after global routing, -1.721 ns
  routed (`python3 flow/run.py`, and the same from `make flow`).

The paths are one-cycle logic in the RTL: in `sslms`, the vote popcount, the accumulator add and
the magnitude compare against T decide the code step, the turn count and the hold counters in the
same ckw; in `prbs7_chk`, the error popcount of a 16-bit word feeds the saturating 32-bit error
count; in `offset_cal`, the decisions left, their mask and popcount, the running sums and the
2 x ones > N compare decide the SAR step. None is a multicycle path (each register loads every
ckw, or on the strobe, with its inputs from the ckw just before). Meeting 4 ns
at slow needs a register stage in each (the popcounts, or the compare), an RTL change.
