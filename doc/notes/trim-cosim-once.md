# trim: Icarus under d_cosim runs once per ngspice run

**Failure.** The trim bench first ran the RTL's offset_cal through d_cosim (Icarus, ivlng) in
one transient, then found the offsets by bisection in short transients after alterparam and
reset. The first transient calibrated correctly; the next printed "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 5/0", and
then ngspice hung (0 % CPU) in the following transient. libvvp keeps one simulation per
process, and a reset circuit cannot start it again.

**Fix.** One transient does everything: benches/trim_cosim.sv holds both offset_cal instances
and a small sequencer that also does the offset bisections (the DC input vx from an 8-bit code
through dac_bridges) and steps the boost code; its schedule is under the cost paragraphs below.
The deck reads vx, the codes and the flags at times the sequence marks. A behavioural run
(threshold sources in place of the slicers, offsets -8.95 and +22.15 mV) read -8.5 and +22.5 mV
before and -0.5 and -1.5 mV after, as expected at 1 mV resolution; it also showed the schedule
one cycle later than counted from the reset (the sequencer sees its first edge at k = 5), so each
result is read 0.5 ns after the edge that sets it.

**Cost, first schedule.** 126 ns of CTLE, three slicers and the sequencer in one transient, in ck0
cycles: 2 idle; bisection at trim 16, boost 0 (8 steps of 3 cycles); offset_cal at boost 0 (20);
bisection at its codes (6 steps); boost 7 and 8 cycles; offset_cal at boost 7; bisection at its
codes; each result on vx for 2 cycles, read at fixed times. About 190 CPU s a sample at tt when
first run (30 samples: 5695 CPU s, `signoff sim signoff/fujara_rx.toml trim --corner tt
--samples 30 -j 2`), against the plan's 60 s. After the CTLE's PMOS degeneration capacitors the
same schedule took 237 CPU s for `--samples 3 -j 2` at tt, 79 s a sample.

