# Review R5: calibration with PRBS7 through the channel against the TX idle

**What runs.** Bench `cal_data` (benches/cal_data.py, a command bench) runs the RTL's offset_cal
(rtl/offset_cal.sv through d_cosim on Icarus, N = 1 decision a step, settle 2 cycles, as the trim
bench) against the transistor slicers twice a sample: once with the bench transmitter sending
PRBS7 (1.6 Vppd EMF, 60 ps edges) through the board stripline, the pads and the extracted rx_fe
into the muted CTLE (cal = 1, boost 0), once with the transmitter held at its common mode, the
deck otherwise the same. From the CTLE on the deck is benches/trim.sp element for element (read
from that file at run time); in front of the CTLE it has the lane bench's transmitter, channel and
pads. Row `cal_with_data` takes the larger of |code(data) - code(idle)| over slicers E and O,
at most 1 LSB, at tt, on signoff's mismatch samples 1 and 2 (seeds 1 and 2).

**N.** The product calibrates with N = 63 (the calibration register's reset value, rtl/regs.sv, odd since the trim bench found the slicers' decision memory: doc/notes/trim-decision-memory.md) on
ckw, four decisions a cycle with 4 cycles of settling: 80 ns a step, 480 ns a calibration, about
15 times this bench's 32 ns transients (some 90 CPU minutes for two samples). The bench keeps the trim bench's N = 1: one decision is all a leak
through the mute has to flip, so N = 1 is the harder case for this row.

**Run** (`signoff sim signoff/fujara_rx.toml cal_data --corner tt`, extracted rx_fe, schematic
CTLE and slicers):

| sample | code E data / idle | code O data / idle | decisions differing, before data / in calibration | code_diff_lsb |
|---|---|---|---|---|
| 1 | 16 / 16 | 22 / 22 | 0 of 20 / 0 of 38 | 0 |
| 2 | 8 / 9 | 14 / 15 | 1 of 20 / 9 of 38 | 1 |

Both calibrations finished in every run, no code out of range; rx_fe's output swung 232 and
241 mV in the data runs. Row cal_with_data: met, 1 LSB at most 1 (sample 2). 352 and 304 CPU s
for the four runs in two runs of the bench (3 min 7 s and 2 min 34 s wall, the two samples side by
side, on a shared machine), the same figures both times.

**What the 1 LSB of sample 2 is: the time steps, not the data.** Slicer O's decisions in the data
run part from the idle run's at the ck0 edge of 8.1 ns (O's decision at 7.6 ns), before the
transmitter's first bit can reach the receiver (T0 = 1 ns plus the channel's 9.86 ns; rx_fe's output
moves first at 10.9 ns). At trim 16 in sample 2 slicer O sits in its decision band, where it
alternates 1 and 0 on its own memory (doc/notes/trim-cosim-once.md), and the alternation slipped
one cycle. The two runs differ there only in their time steps: the data in the channel sets the
data run's truncation-error steps from 1 ns on. From then on the slicers' kickback at the shared
CTLE output differs, and the last SAR bits of both slicers, each in its band at the end of the
search, land one code apart. Four runs of sample 2's decks by hand (ngspice -b on the decks
cal_data wrote, 73 to 76 CPU s each) settle it:

| run | largest step | code E | code O | O's alternation slips at 8.1 ns |
|---|---|---|---|---|
| data (the bench) | 50 ps | 8 | 14 | yes |
| idle (the bench) | 50 ps | 9 | 15 | no |
| idle, the data run's transmitter breakpoints at zero amplitude | 50 ps | 9 | 15 | no |
| idle | 40 ps | 9 | 15 | yes |
| idle | 30 ps | 8 | 14 | yes |
| data | 40 ps | 9 | 15 | yes |

The idle transmitter at a 30 ps largest step finds the data run's codes, decision for decision,
and the data run at 40 ps finds the idle run's. A code found in the band is good to one LSB either
way whatever reaches the slicer: that is the bench's resolution with N = 1, and the row's 1 LSB
allows exactly that.

**The row catches an open mute.** Sample 1's two decks with `Vcal cal 0 0` in place of trim.sp's
`Vcal cal 0 {vdd}` (the CTLE not muted, run by hand, 81 and 68 CPU s) found E 0, O 15 with the data
and E 16, O 22 idle: code_diff_lsb 16 against 1.

**Failures met and fixed.**
- *A row of one sample.* `samples = 1` is refused ("needs samples, 2 or more"). Fix: two samples.
- *CPU over the budget with the trim sequencer.* Reused as it then was, benches/trim_cosim.sv started the
  first calibration at 34.1 ns, after its offset bisection at trim 16, so each run was a 54 ns
  transient: 267 CPU s for the two runs on nominal devices, 590 and 612 CPU s for two samples,
  against 10 CPU minutes. Codes then: nominal E 16/16, O 14/14; sample 1 E 15/15, O 22/22;
  sample 2 E 9/9, O 15/15 (data / idle); code_diff_lsb 0. There too slicer O's alternation slipped
  before the data in sample 2, and its offset before trim read 2.0 mV with the data, 0.0 idle. Fix: benches/cal_data_cosim.sv, the
  same ports and offset_cal settings, starts the calibration at 12.1 ns, the second ck0 edge after
  the first bit reaches rx_fe's output (10.9 ns), and does no bisections; the deck swaps only the d_cosim model's
  vvp. The runs are 32 ns: 304 to 352 CPU s for two samples.
- *A leak figure at the numerical floor.* The first version printed the largest difference
  between the two runs' CTLE outputs before each clock edge. On nominal devices it read 26 uV in
  calibration and 24 uV before any data arrived; in sample 2 it read 417 uV before the data, once
  a decision had slipped. The difference of two transients with different time steps and slicer
  kickback is not the mute's residual (ctle_ac's row ctle_mute measures that: 2 to 5 uV). Fix: the
  bench counts the decisions that differ between the runs, before the data and in calibration.

## With the preamps
The bench reads trim.sp's circuit when it runs, so it took the four preamps with them (one in front
of each slicer, the fourth on the references). `signoff sim signoff/fujara_rx.toml cal_data
--corner tt` on the preamp with its 10 um pair: sample 1 E 16/16, O 11/11; sample 2 E 10/10,
O 16/16 (data / idle); fe_swing 214 and 215 mV; 0 of 20 decisions differing before the data and
0 of 38 in calibration; code_diff_lsb 0; 11.1 CPU minutes for the two samples.

## With the switched-capacitor trim
The slicers' trim DACs refresh on ckw, so the bench runs offset_cal as the trim bench does
(settle 7 ck0 cycles, each code read in the second ckw hold after it; doc/notes/
trim-ckw-alignment.md): the start at 14.1 ns, done at 63.1 ns, runs of 64 ns and 126 PRBS7 bits.
`signoff sim signoff/fujara_rx.toml cal_data --corner tt -j 2`: sample 1 E 15/15, O 11/11;
sample 2 E 15/16, O 16/16 (data / idle); fe_swing 214 and 215 mV; no decision differing before
the data in either sample, 0 and 41 of 98 in calibration (sample 2's from the step where E's
codes part); code_diff_lsb 1, row cal_with_data met; 1296 CPU s for the four runs, 11.3
minutes on two cores.
