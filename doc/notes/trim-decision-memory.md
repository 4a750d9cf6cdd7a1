# trim: the data slicer's decision memory is its SR latch's set PMOS

**Failure.** At a static input the data slicer alternates its decisions over a band a few mV
wide (review D4), so the trim bench's bisection stopped wherever it met the band: offsets before
trim on a 4 mV grid, after trim on a 2 mV grid, and offset_cal with N = 1 settled anywhere in it.

**Fix in the bench.** Every test value is judged by the decision that follows a forced one at
+150 mV (threshold after a 1) or at -150 mV (after a 0), each threshold bisected to a 1 mV
bracket; the offset is the mean of the two and the memory their difference, printed as
memory_e_mv, memory_o_mv and row trim_memory's memory_mv (doc/benches.md, trim).

**Figures.** `signoff sim signoff/fujara_rx.toml trim --corner tt --samples 16 -j 2` (memory =
threshold after a 1 less threshold after a 0): memory_mv 2 to 4 mV, above row trim_memory's 2 mV
in 12 of the 16 samples (missed); at code 16, E and O 2 or 3 mV in every sample; at the codes
found, 1 to 4 mV, larger at low codes and smaller at high ones (sample 12, E at code 6: 4 mV;
samples 14 to 16, E at codes 21 to 24: 1 mV). Each threshold is the middle of its last 1 mV
bracket, so a memory is good to about 1 mV. It is positive: after a 1 the threshold is higher,
and inside the band the slicer toggles. slicer_tr's memory_mv reads the same lean (3.0 mV at tt,
doc/notes/slicer-decision-memory.md). The same run: offsets before E -24 to +27 mV (sigma 13.8),
O -24.5 to +20.5 mV (sigma 11.1), rows trim_offset_sigma_e and _o missed; after trim -3.5 to
+1 mV, offset_after_mv 0.5 to 3.5 mV (row met); codes 6 to 24, every calibration done, no flag.

**Cause.** The deck cut after its first bisection (sample 1, code 16), one part changed at a time
in a scratch copy:

| change | E | O |
|---|---|---|
| none | +2 | +2 |
| set PMOS XN1a, XN2a of the SR latch taken out | 0 | 0 |
| lift capacitors XK1, XK2 taken out | +1 | +1 |
| trim gates on ideal sources, the DAC off the preamp | +2 | +2 |
| forced decisions at +-30 mV instead of +-150 mV | +2 | +2 |

At code 16 the memory does not depend on how large the last decision was, nor on the DAC's or
the preamp's nodes: it is the stored state. It is the set PMOS named in doc/notes/slicer-decision-memory.md:
with q high its channel forms fully as op falls, so op carries more load after a 1 and the next
decision leans to 0. The lift capacitors' 1 mV is within the figure's resolution. Ways out, for
slicer.spice: give op and on a load that does not follow q (the set devices' gates from a small
buffer of op and on, at the cost of a gate delay in the 430 ps row at ss_cold), or a smaller set
PMOS with the SR latch's drive kept by its feedback devices; each rerun at every corner, as the
memory changed sign at ss_cold in slicer_tr.

**A second source away from code 16: the DAC's hold nodes.** In ckw's low (reset) phase the
trim gates tp, tn float on their hold capacitors, and a decision moves them: in an earlier deck
of sample 1 at code 16, E's tp - tn read -9.3 to -10.4 mV in the hold phase and after a forced 1,
-3.3 to -5.9 mV in the reset phase after a forced 0. The bench's test after a 0 falls in a reset
phase after a forced 0 (E, O), its test after a 1 after a forced 1 taken in a hold phase. Sample
12's deck cut after its first bisection, E's code held at 6: memory 4 mV with ckw running, 2 mV
with ckw held high after its first rise (the DAC in hold throughout). The same pair of runs moved
O's offset at code 16 from 20.5 to 12.5 mV: the trim the slicer sees in the reset phases is not
the held one. In the lane half of each slicer's decisions fall in reset phases.

**N for offset_cal.** Inside the band the slicer toggles: at a static input there, any even run
of decisions holds exactly as many ones as zeros. offset_cal takes a majority "more ones than
N/2", so with an even N (the register's 64) every input in the band reads 0 and each slicer's
trim ends at the band's edge, about m/2 = 1 to 1.5 mV off, the same sign in every slicer; with
N = 1 or any odd N the first decision of the run decides, and the trim ends anywhere in the band
(within m/2 either way), as in this bench. No N averages a deterministic band away; the input
noise does, and a toggling memory lowers the count's spread rather than raising it. So the memory
asks for an odd N (63 in place of 64), not a larger one; the noise sets how large.

**Since.** These runs were on the DAC's first sequence, whose hold closed before the bottom plates
rose and whose switches left about 28 mV of charge on tp and tn in reset; slicer.spice now raises
the bottoms first and carries dummies (doc/notes/slicer-trim-sc.md), and offset_cal's N is 63 by
reset. The memory's figures in CI's trim bench are those of the present DAC.