**Profile (sample 1, tt, that deck by hand with `rusage` and the time vector written).** 9516
accepted and 2850 rejected time points, 44476 Newton iterations, 74.6 s of analysis of which
64.1 s device load (PSP), 5.7 s factor, 1.7 s solve. The step does not depend on the phase: 75.6
points a ns in reset and idle, 74.7 in the first bisection, 73.9 and 73.7 in the calibrations,
77.0 and 76.8 in the later bisections, 75.6 in the boost wait. It is set by the clocks and the
slicers, about 75 points a cycle: 22 in the 100 ps from the start of ck0's rising ramp and 21 at
its fall (ck180's rise), where the pulse sources' ramp corners are breakpoints and the StrongARMs
start; 16 in E's regeneration and its SR latch's output edge and 14 in O's; 4 steps a cycle at
the 50 ps cap, and 10 under 2 ps (restarts after the ramp corners and the adc_bridge's 1 ps
events). A vx or trim change adds about 3 points to its cycle (77.8 against 74.9). The cost is
the number of cycles.

**Second schedule (kept).** The searches stop once they have ended: a step whose two decisions
differ sets lo = hi at its test value, and every later step repeats that value, so the sequencer
leaves the bisection at the first step after which both E's and O's searches have ended (or at its
last step, 8 before and 6 after, as before). Each result shows on vx for one cycle; the calibration
phase ends the cycle after both offset_cal instances say done (20 cycles remain its time-out); the
boost step waits 4 cycles (the muted CTLE's differential output is within 0.1 mV of its final value
2 ns after the step, its common mode within 4 mV by 3 ns and 1 mV by 8 ns; the first SAR decision
comes 8 cycles after the step, against 12). After the last result the sequencer puts vx codes 0 and
255 on E and O at boost 7, which no search reaches together, and the deck stops the transient there
(`stop when`); a run that reaches 126.5 ns without the mark fails the row. The deck reads each
result 0.5 ns after the edge that sets it: the first 19.5 ns ahead of the first calibration's done
(offset_cal takes 18 cycles from the cycle after its start), the second 0.5 ns ahead of the boost
step, the third 0.5 ns ahead of the end mark; the codes and flags at the last two. The RTL, N = 1,
settle 2, the bisections' steps and grid, the tolerances and the elements of the deck are
unchanged. Samples 1 to 3 ended at 91.1, 88.1 and 85.1 ns (the first search ended after its 4th or
5th test value of 8, the later ones after their 1st to 3rd of 6) and printed the same figures as
the first schedule, all 18 offsets, 12 codes and 12 flags: codes E/O 17/14, 20/12 (21/12 at boost
7), 21/23 (21/21); before -4/+4, -16/+8, -16/-20 mV; after 0 or -4 mV. `signoff sim
signoff/fujara_rx.toml trim --corner tt --samples 3 -j 2`: 174 CPU s against 237, 58 s a sample.
The machine's load moves a run's CPU time by about 20 % (sample 1 alone: 49 to 63 s); the points
and iterations do not (6768 and 31355 against 9516 and 44476).

**30 samples with the second schedule** (`signoff sim signoff/fujara_rx.toml trim --corner tt
--samples 30 -j 2`, load average about 9 on 8 cores): 1451 CPU s user and 5 s system, 48.5 s a
sample, 12.3 minutes on two cores; the sequences ended at 79 to 97 ns (mean 88.8). Every
calibration finished, no code out of range; offsets before trim -40 to +28 mV (E -32 to +20, O -40
to +28; standard deviation 14.6 mV over the 60 slicers), after trim -4 to +4 mV, offset_after_mv 4
mV in 28 samples and 0 in 2. The last 30-sample run before the CTLE's PMOS degeneration capacitors
read -24 to +28 mV before and -4 to 0 mV after.

**The same 30 samples with the first schedule** (samples 1 to 3 from the run above; 4 to 30 each
sample's deck by hand with the first trim_cosim.sv and control section, two at a time on the same
loaded machine: 59 to 77 CPU s a sample, mean 68.5): every offset before is the same in all 30
samples, and so is offset_after_mv. 24 samples print every code and offset the same. In 6 a figure
after trim differs: a calibration code by one or two LSB in 4 (sample 6, O: 14 and 16 at boost 0,
16 and 14 at boost 7; 16, E boost 0: 16 and 15; 24, E boost 7: 16 and 15; 27, O boost 0: 19 and
17), with its offset after 0 and -4 mV either way round, and in 2 the offset after at the same code
(-4 and -2 mV, samples 8 and 18). In each a test value falls inside the slicer's decision band
(samples 6, 16 and 24: that slicer's offset before is 0 mV, at code 16, where the SAR starts),
where the decision follows the slicer's last ones; the second schedule starts the first calibration
7 to 13 cycles sooner and the second 22 to 31, after fewer decisions at the same input, so the
alternation there has another phase. Both codes leave the slicer within the band, and the row's
figure is the same in every sample.

**Tried and not kept.** adc_bridge delays 10 ps instead of 1 ps with dac_bridge edges of 50 ps
matched to the clock's: 6781 points against 6768, the same figures. A 100 ps step cap (tran's tmax)
instead of the implied 50 ps: 3 % fewer points. Not tried: settle 1 (the trim string settles to 1.4
% of a step in 2 ns, about 12 % in 1 ns, 6 mV on the MSB's step); two cycles a bisection step (E's
decision at the edge that changes vx is void, and reading q at ck0's fall, 0.5 ns after the
decision, catches a latch still turning for an input inside the decision band); a looser trtol
(ngspice sets trtol = 1 for circuits with XSPICE devices, "Reducing trtol to 1 for xspice 'A'
devices", against 7 in the benches without them).

**Seen in the 30 samples.** The slicer leans on its last decision (memory_mv in slicer_tr, about
3 mV at tt): around its threshold there is a band of inputs where it alternates 1 and 0, i.e.
decides 1 and 0 equally often, which is the offset's definition. A bisection step that sees a
one and a zero at its test value stops there, so the offsets come out on the search's own grid
(0, 4, 8, ... mV at the step where the band is met) and lie within half the band of its centre.
The RTL's SAR with N = 1 meets the same band, so after trim a slicer sits within about one LSB
plus half the band of zero: in the 30 samples at tt every offset after trim was -4 to 0 mV
(E and O, boost 0 and 7), before trim -24 to +28 mV (standard deviation 11.1 mV over the 60
slicers, on the search's grid).

**With the preamps.** Four preamps (36 MOS devices and 32 rppd on the CTLE's 85, the slicers'
162 and slicer_err's 32 MOS devices) make each Newton iteration dearer: sample 1 at tt by hand
with `rusage`, the two decks side by side on the same loaded machine, three cycles a step: 6768
accepted points, 31355 iterations, 93.5 s of device load and 102 s user without preamps (to
91.1 ns); 7406 points, 34398 iterations, 129.8 s of load and 141 s with them (to 100.1 ns, its
searches ending a step later on its new offsets): 74 points a ns either way, 3.0 against 3.8 ms
of load an iteration (+27 %). `signoff sim signoff/fujara_rx.toml trim --corner tt --samples 2
-j 1`: 107 CPU s a sample without preamps, 140 with. Four cycles a bisection step
(doc/notes/trim-preamp-void-decision.md) add up to 20 cycles: samples 1 to 4 ended at 114.1,
106.1, 98.1 and 98.1 ns against 100.1, 94.1, 82.1 and 94.1 with three. 30 samples
(`signoff sim signoff/fujara_rx.toml trim --corner tt --samples 30 -j 2`): 86.1 to 114.1 ns
(mean 103.7), 68.0 CPU minutes and 35.9 minutes on two cores, 136 CPU s a sample (2.3 minutes)
against about 107 s (1.8 minutes) without preamps and three cycles a step.
No cut in the schedule was found that costs no accuracy: the two decisions a step need four
cycles behind the preamp, offset_cal's 18 cycles are the RTL's, and a narrower or coarser first
search (+-32 mV, or 1 mV codes) would clip or blur the spread that rows trim_offset_sigma_e and
_o judge.
