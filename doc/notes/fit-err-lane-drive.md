# Fit: the error slicer read under the lane's drive (D2)

**Seen.** At the trained codes the model and the transistor lane gave different shares of the even
ones above dLev: 9.4 against 45.0 % at tt (3/28), 53.1 against 72.5 % at ff (3/24), 56.3 against
48.7 % at ss_cold (3/40). PRBS7's ones at a well-equalised boost lie within a few mV, so one dLev
code (5.4 to 6.3 mV) moves the model's share 20 to 50 points.

## What differs: threshold or ones
The lane bench now reads its own even samples (`benches/lane.py`, analyse): the CTLE output at
slicer E's instant beside the data and error decisions of each even bit, and beside them the
fitted table's model at the same codes. Before the fix (`signoff sim signoff/fujara_rx.toml lane
--corner C` on the tables of the forced-decision fit, read again with `benches/lane.py --analyse`):

| corner, codes | lane share | model share | lane threshold bracket (mid) | model threshold | lane median one | model median one | model on the lane's bits | lane ones above the model's threshold |
|---|---|---|---|---|---|---|---|---|
| tt, 3/28 | 45.0 % | 9.4 % | 161.3 to 170.8 (166.1) mV | 166.2 mV | 161.4 mV | 155.4 mV | 162.8 mV | 40.0 % |
| ff, 3/24 | 72.5 % | 53.1 % | 148.8 to 151.1 (150.0) mV | 152.3 mV | 156.8 mV | 153.2 mV | 159.2 mV | 70.0 % |
| ss_cold, 3/40 | 48.7 % | 56.3 % | 221.3 to 235.2 (228.3) mV | 216.9 mV | 225.8 mV | 217.8 mV | 231.4 mV | 61.5 % |

The bracket is the largest CTLE output among the ones the error slicer put below dLev against the
smallest it put above. Two parts differ, and at ss_cold they cancel:
- **The threshold**: 2.3 mV high at ff and 11.4 mV low at ss_cold; at tt the mean is right.
- **The ones**: the lane's even ones lie 3.6 to 8.0 mV above the model's. The table's own chain
  driven by the lane's transmitter (190 bits after the idle line, `model_median_one_lane_bits_mv`)
  puts them at 162.8, 159.2 and 231.4 mV; the same chain with six PRBS7 periods ahead of the same
  bits (`table_chain` of benches/lane.py on each run's table, CTLE output, without the preamp)
  puts them 6.9 (tt), 8.3 (ff) and 8.0 mV (ss_cold) lower: the AC couplings (0.2 to 0.6 MHz) still
  wander from the bench's start after the idle line. The model's share is the periodic state's. What is left, 1.4 to 5.6 mV with the lane lower, is the
  chain's large-signal gain, which the small-signal fit leaves out (largest at ss_cold, ones at
  226 mV). Neither belongs to the error slicer's fit.

## Cause (the threshold)
`slicer.sp` read slicer_err after a forced decision on +-250 mV around the expected threshold,
the input under test stepped in 390 ps before the edge. At ff, code 10 read 69.0 after a forced 1
and 60.2 mV after a forced 0, code 40 262.9 and 242.3 mV (the run's `slicer_step8`); the same
copy with the step 590 ps before the edge read 65.1 / 59.8 and 248.8 / 248.8 mV. At ss_cold code
40 read 208.1 after a forced 1 and 237.0 mV after a forced 0 (590 ps). So the mean leaned on the
preamp's recovery from an input 480 mV across, twice the lane's largest, and on where the step
fell against the clock, by corner.

In the lane, the error slicer's threshold follows the bits before the one. At tt the ones after a
zero went above dLev from 161.3 mV; after a one, some stayed below up to 170.8 mV. A copy of the
lane's slicer corner (`slicer_loads` of benches/lane.py: clkbuf behind the bench's clocks, the
three preamps with slicers E, O and slicer_err, the fourth preamp on the real ref_ladder) driven
with square NRZ bits at the code's level, the bits before the test one 101000 or 101011, read at
tt, code 28: 162.8 and 169.5 mV, the lane's own bracket. With the ladder's Thevenin copy in place
of ref_ladder: 162.8 / 169.5 mV; without slicer O and its preamp: 162.6 / 169.5 mV; and then each
preamp on its own ideal 20 uA: 162.6 / 169.5 mV. The fit's own copy (one preamp, an ideal 50 ps
clock at the slicer) with the same bits: 164.3 / 165.0 mV; with clkbuf's edge (89 ps, 10 to 90 %)
12 ps later: 163.2 / 170.6 mV. What matters is the data's history and the clock's edge; the ladder's output impedance and
slicer O do not (same at ss_cold, code 40: 224.5 / 226.4 mV against the lane's 221.3 to 235.2).

## Fix
`model/decks/slicer_err.sp` reads slicer_err under the lane's drive at codes 10 and 40: NRZ at
2 GBd through the CTLE's output impedance, ones at the code's own ladder difference and zeros at
its negative (where the dLev loop leaves them), preamps E and err with slicer E on the node,
slicer O's preamp input as 11 fF, clkbuf behind the bench's 50 ohm clocks with the lane's clock
wires, the ladder's Thevenin copy through the fourth preamp. `model/decks/clock.sp` gives ck0's
mid-swing after the bench edge (96.2 ps tt, 75.9 ff, 122.6 ss_cold), and the bits are centred
15 ps ahead of it, as the lane bench's t_d puts slicer E's instant at tt and ff (12.6 and 17.3 ps
ahead of clock.sp's figure; at ss_cold 4.7 ps behind: there the bits 20 ps later move code 40 by
+1.5 mV, and at tt 20 ps earlier move code 28 by -0.5 mV). Four test ones a run, each after a zero or a one, with the error slicer's
last decision 0 or 1 (ones before them at 1.05 and 0.95 times the level); the threshold is their
mean in 3 : 3 : 1 : 1, as the lane meets them (the even bit before a one is a one half the time,
and above dLev half of that). The forced-decision copies of slicer_err leave `slicer.sp`.

Read at the trained codes of the runs above (the new deck alone on the runs' headers, 8 steps over
+-15 %; mV, tests a b c d, weighted):

| corner, code | a | b | c | d | weighted | lane bracket (mid) |
|---|---|---|---|---|---|---|
| tt, 28 | 162.8 | 164.8 | 166.3 | 170.3 | 164.9 | 161.3 to 170.8 (166.1) |
| ff, 24 | 146.5 | 147.6 | 152.0 | 154.1 | 148.5 | 148.8 to 151.1 (150.0) |
| ss_cold, 40 | 222.5 | 223.6 | 223.1 | 228.1 | 223.7 | 221.3 to 235.2 (228.3) |

`model/fit.py --out` alone on those runs' headers gave ladder_step_mv / err_offset_mv 5.827 /
0.97 (tt), 6.185 / -0.23 (ff) and 5.553 / 1.50 (ss_cold), against 5.903 / 0.94, 6.266 / 1.97
and 5.399 / 0.94 before: the model's threshold at the trained codes 164.1, 148.2 and 223.6 mV.
On the lane's own ones at those codes it puts 45.0, 77.5 and 53.8 % above (the lane: 45.0, 72.5,
48.7 %; before: 40.0, 70.0, 61.5 %). The model's share in the periodic state became 18.8, 60.9
and 31.3 %: what is left is the ones' wander above.

## At the four corners (`signoff sim signoff/fujara_rx.toml lane --corner C`, the fit as now)
The logic trains on each new table, so the codes move. Shares in %, levels in mV; the model's
share at dLev - 1 and + 1 beside it; "on the lane's bits" is the table's chain driven by the
lane's transmitter at the lane's even ones.

| corner, codes | lane share | model share (-1 / +1) | difference | lane bracket (mid) | model threshold | lane median one | model median one | on the lane's bits: median, share | lane ones above the model's threshold | fit_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 3/28 | 45.0 | 18.8 (37.5 / 4.7) | 26.3 | 161.3 to 170.8 (166.1) | 164.1 | 161.4 | 155.4 | 162.8, 47.5 | 45.0 | 370.9 |
| ss, 4/26 | 41.0 | 3.1 (17.2 / 0.0) | 37.9 | 154.4 to 157.2 (155.8) | 153.0 | 145.4 | 140.3 | 147.1, 43.6 | 46.2 | 309.3 |
| ff, 2/26 | 80.0 | 71.9 (81.3 / 60.9) | 8.1 | 154.5 to 156.7 (155.6) | 160.7 | 171.7 | 169.7 | 177.6, 72.5 | 72.5 | 478.3 |
| ss_cold, 3/39 | 59.0 | 50.0 (71.9 / 31.3) | 9.0 | 215.9 to 221.5 (218.7) | 218.1 | 225.8 | 217.8 | 231.4, 79.5 | 61.5 | 377.0 |

At ss_cold the run as now trained 3/41 and its pulse deck found no operating point (singular
matrix at slicer O's trim string, `pulse.log`, the same in a second run); the row there is from the run before the search
window went to +-15 % (the same deck and weights, 7 steps over +-10 %), which trained 3/39, with
this fit's table at those codes (the threshold 218.1 mV against 218.1 before). Three runs at once
on eight shared cores: fit_cpu_s is high against the runs alone (Cost).

Row lane_err_share_model holds at ff and ss_cold and misses at tt and ss. The model's threshold
on the lane's own ones gives the lane's share within 5 points at tt, ss and ss_cold and 7.5 at
ff, where the ones sit 16 mV above dLev. What is left is the ones: the bench's wander after the
idle line (above), and the trained dLev itself: at tt and ss the logic ends where the model's
own share is 18.8 and 3.1 %, not at its 50 %.

## Cost
The err deck is two copies of 11.9 ns, 8 runs (about 10 to 13 s each), and clock.sp 2 to 3 s;
slicer.sp lost four of its eleven copies. fit_cpu_s on the same headers, with 7 runs over +-10 %:
322.9 against 267.2 s (tt), 361.0 against 294.0 s (ff), 387.6 against 384.0 s (ss_cold, a
busier machine for the older run); the eighth run adds about 12 s. div4, which hangs on ck180, is left out of both decks: clkbuf has a
chain a phase and ck0's edge moved under 0.01 ps without it, at two thirds of the run's time.

## Design failures met
**Two tests read tt 3 mV low.** A first deck had two tests (after a zero and after a one), both
with the error slicer's last decision 0, and read 162.9 mV at tt code 28 against the lane's
bracket 161.3 to 170.8. The lane's ones meet a last decision of 1 a quarter of the time, and
after it the threshold sits 3.5 to 5.5 mV higher (tests c, d). Fix: the four tests, weighted.

**A +-10 % search missed ss.** With the search over the ladder's difference +-10 % in 7 steps
(0.38 mV at code 40) the lane bench at ss stopped in the fit: at code 10 the test after a zero
with the last decision 0 never decided 1, even at 62.7 mV against 57.0 (`signoff sim
signoff/fujara_rx.toml lane --corner ss`). Read over +-15 % on that run's header: tests a b c d
63.1, 59.7, 59.7, 54.4 mV at code 10 and 241.8, 228.9, 234.3, 225.7 mV at code 40. At ss the
history leans the other way from tt (there: 58.6, 58.3, 61.7, 61.5 and 229.7, 235.3, 233.1,
244.3 mV). Four bits ahead of the tests to settle (a 13.9 ns run) gave the same figures at ss
and, to the 0.01 mV, at tt, so it is no start-up. Fix: +-15 % in 8 steps (0.28 mV at code 40).

**The even samples failed a dead lane.** The first reading of the even samples ran on every
lane and exited on a stuck divider (the data bits follow the instants' signs at 49 %), where the
bench reports no lock and every bit an error (`tests/test_lane_script.py`,
test_dead_lane_does_not_lock). Fix: the even samples are read on a lane that locked; without
them no difference is printed, and row lane_err_share_model fails as a check that can't run.

**A floating clock divider output.** Taking div4 out of the deck and leaving its 52 fF on ckw
left a node without a DC path; the operating point failed with a singular matrix. Fix: the
capacitor goes with div4.

## The transmitter's start, and the four corners with the end rule
The ones' wander was the bench's: the transmitter started at the generator's first bit, where
PRBS7's running disparity lies 9.5 bits above its mean over the period, while the operating point
leaves the AC couplings at the pattern's mean and their time constants are far longer than the
190 bits. The lane bench now starts the transmitter at bit 63, where the running disparity sits
at its mean (`tx_phase` in benches/lane.py), so the couplings hold the steady pattern's levels
through the run. The clocks also start both low (doc/notes/lane-op.md), which cleared the ss_cold
operating point above.

With the training's end rule (doc/notes/logic-training-end.md), `signoff sim
signoff/fujara_rx.toml lane --corner C` (tt, ss, ss_cold, ff):

| corner, codes | lane share | model share | difference | lane median one | model median one | lane ones above the model's threshold |
|---|---|---|---|---|---|---|
| tt, 3/27 | 45.0 | 37.5 | 7.5 | 156.8 | 155.4 | 47.5 |
| ss, 3/26 | 47.5 | 53.1 | 5.6 | 153.3 | 153.5 | 52.5 |
| ss_cold, 3/39 | 45.2 | 50.0 | 4.8 | 219.2 | 217.8 | 54.8 |
| ff, 3/25 | 50.0 | 45.3 | 4.7 | 152.0 | 153.2 | 47.6 |

Row lane_err_share_model is met at every corner, and so are lane_err_above_dlev_low and _high.
The lane's median one now lies within 1.4 mV of the model's. The diagnostic "model on the lane's
bits" (`table_chain`, a Python copy of the table's chain from rest on the same 190 bits) read 52.5,
65.0, 66.7 and 50.0 % in that run, 0 to 21 points from the lane, once the transmitter's start
moved; its cause was not looked into. Being a second copy of the model's chain beside the C++ one
that the row judges, it was withdrawn from the lane bench.
